//! The cell's nets on the grid router: blockages, terminals sized by current, route order and drawn wires

use crate::cell::{CellLayout, Pad, Shape, BIAS_NET};
use crate::geom::{too_close, Rect};
use crate::layers::{self, Layer};
use crate::recipe::Recipe;
use crate::router::{self, Cell, NetSpec, Router, Terminal};
use crate::template as t;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

fn router_layer(layer: Layer) -> Option<usize> {
    match layer {
        layers::METAL1 => Some(router::METAL1),
        layers::METAL2 => Some(router::METAL2),
        _ => None,
    }
}

/// Grid cells whose whole footprint lies in `rect`
fn cells_inside(rect: &Rect, columns: usize, layer: usize) -> Vec<Cell> {
    let mut cells = Vec::new();
    for row in 0..t::ROWS {
        for column in 0..columns {
            if rect.contains(&t::footprint(column, row)) {
                cells.push(Cell { layer, column, row });
            }
        }
    }
    cells
}

/// Sorts by current, largest first, and by name where currents are equal
pub fn largest_first<T>(items: &mut [T], key: impl Fn(&T) -> (f64, String)) {
    items.sort_by(|a, b| {
        let (current_a, name_a) = key(a);
        let (current_b, name_b) = key(b);
        current_b.total_cmp(&current_a).then(name_a.cmp(&name_b))
    });
}

pub fn route(layout: &mut CellLayout, nets: &BTreeSet<String>, recipe: &Recipe, pads: &[Pad], uses_bias: bool) -> Result<()> {
    let columns = recipe.sites;
    let widest = layout.widest();
    let mut router = Router::new(columns, t::ROWS);
    let net_ids: BTreeMap<String, u32> = nets
        .iter()
        .chain(layout.ports.iter())
        .collect::<BTreeSet<_>>()
        .into_iter()
        .enumerate()
        .map(|(index, net)| (net.clone(), index as u32))
        .collect();
    block_fixed_metal(layout, &mut router, &net_ids, columns);
    forbid_vias_beside_device_vias(layout, &mut router, columns);

    // terminals, each with the width its branch needs
    let mut terminals: BTreeMap<String, Vec<(f64, Terminal)>> = BTreeMap::new();
    for pad in pads {
        let layer = router_layer(pad.layer).context("pad on a layer the router doesn't use")?;
        let cells = cells_inside(&pad.rect, columns, layer);
        if cells.is_empty() {
            bail!("terminal {} (net {}) covers no grid cell", pad.name, pad.net);
        }
        let net_current = recipe.net_ma.get(&pad.net).copied().unwrap_or(0.0);
        let current = pad.current.map_or(net_current, |own| own.min(net_current));
        let (tracks, vias) = t::branch(&pad.net, current, widest)?;
        let terminal = Terminal { name: pad.name.clone(), cells, drops: Vec::new(), tracks, vias };
        terminals.entry(pad.net.clone()).or_default().push((current, terminal));
    }
    if uses_bias {
        let row = t::nearest_row(t::BIAS_Y);
        let drops = (1..columns - 1).map(|column| Cell { layer: router::METAL2, column, row }).collect();
        // the track feeds bases only, unless something in the cell drives VB, as the bias cell does
        let net_current = recipe.net_ma.get(BIAS_NET).copied().unwrap_or(0.0);
        let driven = pads.iter().any(|pad| pad.net == BIAS_NET && pad.current.map_or(true, |own| own > t::BASE_MA));
        let current = if driven { net_current } else { net_current.min(t::BASE_MA) };
        let (tracks, vias) = t::branch(BIAS_NET, current, widest)?;
        let terminal = Terminal { name: "bias track".into(), cells: Vec::new(), drops, tracks, vias };
        terminals.entry(BIAS_NET.into()).or_default().push((current, terminal));
    }

    // nets with the largest current first, and in each net its largest branches first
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
                bail!("{error}");
            }
        };
        draw_route(layout, net, &route, &router, net_ids[net]);
    }
    Ok(())
}

/// Fixed metal, and Metal2 kept clear above the rails for the block's strap via stacks
fn block_fixed_metal(layout: &CellLayout, router: &mut Router, net_ids: &BTreeMap<String, u32>, columns: usize) {
    let id_of = |net: &Option<String>| -> u32 { net.as_ref().and_then(|net| net_ids.get(net).copied()).unwrap_or(router::OBSTACLE) };
    let keepouts = [
        Shape { layer: layers::METAL2, rect: Rect::new(0, 0, layout.width, t::STRAP_KEEPOUT), net: None },
        Shape { layer: layers::METAL2, rect: Rect::new(0, t::HEIGHT - t::STRAP_KEEPOUT, layout.width, t::HEIGHT), net: None },
    ];
    let fixed = layout
        .shapes
        .iter()
        .chain(layout.device_metal.iter())
        .map(|shape| (shape, true))
        .chain(keepouts.iter().map(|shape| (shape, false)));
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
                if drawn && id != router::OBSTACLE && shape.rect.contains(&t::footprint(column, row)) {
                    router.set_own(cell, id);
                }
            }
        }
    }
}

/// A via of ours closer than V1.b to a Via1 that a device cell draws would break the rule, and the
/// router does not see vias inside device cells otherwise
fn forbid_vias_beside_device_vias(layout: &CellLayout, router: &mut Router, columns: usize) {
    for placed in &layout.devices {
        let device = &layout.device_cells[&placed.variant];
        for (layer, rect) in &device.shapes {
            if *layer != layers::VIA1 {
                continue;
            }
            let theirs = placed.placement.rect(rect);
            for row in 0..t::ROWS {
                for column in 0..columns {
                    let ours = Rect::centred(t::track_x(column), t::track_y(row), t::VIA_HALF, t::VIA_HALF);
                    if ours != theirs && too_close(&ours, &theirs, t::VIA1_SPACING) {
                        router.forbid_via(column, row);
                    }
                }
            }
        }
    }
}

fn draw_route(layout: &mut CellLayout, net: &str, route: &router::Route, router: &Router, id: u32) {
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
        layout.shapes.push(Shape { layer, rect: Rect::new(x - left, y - down, x + right, y + up), net: Some(net.into()) });
    }
    for &(column, row) in &route.vias {
        let rect = Rect::centred(t::track_x(column), t::track_y(row), t::VIA_HALF, t::VIA_HALF);
        layout.shapes.push(Shape { layer: layers::VIA1, rect, net: Some(net.into()) });
    }
    for &(column, row) in &route.drops {
        let rect = Rect::centred(t::track_x(column), t::track_y(row), t::VIA_HALF, t::VIA_HALF);
        layout.shapes.push(Shape { layer: layers::VIA2, rect, net: Some(net.into()) });
    }
}
