//! JSON views of slicegen's geometry for the flow's Python scripts

use crate::cell::{CellLayout, PlacedDevice, Shape};
use crate::devices::DeviceCell;
use crate::frame;
use crate::geom::{Orient, Placement, Rect};
use crate::kinds::{self, Context as KindContext};
use crate::layers::{self, Layer};
use crate::output::{abstract_of, LayerShapes};
use crate::recipe::Row;
use crate::schematic::Instance;
use crate::template as t;
use anyhow::{Context, Result};
use serde_json::{json, Map, Value};
use std::collections::BTreeMap;
use std::path::Path;

fn um(nanometres: i64) -> f64 {
    nanometres as f64 / 1000.0
}

fn rect_um(rect: &Rect) -> Value {
    json!([um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1)])
}

fn layer_name(layer: Layer) -> String {
    match layer {
        layers::ACTIV => "Activ".into(),
        layers::PSD => "pSD".into(),
        layers::CONT => "Cont".into(),
        layers::VIA1 => "Via1".into(),
        layers::VIA2 => "Via2".into(),
        layers::VIA3 => "Via3".into(),
        layers::VIA4 => "Via4".into(),
        layers::TOPVIA1 => "TopVia1".into(),
        layers::MIM => "MIM".into(),
        layers::VMIM => "Vmim".into(),
        other => layers::lef_name(other).map(str::to_string).unwrap_or_else(|| format!("{}/{}", other.number, other.datatype)),
    }
}

fn shapes_json(shapes: &[Shape]) -> Value {
    let mut sorted = shapes.to_vec();
    sorted.sort();
    Value::Array(
        sorted
            .iter()
            .map(|shape| {
                json!({
                    "layer": layer_name(shape.layer),
                    "gds": [shape.layer.number, shape.layer.datatype],
                    "net": shape.net,
                    "rect": rect_um(&shape.rect),
                })
            })
            .collect(),
    )
}

fn template_json() -> Value {
    json!({
        "site": t::SITE_NAME,
        "site_width": um(t::SITE_WIDTH),
        "height": um(t::HEIGHT),
        "grid_pitch": um(t::PITCH),
        "grid_offset": um(t::OFFSET),
        "grid_rows": t::ROWS,
        "wire_half": um(t::WIRE_HALF),
        "rail_half": um(t::RAIL_HALF),
        "twin_half": um(t::TWIN_HALF),
        "lower_row_y": um(t::LOWER_ROW_Y),
        "upper_row_y": um(t::UPPER_ROW_Y),
        "bias_y": um(t::BIAS_Y),
        "bias_half": um(t::BIAS_HALF),
        "strap_keepout": um(t::STRAP_KEEPOUT),
        "edge_margin": um(t::EDGE_MARGIN),
        "npn_pitch_sites": t::NPN_PITCH / t::SITE_WIDTH,
        "npn_pitch_apart_sites": t::NPN_PITCH_APART / t::SITE_WIDTH,
    })
}

/// The shapes a kind draws in the top cell for one device at the origin, with each terminal on a net
/// of the terminal's own name
fn device_json(variant: &str, devices: &Path) -> Result<Value> {
    let kind = kinds::KINDS
        .iter()
        .copied()
        .find(|kind| variant.strip_prefix(kind.model()).is_some_and(|rest| rest.starts_with('_')))
        .with_context(|| format!("variant {variant} is of no kind slicegen places"))?;
    let device = DeviceCell::read(&devices.join(format!("{variant}.gds")), variant, kind.model())?;
    let instance = Instance {
        name: "X".into(),
        model: kind.model().into(),
        nets: kind.terminals().iter().map(|terminal| terminal.to_string()).collect(),
        params: BTreeMap::new(),
        line: 0,
    };
    let placed = PlacedDevice {
        instance,
        variant: variant.into(),
        placement: Placement { orient: Orient::R0, x: 0, y: 0 },
        column: 0,
        row: Row::Track(0),
    };
    let net_ma = BTreeMap::new();
    let terminal_ma = BTreeMap::new();
    let context = KindContext { net_ma: &net_ma, terminal_ma: &terminal_ma, widest: t::ROWS };
    let drawn = kind.draw(&placed, &device, &context)?;
    let implant = device.extent(layers::PSD).unwrap_or(device.outline);
    Ok(json!({
        "variant": variant,
        "model": kind.model(),
        "outline": rect_um(&device.outline),
        "implant": rect_um(&implant),
        "body": rect_um(&kind.body(&device)),
        "pins": device.pins.iter().map(|(terminal, layer, rect)| json!({"terminal": terminal, "layer": layer_name(*layer), "rect": rect_um(rect)})).collect::<Vec<_>>(),
        "shapes": shapes_json(&drawn.shapes),
    }))
}

pub fn geometry(sites: Option<usize>, variant: Option<&str>, devices: &Path) -> Result<Value> {
    let mut result = Map::new();
    result.insert("template".into(), template_json());
    if let Some(sites) = sites {
        anyhow::ensure!((1..=t::MAX_SITES).contains(&sites), "--sites {sites}; a frame is 1 to {} sites wide", t::MAX_SITES);
        let width = sites as i64 * t::SITE_WIDTH;
        let (mut shapes, _) = frame::rails(width);
        shapes.extend(frame::tap_strip(width));
        result.insert("frame".into(), json!({ "sites": sites, "width": um(width), "shapes": shapes_json(&shapes) }));
    }
    if let Some(variant) = variant {
        result.insert("device".into(), device_json(variant, devices)?);
    }
    Ok(Value::Object(result))
}

fn layer_shapes_json(shapes: &LayerShapes) -> Value {
    Value::Object(shapes.iter().map(|(layer, rects)| (layer.to_string(), Value::Array(rects.iter().map(rect_um).collect()))).collect())
}

pub fn abstract_shapes(layout: &CellLayout) -> Result<Value> {
    let drawn = abstract_of(layout)?;
    let pins: Map<String, Value> = drawn.pins.iter().map(|(pin, shapes)| (pin.clone(), layer_shapes_json(shapes))).collect();
    Ok(json!({ "cell": layout.name, "pins": pins, "obstructions": layer_shapes_json(&drawn.obstructions) }))
}
