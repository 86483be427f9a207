"""Read the site and cell LEFs in OpenROAD after the kit's technology LEF."""

import decimal
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SITE_LEF = ROOT / "cells" / "cml_site.lef"
CELL_LEFS = sorted(ROOT.glob("cells/*/*.lef"))
SITE = "cml_site"
TIMEOUT = 120

SCRIPT_TAIL = """\
set db [ord::get_db]
puts "db dbu [[$db getTech] getDbUnitsPerMicron]"
foreach lib [$db getLibs] {
    foreach site [$lib getSites] {
        puts "db site [$site getName] [$site getWidth] [$site getHeight]"
    }
    foreach master [$lib getMasters] {
        set site [$master getSite]
        set site_name -
        if {$site ne "NULL" && $site ne ""} {
            set site_name [$site getName]
        }
        puts "db master [$master getName] $site_name [$master getWidth] [$master getHeight]"
    }
}
"""


def tech_lef():
    return pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def lef_contents(path):
    """Sites and macros named in a LEF: ({site: size}, {macro: (site, size)})."""
    sites, macros = {}, {}
    kind, name, site, size = None, None, None, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if kind is None and words[0] in ("SITE", "MACRO") and len(words) == 2:
            kind, name, site, size = words[0], words[1], None, None
        elif kind and words == ["END", name]:
            if kind == "SITE":
                sites[name] = size
            else:
                macros[name] = (site, size)
            kind = None
        elif kind and words[0] == "SIZE" and len(words) == 4 and words[2] == "BY":
            size = (words[1], words[3])
        elif kind == "MACRO" and words[0] == "SITE" and len(words) == 2:
            site = words[1]
    return sites, macros


def read_in_openroad(lef_paths):
    """Run OpenROAD on the tech LEF and lef_paths; return (ok, problems)."""
    problems = []
    expected_sites, expected_macros = {}, {}
    for path in lef_paths:
        try:
            sites, macros = lef_contents(pathlib.Path(path))
        except OSError as error:
            problems.append(f"cannot read {path}: {error}")
            continue
        if not sites and not macros:
            problems.append(f"{path} names no site and no macro")
        expected_sites.update(sites)
        expected_macros.update(macros)
    if SITE not in expected_sites:
        problems.append(f"no LEF defines site {SITE}")

    # run openroad
    if not tech_lef().is_file():
        return False, problems + [f"no technology LEF at {tech_lef()}"]
    openroad = shutil.which("openroad")
    if openroad is None:
        return False, problems + ["openroad is not on PATH"]
    with tempfile.TemporaryDirectory() as folder:
        reads = "".join(f"read_lef {{{path}}}\n" for path in [tech_lef(), *lef_paths])
        (pathlib.Path(folder) / "read_lefs.tcl").write_text(reads + SCRIPT_TAIL)
        try:
            run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "read_lefs.tcl"], cwd=folder,
                                 capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            return False, problems + [f"openroad did not finish in {TIMEOUT} s"]
    if run.returncode != 0:
        problems.append(f"openroad exited {run.returncode}")

    # messages and database
    dbu = None
    sites, masters = {}, {}
    for line in (run.stdout + run.stderr).splitlines():
        words = line.split()
        if "WARNING" in line or "ERROR" in line:
            problems.append(line)
        elif not words or line.startswith("[INFO ODB-0227] LEF file: "):
            continue
        elif words[:2] == ["db", "dbu"] and len(words) == 3:
            dbu = int(words[2])
        elif words[:2] == ["db", "site"] and len(words) == 5:
            sites[words[2]] = (int(words[3]), int(words[4]))
        elif words[:2] == ["db", "master"] and len(words) == 6:
            masters[words[2]] = (words[3], int(words[4]), int(words[5]))
        else:
            problems.append(f"unexpected openroad output: {line}")
    if dbu is None:
        return False, problems + ["openroad printed no database"]

    def in_dbu(size):
        return tuple(round(decimal.Decimal(value) * dbu) for value in size) if size else (None, None)

    for name, size in expected_sites.items():
        if name not in sites:
            problems.append(f"site {name} is not in the database")
        elif sites[name] != in_dbu(size):
            problems.append(f"site {name} is {sites[name]} in the database, SIZE {size} in the LEF")
    for name, (site, size) in expected_macros.items():
        if site != SITE:
            problems.append(f"macro {name} is on site {site} in the LEF, not {SITE}")
        if name not in masters:
            problems.append(f"macro {name} is not in the database")
        elif masters[name] != (site, *in_dbu(size)):
            problems.append(f"macro {name} is {masters[name]} in the database, site {site} SIZE {size} in the LEF")
    for name in masters.keys() - expected_macros.keys():
        problems.append(f"master {name} is in the database but in no LEF")
    return not problems, problems


class LefOpenroadTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def planted(self, source, old, new):
        text = source.read_text()
        self.assertIn(old, text)
        path = pathlib.Path(self.folder.name) / source.name
        path.write_text(text.replace(old, new, 1))
        return path

    def test_committed_lefs_read_cleanly(self):
        self.assertTrue(CELL_LEFS)
        for path in CELL_LEFS:
            self.assertEqual(lef_contents(path)[1].keys(), {path.stem}, path)
        ok, problems = read_in_openroad([SITE_LEF, *CELL_LEFS])
        self.assertTrue(ok, "\n".join(problems))

    def test_site_without_space_before_semicolon_fails(self):
        # deliberate fault: the "CLASS CORE;" that OpenROAD refused
        site = self.planted(SITE_LEF, "CLASS CORE ;", "CLASS CORE;")
        ok, problems = read_in_openroad([site, *CELL_LEFS])
        self.assertFalse(ok)
        self.assertTrue(any("LEFPARS-1" in problem for problem in problems), problems)

    def test_rect_without_semicolon_fails(self):
        # deliberate fault: the " ;" of the first RECT line removed
        cell = CELL_LEFS[0]
        rect = re.search(r"^ *RECT [^;\n]* ;$", cell.read_text(), re.MULTILINE).group(0)
        broken = self.planted(cell, rect, rect[:-2])
        ok, problems = read_in_openroad([SITE_LEF, broken, *CELL_LEFS[1:]])
        self.assertFalse(ok)
        self.assertTrue(any("LEFPARS-1" in problem for problem in problems), problems)

    def test_missing_lef_fails(self):
        missing = pathlib.Path(self.folder.name) / "nocell.lef"
        ok, problems = read_in_openroad([SITE_LEF, *CELL_LEFS, missing])
        self.assertFalse(ok)
        self.assertTrue(any("nocell.lef" in problem for problem in problems), problems)


if __name__ == "__main__":
    unittest.main()
