use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub usage: String,
}

/// What Liberty takes from a cell's LEF: its size and its pins in order
#[derive(Debug, Clone, PartialEq)]
pub struct Macro {
    pub name: String,
    pub width: f64,
    pub height: f64,
    pub pins: Vec<Pin>,
}

impl Macro {
    pub fn area(&self) -> f64 {
        self.width * self.height
    }

    /// Reads the macro `name` from the first of the files that holds it
    pub fn read(files: &[impl AsRef<Path>], name: &str) -> Result<Macro> {
        for file in files {
            let file = file.as_ref();
            let text = std::fs::read_to_string(file).with_context(|| format!("cannot read {}", file.display()))?;
            if let Some(found) = parse(&text, name).with_context(|| format!("{}", file.display()))? {
                return Ok(found);
            }
        }
        bail!("no LEF file holds MACRO {name}")
    }
}

fn parse(text: &str, name: &str) -> Result<Option<Macro>> {
    let mut lines = text.lines().map(str::trim).enumerate();
    while let Some((_, line)) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 2 || words[0] != "MACRO" || words[1] != name {
            continue;
        }
        let mut size = None;
        let mut pins = Vec::new();
        let mut current: Option<Pin> = None;
        for (number, line) in lines.by_ref() {
            let words: Vec<&str> = line.trim_end_matches(';').split_whitespace().collect();
            match words.as_slice() {
                ["SIZE", width, "BY", height] if current.is_none() => {
                    let width = width.parse::<f64>().with_context(|| format!("line {}: SIZE", number + 1))?;
                    let height = height.parse::<f64>().with_context(|| format!("line {}: SIZE", number + 1))?;
                    size = Some((width, height));
                }
                ["PIN", pin] => current = Some(Pin { name: pin.to_string(), usage: "SIGNAL".into() }),
                ["USE", usage] => {
                    if let Some(pin) = current.as_mut() {
                        pin.usage = usage.to_string();
                    }
                }
                ["END", end] if current.as_ref().is_some_and(|pin| pin.name == *end) => pins.push(current.take().unwrap()),
                ["END", end] if *end == name => {
                    let Some((width, height)) = size else { bail!("MACRO {name} has no SIZE") };
                    if current.is_some() {
                        bail!("MACRO {name} ends inside a PIN");
                    }
                    return Ok(Some(Macro { name: name.to_string(), width, height, pins }));
                }
                _ => {}
            }
        }
        bail!("MACRO {name} has no END");
    }
    Ok(None)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "MACRO cml_x\n  CLASS CORE ;\n  SIZE 14.4 BY 30.24 ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n    END\n  END A\n  PIN VCC\n    USE POWER ;\n  END VCC\nEND cml_x\n";

    #[test]
    fn size_and_pins() {
        let found = parse(CELL, "cml_x").unwrap().unwrap();
        assert_eq!(found.pins.len(), 2);
        assert_eq!(found.pins[1], Pin { name: "VCC".into(), usage: "POWER".into() });
        assert!((found.area() - 435.456).abs() < 1e-9);
    }

    #[test]
    fn a_missing_or_cut_macro_is_refused() {
        assert!(parse(CELL, "cml_y").unwrap().is_none());
        assert!(parse(&CELL.replace("END cml_x\n", ""), "cml_x").is_err());
        assert!(parse(&CELL.replace("  SIZE 14.4 BY 30.24 ;\n", ""), "cml_x").is_err());
        assert!(parse(&CELL.replace("14.4", "wide"), "cml_x").is_err());
    }
}
