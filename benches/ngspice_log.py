"""What the bench post scripts share: their error, their run folder and the reading of an ngspice log."""

import os
import re
from pathlib import Path

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                           r"interrupted due to error|no such vector|singular matrix|unable to open|"
                           r"could not find|undefined parameter|no such command|is not a valid .* line", re.I)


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
