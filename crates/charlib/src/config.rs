use crate::logic::{pairs, Pair};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use toml::Value;

pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub hbt: String,
    pub res: String,
    pub cap: String,
}

impl Corner {
    /// The kit's model sections, one .lib line each
    pub fn model_lines(&self, kit_models: &Path) -> Vec<String> {
        let section = |file: &str, name: String| format!(".lib {}/{file} {name}", kit_models.display());
        vec![
            section("cornerHBT.lib", format!("hbt_{}", self.hbt)),
            section("cornerRES.lib", format!("res_{}", self.res)),
            section("cornerCAP.lib", format!("cap_{}", self.cap)),
        ]
    }
}

/// What charlib takes from the sign-off configuration and its included limits
#[derive(Debug, Clone)]
pub struct Library {
    pub root: PathBuf,
    pub cells: Vec<String>,
    pub fixture: String,
    pub includes: Vec<PathBuf>,
    pub corners: Vec<Corner>,
    pub waveform: Vec<(f64, f64)>,
    pub lef: Vec<String>,
    legal: BTreeMap<String, String>,
    levels: BTreeMap<String, BTreeMap<String, (String, String)>>,
    fixtures: BTreeMap<String, String>,
}

/// Per-cell functions and the table grids, from charlib's own file
#[derive(Debug, Clone)]
pub struct Plan {
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    pub constraint_slews_ps: Vec<f64>,
    pub cells: Vec<CellPlan>,
}

#[derive(Debug, Clone)]
pub struct CellPlan {
    pub name: String,
    pub outputs: BTreeMap<String, String>,
    pub latch: Option<Latch>,
    pub drives: Vec<String>,
    pub fanout: Option<Fanout>,
}

/// A real input on a latch's outputs for its setup: a planned cell, and which of its inputs each
/// output drives
#[derive(Debug, Clone, PartialEq)]
pub struct Fanout {
    pub cell: String,
    pub pins: BTreeMap<String, String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Latch {
    pub enable: String,
    pub data: String,
}

/// A logic cell ready to simulate: its pairs, drive levels and fixture at one corner
#[derive(Debug, Clone)]
pub struct CellSetup {
    pub plan: CellPlan,
    pub pairs: Vec<Pair>,
    pub levels: BTreeMap<String, (f64, f64)>,
    pub fixture: String,
}

fn read_toml(path: &Path) -> Result<Value> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    text.parse::<Value>().with_context(|| format!("{} is not valid TOML", path.display()))
}

fn string(value: &Value, key: &str, file: &Path) -> Result<String> {
    match value.get(key) {
        Some(Value::String(text)) => Ok(text.clone()),
        Some(_) => bail!("{}: {key} must be a string", file.display()),
        None => bail!("{}: {key} is missing", file.display()),
    }
}

fn number(value: &Value, key: &str, file: &Path) -> Result<f64> {
    match value.get(key) {
        Some(Value::Float(number)) => Ok(*number),
        Some(Value::Integer(number)) => Ok(*number as f64),
        Some(_) => bail!("{}: {key} must be a number", file.display()),
        None => bail!("{}: {key} is missing", file.display()),
    }
}

fn numbers(value: &Value, key: &str, file: &Path) -> Result<Vec<f64>> {
    let Some(Value::Array(items)) = value.get(key) else { bail!("{}: {key} must be a list of numbers", file.display()) };
    let mut found = Vec::new();
    for item in items {
        match item {
            Value::Float(number) => found.push(*number),
            Value::Integer(number) => found.push(*number as f64),
            _ => bail!("{}: {key} must be a list of numbers", file.display()),
        }
    }
    if found.is_empty() || found.windows(2).any(|pair| pair[1] <= pair[0]) || found[0] <= 0.0 {
        bail!("{}: {key} must rise and be above zero", file.display());
    }
    Ok(found)
}

fn levels_of(table: &Value, file: &Path) -> Result<BTreeMap<String, (String, String)>> {
    let mut levels = BTreeMap::new();
    let Some(entries) = table.get("levels") else { return Ok(levels) };
    let Value::Table(entries) = entries else { bail!("{}: levels must be a table", file.display()) };
    for (pin, pair) in entries {
        match pair.as_array().map(|items| items.as_slice()) {
            Some([Value::String(low), Value::String(high)]) => {
                levels.insert(pin.clone(), (low.clone(), high.clone()));
            }
            Some([low, high]) if low.is_float() || low.is_integer() => {
                let text = |value: &Value| value.as_float().or(value.as_integer().map(|n| n as f64)).map(|n| n.to_string());
                match (text(low), text(high)) {
                    (Some(low), Some(high)) => {
                        levels.insert(pin.clone(), (low, high));
                    }
                    _ => bail!("{}: levels of {pin} must be two numbers or expressions", file.display()),
                }
            }
            _ => bail!("{}: levels of {pin} must be two numbers or expressions", file.display()),
        }
    }
    Ok(levels)
}

impl Library {
    /// Reads signoff/NAME.toml and the files it includes, from the project root
    pub fn read(root: &Path, config: &Path) -> Result<Library> {
        let mut files = vec![root.join(config)];
        let mut merged: Vec<Value> = Vec::new();
        while let Some(file) = files.pop() {
            let value = read_toml(&file)?;
            match value.get("include") {
                None => {}
                Some(Value::String(include)) => files.push(root.join(include)),
                Some(Value::Array(includes)) => {
                    for include in includes {
                        let Some(include) = include.as_str() else { bail!("{}: include must name files", file.display()) };
                        files.push(root.join(include));
                    }
                }
                Some(_) => bail!("{}: include must name files", file.display()),
            }
            merged.push(value);
        }
        let main_file = root.join(config);

        let mut kit = None;
        let mut corners: Vec<(String, toml::map::Map<String, Value>)> = Vec::new();
        let mut library = None;
        let mut spice_includes = Vec::new();
        let mut waveform = None;
        let mut cell_tables = Vec::new();
        for value in &merged {
            if let Some(found) = value.get("kit") {
                kit = Some(found.as_str().context("kit must be a string")?.to_string());
            }
            if let Some(Value::Array(items)) = value.get("corner") {
                for item in items {
                    let Value::Table(table) = item else { bail!("a [[corner]] is no table") };
                    let name = table.get("name").and_then(Value::as_str).context("a [[corner]] has no name")?.to_string();
                    match corners.iter_mut().find(|(known, _)| *known == name) {
                        Some((_, known)) => known.extend(table.clone()),
                        None => corners.push((name, table.clone())),
                    }
                }
            }
            if let Some(found) = value.get("library") {
                library = Some(found.clone());
            }
            if let Some(Value::Array(items)) = value.get("spice").and_then(|spice| spice.get("include")) {
                for item in items {
                    spice_includes.push(root.join(item.as_str().context("spice.include must name files")?));
                }
            }
            if let Some(found) = value.get("models").and_then(|models| models.get("waveform")) {
                waveform = Some(found.clone());
            }
            if let Some(Value::Array(items)) = value.get("cell") {
                cell_tables.extend(items.iter().cloned());
            }
        }

        match kit.as_deref() {
            Some(KIT) => {}
            Some(other) => bail!("kit '{other}' is not served: charlib characterises {KIT} only"),
            None => bail!("no kit is named in {} or its includes", main_file.display()),
        }
        let library = library.with_context(|| format!("{} has no [library]", main_file.display()))?;
        let Some(Value::Array(names)) = library.get("cells") else { bail!("[library] cells must be a list") };
        let cells = names.iter().map(|name| name.as_str().map(String::from).context("[library] cells must be names")).collect::<Result<Vec<_>>>()?;
        let fixture = library.get("fixture").and_then(Value::as_str).unwrap_or("").to_string();
        let lef = match library.get("lef") {
            Some(Value::String(one)) => vec![one.clone()],
            Some(Value::Array(items)) => items.iter().filter_map(Value::as_str).map(String::from).collect(),
            _ => bail!("[library] lef must name the LEF files"),
        };
        let default_levels = levels_of(&library, &main_file)?;

        let mut corner_list = Vec::new();
        for (name, table) in corners {
            let value = Value::Table(table);
            let optional = |key: &str| value.get(key).and_then(Value::as_str).unwrap_or("typ").to_string();
            corner_list.push(Corner {
                name: name.clone(),
                process: string(&value, "process", &main_file).with_context(|| format!("corner {name}"))?,
                vdd: number(&value, "vdd", &main_file).with_context(|| format!("corner {name}"))?,
                temp: number(&value, "temp", &main_file).with_context(|| format!("corner {name}"))?,
                hbt: optional("hbt"),
                res: optional("res"),
                cap: optional("cap"),
            });
        }
        if corner_list.is_empty() {
            bail!("no [[corner]] in {} or its includes", main_file.display());
        }

        let waveform = match waveform {
            None => vec![(0.0, 0.0), (1.0, 1.0)],
            Some(value) => parse_waveform(&value)?,
        };

        let mut legal = BTreeMap::new();
        let mut levels = BTreeMap::new();
        let mut fixtures = BTreeMap::new();
        for table in &cell_tables {
            let name = table.get("name").and_then(Value::as_str).context("a [[cell]] has no name")?.to_string();
            if let Some(expr) = table.get("legal") {
                legal.insert(name.clone(), expr.as_str().context("legal must be a string")?.to_string());
            }
            let mut cell_levels = default_levels.clone();
            cell_levels.extend(levels_of(table, &main_file)?);
            levels.insert(name.clone(), cell_levels);
            if let Some(own) = table.get("fixture") {
                fixtures.insert(name.clone(), own.as_str().context("fixture must be a string")?.to_string());
            }
        }

        Ok(Library {
            root: root.to_path_buf(),
            cells,
            fixture,
            includes: spice_includes,
            corners: corner_list,
            waveform,
            lef,
            legal,
            levels,
            fixtures,
        })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|corner| corner.name == name).with_context(|| {
            let names: Vec<_> = self.corners.iter().map(|corner| corner.name.as_str()).collect();
            format!("no corner '{name}': the configuration has {}", names.join(", "))
        })
    }

    /// The LEF files of a cell, with {cell} filled in
    pub fn lef_files(&self, cell: &str) -> Vec<PathBuf> {
        self.lef.iter().map(|pattern| self.root.join(pattern.replace("{cell}", cell))).collect()
    }

    pub fn setup(&self, plan: &CellPlan, corner: &Corner) -> Result<CellSetup> {
        let name = &plan.name;
        if !self.cells.contains(name) {
            bail!("{name} is not in [library] cells");
        }
        let legal = self.legal.get(name).with_context(|| format!("{name} has no legal states in the configuration"))?;
        let pairs = pairs(legal).with_context(|| format!("cell {name}"))?;
        let cell_levels = self.levels.get(name).with_context(|| format!("{name} has no levels in the configuration"))?;
        let mut levels = BTreeMap::new();
        for pair in &pairs {
            for pin in [&pair.pin, &pair.complement] {
                let (low, high) = cell_levels.get(pin).with_context(|| format!("{name}: no levels for input {pin}"))?;
                let low = arithmetic(low, corner.vdd).with_context(|| format!("{name}: levels of {pin}"))?;
                let high = arithmetic(high, corner.vdd).with_context(|| format!("{name}: levels of {pin}"))?;
                if high <= low {
                    bail!("{name}: the high level of {pin} is not above its low level");
                }
                levels.insert(pin.clone(), (low, high));
            }
        }
        let fixture = self.fixtures.get(name).cloned().unwrap_or_else(|| self.fixture.clone());
        Ok(CellSetup { plan: plan.clone(), pairs, levels, fixture })
    }
}

fn parse_waveform(value: &Value) -> Result<Vec<(f64, f64)>> {
    let Value::Array(points) = value else { bail!("[models] waveform must be a list of [time, share] points") };
    let mut found = Vec::new();
    for point in points {
        let pair: Vec<f64> = match point.as_array() {
            Some(items) => items.iter().filter_map(|item| item.as_float().or(item.as_integer().map(|n| n as f64))).collect(),
            None => Vec::new(),
        };
        if pair.len() != 2 {
            bail!("[models] waveform must be a list of [time, share] points");
        }
        found.push((pair[0], pair[1]));
    }
    let rising = found.windows(2).all(|pair| pair[1].0 > pair[0].0 && pair[1].1 >= pair[0].1);
    if found.len() < 2 || found[0].1 != 0.0 || found[found.len() - 1].1 != 1.0 || !rising {
        bail!("[models] waveform must rise in time from share 0 to share 1");
    }
    Ok(found)
}

/// Evaluates a level such as "vdd - 0.3": numbers, vdd, + - * / and parentheses
pub fn arithmetic(text: &str, vdd: f64) -> Result<f64> {
    let tokens: Vec<char> = text.chars().filter(|c| !c.is_whitespace()).collect();
    let mut position = 0;
    let value = sum(&tokens, &mut position, vdd, text)?;
    if position != tokens.len() {
        bail!("cannot read '{text}'");
    }
    Ok(value)
}

fn sum(tokens: &[char], position: &mut usize, vdd: f64, text: &str) -> Result<f64> {
    let mut value = product(tokens, position, vdd, text)?;
    while let Some(&op) = tokens.get(*position) {
        if op != '+' && op != '-' {
            break;
        }
        *position += 1;
        let right = product(tokens, position, vdd, text)?;
        value = if op == '+' { value + right } else { value - right };
    }
    Ok(value)
}

fn product(tokens: &[char], position: &mut usize, vdd: f64, text: &str) -> Result<f64> {
    let mut value = atom(tokens, position, vdd, text)?;
    while let Some(&op) = tokens.get(*position) {
        if op != '*' && op != '/' {
            break;
        }
        *position += 1;
        let right = atom(tokens, position, vdd, text)?;
        value = if op == '*' { value * right } else { value / right };
    }
    Ok(value)
}

fn atom(tokens: &[char], position: &mut usize, vdd: f64, text: &str) -> Result<f64> {
    match tokens.get(*position) {
        Some('(') => {
            *position += 1;
            let value = sum(tokens, position, vdd, text)?;
            if tokens.get(*position) != Some(&')') {
                bail!("cannot read '{text}'");
            }
            *position += 1;
            Ok(value)
        }
        Some('-') => {
            *position += 1;
            Ok(-atom(tokens, position, vdd, text)?)
        }
        Some(c) if c.is_ascii_alphabetic() => {
            let start = *position;
            while tokens.get(*position).is_some_and(|c| c.is_ascii_alphanumeric() || *c == '_') {
                *position += 1;
            }
            let name: String = tokens[start..*position].iter().collect();
            if name == "vdd" {
                Ok(vdd)
            } else {
                bail!("'{text}' names '{name}', and charlib knows only vdd")
            }
        }
        Some(c) if c.is_ascii_digit() || *c == '.' => {
            let start = *position;
            while tokens.get(*position).is_some_and(|c| c.is_ascii_digit() || *c == '.' || *c == 'e') {
                *position += 1;
            }
            let digits: String = tokens[start..*position].iter().collect();
            digits.parse::<f64>().with_context(|| format!("cannot read '{text}'"))
        }
        _ => bail!("cannot read '{text}'"),
    }
}

impl Plan {
    pub fn read(path: &Path) -> Result<Plan> {
        let value = read_toml(path)?;
        let mut cells = Vec::new();
        let Some(Value::Array(items)) = value.get("cell") else { bail!("{} has no [[cell]]", path.display()) };
        for item in items {
            let name = string(item, "name", path)?;
            let empty = toml::map::Map::new();
            let table = match item.get("outputs") {
                None => &empty,
                Some(Value::Table(table)) => table,
                Some(_) => bail!("{}: outputs of {name} must be a table", path.display()),
            };
            let mut outputs = BTreeMap::new();
            for (pin, function) in table {
                let function = function.as_str().with_context(|| format!("{}: {name}: the function of {pin} must be a string", path.display()))?;
                crate::logic::Expr::parse(function).with_context(|| format!("{}: {name}: function of {pin}", path.display()))?;
                outputs.insert(pin.clone(), function.to_string());
            }
            let latch = match item.get("latch") {
                None => None,
                Some(latch) => Some(Latch { enable: string(latch, "enable", path)?, data: string(latch, "data", path)? }),
            };
            let drives = match item.get("drives") {
                None => Vec::new(),
                Some(Value::Array(pins)) => pins.iter().map(|pin| pin.as_str().map(String::from)).collect::<Option<Vec<_>>>().with_context(|| format!("{}: drives of {name} must name pins", path.display()))?,
                Some(_) => bail!("{}: drives of {name} must name pins", path.display()),
            };
            if latch.is_some() && outputs.is_empty() {
                bail!("{}: the latch {name} has no outputs", path.display());
            }
            let fanout = match item.get("fanout") {
                None => None,
                Some(fanout) => {
                    let cell = string(fanout, "cell", path)?;
                    let Some(Value::Table(table)) = fanout.get("pins") else { bail!("{}: fanout of {name} must have a table of pins", path.display()) };
                    let mut pins = BTreeMap::new();
                    for (output, input) in table {
                        let input = input.as_str().with_context(|| format!("{}: fanout of {name}: {output} must name an input of {cell}", path.display()))?;
                        pins.insert(output.clone(), input.to_string());
                    }
                    if latch.is_none() {
                        bail!("{}: {name} has a fanout but is no latch; only a latch's setup takes it", path.display());
                    }
                    if pins.keys().ne(outputs.keys()) {
                        bail!("{}: the fanout of {name} must take every output of it and nothing else", path.display());
                    }
                    Some(Fanout { cell, pins })
                }
            };
            for key in item.as_table().map(|table| table.keys().cloned().collect::<Vec<_>>()).unwrap_or_default() {
                if !["name", "outputs", "latch", "drives", "fanout"].contains(&key.as_str()) {
                    bail!("{}: {name} has an unknown key '{key}'", path.display());
                }
            }
            if cells.iter().any(|known: &CellPlan| known.name == name) {
                bail!("{}: {name} is planned twice", path.display());
            }
            cells.push(CellPlan { name, outputs, latch, drives, fanout });
        }
        for plan in &cells {
            if let Some(fanout) = &plan.fanout {
                let Some(target) = cells.iter().find(|cell| cell.name == fanout.cell && cell.name != plan.name) else {
                    bail!("{}: the fanout of {} is {}, which is not another planned cell", path.display(), plan.name, fanout.cell)
                };
                if target.outputs.is_empty() {
                    bail!("{}: the fanout of {} is {}, which has no outputs to load", path.display(), plan.name, fanout.cell);
                }
            }
        }
        let plan = Plan {
            slews_ps: numbers(&value, "slews_ps", path)?,
            loads_ff: numbers(&value, "loads_ff", path)?,
            constraint_slews_ps: numbers(&value, "constraint_slews_ps", path)?,
            cells,
        };
        if plan.cells.iter().any(|cell| cell.fanout.is_some()) && plan.loads_ff.len() < 2 {
            bail!("{}: a fanout's own outputs take the second of loads_ff, and there is only one", path.display());
        }
        Ok(plan)
    }

    pub fn cell(&self, name: &str) -> Option<&CellPlan> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn levels_are_read_as_arithmetic_of_vdd() {
        assert!((arithmetic("vdd - 0.3", 3.2).unwrap() - 2.9).abs() < 1e-12);
        assert!((arithmetic("(vdd - 1.15)*2", 3.2).unwrap() - 4.1).abs() < 1e-12);
        assert!((arithmetic("-0.5 + vdd", 3.0).unwrap() - 2.5).abs() < 1e-12);
        for text in ["vdd -", "vcc - 0.3", "vdd 0.3", "", "(vdd"] {
            assert!(arithmetic(text, 3.2).is_err(), "{text}");
        }
    }

    #[test]
    fn a_fanout_must_load_every_output_of_a_latch_with_another_planned_cell() {
        let folder = std::env::temp_dir().join(format!("charlib-fanout-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("charlib.toml");
        let head = "slews_ps = [5, 10]\nloads_ff = [2, 8]\nconstraint_slews_ps = [5]\n[[cell]]\nname = \"buf\"\noutputs = { Y = \"A\", Y_N = \"A_N\" }\n";
        let latch = "[[cell]]\nname = \"latch\"\noutputs = { Q = \"IQ\", Q_N = \"IQN\" }\nlatch = { enable = \"CLK\", data = \"D\" }\n";
        let good = format!("{head}{latch}fanout = {{ cell = \"buf\", pins = {{ Q = \"A\", Q_N = \"A_N\" }} }}\n");
        std::fs::write(&path, &good).unwrap();
        let plan = Plan::read(&path).unwrap();
        assert_eq!(plan.cell("latch").unwrap().fanout.as_ref().unwrap().pins["Q_N"], "A_N");
        let bad = [
            good.replace("pins = { Q = \"A\", Q_N = \"A_N\" }", "pins = { Q = \"A\" }"),
            good.replace("cell = \"buf\", pins", "cell = \"inv\", pins"),
            good.replace("cell = \"buf\", pins", "cell = \"latch\", pins"),
            good.replace("latch = { enable = \"CLK\", data = \"D\" }\n", ""),
            good.replace("loads_ff = [2, 8]", "loads_ff = [2]"),
            good.replace("pins = { Q = \"A\", Q_N = \"A_N\" }", "pins = { Q = 1, Q_N = \"A_N\" }"),
        ];
        for text in bad {
            std::fs::write(&path, &text).unwrap();
            assert!(Plan::read(&path).is_err(), "{text}");
        }
    }

    #[test]
    fn waveforms_must_rise_from_zero_to_one() {
        let good: Value = "w = [[0, 0], [1, 0.7], [3, 1]]".parse::<Value>().unwrap();
        assert_eq!(parse_waveform(&good["w"]).unwrap().len(), 3);
        for text in ["w = [[0, 0.1], [1, 1]]", "w = [[0, 0], [1, 0.9]]", "w = [[0, 0], [0, 1]]", "w = [[0, 0], [1, 0.6], [2, 0.5], [3, 1]]", "w = [[0, 0]]", "w = [[0, 0, 1], [1, 1]]"] {
            let bad: Value = text.parse::<Value>().unwrap();
            assert!(parse_waveform(&bad["w"]).is_err(), "{text}");
        }
    }
}
