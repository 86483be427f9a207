#!/usr/bin/env python3
"""Far-tail current of rows on the extracted cml_bias_1 by tail count over the locked grid."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import row_load

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cml.limits.toml"
BIAS = ROOT / "build" / "extracted" / "cml_bias_1.spice"

LEAST_TAIL_MA = 0.85
COUNTS = range(30, 45)
GRID_TEMPS = (-40, 27, 125)
GRID_SUPPLIES = (3.04, 3.2, 3.36)

# Highest Metal3 sheet resistance and narrowest line in the SG13G2 process specification, Section 2.13
# (RSMET3 at most 103 mohm against 88, DWMET3 down to -56 nm), as a factor on the 125 C track.
WORST_SCALE = (103 / 88) * row_load.TRACK_WIDTH_UM / (row_load.TRACK_WIDTH_UM - 0.056)
SCALES = {"125 C": 1.0, "125 C, worst Metal3": WORST_SCALE}

# The limit is the largest count that keeps the far tail 1 uA above LEAST_TAIL_MA with the track at the
# worst Metal3, because the row's collector network alone moved the far tail by 0.2 uA.
LIMIT_SCALE = "125 C, worst Metal3"
LIMIT_FLOOR_MA = LEAST_TAIL_MA + 0.001

NGSPICE_TIMEOUT = 600


class StudyError(Exception):
    pass


def corners():
    """{corner: [(library, section)]} of the HBT, resistor and capacitor models, from the locked corners."""
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {LIMITS}: {error}")
    found = {}
    for corner in limits.get("corner", []):
        found[corner["name"]] = [(f"corner{kind.upper()}.lib", f"{kind}_{corner.get(kind, 'typ')}")
                                 for kind in ("hbt", "res", "cap")]
    if not found:
        raise StudyError(f"{LIMITS} has no corner")
    return found


def deck(models, temp, vdd, scale, count):
    """The bias cell with a row of count tails, the last at the far end, and a reference tail at the pin."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"row limit study at {temp} C, {vdd} V"]
    lines += [f".lib {kit / library} {section}" for library, section in models]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".include {BIAS}", row_load.limit_deck(count, scale).rstrip(),
              "Vcc VCC 0 {vdd}", "Vee VEE 0 0",
              "Xbias VB VCC VEE cml_bias_1",
              "Xrow VB VCC VEE far cml_row_limit",
              "XQreference reference VB reference_degen VEE npn13G2 Nx=1",
              "XRreference reference_degen VEE VEE rppd w=1.8u l=1.47u b=0",
              "Vreference reference 0 1.4",
              "XQfar far_collector far far_degen VEE npn13G2 Nx=1",
              "XRfar far_degen VEE VEE rppd w=1.8u l=1.47u b=0",
              "Vfar far_collector 0 1.4",
              "* Without a start on the collector network, the operating point of some rows met a",
              "* singular matrix in dynamic gmin stepping, on the smallest diode of the pair network.",
              ".nodeset v(xrow.collector)=1.4 v(xrow.pair)={vdd-0.85}",
              ".control", "set num_threads=1", "op", "echo far $&i(vfar)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, models, case):
    """Far tail current in mA of one case, (corner, temp, vdd, scale name, count)."""
    corner, temp, vdd, scale_name, count = case
    place = folder / f"{corner}_{temp}_{vdd}" / f"{list(SCALES).index(scale_name)}_{count}"
    place.mkdir(parents=True, exist_ok=True)
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (place / ".spiceinit").write_text(kit_init.read_text() + "set num_threads=1\n")
    (place / "run.sp").write_text(deck(models[corner], temp, vdd, SCALES[scale_name], count))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, env=environment, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{place}: ngspice did not finish")
    log = done.stdout + done.stderr
    (place / "run.log").write_text(log)
    if done.returncode or re.search(r"^\s*error|timestep too small|singular matrix", log, re.I | re.M):
        raise StudyError(f"{place}: ngspice failed, see {place / 'run.log'}")
    return far_current(done.stdout, place)


def far_current(output, place):
    """The far tail's current in mA from the one 'far' line of an ngspice run."""
    values = re.findall(r"^far (\S+)$", output, re.M)
    if len(values) != 1:
        raise StudyError(f"{place}: {len(values)} far tail currents in the log, not one")
    try:
        return -float(values[0]) * 1e3
    except ValueError:
        raise StudyError(f"{place}: far tail current '{values[0]}' is not a number")


def largest_count(currents, floor):
    """(count, mA, point) of the largest count before the first whose worst far tail is under floor mA.

    currents maps (point, count) to mA, and the counts must run past the crossing on both sides.
    """
    counts = sorted({count for _, count in currents})
    worst = {count: min((milliamps, point) for (point, each), milliamps in currents.items() if each == count)
             for count in counts}
    failing = [count for count in counts if worst[count][0] < floor]
    if not failing or failing[0] == counts[0]:
        raise StudyError(f"the {floor:g} mA crossing lies outside {counts[0]} to {counts[-1]} tails")
    largest = counts[counts.index(failing[0]) - 1]
    return largest, *worst[largest]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "row_limit", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()

    try:
        if not BIAS.is_file():
            raise StudyError(f"{BIAS} is missing; run make extract")
        if not shutil.which("ngspice"):
            raise StudyError("ngspice is not on the PATH")
        models = corners()
        points = [(corner, temp, vdd) for corner in models for temp in GRID_TEMPS for vdd in GRID_SUPPLIES]
        cases = [point + (scale_name, count) for point in points for scale_name in SCALES for count in COUNTS]
        shutil.rmtree(arguments.out, ignore_errors=True)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = dict(zip(cases, pool.map(lambda case: run(arguments.out, models, case), cases)))
    except StudyError as error:
        print(f"row_limit_study: {error}", file=sys.stderr)
        return 1

    largest = {}
    for scale_name, scale in SCALES.items():
        print(f"far tail in mA, track at {scale_name} ({scale:.3f} x {row_load.METAL3_HOT_OHM_PER_SQUARE * 1e3:.1f} "
              f"mohm a square)")
        print("point".ljust(22) + "".join(f"{count:>8}" for count in COUNTS))
        for point in points:
            corner, temp, vdd = point
            print(f"{corner}, {vdd} V, {temp} C".ljust(22)
                  + "".join(f"{results[point + (scale_name, count)]:8.4f}" for count in COUNTS))
        floor = LIMIT_FLOOR_MA if scale_name == LIMIT_SCALE else LEAST_TAIL_MA
        try:
            count, milliamps, (corner, temp, vdd) = largest_count(
                {(point, count): results[point + (scale_name, count)] for point in points for count in COUNTS}, floor)
        except StudyError as error:
            print(f"row_limit_study: track at {scale_name}: {error}", file=sys.stderr)
            return 1
        largest[scale_name] = count
        print(f"largest count with the far tail at {floor:g} mA or more: {count} tails "
              f"({row_load.BIAS_CELL_UM + count * row_load.TAIL_PITCH_UM:g} um), worst {milliamps:.4f} mA "
              f"at {corner}, {vdd} V, {temp} C\n")

    if largest[LIMIT_SCALE] != row_load.LIMIT_TAILS:
        print(f"row_limit_study: the limit at {LIMIT_SCALE} is {largest[LIMIT_SCALE]} tails, and flow/row_load.py "
              f"holds {row_load.LIMIT_TAILS}", file=sys.stderr)
        return 1
    print(f"flow/row_load.py holds the limit at {LIMIT_SCALE}, {row_load.LIMIT_TAILS} tails")
    return 0


if __name__ == "__main__":
    sys.exit(main())
