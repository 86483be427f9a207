mod common;

use slicegen::cell::CellLayout;
use slicegen::layers;
use slicegen::output;
use slicegen::recipe::Recipe;
use slicegen::schematic::Schematic;

fn tiny_cap() -> (String, String) {
    let folder = common::cases().join("tiny_cap");
    (std::fs::read_to_string(folder.join("tiny_cap.spice")).unwrap(), std::fs::read_to_string(folder.join("recipe.toml")).unwrap())
}

/// Builds tiny_cap from an edited schematic and recipe with stand-in devices
fn build(test: &str, spice: &str, recipe: &str) -> Result<CellLayout, String> {
    let folder = common::scratch(test);
    common::write_devices(&folder);
    let result = Schematic::parse(spice, "tiny_cap")
        .and_then(|schematic| Recipe::parse(recipe).map(|recipe| (schematic, recipe)))
        .and_then(|(schematic, recipe)| CellLayout::from_sources("tiny_cap", &schematic, &recipe, &folder))
        .map_err(|error| format!("{error:#}"));
    std::fs::remove_dir_all(&folder).unwrap();
    result
}

fn with_recipe(test: &str, recipe: &str) -> Result<CellLayout, String> {
    build(test, &tiny_cap().0, recipe)
}

fn moved(column: usize, row: usize, mirror: bool) -> String {
    let recipe = tiny_cap().1;
    let edited = recipe.replace("[device.XC1]\ncolumn = 3\nrow = 8\n", &format!("[device.XC1]\ncolumn = {column}\nrow = {row}\nmirror = {mirror}\n"));
    assert!(edited != recipe, "the recipe edit did not apply");
    edited
}

fn schematic_error(line: &str) -> String {
    let text = format!(".subckt cell A VCC VEE\n{line}\n.ends\n");
    format!("{:#}", Schematic::parse(&text, "cell").expect_err("the capacitor should be refused"))
}

#[test]
fn sizes_on_the_grid_within_the_kit_rules() {
    let text = ".subckt cell A VCC VEE\nXC1 A VEE cap_cmim w=26.5u l=25u\n.ends\n";
    let schematic = Schematic::parse(text, "cell").unwrap();
    assert_eq!(schematic.variant(&schematic.instances[0]).unwrap(), "cap_cmim_w26500_l25000");
    let json = schematic.to_json().unwrap();
    assert_eq!(json["devices"][0]["pcell"], serde_json::json!({"name": "cmim", "params": {"w": "26.5u", "l": "25u"}}));
    assert_eq!(json["devices"][0]["terminals"], serde_json::json!(["PLUS", "MINUS"]));

    let cases = [
        ("XC1 A VEE cap_cmim w=26.5u", "needs l"),
        ("XC1 A VEE cap_cmim l=25u", "needs w"),
        ("XC1 A VEE cap_cmim w=-26.5u l=25u", "positive w"),
        ("XC1 A VEE cap_cmim w=0 l=25u", "positive w"),
        ("XC1 A VEE cap_cmim w=26.5u l=25.002u", "l = 25.002u"),
        ("XC1 A VEE cap_cmim w=26.5u l=25u m=2", "m=2"),
        ("XC1 A VEE cap_cmim w=26.5q l=25u", "w=26.5q"),
        ("XC1 A cap_cmim w=26.5u l=25u", "1 nets"),
        // MIM.a: 1.14 um a side
        ("XC1 A VEE cap_cmim w=1.135u l=25u", "at least 1.14 um"),
        ("XC1 A VEE cap_cmim w=25u l=1.135u", "l = 1.135u"),
        // MIM.f: 1.14 by 1.14 um is 1.2996 um2, under 1.30
        ("XC1 A VEE cap_cmim w=1.14u l=1.14u", "MIM.f"),
        // MIM.g: 75 by 75.005 um is 5625.375 um2
        ("XC1 A VEE cap_cmim w=75u l=75.005u", "MIM.g"),
        ("XC1 A VEE cap_cmim w=75.005u l=75u", "5625.38 um2"),
    ];
    for (line, expected) in cases {
        let message = schematic_error(line);
        assert!(message.contains(expected), "{line}: {message}");
    }
    // just inside each limit
    for line in ["XC1 A VEE cap_cmim w=1.14u l=1.145u", "XC1 A VEE cap_cmim w=1.145u l=1.14u", "XC1 A VEE cap_cmim w=75u l=75u"] {
        Schematic::parse(&format!(".subckt cell A VCC VEE\n{line}\n.ends\n"), "cell").unwrap_or_else(|error| panic!("{line}: {error:#}"));
    }
}

#[test]
fn a_capacitor_too_tall_or_too_narrow_for_the_cell_is_refused() {
    let (spice, recipe) = tiny_cap();
    build("fits", &spice, &recipe).unwrap();
    // at l = 26 um the PCell's top plate is 25.20 um high, against 24.96 um between the twins less TM1.b
    let message = build("tall", &spice.replace("l=25u", "l=26u"), &recipe).unwrap_err();
    assert!(message.contains("device XC1") && message.contains("does not fit the cell") && message.contains("25.20 um high"), "{message}");
    // at w = 1.5 um the top plate is 1.26 um wide, under TM1.a
    let message = build("narrow", &spice.replace("w=26.5u", "w=1.5u"), &recipe).unwrap_err();
    assert!(message.contains("TM1.a") && message.contains("1.26 by"), "{message}");
    // wider than the cell leaves no column
    let message = build("wide", &spice.replace("w=26.5u", "w=60u"), &recipe).unwrap_err();
    assert!(message.contains("device XC1") && message.contains("no column"), "{message}");
}

#[test]
fn the_stacks_keep_the_strap_on_the_top_plate_and_metal3_off_the_bias_track() {
    // the top plate runs from 3.15 to 27.09 um, the strap 1.64 um high round the middle of rows r and r + 1
    for (row, problem) in [(7, Some("leave the top plate")), (8, None), (9, Some("bias track")), (12, Some("bias track")), (13, None), (53, None), (54, Some("leave the top plate"))] {
        match (with_recipe(&format!("row{row}"), &moved(3, row, false)), problem) {
            (Ok(_), None) => {}
            (Err(message), Some(problem)) => {
                assert!(message.contains(&format!("row = {row}")) && message.contains(problem), "row {row}: {message}");
                assert!(message.contains("8 and 13 to 53"), "row {row}: {message}");
            }
            (Ok(_), Some(problem)) => panic!("row {row} should fail: {problem}"),
            (Err(message), None) => panic!("row {row} should pass: {message}"),
        }
    }
    let named = tiny_cap().1.replace("[device.XC1]\ncolumn = 3\nrow = 8\n", "[device.XC1]\ncolumn = 3\nrow = \"lower\"\n");
    let message = with_recipe("named", &named).unwrap_err();
    assert!(message.contains("grid row of its via stacks"), "{message}");
}

#[test]
fn a_capacitor_keeps_half_of_each_space_from_the_cell_sides() {
    // the strap reaches 0.39 um left of column 3's track (1.29 um), and TM1.b asks for 0.82 um
    with_recipe("left", &moved(3, 8, false)).unwrap();
    let message = with_recipe("left-past", &moved(2, 8, false)).unwrap_err();
    assert!(message.contains("device XC1") && message.contains("column = 2") && message.contains("0.82 um") && message.contains("column 3 to"), "{message}");

    // mirrored, the plate stands left of the landing and keeps 0.30 um of Metal5 from the left side
    let message = with_recipe("mirrored-left", &moved(58, 8, true)).unwrap_err();
    assert!(message.contains("column = 58") && message.contains("column 59 to 59"), "{message}");
    with_recipe("mirrored", &moved(59, 8, true)).unwrap();
    let message = with_recipe("mirrored-right", &moved(60, 8, true)).unwrap_err();
    assert!(message.contains("column = 60") && message.contains("column 59 to 59"), "{message}");

    // 64 sites keep the top plate 0.82 um from the right side (30.52 um), 63 do not
    let narrower = tiny_cap().1.replace("sites = 64", "sites = 63");
    let message = with_recipe("sites", &narrower).unwrap_err();
    assert!(message.contains("device XC1") && message.contains("cell's side"), "{message}");
}

#[test]
fn two_capacitors_keep_the_topmetal1_space_in_either_order() {
    let (spice, recipe) = tiny_cap();
    // a second capacitor on Y, its strap 1.83 um from the first top plate at column 66, 1.35 um at 65,
    // with either capacitor first in the schematic
    let on_node = "XC1 node VEE cap_cmim w=26.5u l=25u";
    let on_y = "XC2 Y VEE cap_cmim w=26.5u l=25u";
    for lines in [format!("{on_node}\n{on_y}"), format!("{on_y}\n{on_node}")] {
        let spice = spice.replace(on_node, &lines);
        let place = |column: usize| {
            recipe.replace("sites = 64", "sites = 127").replace(
                "[device.XC1]\ncolumn = 3\nrow = 8\n",
                &format!("[device.XC1]\ncolumn = 3\nrow = 8\n\n[device.XC2]\ncolumn = {column}\nrow = 8\n"),
            )
        };
        build("apart", &spice, &place(66)).unwrap_or_else(|error| panic!("column 66: {error}"));
        let message = build("close", &spice, &place(65)).unwrap_err();
        assert!(message.contains("capacitors") && message.contains("TM1.b") && message.contains("1.64 um"), "{message}");
        assert!(message.contains("XC1 (column 3)") && message.contains("XC2 (column 65)"), "{message}");
    }
}

#[test]
fn a_capacitor_draws_both_stacks_its_strap_and_router_pads() {
    let (spice, recipe) = tiny_cap();
    let layout = build("drawn", &spice, &recipe).unwrap();
    let on = |layer, net: &str| -> Vec<slicegen::geom::Rect> {
        layout.shapes.iter().filter(|shape| shape.layer == layer && shape.net.as_deref() == Some(net)).map(|shape| shape.rect).collect()
    };

    // four of each via in each stack, one TopVia1 on the landing
    for via in [layers::VIA2, layers::VIA3, layers::VIA4] {
        assert_eq!(on(via, "node").len(), 4, "{via:?} on node");
        assert_eq!(on(via, "VEE").len(), 4, "{via:?} on VEE");
    }
    assert_eq!(on(layers::TOPVIA1, "node").len(), 1);
    assert!(layout.shapes.iter().all(|shape| shape.layer != layers::TOPVIA1 || shape.net.as_deref() == Some("node")));

    // the landing at columns 3 and 4, rows 8 and 9, the plate's stack three columns on
    let landing = slicegen::geom::Rect::new(1_520, 3_920, 2_320, 4_720);
    let plate_stack = slicegen::geom::Rect::new(2_960, 3_920, 3_760, 4_720);
    for metal in [layers::METAL2, layers::METAL3, layers::METAL4] {
        assert!(on(metal, "node").contains(&landing), "{metal:?} landing");
        assert!(on(metal, "VEE").contains(&plate_stack), "{metal:?} plate stack");
    }
    assert_eq!(on(layers::METAL5, "node"), [landing]);
    let placed = layout.devices.iter().find(|device| device.instance.name == "XC1").unwrap();
    let bottom = placed.placement.rect(&layout.device_cells[&placed.variant].pin("MINUS").unwrap().1);
    let top = placed.placement.rect(&layout.device_cells[&placed.variant].pin("PLUS").unwrap().1);
    assert_eq!((bottom.x0 - landing.x1, bottom.y0, bottom.y1), (300, 2_020, 28_220));
    assert!(bottom.contains(&plate_stack));

    // the strap is 1.64 um high over the TopVia1 and runs into the top plate
    let strap = on(layers::TOPMETAL1, "node");
    assert_eq!(strap.len(), 1);
    assert_eq!((strap[0].height(), strap[0].x0), (1_640, 1_290));
    assert!(strap[0].x1 > top.x0 && strap[0].y0 >= top.y0 && strap[0].y1 <= top.y1, "{strap:?} {top:?}");

    // the plates are device metal on their nets
    assert!(layout.device_metal.iter().any(|shape| shape.layer == layers::METAL5 && shape.net.as_deref() == Some("VEE") && shape.rect == bottom));
    assert!(layout.device_metal.iter().any(|shape| shape.layer == layers::TOPMETAL1 && shape.net.as_deref() == Some("node") && shape.rect == top));

    // the router reached both pads: a Via1 or a wire of the net lands on each
    for (net, pad) in [("node", landing), ("VEE", plate_stack)] {
        let reached = layout.shapes.iter().any(|shape| {
            shape.net.as_deref() == Some(net)
                && (shape.layer == layers::VIA1 || shape.layer == layers::METAL2)
                && shape.rect != pad
                && shape.rect.x0 <= pad.x1
                && pad.x0 <= shape.rect.x1
                && shape.rect.y0 <= pad.y1
                && pad.y0 <= shape.rect.y1
        });
        assert!(reached, "no route reaches the {net} stack");
    }

    // every metal of the capacitor is in the LEF: the stacks and plates of VEE as obstructions
    let drawn = output::abstract_of(&layout).unwrap();
    let vee = &drawn.pins.iter().find(|(pin, _)| pin == "VEE").unwrap().1;
    for layer in ["Metal3", "Metal4", "Metal5"] {
        assert!(!vee.contains_key(layer), "VEE pin on {layer}");
        assert!(drawn.obstructions.get(layer).is_some_and(|rects| rects.contains(&plate_stack) || rects.contains(&bottom)), "{layer} obstruction");
    }
    assert!(drawn.obstructions["Metal5"].contains(&bottom) && drawn.obstructions["Metal5"].contains(&landing));
    assert!(drawn.obstructions["TopMetal1"].contains(&top) && drawn.obstructions["TopMetal1"].contains(&strap[0]));
    let lef = output::cell_lef(&layout).unwrap();
    let obs = &lef[lef.find("    OBS").expect("the LEF has no OBS")..];
    for layer in ["Metal3", "Metal4", "Metal5", "TopMetal1"] {
        assert!(obs.contains(&format!("LAYER {layer} ;")), "no {layer} in OBS");
    }
}
