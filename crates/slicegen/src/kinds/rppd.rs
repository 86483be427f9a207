//! rppd: the kit's p+ poly resistor, standing straight with one head on each end

use super::{length_nm, micron_text, Context, DeviceKind, Drawn, Footprint, PcellValue, Variant};
use crate::cell::{Pad, PlacedDevice, Shape};
use crate::devices::{DeviceCell, Label};
use crate::geom::{Orient, Placement, Rect};
use crate::layers::{self, Layer};
use crate::recipe::{DevicePlacement, Row};
use crate::schematic::{number, Instance};
use crate::template as t;
use anyhow::{bail, Context as _, Result};

pub struct Rppd;

const SALBLOCK: Layer = Layer { number: 28, datatype: 0 };

/// Lengths the PCell draws exactly
const GRID: i64 = 5;

/// Outlines of two resistors keep this far apart
const KEEPOUT: i64 = 200;

/// The tap strip's pSD keeps 0.31 um from a resistor's EXTBlock
const TAP_STRIP_SPACING: i64 = 330;

impl DeviceKind for Rppd {
    fn model(&self) -> &'static str {
        "rppd"
    }

    fn terminals(&self) -> &'static [&'static str] {
        &["1", "2", "S"]
    }

    fn parameters(&self) -> &'static [&'static str] {
        &["w", "l", "b"]
    }

    fn variant(&self, instance: &Instance) -> Result<Variant> {
        let width = length_nm(instance, "w", "an rppd", GRID)?;
        let length = length_nm(instance, "l", "an rppd", GRID)?;
        if let Some(bends) = instance.params.get("b") {
            if number(bends) != Some(0.0) {
                bail!("device {}: b = {bends}; slicegen places straight resistors only (b = 0)", instance.name);
            }
        }
        Ok(Variant {
            name: format!("rppd_w{width}_l{length}"),
            pcell: "rppd",
            params: vec![
                ("w", PcellValue::Text(micron_text(width))),
                ("l", PcellValue::Text(micron_text(length))),
                ("b", PcellValue::Integer(0)),
            ],
        })
    }

    fn pins(&self, shapes: &[(Layer, Rect)], _labels: &[Label]) -> Result<Vec<(String, Layer, Rect)>> {
        let mut heads: Vec<Rect> = shapes.iter().filter(|(layer, _)| *layer == layers::METAL1_PIN).map(|(_, rect)| *rect).collect();
        if heads.len() != 2 {
            bail!("{} Metal1 pins, an rppd has 2", heads.len());
        }
        heads.sort_by_key(|rect| rect.y0);
        Ok(vec![("1".into(), layers::METAL1, heads[0]), ("2".into(), layers::METAL1, heads[1])])
    }

    fn body(&self, device: &DeviceCell) -> Rect {
        device.extent(SALBLOCK).unwrap_or(device.outline)
    }

    fn place(&self, device: &DeviceCell, spot: &DevicePlacement) -> Result<Placement> {
        let lower = device.pin("1").context("rppd without terminal 1")?.1;
        let upper = device.pin("2").context("rppd without terminal 2")?.1;
        let body_width = lower.x0 + lower.x1;
        let x = t::track_x(spot.column) - body_width / 2;
        let orient = if spot.mirror { Orient::MX } else { Orient::R0 };
        let trial = Placement { orient, x, y: 0 };
        let (low_head, high_head) = {
            let a = trial.rect(&lower);
            let b = trial.rect(&upper);
            if a.y0 < b.y0 {
                (a, b)
            } else {
                (b, a)
            }
        };
        let y = match &spot.row {
            Row::Named(named) if named == "top" => (t::HEIGHT - t::RAIL_HALF + high_head.height()) - high_head.y1,
            // clear of the tap strip, so that the strip runs unbroken and the router joins the head to VEE
            Row::Named(named) if named == "bottom" => (t::TAP_PSD.1 + TAP_STRIP_SPACING) - trial.rect(&device.outline).y0,
            Row::Track(track) if *track < t::ROWS => t::track_y(*track) - (low_head.y0 + low_head.y1) / 2,
            Row::Track(track) => bail!("row = {track}; grid rows run from 0 to {}", t::ROWS - 1),
            Row::Named(named) => bail!("row = \"{named}\"; an rppd takes row \"top\", \"bottom\" or a grid row"),
        };
        Ok(Placement { orient, x, y })
    }

    fn draw(&self, placed: &PlacedDevice, device: &DeviceCell, context: &Context) -> Result<Drawn> {
        let mut drawn = Drawn::default();
        let name = &placed.instance.name;
        let heads: Vec<(String, Rect)> =
            device.pins.iter().map(|(terminal, _, rect)| (terminal.clone(), placed.placement.rect(rect))).collect();
        let standing = matches!(&placed.row, Row::Named(named) if named == "bottom");
        let lowest = heads.iter().map(|(_, head)| head.y0).min().unwrap_or(0);
        for (terminal, head) in &heads {
            let net = placed.net_of(terminal);
            let on_rail = if head.y1 <= t::RAIL_HALF || (standing && head.y0 == lowest) {
                Some("VEE")
            } else if head.y0 >= t::HEIGHT - t::RAIL_HALF {
                Some("VCC")
            } else {
                None
            };
            if let Some(rail) = on_rail {
                if net != rail {
                    bail!("resistor {name} has its {rail} end on net {net}");
                }
                // a resistor that stands on VEE keeps clear of the tap strip and reaches the rail by a
                // strap as wide as its head; one that hangs from VCC overlaps its rail
                if rail == "VEE" && head.y0 > t::RAIL_HALF {
                    let strap = Rect::new(head.x0, 0, head.x1, head.y1);
                    drawn.shapes.push(Shape { layer: layers::METAL1, rect: strap, net: Some(rail.into()) });
                }
                continue;
            }

            // the pad grows away from the body by as many rows as the net's vias need
            let downward = heads.iter().any(|(other, rect)| other != terminal && rect.y0 > head.y0);
            // a resistor carries one current, so neither end needs more than the other end's net
            let other_net = heads.iter().find(|(other, _)| other != terminal).map(|(other, _)| placed.net_of(other));
            let other_current = other_net.and_then(|other| context.net_ma.get(&other).copied());
            let own_current = context.net_ma.get(&net).copied().unwrap_or(0.0);
            let bound = other_current.map_or(own_current, |other| other.min(own_current));
            let current = context.terminal_current(name, terminal).unwrap_or(bound);
            let (_, vias) = t::branch(&net, current, context.widest)?;
            let rows = crate::router::via_side(vias) as i64;
            let row = t::nearest_row((head.y0 + head.y1) / 2) as i64;
            let far = if downward { row - (rows - 1) } else { row + (rows - 1) };
            if far < 0 || far >= t::ROWS as i64 {
                bail!("the pad of {name}.{terminal} needs {rows} grid rows for its vias and runs off the grid");
            }
            let span = t::footprint(0, row as usize).union(&t::footprint(0, far as usize));
            let pad = head.union(&Rect::new(head.x0, span.y0, head.x1, span.y1));
            drawn.shapes.push(Shape { layer: layers::METAL1, rect: pad, net: Some(net.clone()) });
            drawn.pads.push(Pad { net, name: format!("{name}.{terminal}"), layer: layers::METAL1, rect: pad, current: Some(current) });
        }
        Ok(drawn)
    }

    fn clash(&self, me: &Footprint, other: &Footprint) -> Option<String> {
        if other.model != self.model() || !me.outline.overlaps(&other.outline.grown(KEEPOUT)) {
            return None;
        }
        Some(format!(
            "resistors {} (column {}) and {} (column {}) come closer than {:.2} um; rppd outlines keep that far apart",
            me.name,
            me.column,
            other.name,
            other.column,
            KEEPOUT as f64 / 1000.0
        ))
    }

    fn breaks_tap_strip(&self, outline: &Rect) -> bool {
        outline.y0 < t::TAP_PSD.1 + TAP_STRIP_SPACING
    }
}
