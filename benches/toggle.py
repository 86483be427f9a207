#!/usr/bin/env python3
"""Highest toggle frequency of each cell, from the searches that benches/toggle.sp wrote to the run folder."""

import argparse
import math
import re
import sys
from pathlib import Path

from ngspice_log import BenchError, check_log, run_folder
from worst import check_complete, read_data, read_expected

# An output reaches its level at this single-ended swing, the floor of the swing_min row.
FLOOR_MV = 250.0

# The swings of a settled output in its last cycles agree within this.
SETTLED_MV = 2.0

# The search must end with its bracket this narrow.
RESOLUTION = 0.02

# ngspice prints six digits, so a frequency may differ this much from the bisection's.
ROUNDING = 1e-4

BOUNDS = {
    "frequency_ghz": (0.0, math.inf),
    "swing_mv": (0.0, 1000.0),
    "spread_mv": (0.0, 1000.0),
}


def outputs(cell):
    return (f"out_{cell}", f"out_n_{cell}")


def search_range(deck):
    """(low, high) in GHz of the deck's bisection, from the numbers it gives search_low and search_high in Hz."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the deck {deck}: {error.strerror}")
    ends = []
    for name in ("search_low", "search_high"):
        found = re.findall(rf"(?m)^\s*let {name} = ([-+.0-9eE]+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{deck} sets {name} to a number {len(found)} times, where the search needs it once")
        try:
            ends.append(float(found[0]) / 1e9)
        except ValueError:
            raise BenchError(f"{deck}: {name} is '{found[0]}', not a number in Hz")
    if not 0 < ends[0] < ends[1]:
        raise BenchError(f"{deck}: the search runs from {ends[0]:g} GHz to {ends[1]:g} GHz")
    return tuple(ends)


def search_steps(expected):
    """Step names of the search in order, step0 to stepN without a gap."""
    names = {condition for condition, _, _ in expected}
    numbers = []
    for name in names:
        match = re.fullmatch(r"step(\d+)", name)
        if not match:
            raise BenchError(f"the deck expects a condition {name}, where the search has step0, step1 and so on")
        numbers.append(int(match[1]))
    numbers.sort()
    if numbers != list(range(len(numbers))):
        raise BenchError(f"the deck's steps are {', '.join(f'step{n}' for n in numbers)}, not step0 to a last step")
    return [f"step{number}" for number in numbers]


def searches(expected, data):
    """{cell: [(frequency_ghz, least swing_mv, its output), ...]} in step order, after the checks of every value."""
    check_complete(expected, data)
    for (condition, case, quantity), value in sorted(data.items()):
        if quantity not in BOUNDS:
            raise BenchError(f"{quantity} of {case} at {condition} is no quantity of the toggle bench")
        low, high = BOUNDS[quantity]
        if not low <= value <= high:
            raise BenchError(f"{quantity} of {case} at {condition} is {value:g}, outside {low:g} to {high:g}")

    steps = search_steps(expected)
    cells = sorted({case for _, case, quantity in expected if quantity == "frequency_ghz"})
    if not cells:
        raise BenchError("the deck expects no frequency_ghz, so it names no cell")
    swung = {case for _, case, quantity in expected if quantity in ("swing_mv", "spread_mv")}
    owned = {output for cell in cells for output in outputs(cell)}
    if swung != owned:
        odd = sorted(swung ^ owned)[0]
        raise BenchError(f"the deck's outputs are not out_CELL and out_n_CELL of its cells, as {odd} shows")

    found = {}
    for cell in cells:
        points = []
        for step in steps:
            for output in outputs(cell):
                spread = data[(step, output, "spread_mv")]
                if spread > SETTLED_MV:
                    raise BenchError(f"{output} at {step} had not settled: its last cycles differ by {spread:g} mV,"
                                     f" more than {SETTLED_MV:g} mV")
            least = min(outputs(cell), key=lambda output: data[(step, output, "swing_mv")])
            points.append((data[(step, cell, "frequency_ghz")], data[(step, least, "swing_mv")], least))
        found[cell] = points
    return found


def toggle_figure(cell, points, bottom, top):
    """(frequency_ghz, where) of one cell, after replaying its bisection of bottom to top GHz."""
    passed, failed = None, None
    low, high = bottom, top
    for number, (frequency, swing, output) in enumerate(points):
        wanted = math.sqrt(low * high)
        if abs(frequency / wanted - 1) > ROUNDING:
            raise BenchError(f"{cell}: step{number} ran at {frequency:g} GHz where the bisection asks for {wanted:.6g} GHz;"
                             f" does the deck judge against {FLOOR_MV:g} mV?")
        if swing >= FLOOR_MV:
            low, passed = frequency, (frequency, swing, output)
        else:
            high, failed = frequency, (frequency, swing, output)
    if passed is None:
        frequency, swing, output = failed
        raise BenchError(f"{cell}: {output} swings {swing:g} mV at {frequency:g} GHz, the lowest frequency tried,"
                         f" under {FLOOR_MV:g} mV")
    if high / low - 1 > RESOLUTION:
        raise BenchError(f"{cell}: the search ends between {low:g} GHz and {high:g} GHz, wider than {RESOLUTION:.0%}")

    frequency, swing, output = passed
    if failed is None:
        return frequency, (f"{output}, a ceiling: it still swings {swing:.1f} mV at {frequency:.4g} GHz, the highest"
                           f" frequency tried, so the cell is faster than this")
    return frequency, f"{output}, {swing:.1f} mV there and {failed[1]:.1f} mV ({failed[2]}) at {failed[0]:.4g} GHz"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="the bench's deck, benches/toggle.sp")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    try:
        folder = run_folder(arguments.dir)
        expected = read_expected(arguments.deck)
        bottom, top = search_range(arguments.deck)
        check_log(folder / "run.log")
        data = read_data(folder / f"{arguments.deck.stem}.txt")
        found = [(cell, *toggle_figure(cell, points, bottom, top)) for cell, points in searches(expected, data).items()]
    except BenchError as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    for cell, frequency, where in found:
        print(f"{cell}_ghz = {frequency:.6g} at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
