//! GDS and LEF of a built cell, and the site LEF

use crate::cell::CellLayout;
use crate::geom::Rect;
use crate::layers;
use crate::merge::fewest_rectangles;
use crate::template as t;
use anyhow::{Context, Result};
use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};
use lef21::{
    LefCoreClassType, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSiteClass, LefSymmetry,
};
use std::collections::BTreeMap;
use std::path::Path;

/// Fixed stamp, so that two runs give the same bytes
fn stamp() -> GdsDateTimes {
    let date = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: date.clone(), accessed: date }
}

fn boundary(layer: layers::Layer, rect: &Rect) -> GdsElement {
    let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

pub fn write_gds(layout: &CellLayout, path: &Path) -> Result<()> {
    let mut library = GdsLibrary::new(layout.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = stamp();

    for device in layout.device_cells.values() {
        let mut structure = device.structure.clone();
        structure.dates = stamp();
        library.structs.push(structure);
    }

    let mut top = GdsStruct::new(layout.name.clone());
    top.dates = stamp();
    for placed in &layout.devices {
        let strans = match placed.placement.orient {
            crate::geom::Orient::R0 => None,
            crate::geom::Orient::MX => Some(GdsStrans { reflected: true, ..Default::default() }),
            crate::geom::Orient::MY => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
            crate::geom::Orient::R180 => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
        };
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: placed.variant.clone(),
            xy: GdsPoint::new(placed.placement.x as i32, placed.placement.y as i32),
            strans,
            ..Default::default()
        }));
    }
    for shape in &layout.shapes {
        top.elems.push(boundary(shape.layer, &shape.rect));
    }
    for (layer, text, x, y) in &layout.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.clone(),
            layer: layer.number,
            texttype: layer.datatype,
            xy: GdsPoint::new(*x as i32, *y as i32),
            ..Default::default()
        }));
    }
    library.structs.push(top);

    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    library
        .save(path)
        .map_err(|error| anyhow::anyhow!("cell {}: cannot write {}: {error:?}", layout.name, path.display()))
}

fn um(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

/// LEF layers in the order they are written
const LEF_LAYERS: [&str; 6] = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"];

/// Shapes of one pin or of the obstructions, by LEF layer, as drawn
pub type LayerShapes = BTreeMap<&'static str, Vec<Rect>>;

/// A cell's LEF abstract before its shapes are merged: each port's metal, then the metal of no port
pub struct Abstract {
    pub pins: Vec<(String, LayerShapes)>,
    pub obstructions: LayerShapes,
}

pub fn abstract_of(layout: &CellLayout) -> Result<Abstract> {
    let mut metal: BTreeMap<Option<String>, LayerShapes> = BTreeMap::new();
    for shape in layout.shapes.iter().chain(layout.device_metal.iter()) {
        if let Some(layer) = layers::lef_name(shape.layer) {
            // A rail's pin is its Metal1, Metal2 and twin. Its metal in between (a capacitor plate and
            // its stack) is an obstruction, so the block's grid never takes it for a place to join the rail.
            let between = shape.layer == layers::METAL3 || shape.layer == layers::METAL4 || shape.layer == layers::METAL5;
            let rail = shape.net.as_deref().is_some_and(|net| crate::cell::RAIL_NETS.contains(&net));
            let net = shape.net.clone().filter(|net| layout.ports.contains(net) && !(rail && between));
            metal.entry(net).or_default().entry(layer).or_default().push(shape.rect);
        }
    }
    for rects in metal.values_mut().flat_map(|layers| layers.values_mut()) {
        rects.sort();
        rects.dedup();
    }
    let mut pins = Vec::new();
    for port in &layout.ports {
        let shapes = metal.remove(&Some(port.clone())).with_context(|| format!("cell {}: port {port} has no metal", layout.name))?;
        pins.push((port.clone(), shapes));
    }
    let obstructions = metal.remove(&None).unwrap_or_default();
    Ok(Abstract { pins, obstructions })
}

/// Each layer's shapes as the fewest rectangles that cover them
fn geometries(shapes: &LayerShapes) -> Vec<LefLayerGeometries> {
    LEF_LAYERS
        .iter()
        .filter_map(|name| shapes.get(name).map(|rects| (name, rects)))
        .map(|(name, rects)| LefLayerGeometries {
            layer_name: name.to_string(),
            geometries: fewest_rectangles(rects).iter().map(lef_rect).collect(),
            ..Default::default()
        })
        .collect()
}

/// lef21 3.0.0-pre.2 ends the MACRO, SITE and END lines of a name with " ;", which the LEF
/// grammar doesn't allow, and writes a site's class as "CLASS CORE;" with no space before the
/// semicolon. OpenROAD's reader refuses both, so those lines are written plainly.
pub fn mend(text: String) -> String {
    let mut lines = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim_end();
        let indent = &line[..line.len() - line.trim_start().len()];
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let named = words.len() == 3 && words[2] == ";" && ["MACRO", "SITE", "END"].contains(&words[0]);
        let inside_macro = line.starts_with("    ");
        if named && !(words[0] == "SITE" && inside_macro) {
            lines.push(format!("{indent}{} {}", words[0], words[1]));
        } else if trimmed.len() > 1 && trimmed.ends_with(';') && !trimmed.ends_with(" ;") {
            lines.push(format!("{} ;", &trimmed[..trimmed.len() - 1]));
        } else {
            lines.push(trimmed.to_string());
        }
    }
    lines.join("\n") + "\n"
}

fn header(library: &mut LefLibrary) {
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
}

pub fn cell_lef(layout: &CellLayout) -> Result<String> {
    let drawn = abstract_of(layout)?;
    let mut pins = Vec::new();
    for (port, shapes) in &drawn.pins {
        let (direction, use_, shape) = match port.as_str() {
            "VCC" => (LefPinDirection::Inout, LefPinUse::Power, Some(LefPinShape::Abutment)),
            "VEE" => (LefPinDirection::Inout, LefPinUse::Ground, Some(LefPinShape::Abutment)),
            "VB" => (LefPinDirection::Input, LefPinUse::Analog, None),
            _ => match layout.directions.get(port).map(String::as_str) {
                Some("output") => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal, None),
                _ => (LefPinDirection::Input, LefPinUse::Signal, None),
            },
        };
        pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers: geometries(shapes) }],
            direction: Some(direction),
            use_: Some(use_),
            shape,
            ..Default::default()
        });
    }
    let obstructions = geometries(&drawn.obstructions);

    let mut cell = LefMacro::new(layout.name.clone());
    // a cell without devices is a filler
    let spacer = layout.devices.is_empty().then_some(LefCoreClassType::Spacer);
    cell.class = Some(LefMacroClass::Core { tp: spacer });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(layout.width), um(t::HEIGHT)));
    cell.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell.site = Some(t::SITE_NAME.to_string());
    cell.pins = pins;
    cell.obs = obstructions;

    let mut library = LefLibrary::new();
    header(&mut library);
    library.macros.push(cell);
    library.to_string().map(mend).map_err(|error| anyhow::anyhow!("cell {}: LEF writer failed: {error:?}", layout.name))
}

pub fn site_lef() -> Result<String> {
    let mut library = LefLibrary::new();
    header(&mut library);
    library.sites.push(LefSite {
        name: t::SITE_NAME.to_string(),
        class: LefSiteClass::Core,
        size: (um(t::SITE_WIDTH), um(t::HEIGHT)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: None,
    });
    library.to_string().map(mend).map_err(|error| anyhow::anyhow!("site LEF writer failed: {error:?}"))
}
