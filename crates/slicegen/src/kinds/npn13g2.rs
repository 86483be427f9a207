//! npn13G2: the kit's SiGe HBT, placed in the lower or upper device row

use super::{Context, DeviceKind, Drawn, Footprint, PcellValue, Variant};
use crate::cell::{Pad, PlacedDevice, Shape};
use crate::devices::{DeviceCell, Label};
use crate::geom::{Orient, Placement, Rect};
use crate::layers::{self, Layer};
use crate::recipe::{DevicePlacement, Row};
use crate::schematic::{number, Instance};
use crate::template as t;
use anyhow::{bail, Context as _, Result};

pub struct Npn13g2;

/// The kit's PCell draws Nx from 1 to 10
const NX_RANGE: std::ops::RangeInclusive<i64> = 1..=10;

// pads and tie in device coordinates
const COLLECTOR_PAD_TOP: i64 = 2_560;
const BASE_PAD_BOTTOM: i64 = -2_080;
const TIE_Y: i64 = -6 * t::PITCH;
const TIE_HALF_LENGTH: i64 = 2_080;
const TIE_CONTACTS: i64 = 4;
const TRANS: (i64, i64, i64, i64) = (-2_450, -2_430, 2_450, 2_880);

/// Any other device keeps this far from TRANS
const TRANS_SPACING: i64 = 900;

impl DeviceKind for Npn13g2 {
    fn model(&self) -> &'static str {
        "npn13G2"
    }

    fn terminals(&self) -> &'static [&'static str] {
        &["C", "B", "E", "S"]
    }

    fn parameters(&self) -> &'static [&'static str] {
        &["nx"]
    }

    fn variant(&self, instance: &Instance) -> Result<Variant> {
        let nx = match instance.params.get("nx") {
            None => 1,
            Some(text) => {
                let value = number(text).with_context(|| format!("device {}: Nx = {text} is not a number", instance.name))?;
                if value.fract() != 0.0 || !(*NX_RANGE.start() as f64..=*NX_RANGE.end() as f64).contains(&value) {
                    bail!(
                        "device {}: Nx = {text}; an npn13G2 takes a whole Nx from {} to {}",
                        instance.name,
                        NX_RANGE.start(),
                        NX_RANGE.end()
                    );
                }
                value as i64
            }
        };
        Ok(Variant { name: format!("npn13G2_nx{nx}"), pcell: "npn13G2", params: vec![("Nx", PcellValue::Integer(nx))] })
    }

    fn pins(&self, shapes: &[(Layer, Rect)], labels: &[Label]) -> Result<Vec<(String, Layer, Rect)>> {
        let pin_layers = [(layers::METAL1_PIN, layers::METAL1), (layers::METAL2_PIN, layers::METAL2)];
        let mut pins = Vec::new();
        for terminal in ["C", "B", "E"] {
            let label = labels
                .iter()
                .find(|label| label.layer == layers::TEXT && label.text == terminal)
                .with_context(|| format!("no label {terminal}"))?;
            let pin = shapes.iter().find_map(|(layer, rect)| {
                pin_layers
                    .iter()
                    .find(|(pin_layer, _)| pin_layer == layer)
                    .filter(|_| rect.contains_point(label.x, label.y))
                    .map(|(_, drawn)| (*drawn, *rect))
            });
            let Some((layer, rect)) = pin else {
                bail!("no pin shape under label {terminal}");
            };
            pins.push((terminal.to_string(), layer, rect));
        }
        Ok(pins)
    }

    fn body(&self, _device: &DeviceCell) -> Rect {
        Rect::new(TRANS.0, TRANS.1, TRANS.2, TRANS.3)
    }

    fn place(&self, _device: &DeviceCell, spot: &DevicePlacement) -> Result<Placement> {
        let y = match &spot.row {
            Row::Named(row) if row == "lower" => t::LOWER_ROW_Y,
            Row::Named(row) if row == "upper" => t::UPPER_ROW_Y,
            Row::Named(row) => bail!("row = \"{row}\"; an npn13G2 takes row \"lower\" or \"upper\""),
            Row::Track(row) => bail!("row = {row}; an npn13G2 takes row \"lower\" or \"upper\", not a grid row"),
        };
        let orient = if spot.mirror { Orient::MY } else { Orient::R0 };
        Ok(Placement { orient, x: t::track_x(spot.column), y })
    }

    fn draw(&self, placed: &PlacedDevice, device: &DeviceCell, context: &Context) -> Result<Drawn> {
        let mut drawn = Drawn::default();
        let name = &placed.instance.name;
        let pin = |terminal: &str| device.pin(terminal).map(|(_, rect)| rect).with_context(|| format!("npn13G2 without pin {terminal}"));
        let (collector, base, emitter) = (pin("C")?, pin("B")?, pin("E")?);

        // collector and base pads reach out to the routing grid; the emitter is its own Metal2 pin
        let collector_pad = Rect::new(collector.x0, collector.y0, collector.x1, COLLECTOR_PAD_TOP);
        let base_pad = Rect::new(base.x0, BASE_PAD_BOTTOM, base.x1, base.y1);
        for (terminal, layer, rect) in [("C", layers::METAL1, collector_pad), ("B", layers::METAL1, base_pad), ("E", layers::METAL2, emitter)] {
            let net = placed.net_of(terminal);
            let rect = placed.placement.rect(&rect);
            if terminal != "E" {
                drawn.shapes.push(Shape { layer, rect, net: Some(net.clone()) });
            }
            let bound = match terminal {
                "B" => Some(t::BASE_MA),
                // the collector carries no more than the emitter net, and the emitter no more than the
                // collector net and one base current, so a branch to a rail is not sized for the rail
                "C" => context.net_ma.get(&placed.net_of("E")).copied(),
                _ => context.net_ma.get(&placed.net_of("C")).map(|collector| collector + t::BASE_MA),
            };
            let current = context.terminal_current(name, terminal).or(bound);
            drawn.pads.push(Pad { net, name: format!("{name}.{terminal}"), layer, rect, current });
        }

        // substrate tie on the ring's lower bar
        let tie = placed.placement.rect(&Rect::centred(0, TIE_Y, TIE_HALF_LENGTH, t::WIRE_HALF));
        drawn.shapes.push(Shape { layer: layers::METAL1, rect: tie, net: Some("VEE".into()) });
        for index in -TIE_CONTACTS..=TIE_CONTACTS {
            let contact = Rect::centred(index * t::PITCH, TIE_Y, t::CONT_HALF, t::CONT_HALF);
            drawn.shapes.push(Shape { layer: layers::CONT, rect: placed.placement.rect(&contact), net: None });
        }
        drawn.pads.push(Pad { net: "VEE".into(), name: format!("{name}.tie"), layer: layers::METAL1, rect: tie, current: Some(0.0) });
        Ok(drawn)
    }

    fn clash(&self, me: &Footprint, other: &Footprint) -> Option<String> {
        if other.model == self.model() {
            let apart = (me.placement.x - other.placement.x).abs();
            if me.placement.y != other.placement.y || apart == t::NPN_PITCH || apart >= t::NPN_PITCH_APART {
                return None;
            }
            let sites = apart as f64 / t::SITE_WIDTH as f64;
            return Some(format!(
                "{} (column {}) and {} (column {}) are {sites} sites apart in one row; two npn13G2 in a row must be \
                 exactly {} sites apart or at least {} (pSD.b at 14 sites, a tie inside the other's ring below 13)",
                me.name,
                me.column,
                other.name,
                other.column,
                t::NPN_PITCH / t::SITE_WIDTH,
                t::NPN_PITCH_APART / t::SITE_WIDTH
            ));
        }
        other.body.overlaps(&me.body.grown(TRANS_SPACING)).then(|| {
            format!(
                "{} (column {}) comes within {:.2} um of the TRANS of {} (column {}); every other device keeps that \
                 distance from an npn13G2's TRANS",
                other.name,
                other.column,
                TRANS_SPACING as f64 / 1000.0,
                me.name,
                me.column
            )
        })
    }
}
