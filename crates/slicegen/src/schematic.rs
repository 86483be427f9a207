//! The hand-written SPICE schematic of one cell

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub model: String,
    pub nets: Vec<String>,
    pub params: BTreeMap<String, String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

/// Terminal count of each kit device that slicegen can place
pub fn terminals(model: &str) -> Option<&'static [&'static str]> {
    match model {
        "npn13G2" => Some(&["C", "B", "E", "S"]),
        "rppd" => Some(&["1", "2", "S"]),
        _ => None,
    }
}

pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .find(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-' || c == '+' || c == 'e'))
        .unwrap_or(lower.len());
    // an exponent 'e' is part of the number only when digits follow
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
    Some(value * scale)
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
                    let ports = words[2..].iter().filter(|word| !word.contains('=')).map(|word| word.to_string()).collect();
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
            if keyword.starts_with('.') {
                continue;
            }
            if !in_cell {
                continue;
            }
            let Some(current) = found.as_mut() else {
                continue;
            };
            if current.ports.is_empty() {
                bail!("line {number_of_line}: subcircuit {cell} has no ports");
            }
            if !keyword.starts_with('x') {
                bail!("line {number_of_line}: {} is not a subcircuit instance; slicegen places only kit devices", words[0]);
            }
            let positional: Vec<&str> = words[1..].iter().copied().filter(|word| !word.contains('=')).collect();
            let Some((model, nets)) = positional.split_last() else {
                bail!("line {number_of_line}: instance {} has no nets or model", words[0]);
            };
            let Some(expected) = terminals(model) else {
                bail!("line {number_of_line}: instance {} uses {model}, which is not npn13G2 or rppd", words[0]);
            };
            if nets.len() != expected.len() {
                bail!("line {number_of_line}: instance {} has {} nets, {model} takes {}", words[0], nets.len(), expected.len());
            }
            let mut params = BTreeMap::new();
            for word in words.iter().filter(|word| word.contains('=')) {
                let (key, value) = word.split_once('=').unwrap_or_default();
                if key.is_empty() || value.is_empty() || number(value).is_none() {
                    bail!("line {number_of_line}: instance {} has a garbled parameter {word}", words[0]);
                }
                params.insert(key.to_ascii_lowercase(), value.to_string());
            }
            current.instances.push(Instance {
                name: words[0].to_string(),
                model: model.to_string(),
                nets: nets.iter().map(|net| net.to_string()).collect(),
                params,
            });
        }
        if inside {
            bail!("a .subckt is not closed by .ends");
        }
        let Some(schematic) = found else {
            bail!("no subcircuit named {cell}");
        };
        if schematic.instances.is_empty() {
            bail!("subcircuit {cell} has no devices");
        }
        Ok(schematic)
    }

    /// Name of the device variant that flow/devices.py writes for an instance
    pub fn variant(&self, instance: &Instance) -> Result<String> {
        let get = |key: &str| -> Result<f64> {
            let text = instance
                .params
                .get(key)
                .with_context(|| format!("cell {}: device {} has no parameter {key}", self.name, instance.name))?;
            number(text).with_context(|| format!("cell {}: device {} has a garbled {key}", self.name, instance.name))
        };
        match instance.model.as_str() {
            "npn13G2" => {
                let nx = if instance.params.contains_key("nx") { get("nx")? } else { 1.0 };
                Ok(format!("npn13G2_nx{}", nx.round() as i64))
            }
            "rppd" => {
                let width = (get("w")? * 1e9).round() as i64;
                let length = (get("l")? * 1e9).round() as i64;
                Ok(format!("rppd_w{width}_l{length}"))
            }
            other => bail!("cell {}: device {} uses {other}", self.name, instance.name),
        }
    }
}
