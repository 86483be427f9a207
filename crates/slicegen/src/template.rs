//! The slice template in numbers (doc/slice_template.rst gives the reasons)

use crate::geom::Rect;
use anyhow::{bail, Result};

/// Lengths are in nanometres, currents in milliamperes.
pub const SITE_WIDTH: i64 = 480;
pub const HEIGHT: i64 = 30_240;
pub const SITE_NAME: &str = "cml_site";

// routing grid
pub const PITCH: i64 = 480;
pub const OFFSET: i64 = 240;
pub const ROWS: usize = 63;
/// Half the width of one grid wire, so one track is 0.32 um wide
pub const WIRE_HALF: i64 = 160;
/// Clearance kept between a grid wire and fixed metal of another net (above the 0.24 um wide-metal space)
pub const FIXED_SPACING: i64 = 250;
pub const VIA_HALF: i64 = 95;
/// pSD space (pSD.b)
pub const PSD_SPACING: i64 = 310;
/// Via1 to Via1 space (V1.b)
pub const VIA1_SPACING: i64 = 220;

// rails
pub const RAIL_HALF: i64 = 900;
pub const TWIN_HALF: i64 = 1_000;

// tap strip under VEE
pub const TAP_ACTIV: (i64, i64) = (250, 650);
pub const TAP_PSD: (i64, i64) = (0, 800);
pub const TAP_CONT: (i64, i64) = (370, 530);
pub const CONT_HALF: i64 = 80;
pub const ACTIV_OVER_CONT: i64 = 70;
/// Activ of the strip ends this far inside each side, so abutted strips are 0.24 um apart
pub const TAP_SIDE_INSET: i64 = 120;

// device rows (emitter centre of each npn13G2)
pub const LOWER_ROW_Y: i64 = OFFSET + 15 * PITCH;
pub const UPPER_ROW_Y: i64 = OFFSET + 37 * PITCH;

// bias track on Metal3, over the lower row's base pads
pub const BIAS_Y: i64 = LOWER_ROW_Y - 4 * PITCH;
pub const BIAS_HALF: i64 = 250;

/// npn13G2 emitters in one row sit 13 sites apart, so that their tie rings overlap by 0.06 um, or
/// at least 15 sites apart. At 14 sites the rings' pSD leaves a 0.02 um gap, which breaks pSD.b
/// (flow/pitch_study.py).
pub const NPN_PITCH: i64 = 13 * SITE_WIDTH;
pub const NPN_PITCH_APART: i64 = 15 * SITE_WIDTH;

/// Metal2 kept free above each rail for the block's strap via stacks
pub const STRAP_KEEPOUT: i64 = 555;
/// Least margin between device implants and the cell's left and right edges
pub const EDGE_MARGIN: i64 = 200;

/// Least gap between a pad and fixed metal of another net (Metal1 wide-metal space)
pub const PAD_SPACING: i64 = 220;

/// Bound on any base current in mA (1 mA at a current gain of 10), for branches to bases and pins
pub const BASE_MA: f64 = 0.1;

// current ratings at 105 C (SG13G2 process specification, Section 2.15)
pub const METAL1_MA_PER_UM: f64 = 1.0;
pub const METAL2_MA_PER_UM: f64 = 2.0;
pub const VIA_MA: f64 = 0.4;
/// The slow corner runs at 125 C, where Black's law gives 1.9 times less lifetime
pub const DERATING: f64 = 0.5;

/// Widest cell slicegen draws; anything wider is refused before any arithmetic on columns
pub const MAX_SITES: usize = 1024;

/// The strap pitch of doc/slice_template.rst rests on no cell drawing more rail current per um of
/// width than cml_buf_1, whose recipe gives 1.051 mA of VEE current in 14.40 um.
pub const RAIL_REFERENCE_MA: f64 = 1.051;
pub const RAIL_REFERENCE_WIDTH: i64 = 14_400;

pub fn track_x(column: usize) -> i64 {
    OFFSET + column as i64 * PITCH
}

pub fn track_y(row: usize) -> i64 {
    OFFSET + row as i64 * PITCH
}

/// Square that one grid wire covers at a grid point
pub fn footprint(column: usize, row: usize) -> Rect {
    Rect::centred(track_x(column), track_y(row), WIRE_HALF, WIRE_HALF)
}

/// Nearest grid row to a y coordinate
pub fn nearest_row(y: i64) -> usize {
    let row = ((y - OFFSET) as f64 / PITCH as f64).round();
    row.clamp(0.0, (ROWS - 1) as f64) as usize
}

/// Width in um of a wire that is `tracks` grid tracks wide
pub fn wire_width_um(tracks: usize) -> f64 {
    ((tracks as i64 - 1) * PITCH + 2 * WIRE_HALF) as f64 / 1000.0
}

/// Tracks a wire of the given current needs on a layer rated at `ma_per_um`, or None when even a
/// wire as wide as the grid is high would not do
pub fn tracks_for(current_ma: f64, ma_per_um: f64) -> Option<usize> {
    let need_um = current_ma / (ma_per_um * DERATING);
    (1..=ROWS).find(|&tracks| wire_width_um(tracks) + 1e-9 >= need_um)
}

/// Vias a change of layer needs for the given current, or None past a grid-high square array
pub fn vias_for(current_ma: f64) -> Option<usize> {
    let vias = ((current_ma / (VIA_MA * DERATING)) - 1e-9).ceil().max(1.0);
    (vias <= (ROWS * ROWS) as f64).then_some(vias as usize)
}

/// Width on each router layer and via count of a branch of `net`, refused when the cell has no room
/// for it (`widest` is the side of the largest square of grid cells that fits)
pub fn branch(net: &str, current_ma: f64, widest: usize) -> Result<([usize; 2], usize)> {
    if !(current_ma >= 0.0) || !current_ma.is_finite() {
        bail!("net {net} has a current of {current_ma} mA");
    }
    let fits = |tracks: Option<usize>| tracks.filter(|&tracks| tracks <= widest);
    let metal1 = fits(tracks_for(current_ma, METAL1_MA_PER_UM));
    let metal2 = fits(tracks_for(current_ma, METAL2_MA_PER_UM));
    let vias = vias_for(current_ma).filter(|&vias| crate::router::via_side(vias) <= widest);
    match (metal1, metal2, vias) {
        (Some(metal1), Some(metal2), Some(vias)) => Ok(([metal1, metal2], vias)),
        _ => bail!(
            "net {net} carries {current_ma} mA, which no wire in this cell can carry: at half the ratings a wire \
             or via array is at most {widest} tracks wide here ({:.2} um, {:.2} mA on Metal1)",
            wire_width_um(widest),
            wire_width_um(widest) * METAL1_MA_PER_UM * DERATING
        ),
    }
}
