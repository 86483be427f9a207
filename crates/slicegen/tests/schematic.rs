use slicegen::schematic::{number, Schematic};

#[test]
fn numbers_take_spice_suffixes() {
    assert_eq!(number("1.8u"), Some(1.8e-6));
    assert_eq!(number("250"), Some(250.0));
    assert_eq!(number("1meg"), Some(1e6));
    assert_eq!(number("2e-6"), Some(2e-6));
    assert_eq!(number("one"), None);
    assert_eq!(number("1.8q"), None);
}

#[test]
fn continuation_lines_and_other_subcircuits() {
    let text = "* title\n.subckt other X Y\nXA X Y VEE rppd w=1u l=1u\n.ends\n.subckt cell A VCC VEE\nXQ1 VCC A\n+ VEE VEE npn13G2 Nx=1\n.ends\n";
    let schematic = Schematic::parse(text, "cell").unwrap();
    assert_eq!(schematic.ports, ["A", "VCC", "VEE"]);
    assert_eq!(schematic.instances.len(), 1);
    assert_eq!(schematic.instances[0].nets, ["VCC", "A", "VEE", "VEE"]);
    assert_eq!(schematic.variant(&schematic.instances[0]).unwrap(), "npn13G2_nx1");
}

#[test]
fn unknown_device_wrong_terminal_count_and_open_subcircuit_fail() {
    let unknown = Schematic::parse(".subckt cell A VEE\nXM1 A A VEE VEE nmos w=1u l=1u\n.ends\n", "cell").unwrap_err();
    assert!(unknown.to_string().contains("nmos"));
    let short = Schematic::parse(".subckt cell A VEE\nXQ1 A A VEE npn13G2\n.ends\n", "cell").unwrap_err();
    assert!(short.to_string().contains("3 nets"));
    let open = Schematic::parse(".subckt cell A VEE\nXQ1 A A VEE VEE npn13G2\n", "cell").unwrap_err();
    assert!(open.to_string().contains("not closed"));
    let missing = Schematic::parse(".subckt other A VEE\nXQ1 A A VEE VEE npn13G2\n.ends\n", "cell").unwrap_err();
    assert!(missing.to_string().contains("no subcircuit named cell"));
}
