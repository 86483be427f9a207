# arrayslicecheck

arrayslicecheck is a library of bit-sliced SiGe HBT current-mode logic (CML) cells on IHP SG13G2,
made for a radar phase accumulator. Each cell is built from a hand-written schematic and a short
placement recipe. Our Rust crate `slicegen` places the kit's npn13G2 and rppd devices on a fixed
slice template, routes them on Metal1 and Metal2 with wire widths and via counts set by each net's
current, and writes GDS and LEF. Cells abut left to right into a slice and share rails with the
flipped row above, so a 4-bit accumulator slice can be tiled like a standard-cell row.

The cells run from VCC = 3.2 V (3.04 V to 3.36 V) with VEE = 0 V on the substrate. A drive-1 cell
steers a 1 mA tail through 300 ohm loads for a 300 mV single-ended swing.

| cell | function | size (um) |
|---|---|---|
| cml_buf_1 | CML buffer, Y = A, with the one-level level shift | 14.40 x 30.24 |
| cml_latch_1 | D latch, transparent while CLK is high | 27.84 x 30.24 |

## Building and checking

```sh
make          # every view of every cell
make check    # the tests, then signoff run signoff/cml.toml
```

`signoff` is installed on the machine, and the project cannot be checked without it. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which also lists every cell, bench, deck, fault and study that is not
built yet. No routed block exists yet, so `make` builds the cells only.

`make` writes GDS to build/gds, LEF to build/lef and the extracted netlists to build/extracted.
The committed LEF views in cells/NAME are compared with the rebuilt ones by sign-off, so after a
change to a cell run `make views` and commit the LEF. The net currents in each recipe are written by
`python3 flow/net_currents.py`. Every target that draws a cell first runs it with `--check`, so a
recipe whose currents are out of date stops `make` before any GDS is written. A failed cell build
leaves neither GDS nor LEF of that cell in build/.

slicegen is also the only reader of the schematics. `slicegen schematic NAME` prints a cell's ports
and devices as JSON, and the Python scripts in flow/ take their devices from it. `slicegen geometry`
prints the template's numbers and the shapes it draws for a cell frame or a device, which the pitch
study draws from.

The build also needs KLayout, ngspice, Magic, netgen, OpenROAD, Rust with cargo, Python 3.11 or later and the
IHP SG13G2 kit under `$PDK_ROOT`, and the tests read every LEF in OpenROAD. None of these come from
Debian's packages on our machines, so `.ci/run` checks that they are there and stops if one is
missing. The Rust crates gds21 and lef21 are used at version 3.0.0-pre.2 from the Rust package
registry. That lef21 writes " ;" after the names in MACRO, SITE and END lines and "CLASS CORE;" in a
site, both of which OpenROAD's LEF reader refuses, so slicegen writes those lines as the LEF grammar
has them.

## Folders

| folder | contents |
|---|---|
| crates/slicegen | layout generator and its grid router |
| cells/NAME | schematic, placement recipe, Verilog model and LEF of one cell |
| cells/cml_site.lef | the site that every cell sits on |
| flow | device PCell script, net current runs and the device pitch study |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | slice template, cell calculations, design review and studies |
| tests/cases | test inputs that we write |
