#!/usr/bin/env python3
"""Damping of the VB port (stability.sp) or ring after a kick (ringdown.sp), from what the deck wrote to the run folder."""

import argparse
import math
import sys
from pathlib import Path

from ngspice_log import BenchError, check_log, read_table, run_folder

# Peaks of the port impedance at least this share of the highest are judged, so that a lesser
# resonance of the track can't hide behind the loop's.
PEAK_SHARE = 0.25

# Each peak is fitted over the frequencies within this factor of it.
FIT_SPAN = 1.5
LEAST_FIT_POINTS = 9

# kick of ringdown.sp, and the window that is judged after it
KICK_S = 100e-12
RING_AFTER_S = 2e-9
WINDOW_S = 0.5e-9
LEAST_WINDOW_SAMPLES = 50

# The kick must move VB at least this much, or the run shows nothing.
LEAST_KICK_V = 1e-3
KICK_WATCH_S = 200e-12


# the last line of a batch run that went through its whole control section
FINISHED = "Simulation executed from .control section"


def check_finished(path):
    """The log must show that ngspice got through the control section, so that a cut run fails."""
    check_log(path)
    if FINISHED not in Path(path).read_text(errors="replace"):
        raise BenchError(f"{path} does not say '{FINISHED}'; the run was cut short")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; None for a singular system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    answer = [0.0] * size
    for row in reversed(range(size)):
        answer[row] = (rows[row][size] - sum(rows[row][index] * answer[index] for index in range(row + 1, size))) / rows[row][row]
    return answer


def pole_pair(points, omega_scale):
    """Damping and natural frequency (rad/s) of the pole pair of a fit
    Z = (a0 + a1 s + a2 s^2) / (b0 + b1 s + s^2), linear in its coefficients (Levy's method)."""
    equations, targets = [], []
    for omega, impedance in points:
        s = 1j * omega / omega_scale
        # Z b0 + Z s b1 - a0 - a1 s - a2 s^2 = -Z s^2
        terms = [impedance, impedance * s, -1, -s, -s * s]
        target = -impedance * s * s
        equations += [[term.real for term in terms], [term.imag for term in terms]]
        targets += [target.real, target.imag]
    normal = [[sum(row[i] * row[j] for row in equations) for j in range(5)] for i in range(5)]
    projected = [sum(row[i] * value for row, value in zip(equations, targets)) for i in range(5)]
    found = solve(normal, projected)
    if found is None or found[0] <= 0:
        return None
    natural = math.sqrt(found[0])
    return found[1] / (2 * natural), natural * omega_scale


def damping(folder):
    """(least damping ratio, frequency in GHz) of the pole pairs behind the peaks of |Z| at the pin."""
    rows = read_table(folder / "stability.txt", ["real(v(vb))", "imag(v(vb))"])
    if len(rows) < 3:
        raise BenchError(f"{folder / 'stability.txt'} has {len(rows)} frequencies, too few for a peak")
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise BenchError(f"{folder / 'stability.txt'}: the frequencies do not rise from above zero")
    impedances = [complex(real, imaginary) for _, real, imaginary in rows]
    magnitudes = [abs(impedance) for impedance in impedances]

    # a pole pair fitted around each peak
    highest = max(magnitudes)
    found = []
    for index in range(1, len(rows) - 1):
        here = magnitudes[index]
        if here < PEAK_SHARE * highest or here < magnitudes[index - 1] or here <= magnitudes[index + 1]:
            continue
        peak = frequencies[index]
        points = [(2 * math.pi * frequency, impedance) for frequency, impedance in zip(frequencies, impedances)
                  if peak / FIT_SPAN <= frequency <= peak * FIT_SPAN]
        if len(points) < LEAST_FIT_POINTS:
            raise BenchError(f"only {len(points)} frequencies lie within a factor {FIT_SPAN:g} of the peak at "
                             f"{peak / 1e9:.4g} GHz, under {LEAST_FIT_POINTS}")
        pair = pole_pair(points, 2 * math.pi * peak)
        if pair is None:
            raise BenchError(f"no pole pair fits the peak at {peak / 1e9:.4g} GHz")
        found.append((pair[0], peak / 1e9))
    if not found:
        raise BenchError(f"{folder / 'stability.txt'}: |Z| has no peak inside the sweep "
                         f"({frequencies[0] / 1e9:.4g} to {frequencies[-1] / 1e9:.4g} GHz)")
    return min(found)


def ring(folder):
    """(peak-to-peak in mV, node) of the worse of VB and the far end over the judged window."""
    rows = read_table(folder / "ringdown.txt", ["v(vb)", "v(far)"])
    start, end = KICK_S + RING_AFTER_S, KICK_S + RING_AFTER_S + WINDOW_S
    if rows[-1][0] < end * (1 - 1e-6):
        raise BenchError(f"{folder / 'ringdown.txt'} ends at {rows[-1][0] * 1e9:.4g} ns, before the window ends at "
                         f"{end * 1e9:.4g} ns")

    before = [row for row in rows if row[0] < KICK_S]
    if not before:
        raise BenchError(f"{folder / 'ringdown.txt'} has no point before the kick at {KICK_S * 1e12:.0f} ps")
    rest = before[-1][1]
    moved = max((abs(row[1] - rest) for row in rows if KICK_S <= row[0] <= KICK_S + KICK_WATCH_S), default=0.0)
    if moved < LEAST_KICK_V:
        raise BenchError(f"the kick moved VB by {moved * 1e3:.3g} mV, under {LEAST_KICK_V * 1e3:g} mV; "
                         "the run shows no kick")

    window = [row for row in rows if start <= row[0] <= end]
    if len(window) < LEAST_WINDOW_SAMPLES:
        raise BenchError(f"{folder / 'ringdown.txt'} has {len(window)} points between {start * 1e9:.4g} and "
                         f"{end * 1e9:.4g} ns, under {LEAST_WINDOW_SAMPLES}")
    swings = []
    for column, node in ((1, "vb"), (2, "far")):
        values = [row[column] for row in window]
        swings.append(((max(values) - min(values)) * 1e3, node))
    return max(swings)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["damping", "ring"])
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    try:
        folder = run_folder(arguments.dir)
        check_finished(folder / "run.log")
        if arguments.figure == "damping":
            ratio, frequency = damping(folder)
            line = f"damping = {ratio:.4g} at {frequency:.4g} GHz"
        else:
            swing, node = ring(folder)
            line = f"ring_mv = {swing:.4g} at {node}"
    except BenchError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
