mod common;

use slicegen::cell::CellLayout;
use slicegen::output;
use slicegen::recipe::Recipe;
use slicegen::schematic::Schematic;

fn build_bytes(test: &str) -> (Vec<u8>, String) {
    let folder = common::scratch(test);
    common::write_devices(&folder);
    let layout = CellLayout::build("tiny_pair", &common::cases(), &folder).expect("tiny_pair builds");
    let gds = folder.join("tiny_pair.gds");
    output::write_gds(&layout, &gds).unwrap();
    let bytes = std::fs::read(&gds).unwrap();
    let lef = output::cell_lef(&layout).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    (bytes, lef)
}

#[test]
fn two_runs_give_identical_gds_and_lef() {
    let (first_gds, first_lef) = build_bytes("first");
    let (second_gds, second_lef) = build_bytes("second");
    assert!(first_gds == second_gds, "GDS differs between runs");
    assert_eq!(first_lef, second_lef);
    assert!(first_lef.contains("MACRO tiny_pair\n"));
    assert!(first_lef.contains("SITE cml_site ;"));
    assert!(first_lef.contains("CLASS CORE"));
}

#[test]
fn lef_pins_follow_the_schematic_port_order() {
    let (_, lef) = build_bytes("order");
    let positions: Vec<usize> = ["PIN A\n", "PIN Y\n", "PIN VB\n", "PIN VCC\n", "PIN VEE\n"]
        .iter()
        .map(|pin| lef.find(pin).unwrap_or_else(|| panic!("{pin} missing")))
        .collect();
    assert!(positions.windows(2).all(|pair| pair[0] < pair[1]));
}

#[test]
fn garbled_recipe_fails_naming_the_file() {
    let error = Recipe::read(&common::cases().join("garbled_recipe.toml"), "tiny_pair").unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains("tiny_pair") && message.contains("garbled_recipe.toml"), "{message}");
}

#[test]
fn garbled_schematic_fails_naming_the_device() {
    let error = Schematic::read(&common::cases().join("garbled_schematic.spice"), "tiny_pair").unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains("tiny_pair") && message.contains("XQ1") && message.contains("Nx=one"), "{message}");
}

#[test]
fn missing_device_gds_fails_naming_device_and_file() {
    let folder = common::scratch("missing");
    let error = CellLayout::build("tiny_pair", &common::cases(), &folder).unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains("tiny_pair") && message.contains("XQ1") && message.contains("npn13G2_nx1.gds"), "{message}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn schematic_and_recipe_must_agree() {
    let folder = common::scratch("agree");
    common::write_devices(&folder);
    let schematic = Schematic::read(&common::cases().join("tiny_pair/tiny_pair.spice"), "tiny_pair").unwrap();
    let text = std::fs::read_to_string(common::cases().join("tiny_pair/recipe.toml")).unwrap();

    let without_current = text.replace("tail = 1.0\n", "");
    let recipe = Recipe::parse(&without_current).unwrap();
    let message = format!("{:#}", CellLayout::from_sources("tiny_pair", &schematic, &recipe, &folder).unwrap_err());
    assert!(message.contains("net tail"), "{message}");

    let without_pin = text.replace("[pin.A]", "[pin.unused]");
    let recipe = Recipe::parse(&without_pin).unwrap();
    let message = format!("{:#}", CellLayout::from_sources("tiny_pair", &schematic, &recipe, &folder).unwrap_err());
    assert!(message.contains("port A"), "{message}");

    let crowded = text.replace("[device.XQ2]\ncolumn = 7\nrow = \"lower\"", "[device.XQ2]\ncolumn = 7\nrow = \"upper\"");
    let recipe = Recipe::parse(&crowded).unwrap();
    let message = format!("{:#}", CellLayout::from_sources("tiny_pair", &schematic, &recipe, &folder).unwrap_err());
    assert!(message.contains("XQ1") && message.contains("XQ2"), "{message}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn npn_pitch_of_13_or_15_sites_passes_and_12_or_14_fails() {
    let folder = common::scratch("pitch");
    common::write_devices(&folder);
    let schematic = Schematic::parse(
        ".subckt two A B VB VCC VEE\nXQ1 VCC A VEE VEE npn13G2 Nx=1\nXQ2 VCC B VEE VEE npn13G2 Nx=1\n.ends\n",
        "two",
    )
    .unwrap();
    for (second, should_pass) in [(20, true), (19, false), (21, false), (22, true)] {
        let recipe = Recipe::parse(&format!(
            "cell = \"two\"\nsites = 32\n[device.XQ1]\ncolumn = 7\nrow = \"upper\"\n[device.XQ2]\ncolumn = {second}\nrow = \"upper\"\n\
             [pin.A]\ncolumn = 2\nrow = 44\ndirection = \"input\"\n[pin.B]\ncolumn = 27\nrow = 44\ndirection = \"input\"\n\
             [net_ma]\nA = 0.002\nB = 0.002\nVCC = 1.0\nVEE = 1.0\n"
        ))
        .unwrap();
        let result = CellLayout::from_sources("two", &schematic, &recipe, &folder);
        match (result, should_pass) {
            (Ok(_), true) => {}
            (Err(error), false) => {
                let message = format!("{error:#}");
                assert!(message.contains(&format!("{} sites apart", second - 7)) && message.contains("exactly 13 sites apart or at least 15"), "{message}");
            }
            (Ok(_), false) => panic!("{} sites apart should fail", second - 7),
            (Err(error), true) => panic!("{} sites apart should pass: {error:#}", second - 7),
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn wider_nets_route_first_whatever_the_input_order() {
    use slicegen::cell::largest_first;
    let key = |item: &(&str, f64)| (item.1, item.0.to_string());
    for mut order in [vec![("base", 0.002), ("tail", 1.01)], vec![("tail", 1.01), ("base", 0.002)]] {
        largest_first(&mut order, key);
        assert_eq!(order[0].0, "tail");
    }
    // equal currents fall back to the name, in both orders
    for mut order in [vec![("Y_N", 1.0), ("Y", 1.0)], vec![("Y", 1.0), ("Y_N", 1.0)]] {
        largest_first(&mut order, key);
        assert_eq!(order, [("Y", 1.0), ("Y_N", 1.0)]);
    }
}

#[test]
fn every_lef_statement_has_a_space_before_its_semicolon() {
    // OpenROAD's LEF reader refuses "CLASS CORE;", which lef21 writes for a site
    assert_eq!(output::mend("SITE s ;\n    CLASS CORE;\nEND s ;\n".into()), "SITE s\n    CLASS CORE ;\nEND s\n");
    let (_, cell) = build_bytes("semicolons");
    for text in [output::site_lef().unwrap(), cell] {
        for line in text.lines().filter(|line| line.ends_with(';')) {
            assert!(line.ends_with(" ;"), "{line}");
        }
    }
}

/// Builds a case of tests/cases/slicegen with stand-in devices, or panics with slicegen's message
fn build_case(cell: &str, test: &str) -> CellLayout {
    let folder = common::scratch(test);
    common::write_devices(&folder);
    let layout = CellLayout::build(cell, &common::cases(), &folder);
    std::fs::remove_dir_all(&folder).unwrap();
    layout.unwrap_or_else(|error| panic!("{cell} does not build: {error:#}"))
}

#[test]
fn a_collector_on_a_rail_takes_the_current_of_its_emitter_net() {
    // VCC is set to 1.3 mA, as if the rail fed other devices too; a branch that wide does not fit the
    // collector pad
    let layout = build_case("follower", "follower");
    let widest_vcc_wire = layout
        .shapes
        .iter()
        .filter(|shape| shape.net.as_deref() == Some("VCC") && shape.layer == slicegen::layers::METAL2)
        .map(|shape| shape.rect.width().min(shape.rect.height()))
        .max()
        .unwrap_or(0);
    // Y's 0.8 mA needs 0.8 um of Metal2 at the derated rating, three tracks of 0.48 um
    assert!(widest_vcc_wire <= 3 * slicegen::template::PITCH, "VCC wire {widest_vcc_wire} nm wide");
}

#[test]
fn vias_closer_than_the_via_space_are_too_close() {
    use slicegen::geom::{too_close, Rect};
    let via = Rect::new(0, 0, 190, 190);
    // side by side: 220 nm is legal, 219 nm is not, in either order
    for (gap, close) in [(220, false), (219, true)] {
        let other = Rect::new(190 + gap, 0, 380 + gap, 190);
        assert_eq!(too_close(&via, &other, 220), close, "gap {gap}");
        assert_eq!(too_close(&other, &via, 220), close, "gap {gap}, swapped");
    }
    // corner to corner: 156 nm each way is 220.6 nm, 155 nm each way is 219.2 nm
    for (offset, close) in [(156, false), (155, true)] {
        let other = Rect::new(190 + offset, 190 + offset, 380 + offset, 380 + offset);
        assert_eq!(too_close(&via, &other, 220), close, "diagonal {offset}");
    }
    assert!(too_close(&via, &Rect::new(100, 100, 290, 290), 220), "overlap");
}

#[test]
fn a_resistor_on_vee_clears_the_tap_strip_and_straps_to_the_rail() {
    let layout = build_case("follower", "standing");
    // one unbroken strip of pSD under VEE
    let strip: Vec<_> = layout.shapes.iter().filter(|shape| shape.layer == slicegen::layers::PSD).collect();
    assert_eq!(strip.len(), 1, "{strip:?}");
    assert_eq!((strip[0].rect.x0, strip[0].rect.x1), (0, layout.width));
    // the resistor's lower head reaches the rail through Metal1 of VEE from y = 0
    let resistor = layout.devices.iter().find(|placed| placed.instance.name == "XR1").unwrap();
    let head = layout.device_cells[&resistor.variant].pins.iter().map(|(_, _, rect)| resistor.placement.rect(rect)).min_by_key(|rect| rect.y0).unwrap();
    assert!(head.y0 > slicegen::template::RAIL_HALF, "the head still sits on the rail");
    assert!(layout.shapes.iter().any(|shape| shape.layer == slicegen::layers::METAL1
        && shape.net.as_deref() == Some("VEE")
        && shape.rect.y0 == 0
        && shape.rect.y1 >= head.y1
        && shape.rect.x0 <= head.x0
        && shape.rect.x1 >= head.x1));
}

#[test]
fn a_cell_that_drives_vb_sizes_its_track_drops_for_the_net() {
    let layout = build_case("tiny_bias", "tiny_bias");
    let drops = layout.shapes.iter().filter(|shape| shape.layer == slicegen::layers::VIA2).count();
    // 0.6 mA takes three Via2 at 0.2 mA each; a track that fed bases only would take one
    assert_eq!(slicegen::template::vias_for(0.6), Some(3));
    assert_eq!(drops, 3);
}
