//! The hand-written SPICE schematic of one cell, the only reader of cells/NAME/NAME.spice

use crate::kinds::{self, PcellValue, Variant};
use anyhow::{bail, Context, Result};
use serde_json::{json, Value};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub model: String,
    pub nets: Vec<String>,
    /// Parameters by lower-case name, with their text as written
    pub params: BTreeMap<String, String>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

/// A SPICE number with its scale suffix; letters after the suffix are ignored, as ngspice does
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .find(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-' || c == '+' || c == 'e'))
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().ok()?;
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            Some('g') => 1e9,
            Some(_) => return None,
        }
    };
    value.is_finite().then_some(value * scale)
}

impl Schematic {
    pub fn read(path: &Path, cell: &str) -> Result<Schematic> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cell {cell}: cannot read schematic {}", path.display()))?;
        Schematic::parse(&text, cell).with_context(|| format!("cell {cell}: schematic {}", path.display()))
    }

    pub fn parse(text: &str, cell: &str) -> Result<Schematic> {
        let mut lines: Vec<(usize, String)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = raw.split(';').next().unwrap_or("").trim_end();
            let trimmed = line.trim_start();
            if trimmed.is_empty() || trimmed.starts_with('*') {
                continue;
            }
            if let Some(rest) = trimmed.strip_prefix('+') {
                match lines.last_mut() {
                    Some(last) => last.1.push_str(&format!(" {rest}")),
                    None => bail!("line {}: a continuation line with nothing to continue", index + 1),
                }
            } else {
                lines.push((index + 1, trimmed.to_string()));
            }
        }

        // other subcircuits in the file are allowed and not read
        let mut found: Option<Schematic> = None;
        let mut inside = false;
        let mut in_cell = false;
        for (number_of_line, line) in &lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let keyword = words[0].to_ascii_lowercase();
            if keyword == ".subckt" {
                if inside {
                    bail!("line {number_of_line}: .subckt inside another subcircuit");
                }
                if words.len() < 2 {
                    bail!("line {number_of_line}: .subckt without a name");
                }
                inside = true;
                in_cell = words[1] == cell;
                if in_cell {
                    if found.is_some() {
                        bail!("line {number_of_line}: subcircuit {cell} is defined twice");
                    }
                    let ports: Vec<String> = words[2..].iter().filter(|word| !word.contains('=')).map(|word| word.to_string()).collect();
                    if let Some(port) = ports.iter().enumerate().find_map(|(index, port)| ports[..index].contains(port).then_some(port)) {
                        bail!("line {number_of_line}: subcircuit {cell} names port {port} twice");
                    }
                    if ports.is_empty() {
                        bail!("line {number_of_line}: subcircuit {cell} has no ports");
                    }
                    found = Some(Schematic { name: cell.to_string(), ports, instances: Vec::new() });
                }
                continue;
            }
            if keyword == ".ends" {
                if !inside {
                    bail!("line {number_of_line}: .ends without .subckt");
                }
                inside = false;
                in_cell = false;
                continue;
            }
            if !inside {
                if keyword == ".end" {
                    continue;
                }
                bail!("line {number_of_line}: {} stands outside any subcircuit; a cell file holds subcircuits only", words[0]);
            }
            if !in_cell {
                continue;
            }
            let Some(current) = found.as_mut() else {
                continue;
            };
            if !keyword.starts_with('x') {
                bail!("line {number_of_line}: {} is not a subcircuit instance; slicegen places only kit devices", words[0]);
            }
            let instance = instance(*number_of_line, &words)?;
            if let Some(first) = current.instances.iter().find(|other| other.name.eq_ignore_ascii_case(&instance.name)) {
                bail!(
                    "line {number_of_line}: device {} is named twice (lines {} and {number_of_line}); every device needs \
                     a name of its own, and ngspice does not tell case apart",
                    instance.name,
                    first.line
                );
            }
            current.instances.push(instance);
        }
        if inside {
            bail!("a .subckt is not closed by .ends");
        }
        let Some(schematic) = found else {
            bail!("no subcircuit named {cell}");
        };
        Ok(schematic)
    }

    /// Name of the drawn variant of an instance, the cell that build/devices holds for it
    pub fn variant(&self, instance: &Instance) -> Result<String> {
        Ok(variant(instance).with_context(|| format!("cell {}", self.name))?.name)
    }

    /// Ports and devices with their variants and PCell parameters, for the flow's Python scripts
    pub fn to_json(&self) -> Result<Value> {
        let mut devices = Vec::new();
        for instance in &self.instances {
            let variant = variant(instance).with_context(|| format!("cell {}", self.name))?;
            let terminals = kinds::kind(&instance.model).map(|kind| kind.terminals().to_vec()).unwrap_or_default();
            let params: serde_json::Map<String, Value> = variant
                .params
                .iter()
                .map(|(key, value)| {
                    let value = match value {
                        PcellValue::Integer(number) => json!(number),
                        PcellValue::Text(text) => json!(text),
                    };
                    (key.to_string(), value)
                })
                .collect();
            devices.push(json!({
                "name": instance.name,
                "model": instance.model,
                "nets": instance.nets,
                "terminals": terminals,
                "params": instance.params,
                "line": instance.line,
                "variant": variant.name,
                "pcell": { "name": variant.pcell, "params": params },
            }));
        }
        Ok(json!({ "cell": self.name, "ports": self.ports, "devices": devices }))
    }
}

fn variant(instance: &Instance) -> Result<Variant> {
    let kind = kinds::kind(&instance.model).with_context(|| format!("device {} uses {}", instance.name, instance.model))?;
    kind.variant(instance)
}

fn instance(line: usize, words: &[&str]) -> Result<Instance> {
    let name = words[0];
    let positional: Vec<&str> = words[1..].iter().copied().filter(|word| !word.contains('=')).collect();
    let Some((model, nets)) = positional.split_last() else {
        bail!("line {line}: instance {name} has no nets or model");
    };
    let Some(kind) = kinds::kind(model) else {
        bail!("line {line}: instance {name} uses {model}, which is not {}", kinds::known_models());
    };
    let expected = kind.terminals();
    if nets.len() != expected.len() {
        bail!("line {line}: instance {name} has {} nets, {model} takes {}", nets.len(), expected.len());
    }
    let mut params = BTreeMap::new();
    for word in words.iter().filter(|word| word.contains('=')) {
        let (key, value) = word.split_once('=').unwrap_or_default();
        if key.is_empty() || value.is_empty() || number(value).is_none() {
            bail!("line {line}: instance {name} has a garbled parameter {word}");
        }
        let key = key.to_ascii_lowercase();
        if !kind.parameters().contains(&key.as_str()) {
            bail!("line {line}: instance {name} has parameter {word}; slicegen draws {model} from {} only", kind.parameters().join(", "));
        }
        if params.insert(key, value.to_string()).is_some() {
            bail!("line {line}: instance {name} gives {word} twice");
        }
    }
    let instance = Instance {
        name: name.to_string(),
        model: model.to_string(),
        nets: nets.iter().map(|net| net.to_string()).collect(),
        params,
        line,
    };
    kind.variant(&instance).with_context(|| format!("line {line}"))?;
    Ok(instance)
}
