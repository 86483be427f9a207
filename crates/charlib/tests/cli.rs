use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/charlib")
}

fn copy(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

/// A copy of the small project in a scratch folder of its own
fn project(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("charlib-cli-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    copy(&cases().join("project"), &folder);
    folder
}

fn characterise(folder: &Path, fake: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_charlib"))
        .args(["characterise", "--corner", "tt", "--config", "signoff/small.toml", "--extracted", "netlists", "--out", "out/small.lib", "--jobs", "1"])
        .current_dir(folder)
        .env("PDK_ROOT", cases().join("kit"))
        .env("CHARLIB_NGSPICE", cases().join("fake_ngspice"))
        .env("FAKE_NGSPICE", fake)
        .output()
        .unwrap()
}

fn fails_with(output: &Output, folder: &Path, words: &str) {
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "charlib passed: {error}");
    assert!(error.contains(words), "'{words}' is not in: {error}");
    assert!(!folder.join("out/small.lib").exists(), "a Liberty file was left behind");
}

#[test]
fn a_missing_configuration_fails() {
    let folder = project("missing_configuration");
    std::fs::remove_file(folder.join("signoff/small.toml")).unwrap();
    fails_with(&characterise(&folder, "error"), &folder, "cannot read");
}

#[test]
fn a_garbled_configuration_fails() {
    let folder = project("garbled_configuration");
    std::fs::write(folder.join("signoff/small.toml"), "include = \"signoff/small.limits.toml\"\n[library\ncells = [\"cml_x\"]\n").unwrap();
    fails_with(&characterise(&folder, "error"), &folder, "not valid TOML");
}

#[test]
fn an_unknown_kit_is_refused() {
    let folder = project("unknown_kit");
    let limits = folder.join("signoff/small.limits.toml");
    std::fs::write(&limits, std::fs::read_to_string(&limits).unwrap().replace("ihp-sg13g2", "nokit")).unwrap();
    fails_with(&characterise(&folder, "error"), &folder, "kit 'nokit' is not served");
}

#[test]
fn a_garbled_plan_fails() {
    let folder = project("garbled_plan");
    std::fs::write(folder.join("cells/charlib.toml"), "slews_ps = [60, 5]\nloads_ff = [2]\nconstraint_slews_ps = [5]\n[[cell]]\nname = \"cml_x\"\n").unwrap();
    fails_with(&characterise(&folder, "error"), &folder, "slews_ps must rise");
}

#[test]
fn a_missing_netlist_fails() {
    let folder = project("missing_netlist");
    std::fs::remove_file(folder.join("netlists/cml_x.spice")).unwrap();
    fails_with(&characterise(&folder, "error"), &folder, "cannot read the extracted netlist");
}

#[test]
fn a_garbled_netlist_fails() {
    let folder = project("garbled_netlist");
    std::fs::write(folder.join("netlists/cml_x.spice"), "* cut short\n.subckt cml_x A A_N Y Y_N VB VCC VEE\nR1 A Y 1k\n").unwrap();
    fails_with(&characterise(&folder, "error"), &folder, "has no .ends");
}

#[test]
fn an_ngspice_error_voids_the_run() {
    let folder = project("ngspice_error");
    fails_with(&characterise(&folder, "error"), &folder, "Timestep too small");
}

#[test]
fn an_ngspice_that_stops_voids_the_run() {
    let folder = project("ngspice_exit");
    fails_with(&characterise(&folder, "exit"), &folder, "ngspice ended");
}

#[test]
fn unreadable_ngspice_data_voids_the_run() {
    let folder = project("ngspice_garbled");
    fails_with(&characterise(&folder, "garbled"), &folder, "not a number");
}

#[test]
fn empty_ngspice_data_is_never_read_as_zero() {
    let folder = project("ngspice_empty");
    fails_with(&characterise(&folder, "empty"), &folder, "fewer than three time points");
}

#[test]
fn verilog_needs_a_readable_liberty() {
    let folder = project("verilog_liberty");
    std::fs::create_dir_all(folder.join("lib")).unwrap();
    std::fs::write(folder.join("lib/cut.lib"), "library (cut) { cell (cml_x) { area : 1; ").unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_charlib"))
        .args(["verilog", "--lib", "lib/cut.lib", "--name", "lib/cut.lib", "--cells", "cells", "--out", "out"])
        .current_dir(&folder)
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("not closed"));
    assert!(!folder.join("out").exists());
}
