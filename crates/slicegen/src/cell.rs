//! One cell: devices on the template's grid, the rails, tap strip and bias track, and the routed nets

use crate::devices::DeviceCell;
use crate::geom::{Placement, Rect};
use crate::kinds::{self, DeviceKind};
use crate::layers::{self, Layer};
use crate::recipe::{Recipe, Row};
use crate::schematic::{Instance, Schematic};
use crate::template as t;
use crate::{frame, placement, wiring};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

pub use crate::wiring::largest_first;

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// None for metal of no net, or for layers without nets
    pub net: Option<String>,
}

#[derive(Clone, Debug)]
pub struct PlacedDevice {
    pub instance: Instance,
    pub variant: String,
    pub placement: Placement,
    pub column: usize,
    pub row: Row,
}

impl PlacedDevice {
    pub fn kind(&self) -> &'static dyn DeviceKind {
        kinds::kind(&self.instance.model).expect("the schematic reader admits only known kinds")
    }

    /// Net on one terminal, or an empty name for a terminal the kind doesn't have
    pub fn net_of(&self, terminal: &str) -> String {
        let position = self.kind().terminals().iter().position(|name| *name == terminal);
        position.map(|index| self.instance.nets[index].clone()).unwrap_or_default()
    }
}

/// Metal that the router must join to the rest of its net
pub struct Pad {
    pub net: String,
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    /// Current of the branch to this terminal, in mA; None takes the net's
    pub current: Option<f64>,
}

#[derive(Clone, Debug)]
pub struct CellLayout {
    pub name: String,
    pub width: i64,
    pub ports: Vec<String>,
    pub directions: BTreeMap<String, String>,
    pub devices: Vec<PlacedDevice>,
    pub device_cells: BTreeMap<String, DeviceCell>,
    /// Everything slicegen draws in the top cell
    pub shapes: Vec<Shape>,
    /// Metal inside device cells, with its net, for the LEF
    pub device_metal: Vec<Shape>,
    pub labels: Vec<(Layer, String, i64, i64)>,
}

pub const RAIL_NETS: [&str; 2] = ["VCC", "VEE"];
pub const BIAS_NET: &str = "VB";
const BOUNDARY: Layer = Layer { number: 189, datatype: 4 };

impl CellLayout {
    pub fn build(name: &str, cells_dir: &Path, devices_dir: &Path) -> Result<CellLayout> {
        let folder = cells_dir.join(name);
        let schematic = Schematic::read(&folder.join(format!("{name}.spice")), name)?;
        let recipe = Recipe::read(&folder.join("recipe.toml"), name)?;
        CellLayout::from_sources(name, &schematic, &recipe, devices_dir)
    }

    pub fn from_sources(name: &str, schematic: &Schematic, recipe: &Recipe, devices_dir: &Path) -> Result<CellLayout> {
        let in_cell = || format!("cell {name}");
        let nets = check_sources(name, schematic, recipe).with_context(in_cell)?;
        let mut layout = CellLayout {
            name: name.to_string(),
            width: recipe.sites as i64 * t::SITE_WIDTH,
            ports: schematic.ports.clone(),
            directions: recipe.pin.iter().map(|(pin, spot)| (pin.clone(), spot.direction.clone())).collect(),
            devices: Vec::new(),
            device_cells: BTreeMap::new(),
            shapes: Vec::new(),
            device_metal: Vec::new(),
            labels: Vec::new(),
        };

        placement::place_devices(&mut layout, schematic, recipe, devices_dir).with_context(in_cell)?;
        placement::check_spacing(&layout).with_context(in_cell)?;
        let mut pads = layout.draw_devices(recipe).with_context(in_cell)?;

        let (rails, rail_pads) = frame::rails(layout.width);
        layout.shapes.extend(rails);
        pads.extend(rail_pads);
        layout.shapes.extend(frame::tap_strip(layout.width));
        let uses_bias = schematic.ports.iter().any(|port| port == BIAS_NET);
        if uses_bias {
            layout.shapes.push(frame::bias_track(layout.width));
        }
        pads.extend(layout.draw_pins(recipe));
        layout.check_pad_clearance(&pads).with_context(in_cell)?;

        // a filler has no devices and nothing to route
        if !layout.devices.is_empty() {
            wiring::route(&mut layout, &nets, recipe, &pads, uses_bias).with_context(in_cell)?;
        }

        for port in &schematic.ports {
            layout.add_port_label(port)?;
        }
        layout.shapes.push(Shape { layer: BOUNDARY, rect: Rect::new(0, 0, layout.width, t::HEIGHT), net: None });
        layout.shapes.sort();
        layout.shapes.dedup();
        Ok(layout)
    }

    /// Side of the widest square of grid cells inside the routing area (outer columns stay empty)
    pub fn widest(&self) -> usize {
        ((self.width / t::SITE_WIDTH) as usize - 2).min(t::ROWS)
    }

    /// Device metal with its nets, and each kind's pads and ties
    fn draw_devices(&mut self, recipe: &Recipe) -> Result<Vec<Pad>> {
        let mut pads = Vec::new();
        let context = kinds::Context { net_ma: &recipe.net_ma, terminal_ma: &recipe.terminal_ma, widest: self.widest() };
        for placed in &self.devices {
            let device = &self.device_cells[&placed.variant];
            let pins: Vec<(String, Layer, Rect)> =
                device.pins.iter().map(|(terminal, layer, rect)| (terminal.clone(), *layer, placed.placement.rect(rect))).collect();
            for (layer, rect) in &device.shapes {
                if layers::lef_name(*layer).is_none() {
                    continue;
                }
                let rect = placed.placement.rect(rect);
                let same = pins.iter().find(|(_, pin_layer, pin)| pin_layer == layer && pin.overlaps(&rect));
                let other = pins.iter().find(|(_, _, pin)| pin.overlaps(&rect));
                let net = same.or(other).map(|(terminal, _, _)| placed.net_of(terminal)).filter(|net| !net.is_empty());
                self.device_metal.push(Shape { layer: *layer, rect, net });
            }

            let drawn = placed.kind().draw(placed, device, &context).with_context(|| format!("device {}", placed.instance.name))?;
            self.shapes.extend(drawn.shapes);
            pads.extend(drawn.pads);
        }
        Ok(pads)
    }

    /// Metal2 port pins, three grid cells high
    fn draw_pins(&mut self, recipe: &Recipe) -> Vec<Pad> {
        let mut pads = Vec::new();
        for (pin, spot) in &recipe.pin {
            let rect = t::footprint(spot.column, spot.row - 1).union(&t::footprint(spot.column, spot.row + 1));
            self.shapes.push(Shape { layer: layers::METAL2, rect, net: Some(pin.clone()) });
            // a pin feeds or is loaded by bases only
            pads.push(Pad { net: pin.clone(), name: format!("pin {pin}"), layer: layers::METAL2, rect, current: Some(t::BASE_MA) });
        }
        pads
    }

    fn check_pad_clearance(&self, pads: &[Pad]) -> Result<()> {
        for pad in pads {
            for shape in self.shapes.iter().chain(self.device_metal.iter()) {
                if shape.layer != pad.layer || shape.net.as_deref() == Some(pad.net.as_str()) {
                    continue;
                }
                if shape.rect.overlaps(&pad.rect.grown(t::PAD_SPACING)) {
                    bail!(
                        "the pad of {} (net {}) comes within {:.2} um of net {}",
                        pad.name,
                        pad.net,
                        t::PAD_SPACING as f64 / 1000.0,
                        shape.net.as_deref().unwrap_or("of no device pin")
                    );
                }
            }
        }
        Ok(())
    }

    fn add_port_label(&mut self, port: &str) -> Result<()> {
        let mut targets: Vec<(Layer, Rect)> = Vec::new();
        if RAIL_NETS.contains(&port) {
            for shape in &self.shapes {
                if shape.net.as_deref() == Some(port)
                    && (shape.layer == layers::METAL1 || shape.layer == layers::TOPMETAL1)
                    && shape.rect.width() == self.width
                    && shape.rect.x0 == 0
                {
                    targets.push((shape.layer, shape.rect));
                }
            }
        } else if port == BIAS_NET {
            targets.extend(
                self.shapes
                    .iter()
                    .filter(|shape| shape.layer == layers::METAL3 && shape.net.as_deref() == Some(port))
                    .map(|shape| (shape.layer, shape.rect)),
            );
        } else {
            // the recipe's pin is the first Metal2 shape of the net drawn in the top cell
            targets.extend(
                self.shapes
                    .iter()
                    .filter(|shape| shape.layer == layers::METAL2 && shape.net.as_deref() == Some(port))
                    .take(1)
                    .map(|shape| (shape.layer, shape.rect)),
            );
        }
        if targets.is_empty() {
            bail!("cell {}: port {port} has no metal to label", self.name);
        }
        for (layer, rect) in targets {
            let (pin, text) = layers::pin_of(layer).context("no pin layer")?;
            let clipped = Rect::new(rect.x0.max(0), rect.y0.max(0), rect.x1.min(self.width), rect.y1.min(t::HEIGHT));
            self.shapes.push(Shape { layer: pin, rect: clipped, net: Some(port.into()) });
            self.labels.push((text, port.to_string(), (clipped.x0 + clipped.x1) / 2, (clipped.y0 + clipped.y1) / 2));
        }
        Ok(())
    }
}

/// The schematic and the recipe agree, and the cell's rail current fits the strap pitch
fn check_sources(name: &str, schematic: &Schematic, recipe: &Recipe) -> Result<BTreeSet<String>> {
    if recipe.cell != name {
        bail!("its recipe says cell = \"{}\"", recipe.cell);
    }

    let mut nets: BTreeSet<String> = BTreeSet::new();
    for instance in &schematic.instances {
        if !recipe.device.contains_key(&instance.name) {
            bail!("device {} has no placement in the recipe", instance.name);
        }
        let kind = kinds::kind(&instance.model).with_context(|| format!("device {} has no kind", instance.name))?;
        for key in recipe.terminal_ma.keys() {
            if let Some(terminal) = key.strip_prefix(&format!("{}.", instance.name)) {
                if !kind.terminals().contains(&terminal) {
                    bail!("\"{key}\" in [terminal_ma]: an {} has terminals {}", kind.model(), kind.terminals().join(", "));
                }
            }
        }
        if kind.terminals().last() == Some(&"S") {
            let substrate = instance.nets.last().map(String::as_str).unwrap_or("");
            if substrate != "VEE" {
                bail!("device {} has its substrate on {substrate}, not VEE", instance.name);
            }
        }
        nets.extend(instance.nets.iter().cloned());
    }
    for device in recipe.device.keys() {
        if !schematic.instances.iter().any(|instance| &instance.name == device) {
            bail!("the recipe places {device}, which the schematic does not have");
        }
    }
    for port in &schematic.ports {
        if RAIL_NETS.contains(&port.as_str()) || port == BIAS_NET {
            continue;
        }
        if !recipe.pin.contains_key(port) {
            bail!("port {port} has no pin in the recipe");
        }
    }
    for pin in recipe.pin.keys() {
        if !schematic.ports.contains(pin) {
            bail!("the recipe has a pin {pin}, which is no port");
        }
    }
    for rail in RAIL_NETS {
        if !schematic.ports.iter().any(|port| port == rail) {
            bail!("the schematic has no port {rail}");
        }
    }
    // a cell without devices draws no current, so its rails need none in [net_ma]
    let rails = if schematic.instances.is_empty() { &[][..] } else { &RAIL_NETS[..] };
    for net in nets.iter().map(String::as_str).chain(rails.iter().copied()) {
        if !recipe.net_ma.contains_key(net) {
            bail!("net {net} has no current in the recipe's [net_ma] (run flow/net_currents.py)");
        }
    }

    // rail current per um of width
    let width = recipe.sites as i64 * t::SITE_WIDTH;
    for rail in RAIL_NETS {
        let Some(&current) = recipe.net_ma.get(rail) else { continue };
        if current * t::RAIL_REFERENCE_WIDTH as f64 > t::RAIL_REFERENCE_MA * width as f64 * (1.0 + 1e-9) {
            let um = |nanometres: i64| nanometres as f64 / 1000.0;
            bail!(
                "{rail} = {current} mA in {:.2} um is {:.5} mA per um, denser than the {:.5} mA per um of cml_buf_1 \
                 ({} mA in {:.2} um) that the strap pitch of doc/slice_template.rst rests on; the strap pitch must be \
                 worked out again for this cell first",
                um(width),
                current / um(width),
                t::RAIL_REFERENCE_MA / um(t::RAIL_REFERENCE_WIDTH),
                t::RAIL_REFERENCE_MA,
                um(t::RAIL_REFERENCE_WIDTH)
            );
        }
    }
    Ok(nets)
}
