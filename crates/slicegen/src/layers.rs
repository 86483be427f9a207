//! SG13G2 layer numbers (sg13g2.map, and the layout rules for MIM and Vmim) and LEF names (sg13g2_tech.lef)

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const ACTIV: Layer = layer(1, 0);
pub const PSD: Layer = layer(14, 0);
pub const CONT: Layer = layer(6, 0);
pub const METAL1: Layer = layer(8, 0);
pub const METAL1_PIN: Layer = layer(8, 2);
pub const METAL1_TEXT: Layer = layer(8, 25);
pub const VIA1: Layer = layer(19, 0);
pub const METAL2: Layer = layer(10, 0);
pub const METAL2_PIN: Layer = layer(10, 2);
pub const METAL2_TEXT: Layer = layer(10, 25);
pub const VIA2: Layer = layer(29, 0);
pub const METAL3: Layer = layer(30, 0);
pub const METAL3_PIN: Layer = layer(30, 2);
pub const METAL3_TEXT: Layer = layer(30, 25);
pub const VIA3: Layer = layer(49, 0);
pub const METAL4: Layer = layer(50, 0);
pub const METAL4_PIN: Layer = layer(50, 2);
pub const METAL4_TEXT: Layer = layer(50, 25);
pub const VIA4: Layer = layer(66, 0);
pub const METAL5: Layer = layer(67, 0);
pub const METAL5_PIN: Layer = layer(67, 2);
pub const METAL5_TEXT: Layer = layer(67, 25);
pub const MIM: Layer = layer(36, 0);
pub const VMIM: Layer = layer(129, 0);
pub const TOPVIA1: Layer = layer(125, 0);
pub const TOPMETAL1: Layer = layer(126, 0);
pub const TOPMETAL1_PIN: Layer = layer(126, 2);
pub const TOPMETAL1_TEXT: Layer = layer(126, 25);
pub const TEXT: Layer = layer(63, 0);

/// Drawn metal and its pin and label purposes
pub fn pin_of(drawn: Layer) -> Option<(Layer, Layer)> {
    match drawn {
        METAL1 => Some((METAL1_PIN, METAL1_TEXT)),
        METAL2 => Some((METAL2_PIN, METAL2_TEXT)),
        METAL3 => Some((METAL3_PIN, METAL3_TEXT)),
        METAL4 => Some((METAL4_PIN, METAL4_TEXT)),
        METAL5 => Some((METAL5_PIN, METAL5_TEXT)),
        TOPMETAL1 => Some((TOPMETAL1_PIN, TOPMETAL1_TEXT)),
        _ => None,
    }
}

pub fn lef_name(drawn: Layer) -> Option<&'static str> {
    match drawn {
        METAL1 => Some("Metal1"),
        METAL2 => Some("Metal2"),
        METAL3 => Some("Metal3"),
        METAL4 => Some("Metal4"),
        METAL5 => Some("Metal5"),
        TOPMETAL1 => Some("TopMetal1"),
        _ => None,
    }
}
