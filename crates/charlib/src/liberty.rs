use crate::characterise::{ArcKind, CellResult, Check, Direction};
use crate::config::Corner;
use crate::tables::Table;
use anyhow::{bail, Context, Result};
use std::fmt::Write;

fn index(values: &[f64], scale: f64) -> String {
    values.iter().map(|value| number(value * scale)).collect::<Vec<_>>().join(", ")
}

fn number(value: f64) -> String {
    let text = format!("{value:.5}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".into()
    } else {
        text.to_string()
    }
}

fn table(out: &mut String, name: &str, template: &str, table: &Table, scale_1: f64, scale_2: f64, scale: f64) {
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", index(row, scale))).collect();
    let _ = writeln!(out, "        {name} ({template}) {{");
    let _ = writeln!(out, "          index_1 (\"{}\");", index(&table.index_1, scale_1));
    let _ = writeln!(out, "          index_2 (\"{}\");", index(&table.index_2, scale_2));
    let _ = writeln!(out, "          values ( \\\n            {} );", rows.join(", \\\n            "));
    let _ = writeln!(out, "        }}");
}

const NS: f64 = 1e9;
const PS_TO_NS: f64 = 1e-3;
const TO_FF: f64 = 1e15;
const TO_FJ: f64 = 1e15;
const TO_NW: f64 = 1e9;

/// Liberty text of a corner; slews and loads of the grids are in ps and fF
pub fn write(corner: &Corner, cells: &[CellResult], slews_ps: &[f64], loads_ff: &[f64], constraint_slews_ps: &[f64]) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "/* charlib wrote this file from the netlists of signoff extract at corner {} ({} V, {} C) */", corner.name, corner.vdd, corner.temp);
    let _ = writeln!(out, "library (cml_{}) {{", corner.name);
    for line in [
        "delay_model : table_lookup;",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "pulling_resistance_unit : \"1kohm\";",
        "leakage_power_unit : \"1nW\";",
        "capacitive_load_unit (1, ff);",
        "nom_process : 1;",
    ] {
        let _ = writeln!(out, "  {line}");
    }
    let _ = writeln!(out, "  nom_voltage : {};", corner.vdd);
    let _ = writeln!(out, "  nom_temperature : {};", corner.temp);
    let _ = writeln!(out, "  operating_conditions ({}) {{", corner.name);
    let _ = writeln!(out, "    process : 1;\n    voltage : {};\n    temperature : {};\n  }}", corner.vdd, corner.temp);
    let _ = writeln!(out, "  default_operating_conditions : {};", corner.name);

    // thresholds are shares of each signal's own swing, since no CML signal reaches either rail
    for (name, value) in [
        ("input_threshold_pct_rise", 50),
        ("input_threshold_pct_fall", 50),
        ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50),
        ("slew_lower_threshold_pct_rise", 20),
        ("slew_upper_threshold_pct_rise", 80),
        ("slew_lower_threshold_pct_fall", 20),
        ("slew_upper_threshold_pct_fall", 80),
    ] {
        let _ = writeln!(out, "  {name} : {value};");
    }
    let _ = writeln!(out, "  slew_derate_from_library : 1;");
    let _ = writeln!(out, "  voltage_map (VCC, {});\n  voltage_map (VEE, 0);", corner.vdd);
    let _ = writeln!(out, "  lu_table_template (delay_template) {{");
    let _ = writeln!(out, "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;");
    let _ = writeln!(out, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", index(slews_ps, PS_TO_NS), index(loads_ff, 1.0));
    let _ = writeln!(out, "  power_lut_template (energy_template) {{");
    let _ = writeln!(out, "    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;");
    let _ = writeln!(out, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", index(slews_ps, PS_TO_NS), index(loads_ff, 1.0));
    let _ = writeln!(out, "  lu_table_template (constraint_template) {{");
    let _ = writeln!(out, "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;");
    let _ = writeln!(out, "    index_1 (\"{0}\");\n    index_2 (\"{0}\");\n  }}", index(constraint_slews_ps, PS_TO_NS));

    for cell in cells {
        write_cell(&mut out, cell);
    }
    let _ = writeln!(out, "}}");
    out
}

fn write_cell(out: &mut String, cell: &CellResult) {
    let _ = writeln!(out, "  cell ({}) {{", cell.name);
    let _ = writeln!(out, "    area : {};", number(cell.area));
    if !cell.leakage.is_empty() {
        let total: f64 = cell.leakage.iter().map(|(_, watts)| watts).sum::<f64>() / cell.leakage.len() as f64;
        let _ = writeln!(out, "    cell_leakage_power : {:.1};", total * TO_NW);
        for (state, watts) in &cell.leakage {
            let _ = writeln!(out, "    leakage_power () {{\n      when : \"{state}\";\n      value : {:.1};\n    }}", watts * TO_NW);
        }
    }
    for (name, kind) in &cell.supplies {
        let _ = writeln!(out, "    pg_pin ({name}) {{\n      voltage_name : {name};\n      pg_type : {kind};\n    }}");
    }
    if let Some(latch) = &cell.latch {
        let _ = writeln!(out, "    latch (\"IQ\", \"IQN\") {{\n      enable : \"{}\";\n      data_in : \"{}\";\n    }}", latch.enable, latch.data);
    }
    for pin in &cell.pins {
        let _ = writeln!(out, "    pin ({}) {{", pin.name);
        let direction = if pin.direction == Direction::Output { "output" } else { "input" };
        let _ = writeln!(out, "      direction : {direction};");
        if let Some(farads) = pin.capacitance {
            let _ = writeln!(out, "      capacitance : {};", number(farads * TO_FF));
        }
        if let Some(complement) = &pin.complement {
            let _ = writeln!(out, "      complementary_pin : \"{complement}\";");
        }
        if let Some(function) = &pin.function {
            let _ = writeln!(out, "      function : \"{function}\";");
            if let Some(limit) = cell.max_capacitance {
                let _ = writeln!(out, "      max_capacitance : {};", number(limit * TO_FF));
            }
        }
        for constraint in cell.constraints.iter().filter(|constraint| constraint.pin == pin.name) {
            let kind = match constraint.check {
                Check::Setup => "setup_falling",
                Check::Hold => "hold_falling",
            };
            let _ = writeln!(out, "      timing () {{\n        related_pin : \"{}\";\n        timing_type : {kind};", constraint.related);
            table(out, "rise_constraint", "constraint_template", &constraint.rise, PS_TO_NS, PS_TO_NS, NS);
            table(out, "fall_constraint", "constraint_template", &constraint.fall, PS_TO_NS, PS_TO_NS, NS);
            let _ = writeln!(out, "      }}");
        }
        for arc in cell.arcs.iter().filter(|arc| arc.to == pin.name) {
            let sense = match (arc.positive, arc.negative) {
                (true, false) => "positive_unate",
                (false, true) => "negative_unate",
                _ => "non_unate",
            };
            let kind = match arc.kind {
                ArcKind::Combinational => "combinational",
                ArcKind::RisingEdge => "rising_edge",
                ArcKind::FallingEdge => "falling_edge",
            };
            let _ = writeln!(out, "      timing () {{\n        related_pin : \"{}\";\n        timing_sense : {sense};\n        timing_type : {kind};", arc.from);
            table(out, "cell_rise", "delay_template", &arc.cell_rise, PS_TO_NS, 1.0, NS);
            table(out, "rise_transition", "delay_template", &arc.rise_transition, PS_TO_NS, 1.0, NS);
            table(out, "cell_fall", "delay_template", &arc.cell_fall, PS_TO_NS, 1.0, NS);
            table(out, "fall_transition", "delay_template", &arc.fall_transition, PS_TO_NS, 1.0, NS);
            let _ = writeln!(out, "      }}");
        }
        for power in cell.powers.iter().filter(|power| power.pin == pin.name) {
            let _ = writeln!(out, "      internal_power () {{\n        related_pin : \"{}\";", power.related);
            table(out, "rise_power", "energy_template", &power.rise, PS_TO_NS, 1.0, TO_FJ);
            table(out, "fall_power", "energy_template", &power.fall, PS_TO_NS, 1.0, TO_FJ);
            let _ = writeln!(out, "      }}");
        }
        let _ = writeln!(out, "    }}");
    }
    let _ = writeln!(out, "  }}");
}

/// A Liberty group as read back: its kind, arguments, simple and complex attributes and subgroups
#[derive(Debug, Clone, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(key, _)| key == name).and_then(|(_, values)| values.first()).map(String::as_str)
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// Numbers of a table's values, row by row
    pub fn values(&self) -> Result<Vec<Vec<f64>>> {
        let (_, rows) = self.attributes.iter().find(|(key, _)| key == "values").with_context(|| format!("{} has no values", self.kind))?;
        rows.iter()
            .map(|row| row.split(',').map(|word| word.trim().parse::<f64>().with_context(|| format!("{}: cannot read '{word}'", self.kind))).collect())
            .collect()
    }

    pub fn index(&self, name: &str) -> Result<Vec<f64>> {
        let (_, values) = self.attributes.iter().find(|(key, _)| key == name).with_context(|| format!("{} has no {name}", self.kind))?;
        let text = values.first().with_context(|| format!("{} has an empty {name}", self.kind))?;
        text.split(',').map(|word| word.trim().parse::<f64>().with_context(|| format!("{}: cannot read '{word}'", self.kind))).collect()
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Symbol(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut position = 0;
    let mut line = 1;
    while position < chars.len() {
        let c = chars[position];
        match c {
            '\n' => {
                line += 1;
                position += 1;
            }
            '\\' => position += 1,
            c if c.is_whitespace() => position += 1,
            '/' if chars.get(position + 1) == Some(&'*') => {
                let mut end = position + 2;
                while end + 1 < chars.len() && !(chars[end] == '*' && chars[end + 1] == '/') {
                    if chars[end] == '\n' {
                        line += 1;
                    }
                    end += 1;
                }
                if end + 1 >= chars.len() {
                    bail!("line {line}: a comment is not closed");
                }
                position = end + 2;
            }
            '"' => {
                let mut end = position + 1;
                while end < chars.len() && chars[end] != '"' {
                    end += 1;
                }
                if end >= chars.len() {
                    bail!("line {line}: a string is not closed");
                }
                let text: String = chars[position + 1..end].iter().filter(|c| **c != '\\' && **c != '\n').collect();
                found.push((Token::Text(text), line));
                position = end + 1;
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                found.push((Token::Symbol(c), line));
                position += 1;
            }
            _ => {
                let start = position;
                while position < chars.len() && !chars[position].is_whitespace() && !"(){}:;,\"".contains(chars[position]) {
                    position += 1;
                }
                found.push((Token::Word(chars[start..position].iter().collect()), line));
            }
        }
    }
    Ok(found)
}

/// Reads a Liberty file into its library group
pub fn read(text: &str) -> Result<Group> {
    let tokens = tokens(text)?;
    let mut position = 0;
    let mut top = Vec::new();
    let group = parse_statement(&tokens, &mut position, &mut top)?.context("the file holds no library group")?;
    if group.kind != "library" {
        bail!("the file's top group is '{}', not library", group.kind);
    }
    if position != tokens.len() {
        bail!("line {}: text after the library group", tokens[position].1);
    }
    Ok(group)
}

fn word(token: &Token) -> Option<String> {
    match token {
        Token::Word(text) | Token::Text(text) => Some(text.clone()),
        Token::Symbol(_) => None,
    }
}

/// One statement: a group comes back, an attribute goes into `attributes`
fn parse_statement(tokens: &[(Token, usize)], position: &mut usize, attributes: &mut Vec<(String, Vec<String>)>) -> Result<Option<Group>> {
    let line = tokens.get(*position).map(|(_, line)| *line).unwrap_or(0);
    let Some(name) = tokens.get(*position).and_then(|(token, _)| word(token)) else { bail!("line {line}: a name is expected") };
    *position += 1;
    match tokens.get(*position).map(|(token, _)| token) {
        Some(Token::Symbol(':')) => {
            *position += 1;
            let mut values = Vec::new();
            while let Some((token, _)) = tokens.get(*position) {
                match token {
                    Token::Symbol(';') => break,
                    _ => values.push(word(token).with_context(|| format!("line {line}: {name} has a stray symbol"))?),
                }
                *position += 1;
            }
            if tokens.get(*position).map(|(token, _)| token) != Some(&Token::Symbol(';')) {
                bail!("line {line}: {name} is not ended by ';'");
            }
            *position += 1;
            attributes.push((name, vec![values.join(" ")]));
            Ok(None)
        }
        Some(Token::Symbol('(')) => {
            *position += 1;
            let mut args = Vec::new();
            loop {
                match tokens.get(*position).map(|(token, _)| token) {
                    Some(Token::Symbol(')')) => break,
                    Some(Token::Symbol(',')) => {}
                    Some(token) => args.push(word(token).with_context(|| format!("line {line}: {name} has a stray symbol"))?),
                    None => bail!("line {line}: {name} is not closed"),
                }
                *position += 1;
            }
            *position += 1;
            match tokens.get(*position).map(|(token, _)| token) {
                Some(Token::Symbol(';')) => {
                    *position += 1;
                    attributes.push((name, args));
                    Ok(None)
                }
                Some(Token::Symbol('{')) => {
                    *position += 1;
                    let mut group = Group { kind: name, args, ..Default::default() };
                    loop {
                        match tokens.get(*position).map(|(token, _)| token) {
                            Some(Token::Symbol('}')) => {
                                *position += 1;
                                break;
                            }
                            None => bail!("line {line}: group {} is not closed", group.kind),
                            _ => {
                                if let Some(child) = parse_statement(tokens, position, &mut group.attributes)? {
                                    group.groups.push(child);
                                }
                            }
                        }
                    }
                    Ok(Some(group))
                }
                // a complex attribute may end at the line's end without ';'
                _ => {
                    attributes.push((name, args));
                    Ok(None)
                }
            }
        }
        _ => bail!("line {line}: '{name}' is followed by neither ':' nor '('"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn groups_attributes_and_tables_read_back() {
        let text = "/* a */ library (x) { time_unit : \"1ns\"; capacitive_load_unit (1, ff);\n cell (c) { area : 2; pin (Y) { timing () { cell_rise (t) { index_1 (\"0.005, 0.06\"); values ( \\\n \"1, 2\", \\\n \"3, 4\" ); } } } } }";
        let library = read(text).unwrap();
        assert_eq!(library.attribute("time_unit"), Some("1ns"));
        let cell = library.children("cell").next().unwrap();
        assert_eq!(cell.attribute("area"), Some("2"));
        let table = cell.children("pin").next().unwrap().children("timing").next().unwrap().children("cell_rise").next().unwrap();
        assert_eq!(table.values().unwrap(), vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        assert_eq!(table.index("index_1").unwrap(), vec![0.005, 0.06]);
    }

    #[test]
    fn cut_or_garbled_liberty_is_refused() {
        for text in ["library (x) { area : 2; ", "library (x) { area 2; }", "cell (x) { }", "library (x) { a : \"b; }", "library (x) { } }", "/* open library (x) { }"] {
            assert!(read(text).is_err(), "{text}");
        }
        let library = read("library (x) { cell (c) { pin (Y) { t () { values (\"1, two\"); } } } }").unwrap();
        let group = &library.groups[0].groups[0].groups[0];
        assert!(group.values().is_err());
    }

    #[test]
    fn numbers_are_short_and_never_negative_zero() {
        assert_eq!(number(0.0052300), "0.00523");
        assert_eq!(number(-0.000001), "0");
        assert_eq!(number(30.0), "30");
    }
}
