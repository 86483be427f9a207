#!/usr/bin/env python3
"""Writes benches/row_load.spice, the VB load of one full row; --check compares instead."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "benches" / "row_load.spice"

# one row: 32 current sources along a 640 um Metal3 track 0.5 um wide
SOURCES = 32
TRACK_UM = 640.0
TRACK_WIDTH_UM = 0.5

# Metal3 from the kit's Magic extraction rules (ihp-sg13g2-extract.tech): sheet resistance,
# area and perimeter capacitance to substrate
METAL3_OHM_PER_SQUARE = 0.088
METAL3_AREA_AF_PER_UM2 = 11.994
METAL3_PERIMETER_AF_PER_UM = 31.352

# A tail of cml_buf_1 drives the emitters of its pair through a 6 um rppd, which holds its
# collector near 1.4 V and sets the Miller part of its input capacitance. VB moves every tail at
# once, so the row shares one such network, 32 times the size: the rppd with m=32 and the
# conducting pair transistors as npn13G2 Nx=8 diodes at 1 mA per emitter, as in a cell.
PAIR_NX = 8


def deck():
    segment = TRACK_UM / SOURCES
    ohm = METAL3_OHM_PER_SQUARE * segment / TRACK_WIDTH_UM
    farad = (METAL3_AREA_AF_PER_UM2 * segment * TRACK_WIDTH_UM + METAL3_PERIMETER_AF_PER_UM * 2 * segment) * 1e-18
    lines = [
        "* cml_row_load: the VB load of one full row, written by flow/row_load.py",
        f"* {SOURCES} current sources as in every cell (npn13G2 Nx=1 with 250 ohm rppd degeneration), tapped",
        f"* every {segment:g} um along a {TRACK_UM:g} um Metal3 track {TRACK_WIDTH_UM:g} um wide, {ohm:.2f} ohm and "
        f"{farad * 1e15:.2f} fF a segment",
        f"* The collectors share the 6 um series rppd and the conducting pair transistors of {SOURCES} buffers.",
        ".subckt cml_row_load VB VCC VEE",
    ]
    lines += [f"XQpair{index} VCC VCC pair VEE npn13G2 Nx={PAIR_NX}" for index in range(1, SOURCES // PAIR_NX + 1)]
    lines.append(f"XRpair pair collector VEE rppd w=1.8u l=6u b=0 m={SOURCES}")
    node = "VB"
    for index in range(1, SOURCES + 1):
        tap = f"track{index}"
        lines += [
            f"Rtrack{index} {node} {tap} {ohm:.2f}",
            f"Ctrack{index} {tap} VEE {farad * 1e15:.2f}f",
            f"XQsource{index} collector {tap} degen{index} VEE npn13G2 Nx=1",
            f"XRsource{index} degen{index} VEE VEE rppd w=1.8u l=1.47u b=0",
        ]
        node = tap
    lines.append(".ends cml_row_load")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the file differs")
    parser.add_argument("--file", type=Path, default=OUT, help="file to write or check")
    arguments = parser.parse_args()
    text = deck()
    if arguments.check:
        if not arguments.file.is_file() or arguments.file.read_text() != text:
            print(f"row_load: {arguments.file} differs from flow/row_load.py; run it", file=sys.stderr)
            return 1
        return 0
    arguments.file.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
