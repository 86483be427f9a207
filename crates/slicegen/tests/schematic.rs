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

fn error(text: &str) -> String {
    format!("{:#}", Schematic::parse(text, "cell").unwrap_err())
}

fn one_device(line: &str) -> String {
    format!(".subckt cell A VCC VEE\n{line}\n.ends\n")
}

#[test]
fn nx_is_a_whole_number_the_pcell_draws() {
    for nx in ["1", "10", "2.0"] {
        let schematic = Schematic::parse(&one_device(&format!("XQ1 VCC A VEE VEE npn13G2 Nx={nx}")), "cell").unwrap();
        assert!(schematic.variant(&schematic.instances[0]).unwrap().starts_with("npn13G2_nx"));
    }
    for nx in ["1.6", "0", "11", "-1"] {
        let message = error(&one_device(&format!("XQ1 VCC A VEE VEE npn13G2 Nx={nx}")));
        assert!(message.contains(&format!("Nx = {nx}")) && message.contains("whole Nx from 1 to 10"), "{message}");
    }
}

#[test]
fn resistor_sizes_on_the_five_nanometre_grid() {
    let schematic = Schematic::parse(&one_device("XR1 A VEE VEE rppd w=1.805u l=1.82u b=0"), "cell").unwrap();
    assert_eq!(schematic.variant(&schematic.instances[0]).unwrap(), "rppd_w1805_l1820");
    let cases = [
        ("XR1 A VEE VEE rppd w=1.8012u l=1.82u", "w = 1.8012u"),
        ("XR1 A VEE VEE rppd w=1.8u l=1.823u", "l = 1.823u"),
        ("XR1 A VEE VEE rppd w=1.8u", "needs l"),
        ("XR1 A VEE VEE rppd w=1.8u l=1.82u b=1", "straight resistors only"),
        ("XR1 A VEE VEE rppd w=1.8u l=1.82u m=2", "m=2"),
        ("XR1 A VEE VEE rppd w=1.8u l=1.82u w=2u", "twice"),
        ("XR1 A VEE VEE rppd w=-1.8u l=1.82u", "positive w"),
    ];
    for (line, expected) in cases {
        let message = error(&one_device(line));
        assert!(message.contains(expected), "{line}: {message}");
    }
}

#[test]
fn only_subcircuits_stand_in_a_cell_file() {
    assert!(error("XQ0 A A VEE VEE npn13G2\n.subckt cell A VCC VEE\nXQ1 VCC A VEE VEE npn13G2\n.ends\n").contains("outside any subcircuit"));
    assert!(error(".subckt cell A VCC VEE\n.include other.spice\nXQ1 VCC A VEE VEE npn13G2\n.ends\n").contains("not a subcircuit instance"));
    assert!(error(".subckt cell A A VEE\nXQ1 A A VEE VEE npn13G2\n.ends\n").contains("port A twice"));
    Schematic::parse(".subckt cell A VCC VEE\nXQ1 VCC A VEE VEE npn13G2\n.ends\n.end\n", "cell").unwrap();
}
