//! Device cells written by flow/devices.py, read back for their pins and outline

use crate::geom::Rect;
use crate::layers::Layer;
use anyhow::{bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsStruct};
use std::path::Path;

/// A text in a device cell, which names the pin under it
#[derive(Clone, Debug)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct DeviceCell {
    pub name: String,
    pub structure: GdsStruct,
    /// Bounding box of every drawn shape, by layer
    pub shapes: Vec<(Layer, Rect)>,
    /// Terminal name, layer and pin rectangle
    pub pins: Vec<(String, Layer, Rect)>,
    /// Bounding box of all shapes
    pub outline: Rect,
}

fn bounds(points: &[gds21::GdsPoint]) -> Option<Rect> {
    let first = points.first()?;
    let mut rect = Rect::new(first.x as i64, first.y as i64, first.x as i64, first.y as i64);
    for point in points {
        rect = rect.union(&Rect::new(point.x as i64, point.y as i64, point.x as i64, point.y as i64));
    }
    Some(rect)
}

impl DeviceCell {
    pub fn read(path: &Path, name: &str, model: &str) -> Result<DeviceCell> {
        if !path.is_file() {
            bail!("device GDS {} is missing (run flow/devices.py first)", path.display());
        }
        let library = GdsLibrary::open(path)
            .map_err(|error| anyhow::anyhow!("device GDS {} can't be read: {error:?}", path.display()))?;
        let database_unit = library.units.1;
        if (database_unit - 1e-9).abs() > 1e-15 {
            bail!("device GDS {} uses a database unit of {database_unit} m, not 1 nm", path.display());
        }
        let structure = library
            .structs
            .iter()
            .find(|structure| structure.name == name)
            .cloned()
            .with_context(|| format!("device GDS {} has no cell {name}", path.display()))?;

        let mut shapes = Vec::new();
        let mut texts = Vec::new();
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    if let Some(rect) = bounds(&boundary.xy) {
                        shapes.push((Layer { number: boundary.layer, datatype: boundary.datatype }, rect));
                    }
                }
                GdsElement::GdsBox(gds_box) => {
                    if let Some(rect) = bounds(&gds_box.xy) {
                        shapes.push((Layer { number: gds_box.layer, datatype: gds_box.boxtype }, rect));
                    }
                }
                GdsElement::GdsTextElem(text) => texts.push(Label {
                    layer: Layer { number: text.layer, datatype: text.texttype },
                    text: text.string.clone(),
                    x: text.xy.x as i64,
                    y: text.xy.y as i64,
                }),
                GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                    bail!("device GDS {}: cell {name} holds references; slicegen expects the PCell's flat shapes", path.display())
                }
                _ => {}
            }
        }
        let Some(outline) = shapes.iter().map(|(_, rect)| *rect).reduce(|a, b| a.union(&b)) else {
            bail!("device GDS {}: cell {name} is empty", path.display());
        };

        let kind = crate::kinds::kind(model).with_context(|| format!("device {name}: slicegen can't place {model}"))?;
        let pins = kind.pins(&shapes, &texts).with_context(|| format!("device GDS {}: {name}", path.display()))?;
        Ok(DeviceCell { name: name.to_string(), structure, shapes, pins, outline })
    }

    pub fn pin(&self, terminal: &str) -> Option<(Layer, Rect)> {
        self.pins.iter().find(|(name, _, _)| name == terminal).map(|(_, layer, rect)| (*layer, *rect))
    }

    /// Bounding box of all shapes on one layer
    pub fn extent(&self, layer: Layer) -> Option<Rect> {
        self.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).reduce(|a, b| a.union(&b))
    }
}
