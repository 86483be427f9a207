//! Placement recipe of one cell (cells/NAME/recipe.toml)

use anyhow::{Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(untagged)]
pub enum Row {
    /// "lower" or "upper" for an npn13G2, "top" (hangs from VCC) or "bottom" (stands on VEE) for an rppd
    Named(String),
    /// grid row of an rppd's lower head
    Track(usize),
}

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
}

impl Recipe {
    pub fn read(path: &Path, cell: &str) -> Result<Recipe> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cell {cell}: cannot read recipe {}", path.display()))?;
        Recipe::parse(&text).with_context(|| format!("cell {cell}: recipe {} is garbled", path.display()))
    }

    pub fn parse(text: &str) -> Result<Recipe> {
        let recipe: Recipe = toml::from_str(text)?;
        for (net, current) in &recipe.net_ma {
            if !current.is_finite() || *current < 0.0 {
                anyhow::bail!("net {net} has current {current} mA");
            }
        }
        Ok(recipe)
    }
}
