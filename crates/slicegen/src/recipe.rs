//! Placement recipe of one cell (cells/NAME/recipe.toml)

use crate::template as t;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(untagged)]
pub enum Row {
    /// "lower" or "upper" for an npn13G2, "top" (hangs from VCC) or "bottom" (stands on VEE) for an rppd
    Named(String),
    /// grid row of an rppd's lower head, or of the lower via row of a cap_cmim's stacks
    Track(usize),
}

impl std::fmt::Display for Row {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Row::Named(name) => write!(formatter, "\"{name}\""),
            Row::Track(row) => write!(formatter, "{row}"),
        }
    }
}

/// A cap_cmim's column is the left column of its landing stack, and its plate stands to the right of
/// the landing, or to the left with mirror
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DevicePlacement {
    pub column: usize,
    pub row: Row,
    #[serde(default)]
    pub mirror: bool,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinPlacement {
    pub column: usize,
    pub row: usize,
    pub direction: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Recipe {
    pub cell: String,
    pub sites: usize,
    #[serde(default)]
    pub device: BTreeMap<String, DevicePlacement>,
    #[serde(default)]
    pub pin: BTreeMap<String, PinPlacement>,
    #[serde(default)]
    pub net_ma: BTreeMap<String, f64>,
    /// Worst current of one device terminal's branch, keyed "DEVICE.TERMINAL"
    #[serde(default)]
    pub terminal_ma: BTreeMap<String, f64>,
}

/// Narrowest cell: its TopMetal1 twins must be 1.64 um wide (TM1.a), and 1.92 um is four sites
pub const MIN_SITES: usize = 4;

impl Recipe {
    pub fn read(path: &Path, cell: &str) -> Result<Recipe> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cell {cell}: cannot read recipe {}", path.display()))?;
        Recipe::parse(&text).with_context(|| format!("cell {cell}: recipe {}", path.display()))
    }

    /// Reads a recipe and bounds every number in it by the template before anything uses it
    pub fn parse(text: &str) -> Result<Recipe> {
        let recipe: Recipe = toml::from_str(text).context("the recipe is garbled")?;
        if !(MIN_SITES..=t::MAX_SITES).contains(&recipe.sites) {
            bail!("sites = {}; a cell is {MIN_SITES} to {} sites wide", recipe.sites, t::MAX_SITES);
        }
        let last_column = recipe.sites - 1;
        for (device, spot) in &recipe.device {
            if spot.column > last_column {
                bail!(
                    "device {device}: column = {} is off the cell; with sites = {} a column is 0 to {last_column}",
                    spot.column,
                    recipe.sites
                );
            }
            if let Row::Track(row) = spot.row {
                if row >= t::ROWS {
                    bail!("device {device}: row = {row} is off the grid; grid rows run from 0 to {}", t::ROWS - 1);
                }
            }
        }
        for (pin, spot) in &recipe.pin {
            // a pin is three grid cells high and keeps off the cell's outer columns
            if spot.column < 1 || spot.column >= last_column {
                bail!(
                    "pin {pin}: column = {} is off the routing grid; with sites = {} a pin takes column 1 to {}",
                    spot.column,
                    recipe.sites,
                    last_column - 1
                );
            }
            if spot.row < 1 || spot.row >= t::ROWS - 1 {
                bail!("pin {pin}: row = {} is off the routing grid; a pin takes row 1 to {}", spot.row, t::ROWS - 2);
            }
            if !["input", "output"].contains(&spot.direction.as_str()) {
                bail!("pin {pin}: direction = \"{}\"; a pin is \"input\" or \"output\"", spot.direction);
            }
        }
        for (net, current) in &recipe.net_ma {
            if !(*current > 0.0) || !current.is_finite() {
                bail!("net {net}: {net} = {current} in [net_ma]; every net current is a positive number of mA (flow/net_currents.py writes them)");
            }
        }
        for (key, current) in &recipe.terminal_ma {
            let device = key.split_once('.').map(|(device, _)| device).unwrap_or("");
            if !recipe.device.contains_key(device) {
                bail!("\"{key}\" in [terminal_ma] names no placed device; a key is DEVICE.TERMINAL");
            }
            if !(*current > 0.0) || !current.is_finite() {
                bail!("\"{key}\" = {current} in [terminal_ma]; every terminal current is a positive number of mA (flow/net_currents.py writes them)");
            }
        }
        Ok(recipe)
    }
}
