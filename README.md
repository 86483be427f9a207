# arrayslicecheck

arrayslicecheck is a library of bit-sliced SiGe HBT current-mode logic (CML) cells on IHP SG13G2,
made for a radar phase accumulator. Each cell is built from a hand-written schematic and a short
placement recipe. Our Rust crate `slicegen` places the kit's npn13G2, rppd and cap_cmim devices on a fixed
slice template, routes them on Metal1 and Metal2 with wire widths and via counts set by the current
of each branch, and writes GDS and LEF. Cells abut left to right into a slice and share rails with the
flipped row above, so a 4-bit accumulator slice can be tiled like a standard-cell row.

The cells run from VCC = 3.2 V (3.04 V to 3.36 V) with VEE = 0 V on the substrate. A drive-1 cell
steers a 1 mA tail through 300 ohm loads for a 300 mV single-ended swing. Every row holds one
cml_bias_1, which sets the tails of that row through its own VB track.

| cell | function | size (um) |
|---|---|---|
| cml_bias_1 | row bias: drives VB for the current sources of one row | 60.96 x 30.24 |
| cml_buf_1 | CML buffer, Y = A, with the one-level level shift | 14.40 x 30.24 |
| cml_bufef_1 | buffer with emitter-follower outputs, level-0 in and level-1 out | 37.44 x 30.24 |
| cml_latch_1 | D latch, transparent while CLK is high | 27.84 x 30.24 |
| cml_fill_4 | filler: rails, twins, VB track and tap strip, no device | 1.92 x 30.24 |
| cml_fill_5 | filler of 5 sites | 2.40 x 30.24 |
| cml_fill_6 | filler of 6 sites | 2.88 x 30.24 |
| cml_fill_7 | filler of 7 sites | 3.36 x 30.24 |
| cml_fill_8 | filler of 8 sites | 3.84 x 30.24 |
| cml_fill_16 | filler of 16 sites | 7.68 x 30.24 |

## Building and checking

```sh
make          # every view of every cell, the Liberty and the routed block
make check    # the tests, then signoff run signoff/cml.toml
```

`signoff` is installed on the machine, and the project cannot be checked without it. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which also lists every cell, bench, deck, fault and study that is not
built yet. `make` also places and routes the block blocks/cml_register (below).

`make` writes GDS to build/gds, LEF to build/lef and the extracted netlists to build/extracted.
The committed LEF views in cells/NAME are compared with the rebuilt ones by sign-off, so after a
change to a cell run `make views` and commit the LEF. The net and terminal currents in each recipe
are written by `python3 flow/net_currents.py`, which takes VB from cml_bias_1 with a full row on it.
Every target that draws a cell first runs it with `--check`, so a recipe whose currents are out of
date stops `make` before any GDS is written. A failed cell build
leaves neither GDS nor LEF of that cell in build/.

`make lib` characterises every cell with our Rust binary `charlib` on the netlists that
`signoff extract` wrote, at tt (3.2 V, 27 C) and slow (3.04 V, 125 C), and writes
build/lib/cml_tt.lib and build/lib/cml_slow.lib. It then writes each cell's Verilog model with a
specify block from the typical Liberty into build/verilog. `make views` copies both over the
committed lib/*.lib and cells/NAME/NAME.v, and sign-off compares them with the rebuilt ones.
`CHARLIB_JOBS` sets how many ngspice sessions run at once (by default one for each core), each on
one thread. doc/cells.rst (Liberty and Verilog timing) gives the definitions and the figures.
`python3 flow/latch_setup.py --liberty lib/cml_tt.lib --corner tt` takes the latch's setup and hold
again with one cml_buf_1 input and with the Liberty's max_capacitance on Q and Q_N, and fails when
the Liberty is short of a figure by more than 2 ps or 5%; `make test` runs it at both corners.

slicegen is also the only reader of the schematics. `slicegen schematic NAME` prints a cell's ports
and devices as JSON, and the Python scripts in flow/ take their devices from it. `slicegen geometry`
prints the template's numbers and the shapes it draws for a cell frame or a device, which the pitch
study draws from.

The benches in benches/ (tail, steering, swing, soa, stability, ringdown and toggle) are plain
ngspice decks that sign-off runs on the extracted cells at both corners, all but toggle also at -40,
27 and 125 C by 3.04, 3.2 and 3.36 V. The stability deck also runs over five loads of extracted
cells on VB, and the ringdown deck over four of them. Some of their files are written by scripts: `python3 flow/soa_bench.py`
writes benches/soa.sp from the schematics, `python3 flow/row_load.py` writes the row load
benches/row_load.spice and the longest row benches/row_limit.spice, and `python3
flow/stability_loads.py` writes benches/stability_loads.spice. After a change to a schematic, run
the first, and the tests fail until its output is committed. `make rowload`, which `make test` runs,
compares the VB impedance of the row load with a row of extracted cells.

The build also needs KLayout, ngspice, Magic, netgen, OpenROAD, Rust with cargo, Python 3.11 or later and the
IHP SG13G2 kit under `$PDK_ROOT`, and the tests read every LEF in OpenROAD. The block flow reads the
technology LEF and the GDS layer map of the ihp-sg13g2 platform of OpenROAD-flow-scripts under
`$FLOW_HOME` (by default /opt/orfs/flow). None of these come from
Debian's packages on our machines, so `.ci/run` checks that they are there and stops if one is
missing. The Rust crates gds21 and lef21 are used at version 3.0.0-pre.2 from the Rust package
registry. That lef21 writes " ;" after the names in MACRO, SITE and END lines and "CLASS CORE;" in a
site, both of which OpenROAD's LEF reader refuses, so slicegen writes those lines as the LEF grammar
has them.

## The routed block

`make block` (part of `make` and `make check`) places and routes a small block with every cell in
OpenROAD, the way a user of the library would. blocks/cml_register/block.toml lists its cells, one
line each, and `flow/block_netlist.py` writes the structural Verilog and the row order from it, with
a cml_bias_1 at the start of every row. `flow/block.tcl` makes the rows of cml_site on the 0.48 um
grid, places the cells and fills every gap with fillers, connects each row's VB as a special net of
its own, draws the supply straps and TopMetal2 feeds of doc/slice_template.rst, and routes the
signals on Metal2 to Metal5. It reads the typical Liberty lib/cml_tt.lib before placement and times
the register paths on the extracted wires after routing. The shortest clock period goes on a `block:`
line and the paths to build/block/cml_register.timing.rpt (doc/slice_template.rst, Timing of a
block). Two checks of ours then read the DEF: `flow/vb_check.py` (each VB net
reaches only the VB pins of its own row, holds one bias cell and carries no router wire, the
VB track runs unbroken, and no row passes 33 tails or 536.16 um of track, doc/slice_template.rst,
Row limit) and `flow/grid_check.py` (strap and feed pitch and via counts). Last,
`flow/stream_block.py` streams the GDS with KLayout and puts our cells' own GDS in place of the LEF
macros, and `flow/tm2_space.py` checks the TopMetal2 space rule TM2.bR on that GDS. Sign-off's
`routed` check runs the kit's DRC and LVS on build/block/cml_register.gds. The kit's deck runs
TM2.bR with shielding on, so it does not report two wide stripes that stand too close side by side
(doc/slice_template.rst, Power grid in a block), and our check runs the rule with shielding off. A
later cell joins the block by adding a line to its block.toml.

## Folders

| folder | contents |
|---|---|
| crates/slicegen | layout generator and its grid router |
| crates/charlib | characteriser: Liberty and the cells' Verilog timing |
| lib | Liberty of the library at tt and slow, written by charlib |
| cells/NAME | schematic, placement recipe, Verilog model and LEF of one cell |
| cells/cml_site.lef | the site that every cell sits on |
| cells/charlib.toml | table grids and cell functions for charlib |
| benches | ngspice benches that sign-off runs over the corners, and the row load they share |
| flow | device PCell script, net current runs, the device pitch study, the bench generators, and the block flow with its checks |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | slice template, cell calculations, design review and studies |
| blocks/NAME | the cell list of a routed block |
| tests/cases | test inputs that we write |
| tests/faults | deliberate test bugs, as patches that a test applies to a copy |
