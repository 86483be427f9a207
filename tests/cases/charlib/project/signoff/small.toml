include = "signoff/small.limits.toml"

[library]
cells = ["cml_x"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["cells/{cell}.lef"]
fixture = "Vbias VB 0 1.1"

[[cell]]
name = "cml_x"
legal = "A ^ A_N"
levels = { A = ["vdd - 0.3", "vdd"], A_N = ["vdd - 0.3", "vdd"] }
