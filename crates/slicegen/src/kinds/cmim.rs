//! cap_cmim: the kit's MIM capacitor over the devices, each plate taken down to the router by a via stack

use super::{length_nm, micron_text, Context, DeviceKind, Drawn, Footprint, PcellValue, Variant};
use crate::cell::{Pad, PlacedDevice, Shape};
use crate::devices::{DeviceCell, Label};
use crate::geom::{too_close, Orient, Placement, Rect};
use crate::layers::{self, Layer};
use crate::recipe::{DevicePlacement, Row};
use crate::schematic::Instance;
use crate::template as t;
use anyhow::{bail, Context as _, Result};

pub struct Cmim;

/// Sizes on the kit's 5 nm grid, at least 1.14 um a side (MIM.a) and 1.30 to 5625 um2 (MIM.f, MIM.g)
const GRID: i64 = 5;
const LEAST_SIDE: i64 = 1_140;
const LEAST_AREA_UM2: f64 = 1.30;
const MOST_AREA_UM2: f64 = 5_625.0;

// spaces of the SG13G2 layout rules
const MIM_SPACING: i64 = 600; // MIM.b
const MIM_TO_TOPMETAL1: i64 = 600; // MIM.e
const METAL5_WIDE_SPACING: i64 = 600; // M5.f, plates wider than 10 um
const TOPMETAL1_SPACING: i64 = 1_640; // TM1.b
const TOPMETAL1_WIDTH: i64 = 1_640; // TM1.a
/// Space from a line wider than 0.39 um on Metal3 to Metal5 (M3.e to M5.e)
const WIDE_SPACING: i64 = 240;

/// Metal5 landing to its own bottom plate. The landing runs only 0.80 um beside the plate, so the
/// 0.21 um of M5.b applies.
const LANDING_SPACING: i64 = 300;

/// A stack covers 2 by 2 grid points with a via of each layer on every point
const STACK_POINTS: i64 = 2;
const STACK_SIDE: i64 = (STACK_POINTS - 1) * t::PITCH + 2 * t::WIRE_HALF;
/// Columns from the landing's stack to the plate's
const PLATE_STACK_COLUMNS: i64 = 3;

const TOPVIA1_HALF: i64 = 210;
/// The strap is as wide as TM1.a and reaches 0.42 um past the TopVia1 (TV1.d)
const STRAP_HALF: i64 = TOPMETAL1_WIDTH / 2;
const STRAP_PAST_VIA: i64 = TOPVIA1_HALF + 420;

/// The MIM, the bottom plate (Metal5) and the top plate (TopMetal1) in device coordinates
fn plates(device: &DeviceCell) -> Result<(Rect, Rect, Rect)> {
    let mim = device.extent(layers::MIM).context("cmim without MIM")?;
    let bottom = device.pin("MINUS").context("cmim without its Metal5 plate")?.1;
    let top = device.pin("PLUS").context("cmim without its TopMetal1 plate")?.1;
    Ok((mim, bottom, top))
}

/// Where the capacitor and its stacks lie in the cell
struct Assembly {
    mim: Rect,
    bottom: Rect,
    top: Rect,
    /// Metal2 to Metal5 under the TopVia1, beside the bottom plate
    landing: Rect,
    /// Metal2 to Metal4 under the bottom plate
    plate_stack: Rect,
    topvia: Rect,
    strap: Rect,
}

impl Assembly {
    fn new(device: &DeviceCell, placement: &Placement, row: usize) -> Result<Assembly> {
        let (mim, bottom, top) = plates(device)?;
        let (mim, bottom, top) = (placement.rect(&mim), placement.rect(&bottom), placement.rect(&top));
        let mirrored = placement.orient == Orient::MY;
        let landing_x = if mirrored { bottom.x1 + LANDING_SPACING } else { bottom.x0 - LANDING_SPACING - STACK_SIDE };
        let y = t::track_y(row) - t::WIRE_HALF;
        let landing = Rect::new(landing_x, y, landing_x + STACK_SIDE, y + STACK_SIDE);
        let shift = if mirrored { -PLATE_STACK_COLUMNS } else { PLATE_STACK_COLUMNS } * t::PITCH;
        let plate_stack = Rect::new(landing.x0 + shift, landing.y0, landing.x1 + shift, landing.y1);
        let (x, y) = ((landing.x0 + landing.x1) / 2, (landing.y0 + landing.y1) / 2);
        let topvia = Rect::centred(x, y, TOPVIA1_HALF, TOPVIA1_HALF);
        // the strap runs into the top plate by its own width, or across it where the plate is narrower
        let strap = if mirrored {
            Rect::new(x + STRAP_PAST_VIA, y - STRAP_HALF, (top.x1 - 2 * STRAP_HALF).max(top.x0), y + STRAP_HALF)
        } else {
            Rect::new(x - STRAP_PAST_VIA, y - STRAP_HALF, (top.x0 + 2 * STRAP_HALF).min(top.x1), y + STRAP_HALF)
        };
        Ok(Assembly { mim, bottom, top, landing, plate_stack, topvia, strap })
    }

    /// Via centres of a stack
    fn points(stack: &Rect) -> Vec<(i64, i64)> {
        (0..STACK_POINTS)
            .flat_map(|i| (0..STACK_POINTS).map(move |j| (i, j)))
            .map(|(i, j)| (stack.x0 + t::WIRE_HALF + i * t::PITCH, stack.y0 + t::WIRE_HALF + j * t::PITCH))
            .collect()
    }

    /// Why the stacks can't stand at this grid row, if they can't
    fn row_problem(&self) -> Option<String> {
        if self.strap.y0 < self.top.y0 || self.strap.y1 > self.top.y1 {
            return Some(format!(
                "the TopMetal1 strap ({:.2} um wide, TM1.a) would leave the top plate, which runs from {:.2} to {:.2} um",
                TOPMETAL1_WIDTH as f64 / 1000.0,
                self.top.y0 as f64 / 1000.0,
                self.top.y1 as f64 / 1000.0
            ));
        }
        let track = Rect::new(self.landing.x0.min(self.plate_stack.x0), t::BIAS_Y - t::BIAS_HALF, self.landing.x1.max(self.plate_stack.x1), t::BIAS_Y + t::BIAS_HALF);
        if too_close(&self.landing, &track, WIDE_SPACING) {
            return Some(format!("the stacks' Metal3 would come within {:.2} um of the bias track (M3.e)", WIDE_SPACING as f64 / 1000.0));
        }
        if !self.bottom.contains(&self.plate_stack) {
            return Some("the plate's stack would stand outside the bottom plate".into());
        }
        None
    }

    /// Upper metal by layer, as the spacing rules between capacitors see it
    fn upper(&self) -> Vec<(Layer, Rect)> {
        vec![
            (layers::METAL5, self.bottom),
            (layers::METAL5, self.landing),
            (layers::TOPMETAL1, self.top),
            (layers::TOPMETAL1, self.strap),
            (layers::MIM, self.mim),
        ]
    }
}

/// The plates' fit in the cell's height, which no grid row changes
fn height_problem(mim: &Rect, bottom: &Rect, top: &Rect) -> Option<String> {
    let um = |nanometres: i64| nanometres as f64 / 1000.0;
    let twins = (t::TWIN_HALF, t::HEIGHT - t::TWIN_HALF);
    if top.y0 < twins.0 + TOPMETAL1_SPACING || top.y1 > twins.1 - TOPMETAL1_SPACING {
        return Some(format!(
            "its top plate is {:.2} um high, and the rails' TopMetal1 twins leave {:.2} um between them less TM1.b",
            um(top.height()),
            um(twins.1 - twins.0 - 2 * TOPMETAL1_SPACING)
        ));
    }
    if mim.y0 < twins.0 + MIM_TO_TOPMETAL1 || mim.y1 > twins.1 - MIM_TO_TOPMETAL1 {
        return Some(format!("its MIM comes within {:.2} um of a rail's TopMetal1 twin (MIM.e)", um(MIM_TO_TOPMETAL1)));
    }
    // the block's strap stacks put Metal5 up to STRAP_KEEPOUT from each edge at any x
    let reach = t::STRAP_KEEPOUT + WIDE_SPACING;
    if bottom.y0 < reach || bottom.y1 > t::HEIGHT - reach {
        return Some(format!(
            "its bottom plate is {:.2} um high, and the block's strap landings leave {:.2} um of Metal5 (M5.e)",
            um(bottom.height()),
            um(t::HEIGHT - 2 * reach)
        ));
    }
    if top.width() < TOPMETAL1_WIDTH || top.height() < TOPMETAL1_WIDTH {
        return Some(format!(
            "its top plate is {:.2} by {:.2} um, narrower than TopMetal1 may be (TM1.a, {:.2} um)",
            um(top.width()),
            um(top.height()),
            um(TOPMETAL1_WIDTH)
        ));
    }
    None
}

/// Grid rows in a short text ("8 and 13 to 53"), or "none"
fn row_ranges(rows: &[usize]) -> String {
    let mut ranges: Vec<(usize, usize)> = Vec::new();
    for &row in rows {
        match ranges.last_mut() {
            Some(last) if last.1 + 1 == row => last.1 = row,
            _ => ranges.push((row, row)),
        }
    }
    let texts: Vec<String> = ranges.iter().map(|&(a, b)| if a == b { a.to_string() } else { format!("{a} to {b}") }).collect();
    match texts.len() {
        0 => "none".into(),
        1 => texts[0].clone(),
        n => format!("{} and {}", texts[..n - 1].join(", "), texts[n - 1]),
    }
}

impl DeviceKind for Cmim {
    fn model(&self) -> &'static str {
        "cap_cmim"
    }

    fn terminals(&self) -> &'static [&'static str] {
        &["PLUS", "MINUS"]
    }

    fn parameters(&self) -> &'static [&'static str] {
        &["w", "l"]
    }

    fn variant(&self, instance: &Instance) -> Result<Variant> {
        let width = length_nm(instance, "w", "a cap_cmim", GRID)?;
        let length = length_nm(instance, "l", "a cap_cmim", GRID)?;
        for (key, value) in [("w", width), ("l", length)] {
            if value < LEAST_SIDE {
                bail!(
                    "device {}: {key} = {}; a cap_cmim is at least {:.2} um on each side (MIM.a)",
                    instance.name,
                    instance.params[key],
                    LEAST_SIDE as f64 / 1000.0
                );
            }
        }
        let area = width as f64 * length as f64 / 1e6;
        if area < LEAST_AREA_UM2 - 1e-9 || area > MOST_AREA_UM2 + 1e-9 {
            bail!(
                "device {}: w = {}, l = {} make {area:.2} um2; a cap_cmim has {LEAST_AREA_UM2:.2} to {MOST_AREA_UM2:.0} um2 of MIM (MIM.f, MIM.g)",
                instance.name,
                instance.params["w"],
                instance.params["l"]
            );
        }
        Ok(Variant {
            name: format!("cap_cmim_w{width}_l{length}"),
            pcell: "cmim",
            params: vec![("w", PcellValue::Text(micron_text(width))), ("l", PcellValue::Text(micron_text(length)))],
        })
    }

    fn pins(&self, shapes: &[(Layer, Rect)], _labels: &[Label]) -> Result<Vec<(String, Layer, Rect)>> {
        let one = |layer: Layer, name: &str| -> Result<Rect> {
            let found: Vec<Rect> = shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect();
            if found.len() != 1 {
                bail!("{} {name} shapes, a cmim has 1", found.len());
            }
            Ok(found[0])
        };
        let top = one(layers::TOPMETAL1, "TopMetal1")?;
        let bottom = one(layers::METAL5, "Metal5")?;
        let mim = one(layers::MIM, "MIM")?;
        if !shapes.iter().any(|(layer, rect)| *layer == layers::VMIM && mim.contains(rect)) {
            bail!("no Vmim over the MIM");
        }
        Ok(vec![("PLUS".into(), layers::TOPMETAL1, top), ("MINUS".into(), layers::METAL5, bottom)])
    }

    fn body(&self, device: &DeviceCell) -> Rect {
        device.extent(layers::MIM).unwrap_or(device.outline)
    }

    fn place(&self, device: &DeviceCell, spot: &DevicePlacement) -> Result<Placement> {
        let Row::Track(row) = spot.row else {
            bail!("row = {}; a cap_cmim takes the grid row of its via stacks", spot.row);
        };
        if row + 1 >= t::ROWS {
            bail!("row = {row}; a stack takes two grid rows, so its row is at most {}", t::ROWS - 2);
        }
        let (mim, bottom, _) = plates(device)?;

        // centred in the cell's height on the kit's grid
        let y = (t::HEIGHT - (mim.y0 + mim.y1)) / 2 / GRID * GRID;
        let landing_x0 = t::track_x(spot.column) - t::WIRE_HALF;
        let (orient, x) = if spot.mirror {
            (Orient::MY, landing_x0 - LANDING_SPACING + bottom.x0)
        } else {
            (Orient::R0, landing_x0 + STACK_SIDE + LANDING_SPACING - bottom.x0)
        };
        let placement = Placement { orient, x, y };
        let parts = Assembly::new(device, &placement, row)?;
        if let Some(problem) = height_problem(&parts.mim, &parts.bottom, &parts.top) {
            bail!("the capacitor does not fit the cell: {problem}");
        }
        if let Some(problem) = parts.row_problem() {
            let fits: Vec<usize> = (0..t::ROWS - 1)
                .filter(|&other| Assembly::new(device, &placement, other).is_ok_and(|parts| parts.row_problem().is_none()))
                .collect();
            bail!("row = {row}: {problem}; the stacks may take grid row {}", row_ranges(&fits));
        }
        Ok(placement)
    }

    fn draw(&self, placed: &PlacedDevice, device: &DeviceCell, _context: &Context) -> Result<Drawn> {
        let Row::Track(row) = placed.row else {
            bail!("a cap_cmim takes the grid row of its via stacks");
        };
        let parts = Assembly::new(device, &placed.placement, row)?;
        let mut drawn = Drawn::default();
        let name = &placed.instance.name;
        for (terminal, stack) in [("PLUS", parts.landing), ("MINUS", parts.plate_stack)] {
            let net = placed.net_of(terminal);
            let mut shape = |layer: Layer, rect: Rect| drawn.shapes.push(Shape { layer, rect, net: Some(net.clone()) });
            for metal in [layers::METAL2, layers::METAL3, layers::METAL4] {
                shape(metal, stack);
            }
            for via in [layers::VIA2, layers::VIA3, layers::VIA4] {
                for (x, y) in Assembly::points(&stack) {
                    shape(via, Rect::centred(x, y, t::VIA_HALF, t::VIA_HALF));
                }
            }
            if terminal == "PLUS" {
                shape(layers::METAL5, stack);
                shape(layers::TOPVIA1, parts.topvia);
                shape(layers::TOPMETAL1, parts.strap);
            }
            // a capacitor carries no DC current, so each branch is one track wide
            drawn.pads.push(Pad { net: net.clone(), name: format!("{name}.{terminal}"), layer: layers::METAL2, rect: stack, current: Some(0.0) });
        }
        Ok(drawn)
    }

    fn clash(&self, me: &Footprint, other: &Footprint) -> Option<String> {
        if other.model != self.model() {
            return None;
        }
        let rules = [
            (layers::MIM, layers::MIM, MIM_SPACING, "MIM", "MIM.b"),
            (layers::METAL5, layers::METAL5, METAL5_WIDE_SPACING, "Metal5", "M5.f"),
            (layers::TOPMETAL1, layers::TOPMETAL1, TOPMETAL1_SPACING, "TopMetal1", "TM1.b"),
            (layers::MIM, layers::TOPMETAL1, MIM_TO_TOPMETAL1, "MIM to TopMetal1", "MIM.e"),
            (layers::TOPMETAL1, layers::MIM, MIM_TO_TOPMETAL1, "TopMetal1 to MIM", "MIM.e"),
        ];
        for (mine, theirs, space, what, rule) in rules {
            for (_, a) in me.upper.iter().filter(|(layer, _)| *layer == mine) {
                for (_, b) in other.upper.iter().filter(|(layer, _)| *layer == theirs) {
                    if too_close(a, b, space) {
                        return Some(format!(
                            "capacitors {} (column {}) and {} (column {}) come closer than {:.2} um in {what} ({rule})",
                            me.name,
                            me.column,
                            other.name,
                            other.column,
                            space as f64 / 1000.0
                        ));
                    }
                }
            }
        }
        None
    }

    fn over_devices(&self) -> bool {
        true
    }

    fn upper_metal(&self, device: &DeviceCell, placement: &Placement, row: &Row) -> Vec<(Layer, Rect)> {
        match row {
            Row::Track(row) => Assembly::new(device, placement, *row).map(|parts| parts.upper()).unwrap_or_default(),
            Row::Named(_) => Vec::new(),
        }
    }

    /// Half of each space, so that two capacitors in abutted cells keep the whole of it
    fn side_extents(&self, device: &DeviceCell, placement: &Placement, row: &Row) -> Vec<(Rect, i64)> {
        let margin = |layer: Layer| match layer {
            layers::TOPMETAL1 => TOPMETAL1_SPACING / 2,
            layers::METAL5 => METAL5_WIDE_SPACING / 2,
            _ => MIM_SPACING / 2,
        };
        let mut extents: Vec<(Rect, i64)> = self.upper_metal(device, placement, row).into_iter().map(|(layer, rect)| (rect, margin(layer))).collect();
        if extents.is_empty() {
            extents.push((placement.rect(&device.outline), METAL5_WIDE_SPACING / 2));
        }
        extents
    }
}
