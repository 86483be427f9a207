#!/usr/bin/env python3
"""Writes the soa bench, benches/soa.sp, with every HBT of its cells taken from their schematics."""

import argparse
import sys
from pathlib import Path

import slicegen

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "soa.sp"
TITLE = "soa bench, written by flow/soa_bench.py from the cell schematics"

CELLS = ["cml_bias_1", "cml_buf_1", "cml_bufef_1", "cml_latch_1"]

# instance, cell, nets in the cell's port order
INSTANCES = [
    ("xbias", "cml_bias_1", "VB VCC VEE"),
    ("xdrive_buf", "cml_buf_1", "data data_n buf_a buf_a_n VB VCC VEE"),
    ("xdrive_bufef", "cml_buf_1", "data data_n bufef_a bufef_a_n VB VCC VEE"),
    ("xdrive_d", "cml_buf_1", "data data_n latch_d latch_d_n VB VCC VEE"),
    ("xdrive_clk", "cml_bufef_1", "clock clock_n latch_clk latch_clk_n VB VCC VEE"),
    ("xbuf", "cml_buf_1", "buf_a buf_a_n buf_y buf_y_n VB VCC VEE"),
    ("xbufef", "cml_bufef_1", "bufef_a bufef_a_n bufef_y bufef_y_n VB VCC VEE"),
    ("xlatch", "cml_latch_1", "latch_d latch_d_n latch_clk latch_clk_n latch_q latch_q_n VB VCC VEE"),
    ("xload_buf", "cml_buf_1", "buf_y buf_y_n load_buf_y load_buf_y_n VB VCC VEE"),
    ("xload_bufef", "cml_latch_1", "data data_n bufef_y bufef_y_n load_bufef_q load_bufef_q_n VB VCC VEE"),
    ("xload_latch", "cml_buf_1", "latch_q latch_q_n load_latch_y load_latch_y_n VB VCC VEE"),
]

# settled states as (name, data, clock), each changing one input of the state before
STATES = [
    ("transparent_d1", 1, 1),
    ("hold_q1_d1", 1, 0),
    ("hold_q1_d0", 0, 0),
    ("transparent_d0", 0, 1),
    ("hold_q0_d0", 0, 0),
    ("hold_q0_d1", 1, 0),
]

# Toggling from the first state, with the clock at 1 GHz. D falls and rises while the latch
# holds and while it is transparent. The walk turns both off, and the clock is a pwl so that
# alter can do that.
CLOCK_TOGGLE = "pwl(0 0 0.5n 0 0.52n 1 1n 1 1.02n 0 1.5n 0 1.52n 1 2n 1 2.02n 0 2.5n 0 2.52n 1 3n 1 3.02n 0)"
DATA_TOGGLE = "pwl(0 0 0.7n 0 0.72n 1 1.25n 1 1.27n 0 1.7n 0 1.72n 1 2.7n 1 2.72n 0)"
TRANSIENT = "tran 1p 3.3n"

# The walk holds each state for 50 ns, ten thermal time constants of an npn13G2 Nx=1
# (rth * cth = 4.9 ns), reads it at the end of the hold and steps to the next in 20 ps.
HOLD_NS = 50
EDGE_NS = 0.02

QUANTITIES = ["vce_v", "vbc_v", "vbe_reverse_v", "ic_ma"]


class BenchError(Exception):
    pass


class Hbt:
    def __init__(self, instance, device, collector, base, emitter):
        self.instance = instance
        self.device = device.lower()
        self.collector = collector
        self.base = base
        self.emitter = emitter

    @property
    def name(self):
        return f"{self.instance}.{self.device}"

    @property
    def current(self):
        # the kit's npn13G2 subcircuit holds one VBIC device, Qnpn13G2
        return f"@q.{self.instance}.{self.device}.qnpn13g2[ic]"


def read_cells(paths):
    """{cell: (ports, [(device, collector, base, emitter)])} with every npn13G2 of each schematic."""
    found = {}
    for cell in CELLS:
        path = paths.get(cell, ROOT / "cells" / cell / f"{cell}.spice")
        if not Path(path).is_file():
            raise BenchError(f"{cell} has no schematic at {path}")
        try:
            schematic = slicegen.schematic(cell, path)
        except slicegen.SlicegenError as error:
            raise BenchError(str(error))
        hbts = [(device["name"], *device["nets"][:3]) for device in schematic["devices"]
                if device["model"].lower() == "npn13g2"]
        if not hbts:
            raise BenchError(f"{cell} has no npn13G2")
        found[cell] = (schematic["ports"], hbts)
    return found


def node(instance, ports, nets, net):
    # a port is the instance's own net in the deck, and an inner net is probed through the instance
    if net in ports:
        return nets[ports.index(net)].lower()
    return f"{instance}.{net}".lower()


def hbts(cells):
    found = []
    for instance, cell, connection in INSTANCES:
        ports, devices = cells[cell]
        nets = connection.split()
        if len(nets) != len(ports):
            raise BenchError(f"{instance} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
        for device, collector, base, emitter in devices:
            found.append(Hbt(instance, device, *(node(instance, ports, nets, net) for net in (collector, base, emitter))))
    return found


def held_q():
    """Q after each state, as 1 or 0."""
    held, found = None, []
    for _, data, clock in STATES:
        held = data if clock else held
        if held is None:
            raise BenchError("the first state must be transparent")
        found.append(str(held))
    return found


def read_times():
    """Time in ns at which each state is read, at the end of its hold."""
    return [HOLD_NS * (index + 1) for index in range(len(STATES))]


def walk():
    """pwl of the state index over time: each state is held, then steps to the next in one edge."""
    points = ["0 0"]
    for index, time in enumerate(read_times()[:-1]):
        (name, data, clock), (next_name, next_data, next_clock) = STATES[index], STATES[index + 1]
        if (data != next_data) + (clock != next_clock) != 1:
            changed = "both" if data != next_data else "none"
            raise BenchError(f"{next_name} must change one input of {name}, not {changed}")
        points += [f"{time}n {index}", f"{time + EDGE_NS:g}n {index + 1}"]
    return f"pwl({' '.join(points)})"


def level(name):
    """pwl of a logic input over the state index, 1 for high."""
    column = 1 if name == "data" else 2
    points = ", ".join(f"{index}, {state[column]}" for index, state in enumerate(STATES))
    return f"pwl(v(step), {points})"


def deck(cells):
    devices = hbts(cells)
    names = [name for name, _, _ in STATES]
    lines = [TITLE, "* Do not edit: run python3 flow/soa_bench.py after a change to a schematic."]
    for instance, _, _ in INSTANCES:
        cases = " ".join(hbt.name for hbt in devices if hbt.instance == instance)
        lines.append(f"* expect {' '.join(names)} toggle : {' '.join(QUANTITIES)} : {cases}")
    lines += [
        f"* expect {' '.join(names)} : state_mv : xlatch.q",
        "",
        ".include row_load.spice",
        "",
        "* 1 Tohm from every node to ground, at most 3.4 pA, about halves the run time (30 s to 14 s at",
        "* tt, 27 C, 3.36 V) and moved no voltage by more than 0.2 mV at the nine grid points compared.",
        "* It must stay this high, as 1 Gohm pulls on the nodes that only leakage holds, such as the",
        "* collector of an off clock transistor, and moved vbe_reverse_max_v by 48 mV at tt, -40 C, 3.36 V.",
        ".option rshunt=1e12",
        "",
        "* supplies and the rest of the row",
        "Vcc VCC 0 {vdd}",
        "Vee VEE 0 0",
        "Xrow VB VCC VEE cml_row_load",
        "",
        "* ideal level-0 drive: Vstep walks through the states, the toggles start from the first state",
        f"Vstep step 0 {walk()}",
        f"Vtoggle_data toggle_data 0 {DATA_TOGGLE}",
        f"Vtoggle_clock toggle_clock 0 {CLOCK_TOGGLE}",
        f"Bdata data 0 V = {{vdd}} - 0.3 + 0.3 * ({level('data')} - v(toggle_data))",
        f"Bdata_n data_n 0 V = {{vdd}} - 0.3 * ({level('data')} - v(toggle_data))",
        f"Bclock clock 0 V = {{vdd}} - 0.3 + 0.3 * ({level('clock')} - v(toggle_clock))",
        f"Bclock_n clock_n 0 V = {{vdd}} - 0.3 * ({level('clock')} - v(toggle_clock))",
        "",
        "* cells: bias, drivers, cells under test and their fan-out of one",
    ]
    lines += [f"{instance.capitalize()} {connection} {cell}" for instance, cell, connection in INSTANCES]

    lines += ["", ".control", "set num_threads=1", "save all"]
    for instance, _, _ in INSTANCES:
        lines.append("save " + " ".join(hbt.current for hbt in devices if hbt.instance == instance))

    lines.append("echo -n > soa.txt")

    lines += ["", "* toggling", TRANSIENT]
    for hbt in devices:
        lines += [
            f"let vce = vecmax(v({hbt.collector}) - v({hbt.emitter}))",
            f"let vbc = vecmax(v({hbt.base}) - v({hbt.collector}))",
            f"let vbe = vecmax(v({hbt.emitter}) - v({hbt.base}))",
            f"let ic = 1000 * vecmax(abs({hbt.current}))",
        ]
        lines += [f"echo toggle {hbt.name} {quantity} $&{vector} >> soa.txt"
                  for quantity, vector in zip(QUANTITIES, ("vce", "vbc", "vbe", "ic"))]

    lines += [
        "",
        "* settled states",
        "* A DC sweep through them falls back on gmin stepping wherever a latch flips, and that failed",
        "* at tt, 125 C, 3.04 V and at ss, 125 C, 3.36 V, so a transient walks through them instead.",
        "* The walk uses Gear integration, because the trapezoidal rule left the charge currents ringing",
        "* over the long steps of a hold (xbias.xq4 0.2 uA off its DC current at tt, 27 C, 3.2 V, against",
        "* 0.01 uA with Gear). A charge tolerance of 1 aC in place of 10 fC makes the step control follow",
        "* the edges. With the default, ngspice stopped after an edge at tt, 125 C at every supply",
        "* (timestep too small).",
        "alter @vtoggle_data[pwl] = [ 0 0 1n 0 ]",
        "alter @vtoggle_clock[pwl] = [ 0 0 1n 0 ]",
        "option method=gear chgtol=1e-18",
        f"tran {HOLD_NS}n {read_times()[-1]}n",
        f"* one point every {HOLD_NS} ns, so state k is at index k + 1",
        "linearize",
        "let state = 1000 * (v(latch_q) - v(latch_q_n))",
        f"compose held values {' '.join(held_q())}",
    ]
    for index, hbt in enumerate(devices):
        lines += [
            f"let vce_{index} = v({hbt.collector}) - v({hbt.emitter})",
            f"let vbc_{index} = v({hbt.base}) - v({hbt.collector})",
            f"let vbe_{index} = v({hbt.emitter}) - v({hbt.base})",
            f"let ic_{index} = 1000 * abs({hbt.current})",
        ]
    lines += ["let k = 0", f"foreach condition {' '.join(names)}",
              "  let point = k + 1",
              "  let value = state[point] * (2 * held[k] - 1)",
              "  echo $condition xlatch.q state_mv $&value >> soa.txt"]
    for index, hbt in enumerate(devices):
        for quantity, vector in zip(QUANTITIES, ("vce", "vbc", "vbe", "ic")):
            lines += [f"  let value = {vector}_{index}[point]",
                      f"  echo $condition {hbt.name} {quantity} $&value >> soa.txt"]
    lines += ["  let k = k + 1", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="append", default=[], metavar="CELL=PATH",
                        help="read CELL from PATH in place of cells/CELL/CELL.spice")
    parser.add_argument("--out", type=Path, default=DECK)
    parser.add_argument("--check", action="store_true", help="compare the deck with a fresh one, write nothing")
    arguments = parser.parse_args()

    paths = {}
    for given in arguments.schematic:
        cell, _, path = given.partition("=")
        if cell not in CELLS or not path:
            parser.error(f"--schematic takes CELL=PATH with CELL one of {', '.join(CELLS)}")
        paths[cell] = Path(path)
    try:
        cells = read_cells(paths)
        text = deck(cells)
    except BenchError as error:
        print(f"soa_bench: {error}", file=sys.stderr)
        return 1

    if arguments.check:
        if not arguments.out.is_file() or arguments.out.read_text() != text:
            print(f"soa_bench: {arguments.out} is not what the schematics give; run python3 flow/soa_bench.py",
                  file=sys.stderr)
            return 1
        print(f"{arguments.out} agrees with the schematics")
        return 0
    arguments.out.write_text(text)
    print(f"{len(hbts(cells))} HBTs written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
