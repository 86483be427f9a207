"""Setup and hold of cml_latch_1 with a load on Q and Q_N, simulated again on the extracted cells and
held against the constraint tables of a Liberty file.

A constraint table has no load axis, so the Liberty's setup and hold must hold at every load that
the Liberty allows on Q and Q_N. By default this script takes each of them at two loads: one
cml_buf_1 input (the extracted cell, its own outputs at the second table load of
cells/charlib.toml, 8 fF, as charlib's fanout run has them), and the max_capacitance that the
Liberty gives Q and Q_N, as a capacitor on each; --load names others. It uses the criterion of
charlib (doc/cells.rst, Liberty and Verilog timing) with its own deck, edge and code:

- setup: the least time from D's 50% point to the 50% point of the closing (falling) edge of CLK at
  which Q ends within 25% of its swing of the new value, crosses its middle once, and does so at
  most 10% later after D than in a run of the open latch at the same load;
- hold: the least time from the closing edge to D's 50% point at which Q ends within 25% of its
  swing of a run in which D never moves, and strays from that run at most 10% of its swing toward
  the new value.

Both pairs are driven with the edge of [models] waveform in signoff/cml.toml, scaled so that 20% to
80% takes the table's slew, between the levels that signoff/cml.toml gives, with VB from the
extracted cml_bias_1 and the row load of its fixture. By default the entry is the Liberty's 5 ps by
5 ps one. A figure is found by halving a bracket from -10 ps to 40 ps (wider by twice the slowest
slew over 5 ps) until it is at most 0.2 ps wide. The Liberty is optimistic where its figure is short
of the simulated one by more than 2 ps or 5% of it, whichever is larger.

    python3 flow/latch_setup.py --liberty lib/cml_tt.lib --corner tt [--load cell|max|FF ...]
        [--slews CLOCK_PS,DATA_PS ... | --slews all] [--jobs N] [--dir FOLDER]

prints a row for each entry, load, check and sense of D, and exits 1 when any figure of the Liberty
is optimistic, 2 when a run or an input fails.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from ngspice_log import BenchError, check_log, read_table  # noqa: E402

PS = 1e-12
FF = 1e-15
CELL = "cml_latch_1"
LOAD_CELL = "cml_buf_1"

PLAN = ROOT / "cells" / "charlib.toml"

# the constraint entry compared by default: 5 ps of clock and of data slew
SLEW = 5 * PS
DATA_EDGE = 250 * PS
SETTLE = 300 * PS
MAX_STEP = 2 * PS

# the search, and the limits of charlib's criterion
SEARCH_LOW = -10 * PS
SEARCH_SPAN = 50 * PS
SEARCH_RESOLUTION = 0.2 * PS
CROSSING_FROM = 50 * PS
PUSH_OUT_LIMIT = 0.10
STRAY_LIMIT = 0.10
END_LIMIT = 0.25

# how far the Liberty may be short of the simulated figure
TOLERANCE = 2 * PS
TOLERANCE_SHARE = 0.05

CHECKS = ("setup", "hold")
TIMING_TYPES = {"setup": "setup_falling", "hold": "hold_falling"}


class SetupError(BenchError):
    pass


# ---------------------------------------------------------------- Liberty


def liberty_groups(text):
    """The Liberty text as nested groups: (kind, argument, attributes, children)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    root = ("root", "", {}, [])
    stack = [root]
    position = 0

    def arguments(start):
        if start >= len(tokens) or tokens[start] != "(":
            raise SetupError(f"Liberty: '(' expected after '{tokens[start - 1]}'")
        words, index = [], start + 1
        while index < len(tokens) and tokens[index] != ")":
            if tokens[index] != ",":
                words.append(tokens[index].strip('"'))
            index += 1
        if index >= len(tokens):
            raise SetupError("Liberty: a '(' is not closed")
        return words, index + 1

    while position < len(tokens):
        token = tokens[position]
        if token == "}":
            if len(stack) == 1:
                raise SetupError("Liberty: a '}' closes no group")
            stack.pop()
            position += 1
            continue
        if position + 1 >= len(tokens):
            raise SetupError(f"Liberty: the text ends after '{token}'")
        if tokens[position + 1] == ":":
            end = position + 2
            while end < len(tokens) and tokens[end] != ";":
                end += 1
            if end >= len(tokens) or end == position + 2:
                raise SetupError(f"Liberty: attribute '{token}' has no value or no ';'")
            stack[-1][2][token] = " ".join(word.strip('"') for word in tokens[position + 2:end])
            position = end + 1
            continue
        words, position = arguments(position + 1)
        if position < len(tokens) and tokens[position] == "{":
            group = (token, ",".join(words), {}, [])
            stack[-1][3].append(group)
            stack.append(group)
            position += 1
        elif position < len(tokens) and tokens[position] == ";":
            stack[-1][2].setdefault(token, words)
            position += 1
        else:
            raise SetupError(f"Liberty: '{token} (...)' is followed by neither '{{' nor ';'")
    if len(stack) != 1:
        raise SetupError(f"Liberty: {len(stack) - 1} group(s) not closed, the file is cut")
    return root


def child(group, kind, argument=None):
    found = [item for item in group[3] if item[0] == kind and (argument is None or item[1] == argument)]
    if len(found) != 1:
        raise SetupError(f"Liberty: {len(found)} groups {kind} ({argument or ''}) in {group[0]} ({group[1]}), where one is expected")
    return found[0]


def numbers(words, what):
    try:
        values = [float(value) for word in words for value in word.split(",") if value.strip()]
    except ValueError:
        raise SetupError(f"Liberty: {what} is not a list of numbers: {words}")
    if not values or not all(map(math.isfinite, values)):
        raise SetupError(f"Liberty: {what} is empty or not finite")
    return values


def liberty_figures(text):
    """{(check, data_rises): table} and {output: farads} of max_capacitance, from pin D of
    cml_latch_1 against CLK. A table is (clock slews, data slews, rows of values), all in seconds."""
    library = child(liberty_groups(text), "library")
    if library[2].get("time_unit") != "1ns":
        raise SetupError(f"Liberty: time_unit is {library[2].get('time_unit')}, not 1ns")
    if library[2].get("capacitive_load_unit") != ["1", "ff"]:
        raise SetupError(f"Liberty: capacitive_load_unit is {library[2].get('capacitive_load_unit')}, not (1, ff)")
    cell = child(library, "cell", CELL)
    pin = child(cell, "pin", "D")
    constraints = {}
    for check in CHECKS:
        timings = [group for group in pin[3] if group[0] == "timing" and group[2].get("timing_type") == TIMING_TYPES[check]
                   and group[2].get("related_pin") == "CLK"]
        if len(timings) != 1:
            raise SetupError(f"Liberty: pin D of {CELL} has {len(timings)} {TIMING_TYPES[check]} timings against CLK")
        for table, rises in (("rise_constraint", True), ("fall_constraint", False)):
            group = child(timings[0], table)
            what = f"{check} {table} of D"
            for key in ("index_1", "index_2", "values"):
                if key not in group[2]:
                    raise SetupError(f"Liberty: {what} has no {key}")
            clock = [value * 1e-9 for value in numbers(group[2]["index_1"], f"{what} index_1")]
            data = [value * 1e-9 for value in numbers(group[2]["index_2"], f"{what} index_2")]
            rows = [[value * 1e-9 for value in numbers([row], what)] for row in group[2]["values"]]
            if len(rows) != len(clock) or any(len(row) != len(data) for row in rows):
                raise SetupError(f"Liberty: {what} is not {len(clock)} by {len(data)} values")
            constraints[(check, rises)] = (clock, data, rows)
    capacitance = {}
    for output in ("Q", "Q_N"):
        value = child(cell, "pin", output)[2].get("max_capacitance")
        if value is None:
            raise SetupError(f"Liberty: pin {output} of {CELL} has no max_capacitance")
        capacitance[output] = numbers([value], f"max_capacitance of {output}")[0] * FF
        if capacitance[output] <= 0:
            raise SetupError(f"Liberty: max_capacitance of {output} is not positive")
    return constraints, capacitance


def entry(table, clock_slew, data_slew):
    """The value of a constraint table at a clock and a data slew that are among its indices."""
    clock, data, rows = table
    for slews, slew, name in ((clock, clock_slew, "clock"), (data, data_slew, "data")):
        if not any(math.isclose(value, slew, rel_tol=1e-6) for value in slews):
            raise SetupError(f"Liberty: no table index at {slew / PS:g} ps of {name} slew")
    row = next(index for index, value in enumerate(clock) if math.isclose(value, clock_slew, rel_tol=1e-6))
    column = next(index for index, value in enumerate(data) if math.isclose(value, data_slew, rel_tol=1e-6))
    return rows[row][column]


# ---------------------------------------------------------------- the corner, the levels and the edge


def level(text, vdd):
    """A level of signoff/cml.toml: a number, vdd, or vdd plus or minus a number."""
    text = str(text).strip()
    if text == "vdd":
        return vdd
    found = re.fullmatch(r"vdd\s*([-+])\s*([0-9]*\.?[0-9]+)", text)
    if found:
        return vdd + float(found[2]) * (1 if found[1] == "+" else -1)
    if re.fullmatch(r"[0-9]*\.?[0-9]+", text):
        return float(text)
    raise SetupError(f"level '{text}' is not a number, vdd, or vdd plus or minus a number")


def setting(corner_name, configuration=ROOT / "signoff" / "cml.toml"):
    """The corner, the fixture, the includes, the waveform and the latch's levels of the sign-off configuration."""
    try:
        top = tomllib.loads(configuration.read_text())
        limits = tomllib.loads((ROOT / top["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"cannot read {configuration} or its limits: {error}")
    corners = [corner for corner in limits.get("corner", []) if corner.get("name") == corner_name]
    if len(corners) != 1:
        raise SetupError(f"the limits have {len(corners)} corners named {corner_name}")
    corner = corners[0]
    cells = [cell for cell in top.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1 or "levels" not in cells[0]:
        raise SetupError(f"{configuration} gives no levels of {CELL}")
    vdd = float(corner["vdd"])
    levels = {pin: tuple(level(value, vdd) for value in pair) for pin, pair in cells[0]["levels"].items()}
    for pin in ("D", "D_N", "CLK", "CLK_N"):
        if pin not in levels or len(levels[pin]) != 2 or not levels[pin][0] < levels[pin][1]:
            raise SetupError(f"{configuration}: {CELL} has no low and high level of {pin}")
    waveform = top.get("models", {}).get("waveform")
    return {
        "name": corner_name,
        "vdd": vdd,
        "temp": float(corner["temp"]),
        "sections": {kind: corner.get(kind, "typ") for kind in ("hbt", "res", "cap")},
        "fixture": top["library"]["fixture"],
        "includes": [ROOT / path for path in top.get("spice", {}).get("include", [])],
        "levels": levels,
        "waveform": edge_shape(waveform),
        "fanout_load": fanout_load(),
    }


def fanout_load(plan=PLAN):
    """Farads on each output of the load cell: the second table load of cells/charlib.toml, which
    charlib puts on the outputs of its fanout cell too."""
    try:
        loads = tomllib.loads(plan.read_text())["loads_ff"]
        value = float(loads[1])
    except (OSError, tomllib.TOMLDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise SetupError(f"cannot read a second load of loads_ff from {plan}: {error!r}")
    if not (math.isfinite(value) and value > 0):
        raise SetupError(f"the second load of loads_ff in {plan} is not above zero")
    return value * FF


def edge_shape(points):
    """(points, unit, to_middle) of a waveform of (time, share) pairs whose 20% to 80% takes one unit."""
    if not points or len(points) < 2:
        raise SetupError("[models] waveform is missing or has fewer than two points")
    points = [(float(time), float(share)) for time, share in points]
    if points[0][1] != 0 or points[-1][1] != 1 or any(b[0] <= a[0] or b[1] < a[1] for a, b in zip(points, points[1:])):
        raise SetupError("[models] waveform must rise from share 0 to 1 in time order")

    def at(share):
        for (t0, s0), (t1, s1) in zip(points, points[1:]):
            if s0 <= share <= s1 and s1 > s0:
                return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
        raise SetupError(f"[models] waveform never reaches {share}")

    unit = 1.0 / (at(0.8) - at(0.2))
    return points, unit, (at(0.5) - points[0][0]) * unit


def edge(shape, start_level, end_level, middle, slew=SLEW):
    """PWL points of one edge whose 50% point lies at MIDDLE."""
    points, unit, to_middle = shape
    start = middle - to_middle * slew
    return [(start + (time - points[0][0]) * unit * slew, start_level + (end_level - start_level) * share) for time, share in points]


def source(name, node, low_high, value, middle=None, new=None, shape=None, slew=SLEW):
    """A PWL source that holds VALUE (True: high) and moves to NEW with its 50% point at MIDDLE."""
    low, high = low_high
    first = high if value else low
    points = [(0.0, first)]
    if middle is not None and new != value:
        points += edge(shape, first, high if new else low, middle, slew)
    points.append((1e-6, points[-1][1]))
    text = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)
    return f"V{name} {node} 0 pwl({text})"


# ---------------------------------------------------------------- the runs


def ports(netlist, cell):
    try:
        text = netlist.read_text()
    except OSError as error:
        raise SetupError(f"cannot read {netlist}: {error.strerror}; run make extract first")
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not found or not re.search(r"(?im)^\.ends", text[found.end():]):
        raise SetupError(f"{netlist} holds no whole .subckt {cell}")
    return found[1].split()


def deck(corner, load, extracted, drives, stop):
    """The deck of one run. LOAD is 'cell' or farads; DRIVES maps D and CLK to (value, middle, new, slew)."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"{CELL} setup and hold at {corner['name']}, {corner['vdd']} V, {corner['temp']} C, load {load}"]
    lines += [f".lib {kit}/corner{kind.upper()}.lib {kind}_{section}" for kind, section in corner["sections"].items()]
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f'.include "{path}"' for path in corner["includes"]]
    cells = [CELL, "cml_bias_1"] + ([LOAD_CELL] if load == "cell" else [])
    lines += [f'.include "{extracted / (cell + ".spice")}"' for cell in cells]
    lines += ["Vvcc VCC 0 {vdd}", "Vvee VEE 0 0"]
    lines += [line for line in corner["fixture"].splitlines() if line.strip()]
    for pin, (value, middle, new, slew) in drives.items():
        for node, complement in ((pin, False), (pin + "_N", True)):
            moved = None if new is None else new ^ complement
            lines.append(source(node, node, corner["levels"][node], value ^ complement, middle, moved, corner["waveform"], slew))
    lines.append(f"Xdut {' '.join(ports(extracted / f'{CELL}.spice', CELL))} {CELL}")
    if load == "cell":
        names = {"A": "Q", "A_N": "Q_N", "Y": "load_y", "Y_N": "load_y_n"}
        lines.append(f"Xload {' '.join(names.get(port, port) for port in ports(extracted / f'{LOAD_CELL}.spice', LOAD_CELL))} {LOAD_CELL}")
        lines += [f"Cload_y load_y 0 {corner['fanout_load']:.6e}", f"Cload_y_n load_y_n 0 {corner['fanout_load']:.6e}"]
    else:
        lines += [f"Cload_q Q 0 {load:.6e}", f"Cload_q_n Q_N 0 {load:.6e}"]
    lines += [".option method=gear reltol=1e-4",
              ".control", f"tran {MAX_STEP:.3e} {stop:.3e} 0 {MAX_STEP:.3e}", "wrdata run.txt v(q) v(q_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(folder.glob("*.osdi"))
    if not libraries:
        raise SetupError(f"the kit has no compiled models in {folder}")
    return "set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\n" + "".join(f"osdi {path}\n" for path in libraries)


def simulate(folder, text, stop):
    """Runs one deck in FOLDER and gives (time, Q) of it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    for name in ("run.txt", "run.log"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600).returncode
    if status != 0:
        raise SetupError(f"ngspice exited with {status} in {folder}")
    check_log(folder / "run.log")
    rows = read_table(folder / "run.txt", ["v(q)"])
    if rows[-1][0] < stop * 0.999:
        raise SetupError(f"the run in {folder} stopped at {rows[-1][0]:.3e} s of {stop:.3e}")
    return [row[0] for row in rows], [row[1] for row in rows]


# ---------------------------------------------------------------- the criterion


def crossings(time, values, level, after):
    """(time, rising) of every crossing of LEVEL after AFTER, by straight lines between points."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if before < 0 <= now or before >= 0 > now:
            share = before / (before - now)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), now > before))
    return found


def at_time(time, values, when):
    """VALUES at WHEN, by a straight line between the points around it."""
    if when <= time[0]:
        return values[0]
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def reference(time, q, data_middle):
    """(held, new, delay) of the open latch: Q's first and last value and its delay from D."""
    held, new = q[0], q[-1]
    found = crossings(time, q, 0.5 * (held + new), data_middle - CROSSING_FROM)
    if abs(new - held) < 0.1 or not found:
        raise SetupError(f"Q does not follow D while the latch is open (from {held:.3f} V to {new:.3f} V)")
    return held, new, found[0][0] - data_middle


def setup_works(time, q, data_middle, reference_delay, held, new):
    swing = abs(new - held)
    if abs(q[-1] - new) > END_LIMIT * swing:
        return False
    found = crossings(time, q, 0.5 * (held + new), data_middle - CROSSING_FROM)
    if len(found) != 1 or found[0][1] != (new > held):
        return False
    return found[0][0] - data_middle <= reference_delay * (1 + PUSH_OUT_LIMIT)


def hold_works(time, q, still_time, still_q, held, new):
    swing = abs(new - held)
    if abs(q[-1] - still_q[-1]) > END_LIMIT * swing:
        return False
    sense = 1.0 if new > held else -1.0
    stray = max((value - at_time(still_time, still_q, when)) * sense for when, value in zip(time, q))
    return stray <= STRAY_LIMIT * swing


def bracket(clock_slew, data_slew):
    """(low, high, halvings) of the search: wider by twice the slowest slew over 5 ps, to 0.2 ps."""
    span = SEARCH_SPAN + 2 * max(0.0, max(clock_slew, data_slew) - SLEW)
    return SEARCH_LOW, SEARCH_LOW + span, math.ceil(math.log2(span / SEARCH_RESOLUTION) - 1e-9)


def bisect(works, low=SEARCH_LOW, high=SEARCH_LOW + SEARCH_SPAN, steps=8):
    """Least offset that works, halving a bracket whose low end must fail and whose high end must work."""
    if not works(high):
        raise SetupError(f"the latch does not work even at {high / PS:+.1f} ps")
    if works(low):
        raise SetupError(f"the latch still works at {low / PS:+.1f} ps, the low end of the search")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if works(middle):
            high = middle
        else:
            low = middle
    return high


def measure(corner, load, data_rises, slews, extracted, folder):
    """{'setup': seconds, 'hold': seconds} for one load, one sense of D and one (clock, data) slew."""
    clock_slew, data_slew = slews
    low, high, steps = bracket(clock_slew, data_slew)
    points, unit, to_middle = corner["waveform"]
    tail = ((points[-1][0] - points[0][0]) * unit - to_middle) * max(slews)
    stop = DATA_EDGE + high + tail + SETTLE
    old, new = not data_rises, data_rises
    run = lambda drives: simulate(folder, deck(corner, load, extracted, drives, stop), stop)  # noqa: E731
    time, q = run({"D": (old, DATA_EDGE, new, data_slew), "CLK": (True, None, None, clock_slew)})
    held, settled, delay = reference(time, q, DATA_EDGE)

    def setup_try(offset):
        time, q = run({"D": (old, DATA_EDGE, new, data_slew), "CLK": (True, DATA_EDGE + offset, False, clock_slew)})
        return setup_works(time, q, DATA_EDGE, delay, held, settled)

    still_time, still_q = run({"D": (old, None, None, data_slew), "CLK": (True, DATA_EDGE, False, clock_slew)})

    def hold_try(offset):
        time, q = run({"D": (old, DATA_EDGE + offset, new, data_slew), "CLK": (True, DATA_EDGE, False, clock_slew)})
        return hold_works(time, q, still_time, still_q, held, settled)

    return {"setup": bisect(setup_try, low, high, steps), "hold": bisect(hold_try, low, high, steps)}


# ---------------------------------------------------------------- the comparison


def optimism(liberty, simulated):
    """How far the Liberty's figure is short of the simulated one beyond the tolerance (0 when it is not)."""
    return max(0.0, simulated - liberty - max(TOLERANCE, TOLERANCE_SHARE * abs(simulated)))


def worst(rows):
    """The row whose Liberty figure is the most optimistic, the first of equals."""
    if not rows:
        raise SetupError("no rows to judge")
    return max(rows, key=lambda row: (optimism(row["liberty"], row["simulated"]), -rows.index(row)))


def load_label(load):
    return f"one {LOAD_CELL} input" if load == "cell" else f"{load / FF:g} fF"


def study(liberty_path, corner_name, jobs, folder, extracted=ROOT / "build" / "extracted", loads=("cell", "max"),
          slews=((SLEW, SLEW),), senses=(True, False)):
    """Rows of (slews, load, check, sense, Liberty, simulated) at one corner, each entry, load and
    sense of D (True: rising) a job. A load is 'cell', 'max' or farads; SLEWS are (clock, data)
    pairs or 'all'."""
    try:
        text = pathlib.Path(liberty_path).read_text()
    except OSError as error:
        raise SetupError(f"cannot read the Liberty {liberty_path}: {error.strerror}")
    constraints, capacitance = liberty_figures(text)
    if capacitance["Q"] != capacitance["Q_N"]:
        raise SetupError(f"max_capacitance of Q and Q_N differ: {capacitance}")
    corner = setting(corner_name)
    if slews == "all":
        clock, data, _ = constraints[("setup", True)]
        slews = [(clock_slew, data_slew) for clock_slew in clock for data_slew in data]
    loads = [capacitance["Q"] if load == "max" else load for load in loads]
    for load in loads:
        if load != "cell" and not (isinstance(load, float) and 0 < load <= 1e-12):
            raise SetupError(f"load {load!r} is neither 'cell', 'max' nor a capacitance up to 1 pF")
    if not senses or any(rises not in (True, False) for rises in senses):
        raise SetupError(f"senses of D must be True (rising) or False, not {senses!r}")
    cases = [(pair, load, rises) for pair in slews for load in loads for rises in senses]
    for pair, _, rises in cases:
        for check in CHECKS:
            entry(constraints[(check, rises)], *pair)

    def work(case):
        pair, load, rises = case
        name = f"{pair[0] / PS:g}_{pair[1] / PS:g}_{'cell' if load == 'cell' else f'{load / FF:g}f'}_{'rise' if rises else 'fall'}"
        return measure(corner, load, rises, pair, extracted, pathlib.Path(folder) / name)

    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(work, cases))
    rows = []
    for (pair, load, rises), figures in zip(cases, results):
        for check in CHECKS:
            rows.append({"corner": corner_name, "slews": pair, "load": load, "check": check, "data_rises": rises,
                         "liberty": entry(constraints[(check, rises)], *pair), "simulated": figures[check]})
    return rows


def report(rows):
    lines = [f"{'corner':6} {'CLK,D slew':10} {'load':22} {'check':5} {'D':4} {'Liberty':>9} {'simulated':>9}  verdict"]
    for row in rows:
        over = optimism(row["liberty"], row["simulated"])
        verdict = f"optimistic by {over / PS:.2f} ps beyond the tolerance" if over > 0 else "holds"
        slews = f"{row['slews'][0] / PS:g},{row['slews'][1] / PS:g} ps"
        lines.append(f"{row['corner']:6} {slews:10} {load_label(row['load']):22} {row['check']:5} {'rise' if row['data_rises'] else 'fall':4} "
                     f"{row['liberty'] / PS:7.2f}ps {row['simulated'] / PS:7.2f}ps  {verdict}")
    return "\n".join(lines)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SetupError(f"{what}: '{text}' is not a number")
    if not (math.isfinite(value) and value > 0):
        raise SetupError(f"{what}: '{text}' is not above zero")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--dir", default=None, help="run folder (default build/latch_setup/CORNER)")
    parser.add_argument("--load", action="append", help="cell, max or a capacitance in fF (default: cell and max)")
    parser.add_argument("--slews", action="append", help="CLOCK_PS,DATA_PS of a table entry, or all (default: 5,5)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.dir or ROOT / "build" / "latch_setup" / arguments.corner)
    try:
        loads = [load if load in ("cell", "max") else number(load, "--load") * FF for load in arguments.load or ["cell", "max"]]
        slews = ((SLEW, SLEW),)
        if arguments.slews == ["all"]:
            slews = "all"
        elif arguments.slews:
            slews = [tuple(number(value, "--slews") * PS for value in pair.split(",")) for pair in arguments.slews]
            if any(len(pair) != 2 for pair in slews):
                raise SetupError("--slews takes CLOCK_PS,DATA_PS or all")
        rows = study(arguments.liberty, arguments.corner, arguments.jobs, folder, loads=loads, slews=slews)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"latch_setup: {error}", file=sys.stderr)
        return 2
    print(report(rows))
    bad = worst(rows)
    if optimism(bad["liberty"], bad["simulated"]) > 0:
        print(f"latch_setup: the Liberty is optimistic, worst: {bad['check']} of D {'rise' if bad['data_rises'] else 'fall'} "
              f"at {load_label(bad['load'])}, {bad['slews'][0] / PS:g} ps of clock and {bad['slews'][1] / PS:g} ps of data slew", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
