//! One cell: devices on the template's grid, the rails, tap strip and bias track, and the routed nets

use crate::devices::DeviceCell;
use crate::geom::{Orient, Placement, Rect};
use crate::layers::{self, Layer};
use crate::recipe::{Recipe, Row};
use crate::router::{self, Cell, NetSpec, Router, Terminal};
use crate::schematic::{Instance, Schematic};
use crate::template as t;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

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

const RAIL_NETS: [&str; 2] = ["VCC", "VEE"];
const BIAS_NET: &str = "VB";
const PSD_LAYER: Layer = Layer { number: 14, datatype: 0 };
const SALBLOCK: Layer = Layer { number: 28, datatype: 0 };
const BOUNDARY: Layer = Layer { number: 189, datatype: 4 };

struct Pad {
    net: String,
    name: String,
    layer: Layer,
    rect: Rect,
    /// Current of the branch to this terminal, in mA; None takes the net's
    current: Option<f64>,
}

fn footprint(column: usize, row: usize) -> Rect {
    Rect::centred(t::track_x(column), t::track_y(row), t::WIRE_HALF, t::WIRE_HALF)
}

/// Grid cells whose whole footprint lies in `rect`
fn cells_inside(rect: &Rect, columns: usize, layer: usize) -> Vec<Cell> {
    let mut cells = Vec::new();
    for row in 0..t::ROWS {
        for column in 0..columns {
            if rect.contains(&footprint(column, row)) {
                cells.push(Cell { layer, column, row });
            }
        }
    }
    cells
}

fn router_layer(layer: Layer) -> Option<usize> {
    match layer {
        layers::METAL1 => Some(router::METAL1),
        layers::METAL2 => Some(router::METAL2),
        _ => None,
    }
}

/// Nearest grid row to a y coordinate
fn nearest_row(y: i64) -> usize {
    let row = ((y - t::OFFSET) as f64 / t::PITCH as f64).round();
    row.clamp(0.0, (t::ROWS - 1) as f64) as usize
}

impl CellLayout {
    pub fn build(name: &str, cells_dir: &Path, devices_dir: &Path) -> Result<CellLayout> {
        let folder = cells_dir.join(name);
        let schematic = Schematic::read(&folder.join(format!("{name}.spice")), name)?;
        let recipe = Recipe::read(&folder.join("recipe.toml"), name)?;
        CellLayout::from_sources(name, &schematic, &recipe, devices_dir)
    }

    pub fn from_sources(name: &str, schematic: &Schematic, recipe: &Recipe, devices_dir: &Path) -> Result<CellLayout> {
        if recipe.cell != name {
            bail!("cell {name}: its recipe is for {}", recipe.cell);
        }
        let width = recipe.sites as i64 * t::SITE_WIDTH;
        let columns = recipe.sites;
        if columns < 3 {
            bail!("cell {name}: {} sites is too narrow", recipe.sites);
        }

        // sources agree
        let mut nets: BTreeSet<String> = BTreeSet::new();
        for instance in &schematic.instances {
            if !recipe.device.contains_key(&instance.name) {
                bail!("cell {name}: device {} has no placement in the recipe", instance.name);
            }
            let substrate = instance.nets.last().map(String::as_str).unwrap_or("");
            if substrate != "VEE" {
                bail!("cell {name}: device {} has its substrate on {substrate}, not VEE", instance.name);
            }
            nets.extend(instance.nets.iter().cloned());
        }
        for device in recipe.device.keys() {
            if !schematic.instances.iter().any(|instance| &instance.name == device) {
                bail!("cell {name}: the recipe places {device}, which the schematic does not have");
            }
        }
        for port in &schematic.ports {
            if RAIL_NETS.contains(&port.as_str()) || port == BIAS_NET {
                continue;
            }
            if !recipe.pin.contains_key(port) {
                bail!("cell {name}: port {port} has no pin in the recipe");
            }
        }
        for (pin, placement) in &recipe.pin {
            if !schematic.ports.contains(pin) {
                bail!("cell {name}: the recipe has a pin {pin}, which is no port");
            }
            if !["input", "output"].contains(&placement.direction.as_str()) {
                bail!("cell {name}: pin {pin} has direction {}, not input or output", placement.direction);
            }
        }
        for rail in RAIL_NETS {
            if !schematic.ports.iter().any(|port| port == rail) {
                bail!("cell {name}: the schematic has no port {rail}");
            }
        }
        for net in &nets {
            if !recipe.net_ma.contains_key(net) {
                bail!("cell {name}: net {net} has no current in the recipe's [net_ma] (run flow/net_currents.py)");
            }
        }

        let mut layout = CellLayout {
            name: name.to_string(),
            width,
            ports: schematic.ports.clone(),
            directions: recipe.pin.iter().map(|(pin, placement)| (pin.clone(), placement.direction.clone())).collect(),
            devices: Vec::new(),
            device_cells: BTreeMap::new(),
            shapes: Vec::new(),
            device_metal: Vec::new(),
            labels: Vec::new(),
        };
        let mut pads: Vec<Pad> = Vec::new();

        // devices
        for instance in &schematic.instances {
            let variant = schematic.variant(instance)?;
            if !layout.device_cells.contains_key(&variant) {
                let path = devices_dir.join(format!("{variant}.gds"));
                let device = DeviceCell::read(&path, &variant, &instance.model)
                    .with_context(|| format!("cell {name}: device {}", instance.name))?;
                layout.device_cells.insert(variant.clone(), device);
            }
            let device = &layout.device_cells[&variant];
            let spot = &recipe.device[&instance.name];
            let placement = match instance.model.as_str() {
                "npn13G2" => {
                    let y = match &spot.row {
                        Row::Named(row) if row == "lower" => t::LOWER_ROW_Y,
                        Row::Named(row) if row == "upper" => t::UPPER_ROW_Y,
                        other => bail!("cell {name}: npn13G2 {} has row {other:?}, not lower or upper", instance.name),
                    };
                    let orient = if spot.mirror { Orient::MY } else { Orient::R0 };
                    Placement { orient, x: t::track_x(spot.column), y }
                }
                _ => place_resistor(name, instance, device, spot.column, &spot.row, spot.mirror)?,
            };

            let outline = placement.rect(&device.outline);
            let implant = placement.rect(&device.extent(PSD_LAYER).unwrap_or(device.outline));
            if implant.x0 < t::EDGE_MARGIN || implant.x1 > width - t::EDGE_MARGIN || outline.y0 < 0 || outline.y1 > t::HEIGHT {
                bail!(
                    "cell {name}: device {} at ({:.3}, {:.3}) um reaches past the cell's edge margin",
                    instance.name,
                    placement.x as f64 / 1000.0,
                    placement.y as f64 / 1000.0
                );
            }
            layout.devices.push(PlacedDevice { instance: instance.clone(), variant: variant.clone(), placement });
        }
        check_spacing(name, &layout)?;

        // device metal, pads and ties
        for placed in &layout.devices {
            let device = &layout.device_cells[&placed.variant];
            let terminals = crate::schematic::terminals(&placed.instance.model).unwrap_or(&[]);
            let net_of = |terminal: &str| -> Option<String> {
                terminals.iter().position(|name| *name == terminal).map(|index| placed.instance.nets[index].clone())
            };
            let pins: Vec<(String, Layer, Rect)> = device
                .pins
                .iter()
                .map(|(terminal, layer, rect)| (terminal.clone(), *layer, placed.placement.rect(rect)))
                .collect();
            for (layer, rect) in &device.shapes {
                if *layer != layers::METAL1 && *layer != layers::METAL2 {
                    continue;
                }
                let rect = placed.placement.rect(rect);
                let same = pins.iter().find(|(_, pin_layer, pin)| pin_layer == layer && pin.overlaps(&rect));
                let other = pins.iter().find(|(_, _, pin)| pin.overlaps(&rect));
                let net = same.or(other).and_then(|(terminal, _, _)| net_of(terminal));
                layout.device_metal.push(Shape { layer: *layer, rect, net });
            }

            match placed.instance.model.as_str() {
                "npn13G2" => {
                    let (_, collector) = device.pin("C").context("npn13G2 without C")?;
                    let (_, base) = device.pin("B").context("npn13G2 without B")?;
                    let (_, emitter) = device.pin("E").context("npn13G2 without E")?;
                    let collector_pad = Rect::new(collector.x0, collector.y0, collector.x1, t::NPN_COLLECTOR_PAD_TOP);
                    let base_pad = Rect::new(base.x0, t::NPN_BASE_PAD_BOTTOM, base.x1, base.y1);
                    for (terminal, layer, rect) in
                        [("C", layers::METAL1, collector_pad), ("B", layers::METAL1, base_pad), ("E", layers::METAL2, emitter)]
                    {
                        let net = net_of(terminal).unwrap_or_default();
                        let rect = placed.placement.rect(&rect);
                        if terminal != "E" {
                            layout.shapes.push(Shape { layer, rect, net: Some(net.clone()) });
                        }
                        let current = (terminal == "B").then_some(t::BASE_MA);
                        pads.push(Pad { net, name: format!("{}.{terminal}", placed.instance.name), layer, rect, current });
                    }

                    // substrate tie on the ring's lower bar
                    let tie = Rect::centred(0, t::NPN_TIE_Y, t::NPN_TIE_HALF_LENGTH, t::WIRE_HALF);
                    let tie = placed.placement.rect(&tie);
                    layout.shapes.push(Shape { layer: layers::METAL1, rect: tie, net: Some("VEE".into()) });
                    for index in -t::NPN_TIE_CONTACTS..=t::NPN_TIE_CONTACTS {
                        let contact = Rect::centred(index * t::PITCH, t::NPN_TIE_Y, t::CONT_HALF, t::CONT_HALF);
                        layout.shapes.push(Shape { layer: layers::CONT, rect: placed.placement.rect(&contact), net: None });
                    }
                    pads.push(Pad {
                        net: "VEE".into(),
                        name: format!("{}.tie", placed.instance.name),
                        layer: layers::METAL1,
                        rect: tie,
                        current: Some(0.0),
                    });
                }
                _ => {
                    for (terminal, _, head) in &pins {
                        let net = net_of(terminal).unwrap_or_default();
                        let on_rail = if head.y1 <= t::RAIL_HALF {
                            Some("VEE")
                        } else if head.y0 >= t::HEIGHT - t::RAIL_HALF {
                            Some("VCC")
                        } else {
                            None
                        };
                        if let Some(rail) = on_rail {
                            if net != rail {
                                bail!(
                                    "cell {name}: resistor {} has its {rail} end on net {net}",
                                    placed.instance.name
                                );
                            }
                            // joined to its rail by overlap, so there is nothing to route
                            continue;
                        }
                        // the pad grows away from the body by as many rows as the net's vias need
                        let other_head = pins.iter().find(|(other, _, _)| other != terminal).map(|(_, _, rect)| *rect);
                        let downward = other_head.is_some_and(|other| other.y0 > head.y0);
                        let current = recipe.net_ma.get(&net).copied().unwrap_or(0.0);
                        let rows = router::via_side(t::vias_for(current)) as i64;
                        let row = nearest_row((head.y0 + head.y1) / 2) as i64;
                        let far = if downward { row - (rows - 1) } else { row + (rows - 1) };
                        if far < 0 || far >= t::ROWS as i64 {
                            bail!("cell {name}: the pad of {}.{terminal} runs off the grid", placed.instance.name);
                        }
                        let span = footprint(0, row as usize).union(&footprint(0, far as usize));
                        let pad = head.union(&Rect::new(head.x0, span.y0, head.x1, span.y1));
                        layout.shapes.push(Shape { layer: layers::METAL1, rect: pad, net: Some(net.clone()) });
                        pads.push(Pad { net, name: format!("{}.{terminal}", placed.instance.name), layer: layers::METAL1, rect: pad, current: None });
                    }
                }
            }
        }

        // rails and their TopMetal1 twins
        let rails = [("VEE", 0), ("VCC", t::HEIGHT)];
        for (net, y) in rails {
            let rail = Rect::new(0, y - t::RAIL_HALF, width, y + t::RAIL_HALF);
            let twin = Rect::new(0, y - t::TWIN_HALF, width, y + t::TWIN_HALF);
            layout.shapes.push(Shape { layer: layers::METAL1, rect: rail, net: Some(net.into()) });
            layout.shapes.push(Shape { layer: layers::TOPMETAL1, rect: twin, net: Some(net.into()) });
            pads.push(Pad { net: net.into(), name: format!("{net} rail"), layer: layers::METAL1, rect: rail, current: None });
        }

        // tap strip, broken where a resistor stands on VEE; Activ stops short of the sides so that
        // abutted strips keep the Activ space, while pSD runs on and merges
        let gaps: Vec<(i64, i64)> = layout
            .devices
            .iter()
            .filter(|placed| placed.instance.model == "rppd")
            .map(|placed| placed.placement.rect(&layout.device_cells[&placed.variant].outline))
            .filter(|outline| outline.y0 < t::TAP_PSD.1 + t::TAP_TO_RESISTOR)
            .map(|outline| (outline.x0 - t::TAP_TO_RESISTOR, outline.x1 + t::TAP_TO_RESISTOR))
            .collect();
        let mut pieces = vec![(0, width)];
        for (gap_start, gap_end) in gaps {
            pieces = pieces
                .into_iter()
                .flat_map(|(start, end)| {
                    let mut kept = Vec::new();
                    if gap_start > start {
                        kept.push((start, gap_start.min(end)));
                    }
                    if gap_end < end {
                        kept.push((gap_end.max(start), end));
                    }
                    kept
                })
                .filter(|(start, end)| end > start)
                .collect();
        }
        for (start, end) in pieces {
            let edge = |x: i64| x == 0 || x == width;
            let activ_start = if edge(start) { start + t::TAP_SIDE_INSET } else { start + t::TAP_PSD_ENCLOSURE };
            let activ_end = if edge(end) { end - t::TAP_SIDE_INSET } else { end - t::TAP_PSD_ENCLOSURE };
            if end - start < 2 * t::PITCH || activ_end - activ_start < t::PITCH {
                continue;
            }
            layout.shapes.push(Shape { layer: PSD_LAYER, rect: Rect::new(start, t::TAP_PSD.0, end, t::TAP_PSD.1), net: None });
            layout.shapes.push(Shape { layer: layers::ACTIV, rect: Rect::new(activ_start, t::TAP_ACTIV.0, activ_end, t::TAP_ACTIV.1), net: None });
            for column in 0..columns {
                let x = t::track_x(column);
                if x - t::CONT_HALF - t::ACTIV_OVER_CONT >= activ_start && x + t::CONT_HALF + t::ACTIV_OVER_CONT <= activ_end {
                    layout.shapes.push(Shape {
                        layer: layers::CONT,
                        rect: Rect::new(x - t::CONT_HALF, t::TAP_CONT.0, x + t::CONT_HALF, t::TAP_CONT.1),
                        net: None,
                    });
                }
            }
        }

        // bias track
        let uses_bias = schematic.ports.iter().any(|port| port == BIAS_NET);
        if uses_bias {
            let track = Rect::new(0, t::BIAS_Y - t::BIAS_HALF, width, t::BIAS_Y + t::BIAS_HALF);
            layout.shapes.push(Shape { layer: layers::METAL3, rect: track, net: Some(BIAS_NET.into()) });
        }

        // port pins
        for (pin, placement) in &recipe.pin {
            if placement.column == 0 || placement.column + 1 >= columns || placement.row < 1 || placement.row + 1 >= t::ROWS {
                bail!("cell {name}: pin {pin} at column {} row {} is off the routing grid", placement.column, placement.row);
            }
            let rect = footprint(placement.column, placement.row - 1).union(&footprint(placement.column, placement.row + 1));
            layout.shapes.push(Shape { layer: layers::METAL2, rect, net: Some(pin.clone()) });
            // a pin feeds or is loaded by bases only
            pads.push(Pad { net: pin.clone(), name: format!("pin {pin}"), layer: layers::METAL2, rect, current: Some(t::BASE_MA) });
        }

        // pads keep clear of other nets
        for pad in &pads {
            for shape in layout.shapes.iter().chain(layout.device_metal.iter()) {
                if shape.layer != pad.layer || shape.net.as_deref() == Some(pad.net.as_str()) {
                    continue;
                }
                if shape.rect.overlaps(&pad.rect.grown(t::PAD_SPACING)) {
                    bail!(
                        "cell {name}: the pad of {} (net {}) comes too close to net {}",
                        pad.name,
                        pad.net,
                        shape.net.as_deref().unwrap_or("of no device pin")
                    );
                }
            }
        }

        // router and its blockages
        let mut router = Router::new(columns, t::ROWS);
        let mut net_ids: BTreeMap<String, u32> = BTreeMap::new();
        for (index, net) in nets.iter().chain(schematic.ports.iter()).collect::<BTreeSet<_>>().into_iter().enumerate() {
            net_ids.insert(net.clone(), index as u32);
        }
        let id_of = |net: &Option<String>| -> u32 {
            net.as_ref().and_then(|net| net_ids.get(net).copied()).unwrap_or(router::OBSTACLE)
        };
        let keepouts = [
            Shape { layer: layers::METAL2, rect: Rect::new(0, 0, width, t::STRAP_KEEPOUT), net: None },
            Shape { layer: layers::METAL2, rect: Rect::new(0, t::HEIGHT - t::STRAP_KEEPOUT, width, t::HEIGHT), net: None },
        ];
        let fixed: Vec<(&Shape, bool)> = layout
            .shapes
            .iter()
            .chain(layout.device_metal.iter())
            .map(|shape| (shape, true))
            .chain(keepouts.iter().map(|shape| (shape, false)))
            .collect();
        for (shape, drawn) in fixed {
            let Some(layer) = router_layer(shape.layer) else { continue };
            let id = id_of(&shape.net);
            let reach = shape.rect.grown(t::FIXED_SPACING + t::WIRE_HALF);
            for row in 0..t::ROWS {
                for column in 0..columns {
                    let (x, y) = (t::track_x(column), t::track_y(row));
                    if !reach.contains_point(x, y) || x == reach.x0 || x == reach.x1 || y == reach.y0 || y == reach.y1 {
                        continue;
                    }
                    let cell = Cell { layer, column, row };
                    router.set_near(cell, id);
                    if drawn && id != router::OBSTACLE && shape.rect.contains(&footprint(column, row)) {
                        router.set_own(cell, id);
                    }
                }
            }
        }

        // terminals, each with the width its branch needs
        let branch = |current: f64| -> ([usize; router::LAYERS], usize) {
            ([t::tracks_for(current, t::METAL1_MA_PER_UM), t::tracks_for(current, t::METAL2_MA_PER_UM)], t::vias_for(current))
        };
        let mut terminals: BTreeMap<String, Vec<(f64, Terminal)>> = BTreeMap::new();
        for pad in &pads {
            let layer = router_layer(pad.layer).context("pad on a layer the router doesn't use")?;
            let cells = cells_inside(&pad.rect, columns, layer);
            if cells.is_empty() {
                bail!("cell {name}: terminal {} (net {}) covers no grid cell", pad.name, pad.net);
            }
            let net_current = recipe.net_ma.get(&pad.net).copied().unwrap_or(0.0);
            let current = pad.current.map_or(net_current, |own| own.min(net_current));
            let (tracks, vias) = branch(current);
            let terminal = Terminal { name: pad.name.clone(), cells, drops: Vec::new(), tracks, vias };
            terminals.entry(pad.net.clone()).or_default().push((current, terminal));
        }
        if uses_bias {
            let row = nearest_row(t::BIAS_Y);
            let drops = (1..columns - 1).map(|column| Cell { layer: router::METAL2, column, row }).collect();
            let current = recipe.net_ma.get(BIAS_NET).copied().unwrap_or(0.0).min(t::BASE_MA);
            let (tracks, vias) = branch(current);
            let terminal = Terminal { name: "bias track".into(), cells: Vec::new(), drops, tracks, vias };
            terminals.entry(BIAS_NET.into()).or_default().push((current, terminal));
        }

        // route nets with the largest current first, and in each net its largest branches first
        let mut order: Vec<(String, f64)> = terminals
            .iter()
            .filter(|(_, list)| list.len() > 1)
            .map(|(net, list)| (net.clone(), list.iter().map(|(current, _)| *current).fold(0.0, f64::max)))
            .collect();
        largest_first(&mut order, |(net, current)| (*current, net.clone()));

        for (net, _) in &order {
            let mut list = terminals[net].clone();
            largest_first(&mut list, |(current, terminal)| (*current, terminal.name.clone()));
            // a drop can't start a route
            if let Some(first) = list.iter().position(|(_, terminal)| !terminal.cells.is_empty()) {
                let start = list.remove(first);
                list.insert(0, start);
            }
            let spec = NetSpec { id: net_ids[net], name: net.clone(), terminals: list.into_iter().map(|(_, terminal)| terminal).collect() };
            let route = match router.route(&spec) {
                Ok(route) => route,
                Err(error) => {
                    if std::env::var_os("SLICEGEN_MAP").is_some() {
                        let legend: Vec<String> = net_ids.iter().map(|(net, id)| format!("{}={net}", (b'a' + (id % 26) as u8) as char)).collect();
                        eprintln!("nets: {}", legend.join(" "));
                        eprintln!("Metal1\n{}\nMetal2\n{}", router.picture(router::METAL1), router.picture(router::METAL2));
                    }
                    bail!("cell {name}: {error}");
                }
            };
            layout.draw_route(net, &route, &router, net_ids[net]);
        }

        // labels and boundary
        for port in &schematic.ports {
            layout.add_port_label(port)?;
        }
        layout.shapes.push(Shape { layer: BOUNDARY, rect: Rect::new(0, 0, width, t::HEIGHT), net: None });
        layout.shapes.sort();
        layout.shapes.dedup();
        Ok(layout)
    }

    fn draw_route(&mut self, net: &str, route: &router::Route, router: &Router, id: u32) {
        // reach halfway to a routed neighbour of the net, and right into fixed metal of the net
        let reach = |layer: usize, column: i64, row: i64| -> i64 {
            if column < 0 || row < 0 || column as usize >= router.columns || row as usize >= router.rows {
                return t::WIRE_HALF;
            }
            let cell = Cell { layer, column: column as usize, row: row as usize };
            if router.own_net(cell) == Some(id) {
                t::PITCH
            } else if router.routed_net(cell) == Some(id) {
                t::PITCH / 2
            } else {
                t::WIRE_HALF
            }
        };
        for cell in &route.cells {
            let (x, y) = (t::track_x(cell.column), t::track_y(cell.row));
            let (c, r) = (cell.column as i64, cell.row as i64);
            let left = reach(cell.layer, c - 1, r);
            let right = reach(cell.layer, c + 1, r);
            let down = reach(cell.layer, c, r - 1);
            let up = reach(cell.layer, c, r + 1);
            let layer = if cell.layer == router::METAL1 { layers::METAL1 } else { layers::METAL2 };
            self.shapes.push(Shape { layer, rect: Rect::new(x - left, y - down, x + right, y + up), net: Some(net.into()) });
        }
        for &(column, row) in &route.vias {
            let rect = Rect::centred(t::track_x(column), t::track_y(row), t::VIA_HALF, t::VIA_HALF);
            self.shapes.push(Shape { layer: layers::VIA1, rect, net: Some(net.into()) });
        }
        for &(column, row) in &route.drops {
            let rect = Rect::centred(t::track_x(column), t::track_y(row), t::VIA_HALF, t::VIA_HALF);
            self.shapes.push(Shape { layer: layers::VIA2, rect, net: Some(net.into()) });
        }
    }

    fn add_port_label(&mut self, port: &str) -> Result<()> {
        let mut targets: Vec<(Layer, Rect)> = Vec::new();
        if RAIL_NETS.contains(&port) {
            for shape in &self.shapes {
                if shape.net.as_deref() == Some(port) && (shape.layer == layers::METAL1 || shape.layer == layers::TOPMETAL1) {
                    if shape.rect.width() == self.width && shape.rect.x0 == 0 {
                        targets.push((shape.layer, shape.rect));
                    }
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

/// Sorts by current, largest first, and by name where currents are equal
pub fn largest_first<T>(items: &mut [T], key: impl Fn(&T) -> (f64, String)) {
    items.sort_by(|a, b| {
        let (current_a, name_a) = key(a);
        let (current_b, name_b) = key(b);
        current_b.total_cmp(&current_a).then(name_a.cmp(&name_b))
    });
}

fn place_resistor(name: &str, instance: &Instance, device: &DeviceCell, column: usize, row: &Row, mirror: bool) -> Result<Placement> {
    let lower = device.pin("1").context("rppd without terminal 1")?.1;
    let upper = device.pin("2").context("rppd without terminal 2")?.1;
    let body_width = lower.x0 + lower.x1;
    let x = t::track_x(column) - body_width / 2;
    let orient = if mirror { Orient::MX } else { Orient::R0 };
    let trial = Placement { orient, x, y: 0 };
    let (low_head, high_head) = {
        let a = trial.rect(&lower);
        let b = trial.rect(&upper);
        if a.y0 < b.y0 { (a, b) } else { (b, a) }
    };
    let y = match row {
        Row::Named(named) if named == "top" => (t::HEIGHT - t::RAIL_HALF + high_head.height()) - high_head.y1,
        Row::Named(named) if named == "bottom" => (t::RAIL_HALF - low_head.height()) - low_head.y0,
        Row::Track(track) if *track < t::ROWS => t::track_y(*track) - (low_head.y0 + low_head.y1) / 2,
        other => bail!("cell {name}: resistor {} has row {other:?}, not top, bottom or a grid row", instance.name),
    };
    Ok(Placement { orient, x, y })
}

fn check_spacing(name: &str, layout: &CellLayout) -> Result<()> {
    let trans = Rect::new(t::NPN_TRANS.0, t::NPN_TRANS.1, t::NPN_TRANS.2, t::NPN_TRANS.3);
    for (index, first) in layout.devices.iter().enumerate() {
        for second in &layout.devices[index + 1..] {
            let pair = (first.instance.model.as_str(), second.instance.model.as_str());
            let outline = |placed: &PlacedDevice| placed.placement.rect(&layout.device_cells[&placed.variant].outline);
            let poly = |placed: &PlacedDevice| {
                let device = &layout.device_cells[&placed.variant];
                placed.placement.rect(&device.extent(SALBLOCK).unwrap_or(device.outline))
            };
            let clash = match pair {
                ("npn13G2", "npn13G2") => {
                    let apart = (first.placement.x - second.placement.x).abs();
                    first.placement.y == second.placement.y && apart != t::NPN_PITCH && apart < t::NPN_PITCH_APART
                }
                ("npn13G2", _) => poly(second).overlaps(&first.placement.rect(&trans).grown(t::POLY_TO_TRANS)),
                (_, "npn13G2") => poly(first).overlaps(&second.placement.rect(&trans).grown(t::POLY_TO_TRANS)),
                _ => outline(first).overlaps(&outline(second).grown(t::RPPD_KEEPOUT)),
            };
            if clash {
                bail!("cell {name}: devices {} and {} are placed too close", first.instance.name, second.instance.name);
            }
        }
    }
    Ok(())
}
