#!/usr/bin/env python3
"""Writes benches/row_load.spice, the VB load of one full row, and benches/row_limit.spice, the row at the
limit of one bias cell; --check compares instead."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "benches" / "row_load.spice"
LIMIT_OUT = ROOT / "benches" / "row_limit.spice"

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


# The row at the limit of one cml_bias_1: LIMIT_TAILS tails of cml_buf_1, our densest cell, one at the
# right-hand end of each of its cells, after a track across the whole bias cell. Metal3 at 125 C from the
# SG13G2 process specification, Section 2.13: RSMET3 target 88 mohm, TC1RSMET3 3500 ppm/K from 27 C.
LIMIT_TAILS = 33
BIAS_CELL_UM = 60.96
TAIL_PITCH_UM = 14.4
LIMIT_TRACK_UM = BIAS_CELL_UM + LIMIT_TAILS * TAIL_PITCH_UM
METAL3_TC1_PER_K = 3500e-6
METAL3_HOT_OHM_PER_SQUARE = METAL3_OHM_PER_SQUARE * (1 + METAL3_TC1_PER_K * (125 - 27))


def limit_deck(tails=LIMIT_TAILS, scale=1.0, name="cml_row_limit"):
    """The row at the limit; the row limit study also writes other counts and scales the track resistance."""
    def segment(length_um):
        ohm = scale * METAL3_HOT_OHM_PER_SQUARE * length_um / TRACK_WIDTH_UM
        farad = (METAL3_AREA_AF_PER_UM2 * length_um * TRACK_WIDTH_UM + METAL3_PERIMETER_AF_PER_UM * 2 * length_um) * 1e-18
        return f"{ohm:.3f}", f"{farad * 1e15:.2f}f"

    sources = tails - 1
    pair_nx = [PAIR_NX] * (sources // PAIR_NX) + ([sources % PAIR_NX] if sources % PAIR_NX else [])
    track_um = BIAS_CELL_UM + tails * TAIL_PITCH_UM
    ohm_per_square = scale * METAL3_HOT_OHM_PER_SQUARE
    lines = [
        f"* {name}: the longest row that one cml_bias_1 serves, written by flow/row_load.py",
        f"* {track_um:g} um of Metal3 track {TRACK_WIDTH_UM:g} um wide at {ohm_per_square * 1e3:.1f} mohm "
        f"a square (125 C): {BIAS_CELL_UM:g} um across the bias cell,",
        f"* then a tap every {TAIL_PITCH_UM:g} um. Taps 1 to {sources} hold a current source as in every cell, and the",
        f"* bench puts tail {tails} on the far tap. The collectors share the network of cml_row_load.",
        f".subckt {name} VB VCC VEE far",
    ]
    lines += [f"XQpair{index} VCC VCC pair VEE npn13G2 Nx={nx}" for index, nx in enumerate(pair_nx, 1)]
    lines.append(f"XRpair pair collector VEE rppd w=1.8u l=6u b=0 m={sources}")
    ohm, farad = segment(BIAS_CELL_UM)
    lines += [f"Rtrack0 VB track0 {ohm}", f"Ctrack0 track0 VEE {farad}"]
    ohm, farad = segment(TAIL_PITCH_UM)
    node = "track0"
    for index in range(1, tails + 1):
        tap = "far" if index == tails else f"track{index}"
        lines += [f"Rtrack{index} {node} {tap} {ohm}", f"Ctrack{index} {tap} VEE {farad}"]
        if index < tails:
            lines += [
                f"XQsource{index} collector {tap} degen{index} VEE npn13G2 Nx=1",
                f"XRsource{index} degen{index} VEE VEE rppd w=1.8u l=1.47u b=0",
            ]
        node = tap
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a file differs")
    parser.add_argument("--file", type=Path, default=OUT, help="row load to write or check")
    parser.add_argument("--limit-file", type=Path, default=LIMIT_OUT, help="limit row to write or check")
    arguments = parser.parse_args()
    outputs = [(arguments.file, deck()), (arguments.limit_file, limit_deck())]
    if arguments.check:
        stale = [path for path, text in outputs if not path.is_file() or path.read_text() != text]
        for path in stale:
            print(f"row_load: {path} differs from flow/row_load.py; run it", file=sys.stderr)
        return 1 if stale else 0
    for path, text in outputs:
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
