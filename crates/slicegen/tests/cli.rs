mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn slicegen(arguments: &[&str], folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_slicegen")).args(arguments).current_dir(folder).output().unwrap()
}

/// A scratch tree with tiny_pair under cells/ and stand-in devices under devices/
fn tree(test: &str) -> PathBuf {
    let folder = common::scratch(test);
    std::fs::create_dir_all(folder.join("cells/tiny_pair")).unwrap();
    std::fs::create_dir_all(folder.join("devices")).unwrap();
    for file in ["recipe.toml", "tiny_pair.spice"] {
        std::fs::copy(common::cases().join("tiny_pair").join(file), folder.join("cells/tiny_pair").join(file)).unwrap();
    }
    common::write_devices(&folder.join("devices"));
    folder
}

fn build_cell(folder: &Path, lef: &str) -> Output {
    slicegen(&["cell", "tiny_pair", "--cells", "cells", "--devices", "devices", "--gds", "out/gds", "--lef", lef], folder)
}

fn leftovers(folder: &Path) -> Vec<String> {
    let mut found = Vec::new();
    for sub in ["out/gds", "out/lef"] {
        if let Ok(entries) = std::fs::read_dir(folder.join(sub)) {
            found.extend(entries.map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()));
        }
    }
    found
}

#[test]
fn a_missing_lef_folder_is_made() {
    let folder = tree("made");
    let output = build_cell(&folder, "out/lef");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(folder.join("out/gds/tiny_pair.gds").is_file() && folder.join("out/lef/tiny_pair.lef").is_file());
    assert_eq!(leftovers(&folder).len(), 2, "{:?}", leftovers(&folder));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_failed_build_leaves_neither_view() {
    let folder = tree("failed");
    assert!(build_cell(&folder, "out/lef").status.success());

    // a bad recipe removes the views of the last good build
    let recipe = folder.join("cells/tiny_pair/recipe.toml");
    let text = std::fs::read_to_string(&recipe).unwrap();
    std::fs::write(&recipe, text.replace("tail = 1.0\n", "tail = 0\n")).unwrap();
    let output = build_cell(&folder, "out/lef");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("net tail"));
    assert!(leftovers(&folder).is_empty(), "{:?}", leftovers(&folder));

    // a LEF folder that can't be made stops the GDS too
    std::fs::write(&recipe, &text).unwrap();
    std::fs::write(folder.join("blocked"), "a file where a folder should be").unwrap();
    let output = build_cell(&folder, "blocked/lef");
    assert!(!output.status.success());
    assert!(leftovers(&folder).is_empty(), "{:?}", leftovers(&folder));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn schematic_as_json() {
    let folder = tree("json");
    let output = slicegen(&["schematic", "tiny_pair", "--cells", "cells"], &folder);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let json: serde_json::Value = serde_json::from_slice(&output.stdout).unwrap();
    assert_eq!(json["ports"], serde_json::json!(["A", "Y", "VB", "VCC", "VEE"]));
    let resistor = &json["devices"][2];
    assert_eq!(resistor["name"], "XR1");
    assert_eq!(resistor["nets"], serde_json::json!(["VCC", "Y", "VEE"]));
    assert_eq!(resistor["params"]["l"], "1.82u");
    assert_eq!(resistor["variant"], "rppd_w1800_l1820");
    assert_eq!(resistor["pcell"], serde_json::json!({"name": "rppd", "params": {"w": "1.8u", "l": "1.82u", "b": 0}}));
    assert_eq!(json["devices"][0]["pcell"]["params"]["Nx"], 1);

    // a garbled schematic prints nothing and fails
    let spice = folder.join("cells/tiny_pair/tiny_pair.spice");
    std::fs::write(&spice, std::fs::read_to_string(&spice).unwrap().replace("l=1.82u", "l=1.82q")).unwrap();
    let output = slicegen(&["schematic", "tiny_pair", "--cells", "cells"], &folder);
    assert!(!output.status.success() && output.stdout.is_empty());
    assert!(String::from_utf8_lossy(&output.stderr).contains("l=1.82q"));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn geometry_as_json() {
    let folder = tree("geometry");
    let output = slicegen(&["geometry", "--sites", "4", "--variant", "npn13G2_nx1", "--devices", "devices"], &folder);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let json: serde_json::Value = serde_json::from_slice(&output.stdout).unwrap();
    assert_eq!(json["template"]["site_width"], 0.48);
    assert_eq!(json["template"]["lower_row_y"], 7.44);
    assert_eq!(json["frame"]["width"], 1.92);

    // two outer columns of a 4-site strip are too close to its ends for a contact
    let contacts = json["frame"]["shapes"].as_array().unwrap().iter().filter(|shape| shape["layer"] == "Cont").count();
    assert_eq!(contacts, 2);

    // the tie strip and 9 contacts on the ring's lower bar, 2.88 um below the emitter
    let shapes = json["device"]["shapes"].as_array().unwrap();
    let ties: Vec<_> = shapes.iter().filter(|shape| shape["net"] == "VEE").collect();
    assert_eq!(ties.len(), 1);
    assert_eq!(ties[0]["rect"], serde_json::json!([-2.08, -3.04, 2.08, -2.72]));
    assert_eq!(shapes.iter().filter(|shape| shape["layer"] == "Cont").count(), 9);
    std::fs::remove_dir_all(&folder).unwrap();
}
