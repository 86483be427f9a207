//! Kit devices that slicegen can place, one file for each kind

mod cmim;
mod npn13g2;
mod rppd;

use crate::cell::{Pad, PlacedDevice, Shape};
use crate::devices::{DeviceCell, Label};
use crate::geom::{Placement, Rect};
use crate::layers::{self, Layer};
use crate::recipe::{DevicePlacement, Row};
use crate::schematic::{number, Instance};
use crate::template as t;
use anyhow::{bail, Context as _, Result};
use std::collections::BTreeMap;

pub use cmim::Cmim;
pub use npn13g2::Npn13g2;
pub use rppd::Rppd;

/// A parameter value as the kit's PCell takes it
#[derive(Clone, Debug, PartialEq)]
pub enum PcellValue {
    Integer(i64),
    Text(String),
}

/// One drawn variant of a device: its cell name in build/devices and the PCell call that draws it
#[derive(Clone, Debug, PartialEq)]
pub struct Variant {
    pub name: String,
    pub pcell: &'static str,
    pub params: Vec<(&'static str, PcellValue)>,
}

/// What the spacing rules see of a placed device
#[derive(Clone, Debug)]
pub struct Footprint {
    pub name: String,
    pub model: String,
    pub column: usize,
    pub placement: Placement,
    pub outline: Rect,
    /// The part that other devices keep their distance from (TRANS of an HBT, a resistor's poly)
    pub body: Rect,
    /// Upper metal of a device that sits over the others, by layer (a capacitor's plates, landing and strap)
    pub upper: Vec<(Layer, Rect)>,
    pub over_devices: bool,
}

/// Everything a kind draws in the top cell for one device, and the router terminals it adds
#[derive(Default)]
pub struct Drawn {
    pub shapes: Vec<Shape>,
    pub pads: Vec<Pad>,
}

/// What a kind needs of the cell while it draws one device
pub struct Context<'a> {
    pub net_ma: &'a BTreeMap<String, f64>,
    pub terminal_ma: &'a BTreeMap<String, f64>,
    /// Side of the widest square of grid cells that fits in this cell
    pub widest: usize,
}

impl Context<'_> {
    /// A terminal's own figure, where the recipe has one
    pub fn terminal_current(&self, device: &str, terminal: &str) -> Option<f64> {
        self.terminal_ma.get(&format!("{device}.{terminal}")).copied()
    }
}

pub trait DeviceKind: Sync {
    /// The kit's subcircuit name, as a schematic writes it
    fn model(&self) -> &'static str;

    /// Terminal names in the subcircuit's order
    fn terminals(&self) -> &'static [&'static str];

    /// Instance parameters that slicegen understands, in lower case
    fn parameters(&self) -> &'static [&'static str];

    fn variant(&self, instance: &Instance) -> Result<Variant>;

    /// Terminal, drawn layer and pin rectangle of each terminal, read from the PCell's shapes
    fn pins(&self, shapes: &[(Layer, Rect)], labels: &[Label]) -> Result<Vec<(String, Layer, Rect)>>;

    /// The body that spacing rules measure from, in device coordinates
    fn body(&self, device: &DeviceCell) -> Rect;

    fn place(&self, device: &DeviceCell, spot: &DevicePlacement) -> Result<Placement>;

    fn draw(&self, placed: &PlacedDevice, device: &DeviceCell, context: &Context) -> Result<Drawn>;

    /// The rule of this kind that `other` breaks, if any; kinds without a rule for a pair say nothing
    fn clash(&self, me: &Footprint, other: &Footprint) -> Option<String>;

    /// Whether this device, placed with `outline`, comes so close to the VEE tap strip that the strip
    /// would need a gap, which slicegen refuses
    fn breaks_tap_strip(&self, _outline: &Rect) -> bool {
        false
    }

    /// Shapes that keep a margin from the cell's left and right sides, each with its margin
    fn side_extents(&self, device: &DeviceCell, placement: &Placement, _row: &Row) -> Vec<(Rect, i64)> {
        vec![(placement.rect(&device.extent(layers::PSD).unwrap_or(device.outline)), t::EDGE_MARGIN)]
    }

    /// A kind drawn in the upper metals only, which may sit over devices of the other kinds and
    /// meets only its own kind's rules
    fn over_devices(&self) -> bool {
        false
    }

    /// Extents of its upper metal by layer, in cell coordinates, for a kind that sits over devices
    fn upper_metal(&self, _device: &DeviceCell, _placement: &Placement, _row: &Row) -> Vec<(Layer, Rect)> {
        Vec::new()
    }
}

pub const KINDS: [&dyn DeviceKind; 3] = [&Npn13g2, &Rppd, &Cmim];

pub fn kind(model: &str) -> Option<&'static dyn DeviceKind> {
    KINDS.iter().copied().find(|kind| kind.model() == model)
}

/// Models slicegen places, for messages
pub fn known_models() -> String {
    KINDS.iter().map(|kind| kind.model()).collect::<Vec<_>>().join(" or ")
}

/// A length in um with no trailing zeros, as the PCells take it ("1.8u", "6u")
pub fn micron_text(nanometres: i64) -> String {
    let text = format!("{:.3}", nanometres as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// A length parameter in nanometres, positive and on the PCell's grid; `device` names the kind with
/// its article, for messages
pub fn length_nm(instance: &Instance, key: &str, device: &str, grid: i64) -> Result<i64> {
    let text = instance.params.get(key).with_context(|| format!("device {}: {device} needs {key}", instance.name))?;
    let metres = number(text).with_context(|| format!("device {}: {key} = {text} is not a number", instance.name))?;
    let value = metres * 1e9;
    if !(value > 0.0) || !value.is_finite() || (value - value.round()).abs() > 1e-3 || value.round() as i64 % grid != 0 {
        bail!("device {}: {key} = {text}; {device} takes a positive {key} on the {grid} nm grid", instance.name);
    }
    Ok(value.round() as i64)
}
