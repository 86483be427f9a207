"""What the bench post scripts share: their error, their run folder, and the reading of an ngspice log and of its wrdata files."""

import math
import os
import re
from pathlib import Path

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                           r"interrupted due to error|no such vector|singular matrix|unable to open|"
                           r"could not find|iteration limit|undefined parameter|unknown subckt|no such command|"
                           r"is not a valid .* line", re.I)


class BenchError(Exception):
    pass


def check_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the ngspice log {path}: {error.strerror}")
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise BenchError(f"ngspice reported '{line.strip()}' in {path}")


def run_folder(given):
    """The run folder: --dir where given, else $SIGNOFF_DIR"""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def read_wrdata(path, columns=()):
    """Header, in lower case, and rows of numbers of a wrdata file whose header names every one of COLUMNS."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [name.lower() for name in lines[0][1]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {missing[0]} (header: {' '.join(header)})")

    rows = []
    for number, words in lines[1:]:
        where = f"{path}, line {number}"
        if len(words) != len(header):
            raise BenchError(f"{where}: {len(words)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{where}: '{' '.join(words)}' is not all numbers")
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{where}: '{' '.join(words)}' is not all finite")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path} has a header and no data")
    return header, rows


def read_table(path, columns):
    """Rows of a wrdata file, each as its first column followed by the named ones."""
    header, rows = read_wrdata(path, columns)
    picked = [0] + [header.index(name) for name in columns]
    return [[row[index] for index in picked] for row in rows]
