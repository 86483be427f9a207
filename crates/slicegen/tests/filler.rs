mod common;

use slicegen::cell::{CellLayout, Shape};
use slicegen::layers::{self, Layer};
use slicegen::output;
use slicegen::recipe::Recipe;
use slicegen::schematic::Schematic;
use slicegen::template as t;
use std::path::{Path, PathBuf};

fn cells() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells")
}

/// Builds a committed filler with an empty device folder, since it places none. Tests run in
/// parallel, so each one names its own scratch folder.
fn build_filler(sites: usize, test: &str) -> CellLayout {
    let name = format!("cml_fill_{sites}");
    let folder = common::scratch(test);
    let layout = CellLayout::build(&name, &cells(), &folder);
    std::fs::remove_dir_all(&folder).unwrap();
    layout.unwrap_or_else(|error| panic!("{name} does not build: {error:#}"))
}

fn on(layout: &CellLayout, layer: Layer) -> Vec<&Shape> {
    layout.shapes.iter().filter(|shape| shape.layer == layer).collect()
}

/// Rails, twins, VB track and pSD run across the whole cell, so that they join the next cell's
fn check_frame(layout: &CellLayout, sites: usize) {
    let width = sites as i64 * t::SITE_WIDTH;
    assert_eq!(layout.width, width);
    assert!(layout.devices.is_empty());
    for (layer, nets) in [(layers::METAL1, vec!["VCC", "VEE"]), (layers::TOPMETAL1, vec!["VCC", "VEE"]), (layers::METAL3, vec!["VB"])] {
        let mut found: Vec<&str> = on(layout, layer).iter().filter_map(|shape| shape.net.as_deref()).collect();
        found.sort();
        assert_eq!(found, nets, "layer {layer:?}");
        assert!(on(layout, layer).iter().all(|shape| (shape.rect.x0, shape.rect.x1) == (0, width)), "layer {layer:?}");
    }
    let implant = on(layout, layers::PSD);
    assert_eq!(implant.len(), 1);
    assert_eq!((implant[0].rect.x0, implant[0].rect.x1), (0, width));
    for layer in [layers::METAL2, layers::VIA1, layers::VIA2] {
        assert!(on(layout, layer).is_empty(), "layer {layer:?}");
    }
}

#[test]
fn four_site_filler_has_the_frame_and_two_contacts() {
    let layout = build_filler(4, "four-sites");
    check_frame(&layout, 4);
    // columns 1 and 2; the outer two are too near the Activ's ends
    assert_eq!(on(&layout, layers::CONT).len(), 2);
    assert_eq!(on(&layout, layers::ACTIV).len(), 1);
}

#[test]
fn sixteen_site_filler_has_the_frame_and_its_contacts() {
    let layout = build_filler(16, "sixteen-sites");
    check_frame(&layout, 16);
    let activ = on(&layout, layers::ACTIV);
    assert_eq!(activ.len(), 1);
    assert_eq!((activ[0].rect.x0, activ[0].rect.x1), (t::TAP_SIDE_INSET, 16 * t::SITE_WIDTH - t::TAP_SIDE_INSET));
    // columns 1 to 14; the outer two are too near the Activ's ends
    assert_eq!(on(&layout, layers::CONT).len(), 14);
}

#[test]
fn a_filler_lef_is_a_spacer_and_a_cell_with_devices_is_not() {
    let lef = output::cell_lef(&build_filler(4, "spacer")).unwrap();
    assert!(lef.contains("MACRO cml_fill_4\n") && lef.contains("    CLASS CORE SPACER ;\n") && lef.contains("SIZE 1.92 BY 30.24 ;"), "{lef}");
    assert!(lef.contains("    PIN VB\n        DIRECTION INPUT ;\n        USE ANALOG ;\n"), "{lef}");
    assert!(!lef.contains("OBS"), "{lef}");

    let folder = common::scratch("not-spacer");
    common::write_devices(&folder);
    let layout = CellLayout::build("tiny_pair", &common::cases(), &folder).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    let lef = output::cell_lef(&layout).unwrap();
    assert!(lef.lines().any(|line| line.split_whitespace().eq(["CLASS", "CORE", ";"])) && !lef.contains("SPACER"), "{lef}");
}

#[test]
fn a_three_site_filler_is_refused() {
    let message = format!("{:#}", Recipe::parse("cell = \"cml_fill_3\"\nsites = 3\n").unwrap_err());
    assert!(message.contains("sites = 3") && message.contains("is 4 to 1024"), "{message}");
    Recipe::parse("cell = \"cml_fill_4\"\nsites = 4\n").unwrap();
}

#[test]
fn a_filler_with_a_pin_still_needs_the_pin_columns() {
    // a pin keeps off the outer columns
    let pin = "[pin.A]\ncolumn = 3\nrow = 34\ndirection = \"input\"\n";
    let message = format!("{:#}", Recipe::parse(&format!("cell = \"odd\"\nsites = 4\n{pin}")).unwrap_err());
    assert!(message.contains("pin A") && message.contains("off the routing grid"), "{message}");

    // and a port without a pin is refused as in any cell
    let schematic = Schematic::parse(".subckt odd A VB VCC VEE\n.ends odd\n", "odd").unwrap();
    let recipe = Recipe::parse("cell = \"odd\"\nsites = 4\n").unwrap();
    let message = format!("{:#}", CellLayout::from_sources("odd", &schematic, &recipe, Path::new("nodevices")).unwrap_err());
    assert!(message.contains("port A has no pin"), "{message}");
}
