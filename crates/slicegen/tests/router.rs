use slicegen::router::{Cell, NetSpec, Router, Terminal, METAL1, METAL2, OBSTACLE};
use slicegen::template::{tracks_for, vias_for, wire_width_um, METAL2_MA_PER_UM};

/// A vertical channel on Metal2 through a wall of obstacles; Metal1 is all blocked
fn channel(gap: usize) -> Router {
    let (columns, rows) = (12, 20);
    let mut router = Router::new(columns, rows);
    for row in 0..rows {
        for column in 0..columns {
            router.set_near(Cell { layer: METAL1, column, row }, OBSTACLE);
        }
    }
    for column in 0..columns {
        if column < 4 || column >= 4 + gap {
            router.set_near(Cell { layer: METAL2, column, row: 10 }, OBSTACLE);
        }
    }
    router
}

fn terminal(name: &str, layer: usize, columns: std::ops::Range<usize>, row: usize, current: f64) -> Terminal {
    Terminal {
        name: name.into(),
        cells: columns.map(|column| Cell { layer, column, row }).collect(),
        drops: Vec::new(),
        tracks: [tracks_for(current, 1.0).unwrap(), tracks_for(current, METAL2_MA_PER_UM).unwrap()],
        vias: vias_for(current).unwrap(),
    }
}

fn pads(router: &mut Router, net: u32, terminal: &Terminal) {
    for cell in &terminal.cells {
        router.set_own(*cell, net);
    }
}

#[test]
fn net_that_just_fits_a_gap_passes_and_one_track_less_fails() {
    // 1 mA needs 1.0 um of Metal2 at the derated rating, which is three tracks
    assert_eq!(tracks_for(1.0, METAL2_MA_PER_UM), Some(3));
    for (gap, should_pass) in [(3, true), (2, false)] {
        let mut router = channel(gap);
        let bottom = terminal("bottom pad", METAL2, 4..7, 2, 1.0);
        let top = terminal("top pad", METAL2, 4..7, 17, 1.0);
        pads(&mut router, 1, &bottom);
        pads(&mut router, 1, &top);
        let spec = NetSpec { id: 1, name: "tail".into(), terminals: vec![bottom, top] };
        match router.route(&spec) {
            Ok(route) => {
                assert!(should_pass, "a {gap}-track gap should not pass a 3-track net");
                assert!(route.cells.iter().any(|cell| cell.row == 10));
            }
            Err(error) => {
                assert!(!should_pass, "a {gap}-track gap should pass: {error}");
                assert!(error.contains("net tail"), "error does not name the net: {error}");
                assert!(error.contains("top pad"), "error does not name the terminal: {error}");
            }
        }
    }
}

#[test]
fn via_count_steps_at_rating() {
    // a via carries 0.4 mA at 105 C, halved for 125 C
    assert_eq!(vias_for(0.2), Some(1));
    assert_eq!(vias_for(0.201), Some(2));
    assert_eq!(vias_for(0.999), Some(5));
    assert_eq!(vias_for(1.0), Some(5));
    assert_eq!(vias_for(1.001), Some(6));

    for (current, expected) in [(1.0, 5), (1.001, 6)] {
        let mut router = Router::new(14, 14);
        let source = terminal("metal1 pad", METAL1, 5..8, 3, current);
        let mut source = source;
        source.cells.extend((5..8).flat_map(|column| [4, 5].map(|row| Cell { layer: METAL1, column, row })));
        let target = terminal("metal2 pad", METAL2, 4..9, 11, current);
        pads(&mut router, 1, &source);
        pads(&mut router, 1, &target);
        for row in 0..14 {
            for column in 0..14 {
                let cell = Cell { layer: METAL1, column, row };
                if router.own_net(cell).is_none() {
                    router.set_near(cell, OBSTACLE);
                }
            }
        }
        let spec = NetSpec { id: 1, name: "collector".into(), terminals: vec![source, target] };
        let route = router.route(&spec).expect("route");
        assert_eq!(route.vias.len(), expected, "at {current} mA");
    }
}

#[test]
fn width_follows_current() {
    // one Metal2 track is 0.32 um, rated 0.32 mA after derating
    assert!((wire_width_um(1) - 0.32).abs() < 1e-9);
    assert_eq!(tracks_for(0.32, METAL2_MA_PER_UM), Some(1));
    assert_eq!(tracks_for(0.321, METAL2_MA_PER_UM), Some(2));
    assert_eq!(tracks_for(0.80, METAL2_MA_PER_UM), Some(2));
    assert_eq!(tracks_for(0.801, METAL2_MA_PER_UM), Some(3));
    // Metal1 is rated at half of Metal2, so 1 mA needs 2.0 um: five tracks (2.24 um)
    assert_eq!(tracks_for(1.0, 1.0), Some(5));

    // the drawn wire is as wide as its tracks
    for (current, width) in [(0.32, 1), (0.33, 2)] {
        let mut router = Router::new(12, 12);
        for row in 0..12 {
            for column in 0..12 {
                router.set_near(Cell { layer: METAL1, column, row }, OBSTACLE);
            }
        }
        let bottom = terminal("bottom", METAL2, 5..6, 1, current);
        let top = terminal("top", METAL2, 5..6, 10, current);
        pads(&mut router, 3, &bottom);
        pads(&mut router, 3, &top);
        let spec = NetSpec { id: 3, name: "load".into(), terminals: vec![bottom, top] };
        let route = router.route(&spec).expect("route");
        let in_row: Vec<_> = route.cells.iter().filter(|cell| cell.row == 6).collect();
        assert_eq!(in_row.len(), width, "at {current} mA");
    }
}

#[test]
fn nets_keep_one_empty_track_between_them() {
    let mut router = Router::new(12, 12);
    for row in 0..12 {
        for column in 0..12 {
            router.set_near(Cell { layer: METAL1, column, row }, OBSTACLE);
        }
    }
    let first = [terminal("a0", METAL2, 4..5, 1, 0.1), terminal("a1", METAL2, 4..5, 10, 0.1)];
    let second = [terminal("b0", METAL2, 6..7, 1, 0.1), terminal("b1", METAL2, 6..7, 10, 0.1)];
    for terminal in &first {
        pads(&mut router, 1, terminal);
    }
    for terminal in &second {
        pads(&mut router, 2, terminal);
    }
    router.route(&NetSpec { id: 1, name: "a".into(), terminals: first.to_vec() }).expect("a");
    let route = router.route(&NetSpec { id: 2, name: "b".into(), terminals: second.to_vec() }).expect("b");
    assert!(route.cells.iter().all(|cell| cell.column >= 6));
}

#[test]
fn a_change_of_layer_keeps_off_forbidden_points() {
    let (columns, rows) = (12, 20);
    let route_with = |allowed_column: Option<usize>| {
        let mut router = Router::new(columns, rows);
        for row in 0..rows {
            for column in 0..columns {
                if Some(column) != allowed_column {
                    router.forbid_via(column, row);
                }
            }
        }
        let low = terminal("low pad", METAL1, 4..7, 2, 0.1);
        let high = terminal("high pad", METAL2, 4..7, 17, 0.1);
        pads(&mut router, 1, &low);
        pads(&mut router, 1, &high);
        router.route(&NetSpec { id: 1, name: "signal".into(), terminals: vec![low, high] })
    };

    let route = route_with(Some(9)).expect("one free column is enough");
    assert!(!route.vias.is_empty());
    assert!(route.vias.iter().all(|&(column, _)| column == 9), "vias at {:?}", route.vias);

    let error = route_with(None).expect_err("no point may take a via");
    assert!(error.contains("net signal"), "{error}");
}
