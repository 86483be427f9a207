#!/usr/bin/env python3
"""Writes benches/stability_loads.spice, the rows of extracted cells on VB for the stability bench; --check compares instead."""

import argparse
import sys
from pathlib import Path

from row_load import (BIAS_CELL_UM, LIMIT_TAILS, METAL3_AREA_AF_PER_UM2, METAL3_HOT_OHM_PER_SQUARE,
                      METAL3_PERIMETER_AF_PER_UM, TAIL_PITCH_UM, TRACK_WIDTH_UM)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "benches" / "stability_loads.spice"

# design review finding 16: eight buffers on the pin and four more 60 ohm along the track
CLUSTER_NEAR = 8
CLUSTER_FAR = 4
CLUSTER_OHM = 60

# every cell type in turn along the spread row
CELLS = ("cml_buf_1", "cml_bufef_1", "cml_latch_1")


def instance(cell, name, vb):
    """A cell with static legal inputs: true input high, complement low, clock high."""
    if cell == "cml_latch_1":
        return f"X{name} high low clock_high clock_low q_{name} qn_{name} {vb} VCC VEE cml_latch_1"
    return f"X{name} high low y_{name} yn_{name} {vb} VCC VEE {cell}"


def segment(length_um):
    ohm = METAL3_HOT_OHM_PER_SQUARE * length_um / TRACK_WIDTH_UM
    farad = (METAL3_AREA_AF_PER_UM2 * length_um * TRACK_WIDTH_UM
             + METAL3_PERIMETER_AF_PER_UM * 2 * length_um) * 1e-18
    return ohm, farad


def track(prefix, taps):
    """The track of the limit row, across the bias cell and then to tap1 .. tapN, and the last tap."""
    ohm, farad = segment(BIAS_CELL_UM)
    lines, node = [f"R{prefix}0 VB {prefix}0 {ohm:.3f}", f"C{prefix}0 {prefix}0 VEE {farad * 1e15:.3f}f"], f"{prefix}0"
    ohm, farad = segment(TAIL_PITCH_UM)
    for index in range(1, taps + 1):
        tap = f"{prefix}{index}"
        lines += [f"R{tap} {node} {tap} {ohm:.3f}", f"C{tap} {tap} VEE {farad * 1e15:.3f}f"]
        node = tap
    return lines, node


def subckt(name, body):
    ports = "VB FAR VCC VEE high low clock_high clock_low"
    return [f".subckt {name} {ports}", *body, f".ends {name}", ""]


def deck():
    ohm, farad = segment(TAIL_PITCH_UM)
    length = BIAS_CELL_UM + LIMIT_TAILS * TAIL_PITCH_UM
    lines = [
        "* Loads of extracted cells on VB for benches/stability.sp and ringdown.sp, written by flow/stability_loads.py",
        f"* Track: Metal3 {TRACK_WIDTH_UM:g} um wide at its 125 C sheet resistance, {ohm:.3f} ohm and "
        f"{farad * 1e15:.3f} fF per {TAIL_PITCH_UM:g} um",
        f"* Row limit: {LIMIT_TAILS} tails over {length:g} um, {BIAS_CELL_UM:g} um of it across the bias cell",
        "",
    ]

    # one buffer on the pin
    lines += subckt("stability_one", [instance("cml_buf_1", "one", "VB"), "Rfar FAR VB 1m"])

    # design review finding 16, and the same cluster of latches, whose tails load VB least
    for name, cell in (("stability_cluster", "cml_buf_1"), ("stability_latches", "cml_latch_1")):
        body = [instance(cell, f"near{index}", "VB") for index in range(1, CLUSTER_NEAR + 1)]
        body.append(f"Rcluster VB FAR {CLUSTER_OHM}")
        body += [instance(cell, f"far{index}", "FAR") for index in range(1, CLUSTER_FAR + 1)]
        lines += subckt(name, body)

    # the limit row, a cell at every tap
    body, last = track("tap", LIMIT_TAILS)
    body += [instance(CELLS[(index - 1) % len(CELLS)], f"row{index}", f"tap{index}")
             for index in range(1, LIMIT_TAILS + 1)]
    body.append(f"Rfar FAR {last} 1m")
    lines += subckt("stability_spread", body)

    # the bare track with one latch at its far end
    body, last = track("tap", LIMIT_TAILS)
    body += [instance("cml_latch_1", "end", last), f"Rfar FAR {last} 1m"]
    lines += subckt("stability_far", body)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the file differs")
    parser.add_argument("--file", type=Path, default=OUT, help="file to write or check")
    arguments = parser.parse_args()
    text = deck()
    if arguments.check:
        if not arguments.file.is_file() or arguments.file.read_text() != text:
            print(f"stability_loads: {arguments.file} differs from flow/stability_loads.py; run it", file=sys.stderr)
            return 1
        return 0
    arguments.file.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
