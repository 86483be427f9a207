#!/usr/bin/env python3
"""VB impedance of benches/row_load.spice against a row of extracted cells on the same track."""

import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice_log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ROW_LOAD = ROOT / "benches" / "row_load.spice"
ROW_LOAD_CELL = "cml_row_load"
BIAS_CELL = "cml_bias_1"

# header of each corner, as sign-off writes it for the benches
KIT_MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")],
    "slow": [("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
             ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_ss")],
}

# (corner, VCC, temperature)
CONDITIONS = [("tt", 3.2, 27), ("slow", 3.04, 125)]

# The thermal time constant of an npn13G2 is 4.9 ns, so the sweep starts well below its
# 32 MHz corner to take in the impedance at DC, self-heating included.
START_HZ = 100e3
STOP_HZ = 20e9
POINTS_PER_DECADE = 20

# the row load passes when its impedance stays within a factor of 1.2 and 15 degrees of the real row's
MAGNITUDE_MARGIN = 1.2
PHASE_MARGIN_DEGREES = 15.0

# One cell on every tap of the track, in this order over and over: 11 cml_buf_1, 11 cml_latch_1
# and 10 cml_bufef_1. Each cell kind cycles through its states, given as the true pin of every
# differential input and the output it settles at. The latch is transparent, because a held
# latch has two operating points and the tail sees the clock pair's emitters in both.
ROW_CELLS = 32
ROW_ORDER = ["cml_buf_1", "cml_latch_1", "cml_bufef_1"]
CELLS = {
    "cml_buf_1": {
        "pins": ["A", "A_N", "Y", "Y_N"],
        "inputs": {"A": 0},
        "states": [{"A": 1, "Y": 1}, {"A": 0, "Y": 0}],
    },
    "cml_bufef_1": {
        "pins": ["A", "A_N", "Y", "Y_N"],
        "inputs": {"A": 0},
        "states": [{"A": 0, "Y": 0}, {"A": 1, "Y": 1}],
    },
    "cml_latch_1": {
        "pins": ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N"],
        "inputs": {"D": 0, "CLK": 1},
        "states": [{"D": 1, "CLK": 1, "Q": 1}, {"D": 0, "CLK": 1, "Q": 0}],
    },
}

# input levels below VCC as (high, low), the levels of signoff/cml.toml
LEVELS = {0: (0.0, 0.3), 1: (0.85, 1.15)}

# tail collectors of the row load, reported beside each cell's net tail
MODEL_COLLECTOR = "v(xmodel.collector)"

# least differential output of a cell in its state
STATE_MARGIN = 0.15

# only stops a hung run; each condition takes under a minute
NGSPICE_TIMEOUT = 900

# ngspice sessions at once, since the machine is shared
MAX_JOBS = 2

DATA_FILE = "impedance.txt"
OPERATING_FILE = "operating_point.txt"


class MatchError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def condition_label(condition):
    corner, vdd, temp = condition
    return f"{corner} {vdd:g} V {temp:g} C"


def condition_folder(condition):
    corner, vdd, temp = condition
    return f"{corner}_{vdd:g}V_{temp:g}C"


def track(row_load_text):
    """The Rtrack lines of cml_row_load and their taps, which must form one chain from VB."""
    found = re.search(rf"^\.subckt\s+{ROW_LOAD_CELL}\s+VB\s+VCC\s+VEE\s*$(.*?)^\.ends\s+{ROW_LOAD_CELL}\s*$",
                      row_load_text, re.M | re.S | re.I)
    if not found:
        raise MatchError(f"the row load has no .subckt {ROW_LOAD_CELL} VB VCC VEE closed by .ends")
    resistors = re.findall(r"^(Rtrack\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", found.group(1), re.M)
    if len(resistors) != ROW_CELLS:
        raise MatchError(f"the row load has {len(resistors)} Rtrack segments, not {ROW_CELLS}")
    lines = []
    taps = []
    node = "VB"
    for name, start, end, value in resistors:
        if start != node:
            raise MatchError(f"{name} starts at {start}, not at {node}, so the track is not one chain")
        lines.append(f"{name} {start} {end} {value}")
        taps.append(end)
        node = end
    return lines, taps


def cell_states(order=ROW_ORDER):
    """(cell, state) on each tap along the track, the cells of ORDER in turn."""
    counts = {cell: 0 for cell in order}
    row = []
    for index in range(ROW_CELLS):
        cell = order[index % len(order)]
        states = CELLS[cell]["states"]
        row.append((cell, states[counts[cell] % len(states)]))
        counts[cell] += 1
    return row


def input_offsets(cell, state):
    """Each input pin's level as a drop below VCC."""
    offsets = {}
    for pin, level in CELLS[cell]["inputs"].items():
        high, low = LEVELS[level]
        offsets[pin] = high if state[pin] else low
        offsets[pin + "_N"] = low if state[pin] else high
    return offsets


def output_pin(cell):
    return next(pin for pin in CELLS[cell]["pins"] if pin not in CELLS[cell]["inputs"]
                and not pin.endswith("_N"))


def real_row(track_lines, taps, order=ROW_ORDER):
    """Subcircuit real_row: the resistance of the row load's track with one extracted cell on every tap.

    The track's capacitance is left out, because every extracted cell holds that of the VB Metal3
    over its own width.
    """
    lines = [".subckt real_row VB VCC VEE"]
    lines += track_lines
    for index, ((cell, state), tap) in enumerate(zip(cell_states(order), taps), 1):
        offsets = input_offsets(cell, state)
        nets = []
        for pin in CELLS[cell]["pins"]:
            net = f"{pin.lower()}{index}"
            nets.append(net)
            if pin in offsets:
                lines.append(f"V{pin.lower()}{index} VCC {net} {offsets[pin]:g}")
        lines.append(f"Xcell{index} {' '.join(nets)} {tap} VCC VEE {cell}")
    lines.append(".ends real_row")
    return lines


def output_vectors(order=ROW_ORDER):
    """(vector of the true output, vector of the complement, wanted sign) of every cell of the driven row."""
    vectors = []
    for index, (cell, state) in enumerate(cell_states(order), 1):
        pin = output_pin(cell)
        vectors.append((f"v(xreal.{pin.lower()}{index})", f"v(xreal.{pin.lower()}_n{index})",
                        1 if state[pin] else -1))
    return vectors


def operating_vectors(order=ROW_ORDER):
    """What the deck writes of its operating point: VB, the rows' currents, the tails' collectors and the outputs."""
    vectors = ["v(vb)", "v(vb_model)", "v(vb_real)", "i(vmodel)", "i(vreal)", MODEL_COLLECTOR]
    vectors += [f"v(xreal.xcell{index}.tail)" for index in range(1, ROW_CELLS + 1)]
    vectors += [vector for true, complement, _ in output_vectors(order) for vector in (true, complement)]
    return vectors


def deck(condition, row_load_text, extracted, order=ROW_ORDER):
    """One ngspice deck: VB of the bias cell with a row load, then both rows driven from a source at that VB."""
    corner, vdd, temp = condition
    track_lines, taps = track(row_load_text)
    models = Path(os.path.expandvars(KIT_MODELS))
    lines = [f"cml_row_load against {ROW_CELLS} extracted cells on VB at {condition_label(condition)}"]
    lines += [f".lib {models / library} {section}" for library, section in CORNERS[corner]]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines.append(row_load_text.rstrip())
    lines += [f".include {path}" for path in extracted]
    lines += real_row(track_lines, taps, order)
    lines += [
        "",
        "Vcc VCC 0 {vdd}",
        "Vee VEE 0 0",
        "",
        "* VB of the bias cell with a row load on it, as in every bench",
        f"Xbias VB VCC VEE {BIAS_CELL}",
        f"Xbias_row VB VCC VEE {ROW_LOAD_CELL}",
        "",
        "* each row on an ideal copy of that VB with an AC source in series",
        "Ecopy VB_COPY 0 VB 0 1",
        "Vmodel VB_MODEL VB_COPY dc 0 ac 1",
        f"Xmodel VB_MODEL VCC VEE {ROW_LOAD_CELL}",
        "Vreal VB_REAL VB_COPY dc 0 ac 1",
        "Xreal VB_REAL VCC VEE real_row",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "op",
        f"wrdata {OPERATING_FILE} {' '.join(operating_vectors(order))}",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"wrdata {DATA_FILE} i(vmodel) i(vreal)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_rows(path):
    """Header and rows of numbers of a wrdata file."""
    try:
        return ngspice_log.read_wrdata(path)
    except ngspice_log.BenchError as error:
        raise MatchError(str(error))


def read_impedances(path):
    """[(frequency, model current, real current)] of an AC run, the currents complex."""
    header, rows = read_rows(path)
    # wrdata writes a complex vector as a real and an imaginary column under one name
    wanted = ["frequency", "i(vmodel)", "i(vmodel)", "i(vreal)", "i(vreal)"]
    if header != wanted:
        raise MatchError(f"{path} has the columns {' '.join(header)}, not {' '.join(wanted)}")
    points = [(row[0], complex(row[1], row[2]), complex(row[3], row[4])) for row in rows]
    frequencies = [frequency for frequency, _, _ in points]
    if any(after <= before for before, after in zip(frequencies, frequencies[1:])):
        raise MatchError(f"{path}: the frequencies do not rise")
    if frequencies[0] > START_HZ * (1 + 1e-6) or frequencies[-1] < STOP_HZ * (1 - 1e-6):
        raise MatchError(f"{path} covers {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, "
                         f"not {START_HZ:g} Hz to {STOP_HZ:g} Hz")
    for frequency, model, real in points:
        if model == 0 or real == 0:
            raise MatchError(f"{path}: no current into a row at {frequency:g} Hz")
    return points


def compare(points):
    """Worst magnitude factor and worst phase difference of the row load's impedance against the real row's.

    Each is (value, frequency), the factor as max(ratio, 1 / ratio) and the phase in degrees with
    its sign, the first of equal values kept.
    """
    if not points:
        raise MatchError("no frequencies to compare")
    magnitude = (0.0, None)
    phase = (0.0, None)
    for frequency, model, real in points:
        # the impedance is the drive over the current, so the ratio of impedances is the inverse ratio of currents
        ratio = real / model
        factor = max(abs(ratio), 1 / abs(ratio))
        degrees = math.degrees(cmath.phase(ratio))
        if magnitude[1] is None or factor > magnitude[0]:
            magnitude = (factor, frequency)
        if phase[1] is None or abs(degrees) > abs(phase[0]):
            phase = (degrees, frequency)
    return magnitude, phase


def judge(magnitude, phase):
    """Problems with the worst figures of one condition, none when both are within the margins."""
    problems = []
    if magnitude[0] > MAGNITUDE_MARGIN:
        problems.append(f"impedance off by a factor of {magnitude[0]:.4f} at {magnitude[1]:.4g} Hz, "
                        f"past {MAGNITUDE_MARGIN:g}")
    if abs(phase[0]) > PHASE_MARGIN_DEGREES:
        problems.append(f"phase off by {phase[0]:+.2f} degrees at {phase[1]:.4g} Hz, "
                        f"past {PHASE_MARGIN_DEGREES:g}")
    return problems


def read_operating_point(path, order=ROW_ORDER):
    """VB and the DC current of each row, and a problem for every cell not in its state."""
    header, rows = read_rows(path)
    if len(rows) != 1:
        raise MatchError(f"{path} has {len(rows)} rows, not one operating point")
    values = dict(zip(header, rows[0]))
    missing = [name for name in operating_vectors(order) if name not in values]
    if missing:
        raise MatchError(f"{path} has no column {missing[0]}")
    problems = []
    for index, (true, complement, sign) in enumerate(output_vectors(order), 1):
        difference = values[true] - values[complement]
        if difference * sign < STATE_MARGIN:
            problems.append(f"cell {index} of the real row settled at {true} - {complement} = "
                            f"{difference * 1000:.0f} mV")
    for name in ("v(vb_model)", "v(vb_real)"):
        if abs(values[name] - values["v(vb)"]) > 1e-6:
            problems.append(f"{name} is {values[name]:.6f} V, not the bias cell's {values['v(vb)']:.6f} V")
    tails = [values[f"v(xreal.xcell{index}.tail)"] for index in range(1, ROW_CELLS + 1)]
    figures = {"vb": values["v(vb)"], "model": -values["i(vmodel)"], "real": -values["i(vreal)"],
               "collector": values[MODEL_COLLECTOR], "tails": (min(tails), max(tails))}
    return figures, problems


def check_log(path, temp):
    """Fails on an ngspice error in the log at PATH or an analysis at another temperature than TEMP."""
    try:
        ngspice_log.check_log(path)
    except ngspice_log.BenchError as error:
        raise MatchError(str(error))
    text = Path(path).read_text(errors="replace")
    temps = re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)
    if len(temps) != 2:
        raise MatchError(f"{path} names {len(temps)} analyses, not the operating point and the AC run")
    for found in temps:
        try:
            value = float(found)
        except ValueError:
            value = math.nan
        if not abs(value - temp) <= 1e-6:
            raise MatchError(f"{path} has an analysis at {found} C, not {temp:g} C")


def run_condition(condition, row_load_text, extracted, folder, order=ROW_ORDER):
    """Write the deck of CONDITION into FOLDER, run ngspice there and leave its files."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    if "PDK_ROOT" not in os.environ or not spiceinit.is_file():
        raise MatchError(f"no kit .spiceinit at {spiceinit}; set PDK_ROOT")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    for name in (DATA_FILE, OPERATING_FILE, "run.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.cir").write_text(deck(condition, row_load_text, extracted, order))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.cir"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise MatchError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise MatchError(f"ngspice did not finish {condition_label(condition)} (see {shown(folder)})")
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MatchError(f"ngspice failed at {condition_label(condition)} with exit status {result.returncode} "
                         f"(see {shown(folder)})")


def evaluate(condition, folder, order=ROW_ORDER):
    """Figures of a finished run folder and the problems found in them."""
    check_log(folder / "run.log", condition[2])
    operating, problems = read_operating_point(folder / OPERATING_FILE, order)
    points = read_impedances(folder / DATA_FILE)
    magnitude, phase = compare(points)
    ratios = [abs(real / model) for _, model, real in points]
    figures = {"operating": operating, "magnitude": magnitude, "phase": phase, "ratios": (min(ratios), max(ratios))}
    return figures, problems + judge(magnitude, phase)


def row_order(text):
    order = text.split(",")
    unknown = [cell for cell in order if cell not in CELLS]
    if unknown:
        raise argparse.ArgumentTypeError(f"'{unknown[0]}' is none of {', '.join(CELLS)}")
    return order


def report(condition, figures, problems):
    operating = figures["operating"]
    magnitude, phase = figures["magnitude"], figures["phase"]
    label = condition_label(condition)
    print(f"{label}: VB {operating['vb']:.4f} V, DC current into VB {operating['model'] * 1e6:.2f} uA (row load) "
          f"and {operating['real'] * 1e6:.2f} uA (real row), tail collectors at {operating['collector']:.3f} V "
          f"(row load) and {operating['tails'][0]:.3f} V to {operating['tails'][1]:.3f} V (real row)")
    print(f"{label}: row load's |Z| {figures['ratios'][0]:.4f} to {figures['ratios'][1]:.4f} times the real row's, "
          f"worst magnitude factor {magnitude[0]:.4f} at {magnitude[1]:.4g} Hz, "
          f"worst phase difference {phase[0]:+.2f} degrees at {phase[1]:.4g} Hz")
    for problem in problems:
        print(f"row_load_match: {label}: {problem}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog=f"Each condition ({', '.join(condition_label(c) for c in CONDITIONS)}) takes VB from the "
               f"extracted {BIAS_CELL} with a row load on it and drives both rows from an ideal source at "
               f"that VB from {START_HZ:g} Hz to {STOP_HZ:g} Hz. The comparison fails when the row load's "
               f"impedance is off by more than a factor of {MAGNITUDE_MARGIN:g} either way or by more than "
               f"{PHASE_MARGIN_DEGREES:g} degrees at any frequency.")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted netlists (default: build/extracted)")
    parser.add_argument("--row-load", type=Path, default=ROW_LOAD, help="row load to compare")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "row_load_match")
    parser.add_argument("--judge", action="store_true",
                        help="judge what an earlier run left in the run folder, without running ngspice")
    parser.add_argument("--order", type=row_order, default=ROW_ORDER, metavar="CELL,...",
                        help=f"cells of the real row in turn (default: {','.join(ROW_ORDER)})")
    parser.add_argument("--jobs", type=int, choices=range(1, MAX_JOBS + 1), default=MAX_JOBS, metavar="N",
                        help=f"ngspice sessions at once, at most {MAX_JOBS} (default: {MAX_JOBS})")
    arguments = parser.parse_args()

    folders = {condition: arguments.run_dir / condition_folder(condition) for condition in CONDITIONS}
    failures = {}
    if not arguments.judge:
        try:
            row_load_text = arguments.row_load.read_text()
        except OSError as error:
            print(f"row_load_match: cannot read {shown(arguments.row_load)}: {error.strerror}", file=sys.stderr)
            return 1
        extracted = [arguments.extracted / f"{cell}.spice" for cell in [BIAS_CELL, *CELLS]]
        missing = [path for path in extracted if not path.is_file()]
        if missing:
            print(f"row_load_match: no extracted netlist {shown(missing[0])}; run make extract", file=sys.stderr)
            return 1
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = {condition: pool.submit(run_condition, condition, row_load_text, extracted, folder,
                                                    arguments.order)
                    for condition, folder in folders.items()}
            for condition, run in runs.items():
                try:
                    run.result()
                except MatchError as error:
                    failures[condition] = error

    failed = False
    for condition, folder in folders.items():
        try:
            if condition in failures:
                raise failures[condition]
            figures, problems = evaluate(condition, folder, arguments.order)
        except MatchError as error:
            print(f"row_load_match: {condition_label(condition)}: {error}", file=sys.stderr)
            failed = True
            continue
        report(condition, figures, problems)
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
