//! What every cell has apart from its devices: rails and their twins, the tap strip and the bias track

use crate::cell::{Pad, Shape, BIAS_NET};
use crate::geom::Rect;
use crate::layers;
use crate::template as t;


/// Metal1 rails on both edges with their TopMetal1 twins, and the rails as router terminals
pub fn rails(width: i64) -> (Vec<Shape>, Vec<Pad>) {
    let mut shapes = Vec::new();
    let mut pads = Vec::new();
    for (net, y) in [("VEE", 0), ("VCC", t::HEIGHT)] {
        let rail = Rect::new(0, y - t::RAIL_HALF, width, y + t::RAIL_HALF);
        let twin = Rect::new(0, y - t::TWIN_HALF, width, y + t::TWIN_HALF);
        shapes.push(Shape { layer: layers::METAL1, rect: rail, net: Some(net.into()) });
        shapes.push(Shape { layer: layers::TOPMETAL1, rect: twin, net: Some(net.into()) });
        pads.push(Pad { net: net.into(), name: format!("{net} rail"), layer: layers::METAL1, rect: rail, current: None });
    }
    (shapes, pads)
}

/// Tap strip under VEE. Activ stops short of the cell's sides so that abutted strips keep the Activ
/// space, while pSD runs on and merges.
pub fn tap_strip(width: i64) -> Vec<Shape> {
    let activ_start = t::TAP_SIDE_INSET;
    let activ_end = width - t::TAP_SIDE_INSET;
    let mut shapes = vec![
        Shape { layer: layers::PSD, rect: Rect::new(0, t::TAP_PSD.0, width, t::TAP_PSD.1), net: None },
        Shape { layer: layers::ACTIV, rect: Rect::new(activ_start, t::TAP_ACTIV.0, activ_end, t::TAP_ACTIV.1), net: None },
    ];
    for column in 0..(width / t::SITE_WIDTH) as usize {
        let x = t::track_x(column);
        if x - t::CONT_HALF - t::ACTIV_OVER_CONT >= activ_start && x + t::CONT_HALF + t::ACTIV_OVER_CONT <= activ_end {
            shapes.push(Shape {
                layer: layers::CONT,
                rect: Rect::new(x - t::CONT_HALF, t::TAP_CONT.0, x + t::CONT_HALF, t::TAP_CONT.1),
                net: None,
            });
        }
    }
    shapes
}

pub fn bias_track(width: i64) -> Shape {
    Shape { layer: layers::METAL3, rect: Rect::new(0, t::BIAS_Y - t::BIAS_HALF, width, t::BIAS_Y + t::BIAS_HALF), net: Some(BIAS_NET.into()) }
}
