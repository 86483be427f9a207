mod common;

use slicegen::cell::CellLayout;
use slicegen::recipe::Recipe;
use slicegen::schematic::Schematic;
use slicegen::template::{branch, tracks_for, vias_for, METAL1_MA_PER_UM, METAL2_MA_PER_UM};

fn tiny_pair() -> (Schematic, String) {
    let schematic = Schematic::read(&common::cases().join("tiny_pair/tiny_pair.spice"), "tiny_pair").unwrap();
    let recipe = std::fs::read_to_string(common::cases().join("tiny_pair/recipe.toml")).unwrap();
    (schematic, recipe)
}

fn parse_error(text: &str) -> String {
    format!("{:#}", Recipe::parse(text).expect_err("the recipe should be refused"))
}

/// Builds tiny_pair from an edited recipe with stand-in devices
fn build(test: &str, recipe: &str) -> Result<CellLayout, String> {
    let folder = common::scratch(test);
    common::write_devices(&folder);
    let (schematic, _) = tiny_pair();
    let result = Recipe::parse(recipe)
        .and_then(|recipe| CellLayout::from_sources("tiny_pair", &schematic, &recipe, &folder))
        .map_err(|error| format!("{error:#}"));
    std::fs::remove_dir_all(&folder).unwrap();
    result
}

#[test]
fn currents_that_are_not_positive_are_refused() {
    let (_, text) = tiny_pair();
    for value in ["0", "0.0", "-0.0", "-1.0", "nan", "inf", "-inf"] {
        let message = parse_error(&text.replace("tail = 1.0\n", &format!("tail = {value}\n")));
        assert!(message.contains("net tail") && message.contains("positive"), "{value}: {message}");
    }
    // the least positive current is still a current; make's recipe check catches a wrong one
    Recipe::parse(&text.replace("tail = 1.0\n", "tail = 0.001\n")).unwrap();
    Recipe::parse(&text.replace("tail = 1.0\n", "tail = 1\n")).unwrap();
}

#[test]
fn width_search_ends_and_names_the_net() {
    assert_eq!(tracks_for(1e12, METAL1_MA_PER_UM), None);
    assert_eq!(tracks_for(f64::INFINITY, METAL2_MA_PER_UM), None);
    assert_eq!(vias_for(1e12), None);
    assert_eq!(vias_for(f64::MAX), None);

    // 30 tracks of Metal1 are 14.24 um, which carry 7.12 mA at half the rating
    assert!(branch("tail", 7.12, 30).is_ok());
    let message = format!("{:#}", branch("tail", 7.121, 30).unwrap_err());
    assert!(message.contains("net tail") && message.contains("7.121 mA") && message.contains("30 tracks"), "{message}");
    assert!(branch("tail", f64::NAN, 30).is_err());

    // a branch is bounded by the net at the device's other end too, so both ends of XQ1 carry it
    let (_, text) = tiny_pair();
    let huge = text.replace("Y = 1.0\n", "Y = 1e12\n").replace("tail = 1.0\n", "tail = 1e12\n");
    let message = build("huge", &huge).unwrap_err();
    assert!(message.contains("net Y") && message.contains("1000000000000 mA"), "{message}");
}

#[test]
fn rail_current_per_um_stops_just_past_cml_buf_1() {
    // 32 sites are 15.36 um, and cml_buf_1's 1.051 mA in 14.40 um allows 1.1211 mA there
    let (_, text) = tiny_pair();
    for rail in ["VCC", "VEE"] {
        let line = format!("{rail} = 1.0\n");
        build(&format!("{rail}-at"), &text.replace(&line, &format!("{rail} = 1.121\n"))).unwrap();
        let message = build(&format!("{rail}-past"), &text.replace(&line, &format!("{rail} = 1.122\n"))).unwrap_err();
        assert!(message.contains(rail) && message.contains("cml_buf_1") && message.contains("1.051 mA in 14.40 um"), "{message}");
        let message = build(&format!("{rail}-huge"), &text.replace(&line, &format!("{rail} = 1e6\n"))).unwrap_err();
        assert!(message.contains("strap pitch"), "{message}");
    }
}

#[test]
fn columns_rows_and_sites_are_bounded_before_use() {
    let (_, text) = tiny_pair();
    let wrapped = text.replace("[device.XQ1]\ncolumn = 7", &format!("[device.XQ1]\ncolumn = {}", (1u64 << 59) + 20));
    let message = parse_error(&wrapped);
    assert!(message.contains("device XQ1") && message.contains("column = 576460752303423508") && message.contains("0 to 31"), "{message}");

    // last column of a 32-site cell, and one past it
    Recipe::parse(&text.replace("[device.XQ1]\ncolumn = 7", "[device.XQ1]\ncolumn = 31")).unwrap();
    parse_error(&text.replace("[device.XQ1]\ncolumn = 7", "[device.XQ1]\ncolumn = 32"));

    // grid rows of a resistor
    let resistor = "[device.XR1]\ncolumn = 7\nrow = \"top\"";
    Recipe::parse(&text.replace(resistor, "[device.XR1]\ncolumn = 7\nrow = 62")).unwrap();
    let message = parse_error(&text.replace(resistor, "[device.XR1]\ncolumn = 7\nrow = 63"));
    assert!(message.contains("row = 63") && message.contains("0 to 62"), "{message}");

    // pins keep off the outer columns and rows
    for (column, fits) in [(0, false), (1, true), (30, true), (31, false)] {
        let moved = text.replace("[pin.A]\ncolumn = 2", &format!("[pin.A]\ncolumn = {column}"));
        assert_eq!(Recipe::parse(&moved).is_ok(), fits, "pin column {column}");
    }
    for (row, fits) in [(0, false), (1, true), (61, true), (62, false)] {
        let moved = text.replace("[pin.A]\ncolumn = 2\nrow = 34", &format!("[pin.A]\ncolumn = 2\nrow = {row}"));
        assert_eq!(Recipe::parse(&moved).is_ok(), fits, "pin row {row}");
    }

    // four sites at least, with devices or without
    let one_device = "[device.XR1]\ncolumn = 1\nrow = \"top\"\n";
    for (sites, devices, fits) in [
        (3, one_device, false),
        (4, one_device, true),
        (1024, one_device, true),
        (1025, one_device, false),
        (3, "", false),
        (4, "", true),
        (1024, "", true),
        (1025, "", false),
    ] {
        let result = Recipe::parse(&format!("cell = \"empty\"\nsites = {sites}\n{devices}"));
        assert_eq!(result.is_ok(), fits, "sites = {sites} with {devices:?}");
        if let Err(error) = result {
            assert!(format!("{error:#}").contains(&format!("sites = {sites}")));
        }
    }
    assert!(parse_error(&text.replace("sites = 32", "sites = -1")).contains("garbled"));
}

#[test]
fn a_column_past_the_edge_names_the_columns_that_fit() {
    let (_, text) = tiny_pair();
    // the stand-in npn13G2's pSD reaches 3.35 um each side, so columns 7 to 24 keep the 0.20 um margin
    if let Err(message) = build("last", &text.replace("[device.XQ1]\ncolumn = 7", "[device.XQ1]\ncolumn = 24")) {
        assert!(!message.contains("side"), "column 24 keeps the margin: {message}");
    }
    let message = build("past", &text.replace("[device.XQ1]\ncolumn = 7", "[device.XQ1]\ncolumn = 25")).unwrap_err();
    assert!(
        message.contains("device XQ1") && message.contains("column = 25") && message.contains("sites = 32") && message.contains("column 7 to 24"),
        "{message}"
    );
    let message = build("left", &text.replace("[device.XQ1]\ncolumn = 7", "[device.XQ1]\ncolumn = 6")).unwrap_err();
    assert!(message.contains("column = 6") && message.contains("column 7 to 24"), "{message}");
}

#[test]
fn a_device_named_twice_is_refused_by_the_reader() {
    let text = ".subckt cell A VCC VEE\nXRE A VEE VEE rppd w=1.8u l=1.47u\nXQ1 VCC A VEE VEE npn13G2\nxre A VEE VEE rppd w=1.8u l=1.47u\n.ends\n";
    let message = format!("{:#}", Schematic::parse(text, "cell").unwrap_err());
    assert!(message.contains("xre is named twice") && message.contains("lines 2 and 4"), "{message}");
}

#[test]
fn implants_of_two_devices_keep_the_psd_space() {
    // XR1 over XQ1: at grid row 46 the stand-in implants are 0.21 um apart, at row 47 0.69 um
    let (_, text) = tiny_pair();
    let moved = |row: usize| text.replace("[device.XR1]\ncolumn = 7\nrow = \"top\"\nmirror = true", &format!("[device.XR1]\ncolumn = 7\nrow = {row}\nmirror = true"));
    assert!(moved(46) != text, "the recipe edit did not apply");
    let message = build("psd-near", &moved(46)).unwrap_err();
    assert!(message.contains("pSD of XQ1") && message.contains("XR1") && message.contains("pSD.b"), "{message}");
    if let Err(message) = build("psd-apart", &moved(47)) {
        assert!(!message.contains("pSD"), "{message}");
    }
}

#[test]
fn terminal_currents_name_a_placed_device_and_are_positive() {
    let (_, text) = tiny_pair();
    Recipe::parse(&format!("{text}\n[terminal_ma]\n\"XQ1.C\" = 0.5\n")).unwrap();
    let message = parse_error(&format!("{text}\n[terminal_ma]\n\"XQ9.C\" = 0.5\n"));
    assert!(message.contains("XQ9.C") && message.contains("no placed device"), "{message}");
    let message = parse_error(&format!("{text}\n[terminal_ma]\n\"XQ1C\" = 0.5\n"));
    assert!(message.contains("DEVICE.TERMINAL"), "{message}");
    for value in ["0", "-0.1", "nan"] {
        let message = parse_error(&format!("{text}\n[terminal_ma]\n\"XQ1.C\" = {value}\n"));
        assert!(message.contains("XQ1.C") && message.contains("positive"), "{value}: {message}");
    }
    let message = build("bad-terminal", &format!("{text}\n[terminal_ma]\n\"XQ1.D\" = 0.5\n")).unwrap_err();
    assert!(message.contains("XQ1.D") && message.contains("C, B, E, S"), "{message}");
}

#[test]
fn a_resistor_that_would_break_the_tap_strip_is_refused() {
    // at grid row 2 the stand-in resistor's outline reaches within 0.33 um of the strip's pSD
    let (_, text) = tiny_pair();
    let low = text.replace("[device.XR1]\ncolumn = 7\nrow = \"top\"\nmirror = true", "[device.XR1]\ncolumn = 20\nrow = 2\nmirror = true");
    assert!(low != text, "the recipe edit did not apply");
    let message = build("strip", &low).unwrap_err();
    assert!(message.contains("XR1") && message.contains("tap strip"), "{message}");
    // at row 3 its outline is 1.35 um up, 0.22 um more than the strip's pSD and EXTB.c ask for
    let higher = low.replace("row = 2\nmirror", "row = 3\nmirror");
    if let Err(message) = build("strip-clear", &higher) {
        assert!(!message.contains("tap strip"), "{message}");
    }
}
