//! Stand-in device cells with the kit PCells' pins, labels and outline, so tests run without KLayout

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::{Path, PathBuf};

pub fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/slicegen")
}

pub fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("slicegen-test-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn rect(layer: i16, datatype: i16, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![GdsPoint::new(x0, y0), GdsPoint::new(x1, y0), GdsPoint::new(x1, y1), GdsPoint::new(x0, y1), GdsPoint::new(x0, y0)],
        ..Default::default()
    })
}

fn text(string: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem { string: string.into(), layer: 63, texttype: 0, xy: GdsPoint::new(x, y), ..Default::default() })
}

fn save(folder: &Path, name: &str, elems: Vec<GdsElement>) {
    let mut library = GdsLibrary::new("devices");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let mut structure = GdsStruct::new(name);
    structure.elems = elems;
    library.structs.push(structure);
    library.save(folder.join(format!("{name}.gds"))).unwrap();
}

/// The kit's cmim PCell in numbers: MIM, Metal5 0.60 um around it, and a Vmim array of 0.42 um at
/// 1.26 um under a TopMetal1 plate that reaches 0.06 um past the outer Vmim edges less 0.42 um
fn cmim(folder: &Path, width: i32, length: i32) {
    let array = |side: i32| {
        let count = (side - 720 + 840) / 1260;
        let offset = (side - (count * 1260 - 120)) / 2 / 5 * 5;
        (count, offset)
    };
    let ((columns, x_offset), (rows, y_offset)) = (array(width), array(length));
    let mut elems = vec![
        rect(36, 0, 0, 0, width, length),
        rect(67, 0, -600, -600, width + 600, length + 600),
        rect(126, 0, x_offset - 60, y_offset - 60, x_offset + columns * 1260 - 60, y_offset + rows * 1260 - 60),
    ];
    for column in 0..columns {
        for row in 0..rows {
            let (x, y) = (x_offset + 360 + column * 1260, y_offset + 360 + row * 1260);
            elems.push(rect(129, 0, x, y, x + 420, y + 420));
        }
    }
    save(folder, &format!("cap_cmim_w{width}_l{length}"), elems);
}

pub fn write_devices(folder: &Path) {
    cmim(folder, 26_500, 25_000);
    cmim(folder, 26_500, 26_000);
    cmim(folder, 1_500, 25_000);
    cmim(folder, 60_000, 25_000);
    save(
        folder,
        "npn13G2_nx1",
        vec![
            rect(14, 0, -3350, -3330, 3350, 3780),
            rect(1, 0, -3150, -3130, 3150, 3580),
            rect(8, 0, -925, 1010, 925, 1250),
            rect(8, 0, -975, -1260, 975, -1020),
            rect(8, 0, -350, -785, 350, 770),
            rect(10, 0, -925, -785, 925, 770),
            rect(8, 2, -925, 1010, 925, 1250),
            rect(8, 2, -975, -1260, 975, -1020),
            rect(10, 2, -745, -785, 745, 770),
            text("C", 0, 1130),
            text("B", 0, -1140),
            text("E", 0, -7),
        ],
    );
    save(
        folder,
        "rppd_w1800_l1820",
        vec![
            rect(14, 0, -180, -610, 1980, 2430),
            rect(28, 0, -200, 0, 2000, 1820),
            rect(8, 0, 20, -430, 1780, -130),
            rect(8, 0, 20, 1950, 1780, 2250),
            rect(8, 2, 20, -430, 1780, -130),
            rect(8, 2, 20, 1950, 1780, 2250),
        ],
    );
}
