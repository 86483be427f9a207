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

pub fn write_devices(folder: &Path) {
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
