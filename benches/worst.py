#!/usr/bin/env python3
"""Worst and least figures of a bench, from what its deck wrote to the run folder."""

import argparse
import math
import sys
from pathlib import Path

from ngspice_log import BenchError, check_log, run_folder

# figure name, quantity, pick
FIGURES = {
    "steering": [("share_min_pct", "share_pct", min)],
    "swing": [("min_mv", "swing_mv", min), ("max_mv", "swing_mv", max)],
    "soa": [("vce_max_v", "vce_v", max), ("vbc_max_v", "vbc_v", max),
            ("vbe_reverse_max_v", "vbe_reverse_v", max), ("ic_max_ma", "ic_ma", max)],
}

# A share is of two collector currents, so one outside 0 to 100% means that a current ran backwards.
# A latch whose outputs are less than 150 mV apart has not settled in the state the deck wanted.
BOUNDS = {
    "share_pct": (0.0, 100.0),
    "state_mv": (150.0, math.inf),
}

def read_expected(deck):
    """{(condition, case, quantity)} that the deck must report.

    The deck names them in comment lines 'expect CONDITIONS : QUANTITIES : CASES', for example
        * expect dc toggle : vce_v ic_ma : xbuf.xq1 xbuf.xq2
    """
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the deck {deck}: {error.strerror}")
    expected = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] != ["*", "expect"]:
            continue
        parts = [part.split() for part in " ".join(words[2:]).split(":")]
        if len(parts) != 3 or not all(parts):
            raise BenchError(f"{deck}, line {number}: an expect line is 'conditions : quantities : cases'")
        conditions, quantities, cases = parts
        expected |= {(condition, case, quantity) for condition in conditions for case in cases for quantity in quantities}
    if not expected:
        raise BenchError(f"{deck} has no expect line")
    return expected


def read_data(path):
    """{(condition, case, quantity): value} from lines 'condition case quantity value'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    data = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {number}"
        if len(words) != 4:
            raise BenchError(f"{where}: '{line.strip()}' is not 'condition case quantity value'")
        try:
            value = float(words[3])
        except ValueError:
            raise BenchError(f"{where}: '{words[3]}' is not a number")
        if not math.isfinite(value):
            raise BenchError(f"{where}: '{words[3]}' is not finite")
        key = tuple(words[:3])
        if key in data:
            raise BenchError(f"{where}: {key[2]} of {key[1]} at {key[0]} is written twice")
        data[key] = value
    return data


def check_complete(expected, data):
    """Fail unless data holds exactly the values that the deck expects."""
    missing = sorted(expected - set(data))
    if missing:
        condition, case, quantity = missing[0]
        more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
        raise BenchError(f"no {quantity} of {case} at {condition}{more}")
    unknown = sorted(set(data) - expected)
    if unknown:
        condition, case, quantity = unknown[0]
        raise BenchError(f"{quantity} of {case} at {condition} is not expected by the deck; is the deck out of date?")


def figures(bench, expected, data):
    """[(figure, value, where)] of the bench, once every expected value is there and within its bounds."""
    if bench not in FIGURES:
        raise BenchError(f"no figures are defined for the bench {bench}")
    check_complete(expected, data)

    for (condition, case, quantity), value in sorted(data.items()):
        low, high = BOUNDS.get(quantity, (-math.inf, math.inf))
        if not low <= value <= high:
            raise BenchError(f"{quantity} of {case} at {condition} is {value:g}, outside {low:g} to {high:g}")

    found = []
    for name, quantity, pick in FIGURES[bench]:
        values = [(value, case, condition) for (condition, case, wanted), value in sorted(data.items())
                  if wanted == quantity]
        if not values:
            raise BenchError(f"the deck expects no {quantity}, which {name} is taken from")
        value, case, condition = pick(values, key=lambda item: item[0])
        found.append((name, value, f"{case}, {condition}"))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="the bench's deck, benches/BENCH.sp")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    bench = arguments.deck.stem
    try:
        folder = run_folder(arguments.dir)
        expected = read_expected(arguments.deck)
        check_log(folder / "run.log")
        data = read_data(folder / f"{bench}.txt")
        found = figures(bench, expected, data)
    except BenchError as error:
        print(f"worst: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value, where in found:
        print(f"{name} = {value:.6g} at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
