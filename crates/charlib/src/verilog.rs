use crate::liberty::Group;
use anyhow::{bail, Context, Result};
use std::fmt::Write;

const HEADER: &str = "// charlib writes the timescale and the specify block from ";
const TIMESCALE: &str = "`timescale 1ns/1fs";

/// The table entry a specify delay takes: the second slew and load, about a fan-out of one
pub const DELAY_ENTRY: (usize, usize) = (1, 1);

fn entry(table: &Group, at: (usize, usize)) -> Result<f64> {
    let values = table.values()?;
    let row = values.get(at.0.min(values.len().saturating_sub(1))).with_context(|| format!("{} is empty", table.kind))?;
    row.get(at.1.min(row.len().saturating_sub(1))).copied().with_context(|| format!("{} has an empty row", table.kind))
}

fn delay_pair(timing: &Group) -> Result<(f64, f64)> {
    let rise = timing.children("cell_rise").next().context("an arc has no cell_rise")?;
    let fall = timing.children("cell_fall").next().context("an arc has no cell_fall")?;
    Ok((entry(rise, DELAY_ENTRY)?, entry(fall, DELAY_ENTRY)?))
}

fn constraint(timing: &Group, kind: &str) -> Result<f64> {
    let table = timing.children(kind).next().with_context(|| format!("a constraint has no {kind}"))?;
    entry(table, (0, 0))
}

fn ns(value: f64) -> String {
    format!("{value:.5}")
}

/// The specify block of one Liberty cell, or nothing for a cell with no arc
pub fn specify(cell: &Group) -> Result<Option<String>> {
    let data = cell.children("latch").next().and_then(|latch| latch.attribute("data_in")).map(String::from);
    let mut lines = Vec::new();
    let mut checks = Vec::new();
    for pin in cell.children("pin") {
        let name = pin.args.first().context("a pin has no name")?;
        for timing in pin.children("timing") {
            let related = timing.attribute("related_pin").context("an arc has no related_pin")?;
            match timing.attribute("timing_type").unwrap_or("combinational") {
                "combinational" => {
                    let (rise, fall) = delay_pair(timing)?;
                    lines.push(format!("        ({related} => {name}) = ({}, {});", ns(rise), ns(fall)));
                }
                kind @ ("rising_edge" | "falling_edge") => {
                    let (rise, fall) = delay_pair(timing)?;
                    let edge = if kind == "rising_edge" { "posedge" } else { "negedge" };
                    let source = data.as_deref().context("an edge arc in a cell with no latch data")?;
                    lines.push(format!("        ({edge} {related} => ({name} +: {source})) = ({}, {});", ns(rise), ns(fall)));
                }
                "setup_falling" | "hold_falling" => checks.push((name.clone(), related.to_string(), timing)),
                other => bail!("charlib cannot write a specify line for timing_type {other}"),
            }
        }
    }

    // one $setuphold per data edge, from the setup and hold of the same pin and sense
    let mut pins: Vec<(String, String)> = checks.iter().map(|(pin, related, _)| (pin.clone(), related.clone())).collect();
    pins.dedup();
    for (pin, related) in pins {
        let find = |kind: &str| checks.iter().find(|(name, clock, timing)| *name == pin && *clock == related && timing.attribute("timing_type") == Some(kind)).map(|(_, _, timing)| *timing);
        let (Some(setup), Some(hold)) = (find("setup_falling"), find("hold_falling")) else { bail!("{pin} has a setup without a hold, or a hold without a setup") };
        for (edge, kind) in [("posedge", "rise_constraint"), ("negedge", "fall_constraint")] {
            lines.push(format!("        $setuphold(negedge {related}, {edge} {pin}, {}, {});", ns(constraint(setup, kind)?), ns(constraint(hold, kind)?)));
        }
    }
    if lines.is_empty() {
        return Ok(None);
    }
    let mut block = String::from("    specify\n");
    for line in lines {
        let _ = writeln!(block, "{line}");
    }
    block.push_str("    endspecify\n");
    Ok(Some(block))
}

/// A cell's Verilog with the timescale and specify block of `liberty` in place of any written before
pub fn rewrite(source: &str, cell: &Group, liberty: &str) -> Result<String> {
    let mut lines: Vec<&str> = Vec::new();
    let mut inside = false;
    for line in source.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with(HEADER.trim()) || trimmed == TIMESCALE {
            continue;
        }
        if trimmed == "specify" {
            inside = true;
            if lines.last().is_some_and(|last| last.trim().is_empty()) {
                lines.pop();
            }
            continue;
        }
        if inside {
            inside = trimmed != "endspecify";
            continue;
        }
        lines.push(line);
    }
    if inside {
        bail!("a specify block is not closed");
    }
    let module = lines.iter().position(|line| line.trim_start().starts_with("module ")).context("the Verilog has no module")?;
    let end = lines.iter().rposition(|line| line.trim() == "endmodule").context("the Verilog has no endmodule")?;
    let Some(block) = specify(cell)? else { return Ok(lines.join("\n") + "\n") };

    let mut out = String::new();
    for line in &lines[..module] {
        let _ = writeln!(out, "{line}");
    }
    let _ = writeln!(out, "{HEADER}{liberty}");
    let _ = writeln!(out, "{TIMESCALE}");
    for line in &lines[module..end] {
        let _ = writeln!(out, "{line}");
    }
    if !out.ends_with("\n\n") {
        out.push('\n');
    }
    out.push_str(&block);
    out.push('\n');
    for line in &lines[end..] {
        let _ = writeln!(out, "{line}");
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read;

    const LIBERTY: &str = r#"library (x) { cell (b) {
      pin (A) { direction : input; }
      pin (Y) { direction : output; function : "A";
        timing () { related_pin : "A"; timing_type : combinational;
          cell_rise (t) { values ("1, 2", "3, 0.004"); }
          cell_fall (t) { values ("1, 2", "3, 0.005"); } } } } }"#;

    #[test]
    fn delays_come_from_the_fan_out_one_entry() {
        let library = read(LIBERTY).unwrap();
        let block = specify(&library.groups[0]).unwrap().unwrap();
        assert!(block.contains("(A => Y) = (0.00400, 0.00500);"), "{block}");
    }

    #[test]
    fn a_second_rewrite_changes_nothing() {
        let library = read(LIBERTY).unwrap();
        let source = "// b buffer\nmodule b (input A, output Y);\n    assign Y = A;\nendmodule\n";
        let once = rewrite(source, &library.groups[0], "lib/x.lib").unwrap();
        assert!(once.starts_with("// b buffer\n// charlib writes"));
        assert_eq!(rewrite(&once, &library.groups[0], "lib/x.lib").unwrap(), once);
    }

    #[test]
    fn a_cut_specify_block_or_module_is_refused() {
        let library = read(LIBERTY).unwrap();
        assert!(rewrite("module b (input A);\n    specify\nendmodule\n", &library.groups[0], "x").is_err());
        assert!(rewrite("// nothing\n", &library.groups[0], "x").is_err());
    }

    #[test]
    fn a_setup_needs_its_hold() {
        let text = r#"library (x) { cell (l) { latch ("IQ", "IQN") { enable : "CLK"; data_in : "D"; }
          pin (D) { timing () { related_pin : "CLK"; timing_type : setup_falling;
            rise_constraint (c) { values ("1, 2", "3, 4"); } fall_constraint (c) { values ("1, 2", "3, 4"); } } } } }"#;
        let library = read(text).unwrap();
        assert!(specify(&library.groups[0]).is_err());
    }
}
