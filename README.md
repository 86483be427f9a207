# arrayslicecheck

arrayslicecheck is a library of bit-sliced SiGe HBT current-mode logic (CML) cells on IHP SG13G2,
made for a radar phase accumulator. Each cell is built from a hand-written schematic and a short
placement recipe. Our Rust crate `slicegen` places the kit's npn13G2 and rppd devices on a fixed
slice template, routes them on Metal1 and Metal2 with wire widths and via counts set by each net's
current, and writes GDS and LEF. Cells abut left to right into a slice and share rails with the
flipped row above, so a 4-bit accumulator slice can be tiled like a standard-cell row.

## Building and checking

```sh
make          # every view of every cell, and the block
make check    # the tests, then signoff run signoff/cml.toml
```

`signoff` is installed on the machine, and the project cannot be checked without it. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which also lists every cell, bench, deck, fault and study that is not
built yet.

The build also needs KLayout, ngspice, Magic, netgen, Rust with cargo, Python 3 and the IHP SG13G2
kit under `$PDK_ROOT`. The Rust crates gds21 and lef21 are used at version 3.0.0-pre.2 from
crates.io.

## Folders

| folder | contents |
|---|---|
| crates/slicegen | layout generator and its grid router |
| cells/NAME | schematic, placement recipe, Verilog model and LEF of one cell |
| flow | device PCell script, net current runs and block scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | slice template, design review and studies |
| tests/cases | test inputs that we write |
| tests/fixtures | test files taken from elsewhere |
| tests/faults | patches that plant faults for sign-off |
| benches | ngspice benches |
