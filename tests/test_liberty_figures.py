"""Input capacitance and edge energy of cml_buf_1 in lib/cml_tt.lib, against a second simulation."""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "cml_tt.lib"
EXTRACTED = ROOT / "build" / "extracted"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Sign-off cannot compare these two figures (signoff/pending), so this run stands in. It uses a
# straight 33 ps ramp and ngspice's own integrals, not charlib's edge and code.
DECK = """cml_buf_1 at tt: input charge and supply energy of one rise and one fall of A
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.include {root}/benches/row_load.spice
.include {extracted}/cml_buf_1.spice
.include {extracted}/cml_bias_1.spice
Vvcc VCC 0 3.2
Vvee VEE 0 0
Vfixture VCC_FIXTURE 0 3.2
Xbias VB VCC_FIXTURE VEE cml_bias_1
Xrow VB VCC_FIXTURE VEE cml_row_load
Va A 0 pwl(0 2.9 300p 2.9 333.3p 3.2 800p 3.2 833.3p 2.9)
Van A_N 0 pwl(0 3.2 300p 3.2 333.3p 2.9 800p 2.9 833.3p 3.2)
Xdut A A_N Y Y_N VB VCC VEE cml_buf_1
Cy Y 0 2f
Cyn Y_N 0 2f
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1p 1.3n 0 0.5p
let supply = -3.2 * i(vvcc)
meas tran current_low find i(va) at=290p
meas tran current_high find i(va) at=790p
meas tran power_low find supply at=290p
meas tran power_high find supply at=790p
meas tran charge_rise integ i(va) from=290p to=390p
meas tran charge_fall integ i(va) from=790p to=890p
meas tran energy_rise integ supply from=290p to=490p
meas tran energy_fall integ supply from=790p to=990p
let capacitance_rise_ff = 1e15 * abs(charge_rise - 0.5 * (current_low + current_high) * 100p) / 0.3
let capacitance_fall_ff = 1e15 * abs(charge_fall - 0.5 * (current_low + current_high) * 100p) / 0.3
let energy_fj = 1e15 * (energy_rise + energy_fall - (power_low + power_high) * 200p)
print capacitance_rise_ff capacitance_fall_ff energy_fj
.endc
.end
"""


def cell_text(text, cell):
    """The body of one cell group, by brace counting"""
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise ValueError(f"the Liberty has no cell {cell}")
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position]
    raise ValueError(f"cell {cell} is not closed")


def group_text(text, head):
    start = text.find(head)
    if start < 0:
        raise ValueError(f"no '{head}'")
    return cell_text(text[start:].replace(head, "cell (x)", 1), "x")


def liberty_figures(text):
    """Capacitance of A in fF, and rise plus fall energy of Y from A at the first slew and load in fJ"""
    cell = cell_text(text, "cml_buf_1")
    capacitance = re.search(r"capacitance : ([-0-9.e]+);", group_text(cell, "pin (A)"))
    power = group_text(group_text(cell, "pin (Y)"), "internal_power ()")
    energies = []
    for table in ("rise_power", "fall_power"):
        values = re.search(r'values \( \\\s*"([-0-9.e]+),', group_text(power, f"{table} ("))
        if not values:
            raise ValueError(f"{table} of Y has no first value")
        energies.append(float(values.group(1)))
    if not capacitance:
        raise ValueError("pin A has no capacitance")
    return float(capacitance.group(1)), sum(energies)


def second_simulation():
    for needed in (EXTRACTED / "cml_buf_1.spice", EXTRACTED / "cml_bias_1.spice", KIT / "libs.tech/ngspice/osdi"):
        if not needed.exists():
            raise FileNotFoundError(f"{needed} is missing: run make extract first")
    with tempfile.TemporaryDirectory() as folder:
        osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
        pathlib.Path(folder, ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
        deck = DECK.format(models=KIT / "libs.tech/ngspice/models", root=ROOT, extracted=EXTRACTED)
        pathlib.Path(folder, "second.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+_ff|\w+_fj) = ([-0-9.e+]+)$", run.stdout, re.M))
    if run.returncode != 0 or len(figures) != 3 or re.search(r"^\s*error|too small", run.stdout, re.I | re.M):
        raise RuntimeError(f"the second simulation failed:\n{run.stdout[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


class LibertyFigures(unittest.TestCase):
    def test_against_a_second_simulation(self):
        capacitance, energy = liberty_figures(LIBERTY.read_text())
        second = second_simulation()
        for name in ("capacitance_rise_ff", "capacitance_fall_ff"):
            self.assertAlmostEqual(capacitance, second[name], delta=0.1 * second[name], msg=name)

        # the edge energy is a small difference of two large integrals, so only its size is held
        self.assertAlmostEqual(energy, second["energy_fj"], delta=0.5)

    def test_a_cut_or_empty_liberty_fails(self):
        text = LIBERTY.read_text()
        for broken in ("", text[: text.find("cell (cml_buf_1)") + 200], text.replace("capacitance :", "cap :")):
            with self.assertRaises(ValueError):
                liberty_figures(broken)


if __name__ == "__main__":
    unittest.main()
