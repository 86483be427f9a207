#!/usr/bin/env python3
"""Start-up count, tail currents and output resistance from what benches/tail.sp wrote to the run folder."""

import argparse
import collections
import sys
from pathlib import Path

from ngspice_log import BenchError, check_log, read_table, run_folder

# ramps of tail.sp, by file name
RAMPS = {"1ns": 1e-9, "10us": 10e-6}
SLOW_RAMP = "10us"

# VB and the tail must stay within 1% of the operating point from SETTLE_S after the ramp to the end
# of the run, WINDOW_S later.
SETTLE_S = 50e-9
WINDOW_S = 10e-9
TOLERANCE = 0.01

# Collector range of the cells' tails, each end a source VCE plus the 0.25 V across its degeneration.
# The low end is cml_buf_1's 0.851 V (slow, 3.04 V, -40 C, doc/cells.rst, section cml_buf_1), the
# high end cml_latch_1's XQ7 at 1.456 V (tt, 3.36 V, 125 C) and up to 0.05 V more with a real
# level-1 driver (doc/cells.rst, section Checks over corners).
COLLECTOR_RANGE_V = (1.10, 1.75)
COLLECTOR_MID_V = 1.4

# An operating point below this is the bias cell's zero-current state.
LEAST_TAIL_A = 0.1e-3

VOLTAGE_SLACK = 1e-6

OperatingPoint = collections.namedtuple("OperatingPoint", "vb tail far_vb far_tail")


def operating_point(folder):
    """VB and the tail at the pin, and the same at the far end of the row, with the collectors at 1.4 V."""
    path = folder / "tail_op.txt"
    rows = read_table(path, ["v(vb)", "i(vreference)", "v(far)", "i(vfar)"])
    if len(rows) != 1:
        raise BenchError(f"{path} has {len(rows)} rows, not one operating point")
    _, vb, current, far_vb, far_current = rows[0]
    tail, far_tail = -current, -far_current
    if tail < LEAST_TAIL_A:
        raise BenchError(f"the operating point has a tail of {tail * 1e3:.4g} mA, which is the zero-current state")
    return OperatingPoint(vb, tail, far_vb, far_tail)


def ramp_deviation(op, rows, ramp_s, where):
    """Largest relative deviation of VB or the tail from the operating point, from SETTLE_S after the ramp."""
    start, end = ramp_s + SETTLE_S, ramp_s + SETTLE_S + WINDOW_S
    if rows[-1][0] < end * (1 - 1e-6):
        raise BenchError(f"{where} ends at {rows[-1][0]:.4g} s, before {end:.4g} s")
    window = [(vb, -current) for time, vb, current in rows if time >= start]
    if len(window) < 2:
        raise BenchError(f"{where} has fewer than two points after {start:.4g} s")
    return max(max(abs(vb / op.vb - 1), abs(tail / op.tail - 1)) for vb, tail in window)


def switch_on_supply(op, rows, where):
    """Supply at which the tail first reaches half its operating point on a ramp."""
    half = 0.5 * op.tail
    for _, _, current, supply in rows:
        if -current >= half:
            return supply
    raise BenchError(f"{where}: the tail never reaches half of its operating point")


def sweep_points(folder):
    """[(collector V, tail A)] of the collector sweep, in rising order."""
    rows = read_table(folder / "tail_sweep.txt", ["i(vreference)"])
    points = [(volts, -current) for volts, current in rows]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise BenchError(f"{folder / 'tail_sweep.txt'}: the collector voltage does not rise from row to row")
    return points


def least_resistance(points, low, high):
    """(ohm, collector V) of the segment of least output resistance within low to high.

    A segment whose current falls as the collector rises gives a negative resistance, which is kept
    as it is, so that it never reads as a large one.
    """
    if points[0][0] > low + VOLTAGE_SLACK or points[-1][0] < high - VOLTAGE_SLACK:
        raise BenchError(f"the sweep runs from {points[0][0]:g} V to {points[-1][0]:g} V and does not cover {low:g} V to {high:g} V")
    inside = [point for point in points if low - VOLTAGE_SLACK <= point[0] <= high + VOLTAGE_SLACK]
    if len(inside) < 2:
        raise BenchError(f"the sweep has fewer than two points from {low:g} V to {high:g} V")
    worst = None
    for (v1, i1), (v2, i2) in zip(inside, inside[1:]):
        conductance = (i2 - i1) / (v2 - v1)
        if worst is None or abs(conductance) > abs(worst[0]):
            worst = (conductance, (v1 + v2) / 2)
    conductance, volts = worst
    if conductance == 0:
        raise BenchError(f"the tail current is the same at every point from {low:g} V to {high:g} V")
    return 1 / conductance, volts


def resistance_at(points, volts):
    """Output resistance in ohm between the sweep points on either side of volts."""
    below = [point for point in points if point[0] < volts - VOLTAGE_SLACK]
    above = [point for point in points if point[0] > volts + VOLTAGE_SLACK]
    if not below or not above:
        raise BenchError(f"the sweep does not reach both sides of {volts:g} V")
    (v1, i1), (v2, i2) = below[-1], above[0]
    if i2 == i1:
        raise BenchError(f"the tail current does not change around {volts:g} V")
    return (v2 - v1) / (i2 - i1)


def figures(folder):
    check_log(folder / "run.log")
    op = operating_point(folder)

    deviations = {}
    switch_on = None
    for name, ramp_s in RAMPS.items():
        path = folder / f"tail_ramp_{name}.txt"
        if not path.exists():
            raise BenchError(f"no ramp of {name}: {path} is missing")
        rows = read_table(path, ["v(vb)", "i(vreference)", "v(vcc)"])
        deviations[name] = ramp_deviation(op, [row[:3] for row in rows], ramp_s, path)
        # the slow ramp shows the supply at which the cell leaves its zero-current state
        if name == SLOW_RAMP:
            switch_on = switch_on_supply(op, rows, path)
    failures = sum(deviation > TOLERANCE for deviation in deviations.values())

    points = sweep_points(folder)
    least, least_at = least_resistance(points, *COLLECTOR_RANGE_V)
    middle = resistance_at(points, COLLECTOR_MID_V)

    settling = ", ".join(f"{name} ramp {deviation * 100:.3g}%" for name, deviation in deviations.items())
    return [
        f"startup_failures = {failures} (largest deviation after settling: {settling})",
        f"tail_ma = {op.tail * 1e3:.6g} (VB {op.vb:.5g} V)",
        f"far_tail_ma = {op.far_tail * 1e3:.6g} (VB {op.far_vb:.5g} V at the far end of the row)",
        f"rout_kohm = {least / 1e3:.5g} at {least_at:.3f} V",
        f"rout_mid_kohm = {middle / 1e3:.5g} at {COLLECTOR_MID_V:g} V",
        f"switch_on_v = {switch_on:.4g} (supply at which the tail reaches half its current on the {SLOW_RAMP} ramp)",
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    try:
        lines = figures(run_folder(arguments.dir))
    except BenchError as error:
        print(f"tail: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
