"""Tests of flow/net_currents.py."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
SLICEGEN = ROOT / "target" / "release" / "slicegen"
sys.path.insert(0, str(ROOT / "flow"))

import net_currents as script  # noqa: E402

SCHEMATIC = """\
* small pair for the reader
.subckt small A A_N Y Y_N VB VCC VEE
XQ1 Y_N A tail VEE npn13G2 Nx=1
XQ2 Y A_N tail VEE npn13G2 Nx=1
XR1 VCC Y_N VEE rppd w=1.8u l=1.82u b=0
XR2 VCC Y VEE rppd w=1.8u
+ l=1.82u b=0 ; continued
XQ3 tail VB VEE VEE npn13G2 Nx=1
.ends small
"""

RECIPE_HEAD = 'cell = "small"\nsites = 30\n\n[device.XQ1]\ncolumn = 7\nrow = "upper"\n\n'


def resistor(name, first, second):
    return script.Device(name, [first, second, "VEE"], "rppd", f"{name} {first} {second} VEE rppd")


def npn(name, collector, base, emitter):
    return script.Device(name, [collector, base, emitter, "VEE"], "npn13g2",
                         f"{name} {collector} {base} {emitter} VEE npn13G2")


def resistor_currents(flows):
    """Probe values for resistors that each carry a current from their first terminal to their second."""
    values = {}
    for device, amps in flows:
        values[script.current_vector(device, 0)] = amps
        values[script.current_vector(device, 1)] = -amps
        values[script.current_vector(device, 2)] = 0.0
    return values


def ngspice_output(values, index="[20]"):
    return "\n".join(["Circuit: small", "No. of Data Rows : 21"] +
                     [f"{name}{index} = {value}" for name, value in values.items()]) + "\n"


class NetCurrentTest(unittest.TestCase):
    def setUp(self):
        self.upper_a = resistor("XR1", "VCC", "a")
        self.lower_a = resistor("XR2", "a", "VEE")
        self.upper_b = resistor("XR3", "VCC", "b")
        self.lower_b = resistor("XR4", "b", "VEE")
        self.devices = [self.upper_a, self.lower_a, self.upper_b, self.lower_b]
        self.ports = ["VCC", "VEE"]

    def branches(self, a, b):
        return resistor_currents([(self.upper_a, a), (self.lower_a, a),
                                  (self.upper_b, b), (self.lower_b, b)])

    def test_each_net_keeps_its_own_worst_state(self):
        first = ({"A": 1}, self.branches(1.0e-3, 0.2e-3))
        second = ({"A": 0}, self.branches(0.3e-3, 1.5e-3))
        for points in ([first, second], [second, first]):
            currents = script.net_currents(self.ports, self.devices, points)
            self.assertAlmostEqual(currents["a"], 1.0, places=9)
            self.assertAlmostEqual(currents["b"], 1.5, places=9)
            self.assertAlmostEqual(currents["VCC"], 1.8, places=9)
            self.assertAlmostEqual(currents["VEE"], 1.8, places=9)

    def test_pin_counts_as_a_terminal(self):
        # 1 mA enters OUT from XR1 and 0.4 mA leaves through XR2, so 0.6 mA leaves through the pin
        upper = resistor("XR1", "VCC", "OUT")
        lower = resistor("XR2", "OUT", "VEE")
        values = resistor_currents([(upper, 1.0e-3), (lower, 0.4e-3)])
        for devices in ([upper, lower], [lower, upper]):
            currents = script.net_currents(["VCC", "OUT", "VEE"], devices, [({}, values)])
            self.assertAlmostEqual(currents["OUT"], 1.0, places=9)
            self.assertAlmostEqual(currents["VCC"], 1.0, places=9)
            self.assertAlmostEqual(currents["VEE"], 0.4, places=9)

    def test_bias_vb_counts_the_row_load(self):
        # the bias cell sends 0.30 mA into VB, 0.10 mA of it leaves through XRT
        # and 0.20 mA through the pin to the row load
        source = resistor("XQ4", "VCC", "VB")
        divider = resistor("XRT", "VB", "VEE")
        values = resistor_currents([(source, 0.30e-3), (divider, 0.10e-3)])
        for devices in ([source, divider], [divider, source]):
            currents = script.net_currents(["VB", "VCC", "VEE"], devices, [({}, values)])
            self.assertAlmostEqual(currents["VB"], 0.30, places=9)
            self.assertAlmostEqual(currents["VCC"], 0.30, places=9)
            self.assertAlmostEqual(currents["VEE"], 0.10, places=9)

    def test_internal_net_with_unequal_branches(self):
        upper = resistor("XR1", "VCC", "mid")
        left = resistor("XR2", "mid", "VEE")
        right = resistor("XR3", "mid", "VEE")
        values = resistor_currents([(upper, 1.0e-3), (left, 0.6e-3), (right, 0.4e-3)])
        for devices in ([upper, left, right], [right, left, upper]):
            currents = script.net_currents(["VCC", "VEE"], devices, [({}, values)])
            self.assertAlmostEqual(currents["mid"], 1.0, places=9)

    def test_kirchhoff_tolerance(self):
        # the allowance on a net with 2 mA of terminal current is 2.001 nA
        values = self.branches(1.0e-3, 1.0e-3)
        values[script.current_vector(self.lower_a, 0)] = 1.0e-3 - 1.9e-9
        script.net_currents(self.ports, self.devices, [({}, values)])
        values[script.current_vector(self.lower_a, 0)] = 1.0e-3 - 2.1e-9
        with self.assertRaisesRegex(ValueError, "do not add up"):
            script.net_currents(self.ports, self.devices, [({}, values)])

    def test_no_operating_points(self):
        with self.assertRaises(ValueError):
            script.net_currents(self.ports, self.devices, [])

    def test_current_not_a_number(self):
        values = self.branches(1.0e-3, 1.0e-3)
        values[script.current_vector(self.upper_b, 2)] = math.nan
        with self.assertRaisesRegex(ValueError, "XR3"):
            script.net_currents(self.ports, self.devices, [({}, values)])

    def test_port_without_a_device(self):
        with self.assertRaisesRegex(ValueError, "VB"):
            script.net_currents(self.ports + ["VB"], self.devices, [({}, self.branches(1e-3, 1e-3))])


class ParseTest(unittest.TestCase):
    vectors = ["v(y)", "v(xcell.tail)", "i(v.xcell.vprobe_xq1_0)"]

    def test_indexed_and_plain_figures(self):
        for index in ("[20]", ""):
            output = ngspice_output({"v(Y)": "3.3595043169e+00", "v(xcell.tail)": "1.63",
                                     "i(v.xcell.vprobe_xq1_0)": "-1.026595475e-12"}, index)
            values = script.parse_values("small", "state A=1", output, self.vectors)
            self.assertEqual(values["v(y)"], 3.3595043169)
            self.assertEqual(values["i(v.xcell.vprobe_xq1_0)"], -1.026595475e-12)

    def test_missing_figure(self):
        output = ngspice_output({"v(y)": "3.3", "v(xcell.tail)": "1.6"})
        with self.assertRaisesRegex(script.CellError, "no figure for i"):
            script.parse_values("small", "state A=1", output, self.vectors)

    def test_unparsable_figures(self):
        for garbled in ("1.6e+0x", "-nan", "inf", "1.6,"):
            output = ngspice_output({"v(y)": "3.3", "v(xcell.tail)": garbled,
                                     "i(v.xcell.vprobe_xq1_0)": "0"})
            with self.assertRaisesRegex(script.CellError, "unreadable figure for v.xcell.tail"):
                script.parse_values("small", "state A=1", output, self.vectors)

    def test_figure_printed_twice(self):
        output = ngspice_output({"v(y)": "3.3", "v(xcell.tail)": "1.6", "i(v.xcell.vprobe_xq1_0)": "0"})
        output += "v(y)[20] = 3.1\n"
        with self.assertRaisesRegex(script.CellError, "twice"):
            script.parse_values("small", "state A=1", output, self.vectors)


class BlockTest(unittest.TestCase):
    conditions = [("tt", 3.04, 27), ("tt", 3.2, 27), ("slow", 3.04, 27)]
    folder = pathlib.Path("run")

    def output(self, markers=(0, 1, 2), extra=None):
        lines = ["Circuit: small"]
        for number in markers:
            lines.append(script.condition_marker(number))
            lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
            if extra and number in extra:
                lines.append(extra[number])
            lines.append(f"v(vcc)[20] = {self.conditions[number][1]}")
        return "\n".join(lines) + "\n"

    def blocks(self, output):
        return script.condition_blocks("small", "state A=1", output, self.conditions, self.folder)

    def test_one_block_per_condition(self):
        blocks = self.blocks(self.output())
        self.assertEqual(len(blocks), 3)
        self.assertIn("v(vcc)[20] = 3.2\n", blocks[1])

    def test_problem_names_its_condition(self):
        for number in (0, 2):
            with self.subTest(number=number):
                output = self.output(extra={number: "Error: singular matrix"})
                label = script.condition_label(self.conditions[number])
                with self.assertRaisesRegex(script.CellError, f"failed on state A=1 at {label}: Error: singular"):
                    self.blocks(output)

    def test_problem_before_the_first_condition(self):
        output = self.output().replace("Circuit: small", "Error: unknown subckt: xbias")
        with self.assertRaisesRegex(script.CellError, "failed on state A=1: Error: unknown subckt"):
            self.blocks(output)

    def test_missing_or_extra_condition(self):
        with self.assertRaisesRegex(script.CellError, "did not reach state A=1 at slow 3.04 V 27 C"):
            self.blocks(self.output(markers=(0, 1)))
        with self.assertRaisesRegex(script.CellError, "did not reach state A=1 at tt 3.2 V 27 C"):
            self.blocks(self.output(markers=(0, 2, 1)))
        with self.assertRaisesRegex(script.CellError, "printed conditions"):
            self.blocks(self.output(markers=(0, 1, 2, 2)))

    def test_temperature_and_supply_of_a_condition(self):
        condition = ("tt", 3.2, 27)
        script.check_condition("small", "here", condition, [27.0 + 0.9e-6], {"v(vcc)": 3.2 + 0.9e-6})
        with self.assertRaisesRegex(script.CellError, "ran at VCC = 3.2"):
            script.check_condition("small", "here", condition, [27.0], {"v(vcc)": 3.2 + 1.1e-6})
        with self.assertRaisesRegex(script.CellError, "here ran at 27 C"):
            script.check_condition("small", "here", condition, [27.0 - 1.1e-6], {"v(vcc)": 3.2})
        with self.assertRaisesRegex(script.CellError, "here ran at nan C"):
            script.check_condition("small", "here", condition, [script.number_or_nan("27.0x")], {"v(vcc)": 3.2})
        with self.assertRaisesRegex(script.CellError, "no analysis temperature"):
            script.check_condition("small", "here", condition, [], {"v(vcc)": 3.2})


class StateTest(unittest.TestCase):
    def test_margin_on_both_outputs(self):
        margin = script.STATE_MARGIN
        inside = math.nextafter(margin, 0.0)
        vb = {"v(vb)": 1.1}
        script.check_state("cml_buf_1", {"A": 1, "Y": 1}, "high", {"v(y)": margin, "v(y_n)": 0.0, **vb})
        script.check_state("cml_buf_1", {"A": 0, "Y": 0}, "low", {"v(y)": 0.0, "v(y_n)": margin, **vb})
        with self.assertRaisesRegex(script.CellError, "Y - Y_N"):
            script.check_state("cml_buf_1", {"A": 1, "Y": 1}, "high", {"v(y)": inside, "v(y_n)": 0.0, **vb})
        with self.assertRaisesRegex(script.CellError, "Y - Y_N"):
            script.check_state("cml_buf_1", {"A": 0, "Y": 0}, "low", {"v(y)": 0.0, "v(y_n)": inside, **vb})

    def test_bias_must_have_started(self):
        least = script.BIAS_LEAST_VB
        script.check_state("cml_bias_1", {}, "its operating point", {"v(vb)": least})
        with self.assertRaisesRegex(script.CellError, "VB at 900 mV, so cml_bias_1 has not started"):
            script.check_state("cml_bias_1", {}, "its operating point", {"v(vb)": math.nextafter(least, 0.0)})
        with self.assertRaisesRegex(script.CellError, "has not started"):
            script.check_state("cml_buf_1", {"A": 1, "Y": 1}, "high",
                               {"v(vb)": 0.02, "v(y)": 3.2, "v(y_n)": 2.9})

    def test_no_states(self):
        stateless = {"inputs": {"A": 0}, "outputs": ["Y"], "states": []}
        with mock.patch.dict(script.CELLS, {"stateless": stateless}):
            with self.assertRaisesRegex(script.CellError, "input states .* is empty"):
                script.read_cell("stateless")

    def test_unknown_cell(self):
        with self.assertRaisesRegex(script.CellError, "no input states"):
            script.read_cell("nocell")


class SchematicTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "small.spice"

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        self.path.write_text(text)
        return script.read_schematic("small", self.path)

    def assertGarbled(self, text, message):
        # slicegen's own "cell small: " is dropped, so the cell is named once
        with self.assertRaisesRegex(script.CellError, message) as caught:
            self.read(text)
        self.assertRegex(str(caught.exception), "^small: (?!cell small)")

    def test_reads_ports_and_devices(self):
        ports, devices = self.read(SCHEMATIC)
        self.assertEqual(ports, ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"])
        self.assertEqual([d.name for d in devices], ["XQ1", "XQ2", "XR1", "XR2", "XQ3"])
        self.assertEqual([d.model for d in devices], ["npn13g2", "npn13g2", "rppd", "rppd", "npn13g2"])
        self.assertEqual(devices[3].nodes, ["VCC", "Y", "VEE"])
        tokens = devices[3].line.split()
        self.assertEqual(tokens[:5], ["XR2", "VCC", "Y", "VEE", "rppd"])
        self.assertEqual(sorted(tokens[5:]), ["b=0", "l=1.82u", "w=1.8u"])
        self.assertEqual(devices[4].line.split(), ["XQ3", "tail", "VB", "VEE", "VEE", "npn13G2", "nx=1"])

    def test_missing_schematic(self):
        with self.assertRaisesRegex(script.CellError, "^small: cannot read schematic .*small.spice"):
            script.read_schematic("small", self.path)

    def test_garbled_lines(self):
        cases = [
            ("+ l=1.82u\n" + SCHEMATIC, "continuation line with nothing to continue"),
            ("XQ0 a b c VEE npn13G2\n" + SCHEMATIC, "XQ0 stands outside any subcircuit"),
            (SCHEMATIC.replace(".subckt small", ".subckt other"), "no subcircuit named small"),
            (SCHEMATIC.replace("XQ3 tail", ".subckt small A VB VCC VEE\nXQ3 tail"),
             ".subckt inside another subcircuit"),
            (SCHEMATIC.replace("A A_N Y", "A A Y"), "names port A twice"),
            (SCHEMATIC.replace(".ends small\n", ""), "not closed by .ends"),
            (SCHEMATIC.replace(" VB VCC VEE\n", " VCC VEE\n"), "has no port VB"),
            (SCHEMATIC.replace("XQ3 tail VB VEE VEE", "XQ3 tail VB VEE"), "XQ3 has 3 nets, npn13G2 takes 4"),
            (SCHEMATIC.replace("VEE VEE npn13G2", "VEE VEE npn13G2a"), "npn13G2a, which is not npn13G2"),
            (SCHEMATIC.replace("Nx=1\nXR1", "Nx = 1\nXR1"), "XQ2 uses 1, which is not npn13G2"),
            (SCHEMATIC.replace("XQ3 tail", ".include other.spice\nXQ3 tail"),
             ".include is not a subcircuit instance"),
            (SCHEMATIC.replace("XQ3 tail", "Q3 tail"), "Q3 is not a subcircuit instance"),
            (SCHEMATIC.replace("XQ3 tail", "xq1 tail"), "xq1 is named twice"),
            (SCHEMATIC.replace("w=1.8u l=1.82u", "w=1.8u l=1.823u"), "l = 1.823u.*5 nm grid"),
            (SCHEMATIC.replace("l=1.82u b=0", "l=1.82u b=1"), "b = 1"),
            (SCHEMATIC.replace("Nx=1\nXR1", "Nx=1 m=2\nXR1"), "XQ2 has parameter m=2"),
        ]
        for text, message in cases:
            with self.subTest(message=message):
                self.assertGarbled(text, message)

    def test_subcircuit_without_devices_is_read(self):
        ports, devices = self.read(".subckt small VB VCC VEE\n.ends small\n")
        self.assertEqual((ports, devices), (["VB", "VCC", "VEE"], []))

    def test_length_with_unknown_suffix(self):
        self.assertGarbled(SCHEMATIC.replace("l=1.82u b=0", "l=1.8q b=0"),
                           "XR1 has a garbled parameter l=1.8q")

    def test_fractional_nx(self):
        self.assertGarbled(SCHEMATIC.replace("VEE npn13G2 Nx=1\n.ends", "VEE npn13G2 Nx=1.6\n.ends"),
                           "XQ3: Nx = 1.6")

    def test_whole_nx_is_kept(self):
        _, devices = self.read(SCHEMATIC.replace("VEE npn13G2 Nx=1\n.ends", "VEE npn13G2 Nx=2\n.ends"))
        self.assertIn("nx=2", devices[4].line.split())

    def test_only_the_named_subcircuit_is_read(self):
        other = ".subckt other X VCC VEE\nXR9 X VCC VEE rppd w=1.8u l=1.82u b=0\n.ends other\n"
        for text in (other + SCHEMATIC, SCHEMATIC + other):
            with self.subTest(first=text.split()[1]):
                ports, devices = self.read(text)
                self.assertEqual(ports, ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"])
                self.assertEqual([d.name for d in devices], ["XQ1", "XQ2", "XR1", "XR2", "XQ3"])

    def test_missing_slicegen(self):
        self.path.write_text(SCHEMATIC)
        missing = pathlib.Path(self.folder.name) / "noslicegen"
        with mock.patch.dict(os.environ, {"SLICEGEN": str(missing)}):
            with self.assertRaisesRegex(script.CellError, "^small: slicegen is not built at " + re.escape(str(missing))):
                script.read_schematic("small", self.path)


class RecipeTest(unittest.TestCase):
    currents = {"VCC": 1.008218595612835, "Y": 1.008177643, "tail": 1.0097948962}

    def generated(self, currents):
        return script.updated_recipe("small", RECIPE_HEAD, currents)

    def test_appends_below_the_hand_written_part(self):
        text = self.generated(self.currents)
        table = "\n[net_ma]\nVCC = 1.009\nY = 1.009\ntail = 1.010\n"
        self.assertEqual(text, RECIPE_HEAD + script.MARKER + table)

    def test_replaces_only_the_generated_part(self):
        old = RECIPE_HEAD + script.MARKER + "\n[net_ma]\nVCC = 2.000\nold_net = 0.100\n"
        self.assertEqual(script.updated_recipe("small", old, self.currents),
                         self.generated(self.currents))

    def test_order_does_not_follow_the_run(self):
        reversed_currents = dict(reversed(list(self.currents.items())))
        self.assertEqual(self.generated(reversed_currents), self.generated(self.currents))

    def test_quoted_net_name(self):
        text = self.generated({"VCC": 1.0, "x.y": 0.5})
        self.assertIn('"x.y" = 0.500\n', text)
        self.assertEqual(script.committed_currents("small", text), {"VCC": 1.0, "x.y": 0.5})

    def test_new_recipe(self):
        self.assertEqual(script.updated_recipe("small", "", {"VCC": 1.0}),
                         script.MARKER + "\n[net_ma]\nVCC = 1.000\n")

    def test_duplicated_marker(self):
        text = self.generated(self.currents)
        doubled = text + script.MARKER + "\n"
        with self.assertRaisesRegex(script.CellError, "marker line 2 times"):
            script.updated_recipe("small", doubled, self.currents)
        with self.assertRaisesRegex(script.CellError, "marker line 2 times"):
            script.committed_currents("small", doubled)

    def test_table_below_the_marker_would_be_lost(self):
        text = self.generated(self.currents) + "\n[pin.A]\ncolumn = 2\n"
        with self.assertRaisesRegex(script.CellError, "more than"):
            script.updated_recipe("small", text, self.currents)

    def test_garbled_below_the_marker(self):
        text = RECIPE_HEAD + script.MARKER + "\n[net_ma]\nVCC = \n"
        with self.assertRaisesRegex(script.CellError, "garbled"):
            script.updated_recipe("small", text, self.currents)
        with self.assertRaisesRegex(script.CellError, "not valid TOML"):
            script.committed_currents("small", text)

    def test_table_without_marker(self):
        text = RECIPE_HEAD + "[net_ma]\nVCC = 1.008\n"
        with self.assertRaisesRegex(script.CellError, "would not be valid TOML"):
            script.updated_recipe("small", text, self.currents)
        with self.assertRaisesRegex(script.CellError, "no marker"):
            script.committed_currents("small", text)

    def test_committed_values_that_are_not_currents(self):
        for value in ('"1.008"', "true", "nan", "[1.0]", "0.000", "-1.008"):
            text = RECIPE_HEAD + script.MARKER + f"\n[net_ma]\nVCC = {value}\n"
            with self.subTest(value=value):
                with self.assertRaisesRegex(script.CellError, "net VCC"):
                    script.committed_currents("small", text)

    def test_least_committed_current(self):
        text = RECIPE_HEAD + script.MARKER + "\n[net_ma]\nVCC = 0.001\n"
        self.assertEqual(script.committed_currents("small", text), {"VCC": 0.001})

    def test_empty_committed_table(self):
        with self.assertRaisesRegex(script.CellError, "no \\[net_ma\\] entries"):
            script.committed_currents("small", RECIPE_HEAD + script.MARKER + "\n[net_ma]\n")


class CheckTest(unittest.TestCase):
    def test_rounding_boundary(self):
        # rounded up, so a figure never understates the current
        self.assertEqual(script.format_current(1.000), "1.000")
        self.assertEqual(script.format_current(1.000 + 1e-6), "1.001")
        self.assertEqual(script.format_current(1.001 - 1e-6), "1.001")
        self.assertEqual(script.format_current(0.0625), "0.063")

    def test_least_current_is_one_microampere(self):
        # slicegen refuses a current that is not positive
        self.assertEqual(script.format_current(0.0), "0.001")
        self.assertEqual(script.format_current(1e-9), "0.001")
        self.assertEqual(script.format_current(0.001), "0.001")
        self.assertEqual(script.format_current(0.001 + 1e-6), "0.002")

    def test_agreement_ends_at_the_rounding_boundary(self):
        self.assertEqual(script.differences({"VCC": 1.000}, {"VCC": 1.000}), [])
        self.assertEqual(script.differences({"VCC": 1.001}, {"VCC": 1.000 + 1e-6}), [])
        self.assertEqual(script.differences({"VCC": 1.000}, {"VCC": 1.000 + 1e-6}),
                         ["net VCC is 1.000 mA, the run gives 1.001 mA"])
        self.assertEqual(script.differences({"VCC": 1.001}, {"VCC": 1.000}),
                         ["net VCC is 1.001 mA, the run gives 1.000 mA"])

    def test_nets_on_one_side_only(self):
        found = script.differences({"VCC": 1.0, "old": 0.5}, {"VCC": 1.0, "new": 0.25})
        self.assertEqual(found, ["net new is missing, the run gives 0.250 mA",
                                 "net old is not in the schematic"])

    def test_recipe_agrees_with_itself(self):
        currents = {"VCC": 1.0082, "Y": 1.0081}
        text = script.updated_recipe("small", RECIPE_HEAD, currents)
        self.assertEqual(script.check_recipe("small", text, currents), [])

    def test_changed_value_names_the_net(self):
        currents = {"VCC": 1.0082, "Y": 1.0081}
        text = script.updated_recipe("small", RECIPE_HEAD, currents).replace("Y = 1.009", "Y = 1.018")
        self.assertEqual(script.check_recipe("small", text, currents),
                         ["net Y is 1.018 mA, the run gives 1.009 mA"])

    def test_same_values_written_differently(self):
        currents = {"VCC": 1.01}
        text = script.updated_recipe("small", RECIPE_HEAD, currents).replace("1.010", "1.01")
        self.assertEqual(len(script.check_recipe("small", text, currents)), 1)


class ConditionTest(unittest.TestCase):
    cold = ("slow", 3.36, -40)
    hot = ("tt", 3.36, 125)

    def test_worst_over_conditions_in_both_orders(self):
        cold = (self.cold, {"VCC": 1.010, "tail": 1.002, "VB": 0.002})
        hot = (self.hot, {"VCC": 1.005, "tail": 1.014, "VB": 0.002})
        for runs in ([cold, hot], [hot, cold]):
            worst = script.worst_currents(runs)
            self.assertEqual(worst["VCC"], (1.010, self.cold))
            self.assertEqual(worst["tail"], (1.014, self.hot))
            self.assertEqual(worst["VB"], (0.002, runs[0][0]))

    def test_conditions_with_other_nets(self):
        with self.assertRaisesRegex(ValueError, "tt 3.36 V 125 C gives other nets than slow 3.36 V -40 C"):
            script.worst_currents([(self.cold, {"VCC": 1.0}), (self.hot, {"VCC": 1.0, "tail": 1.0})])

    def test_no_conditions(self):
        with self.assertRaises(ValueError):
            script.worst_currents([])

    def test_recipe_conditions(self):
        wanted = [(corner, vdd, temp) for corner in ("tt", "slow") for vdd in (3.04, 3.2, 3.36)
                  for temp in (-40, 27, 125)]
        self.assertEqual(sorted(script.RECIPE_CONDITIONS), sorted(wanted))
        self.assertEqual(len(set(script.RECIPE_CONDITIONS)), 18)

    def test_recipe_sweeps(self):
        sweeps = script.supply_sweeps(script.RECIPE_CONDITIONS)
        self.assertEqual(len(sweeps), 6)
        for first, corner, temp, supplies in sweeps:
            self.assertEqual(supplies, [3.04, 3.2, 3.36])
            self.assertEqual(script.RECIPE_CONDITIONS[first], (corner, 3.04, temp))

    def test_uneven_or_falling_supplies_start_a_sweep(self):
        uneven = [("tt", 3.04, 27), ("tt", 3.2, 27), ("tt", 3.3, 27), ("tt", 3.2, 27), ("slow", 3.3, 27)]
        self.assertEqual(script.supply_sweeps(uneven),
                         [(0, "tt", 27, [3.04, 3.2]), (2, "tt", 27, [3.3]), (3, "tt", 27, [3.2]),
                          (4, "slow", 27, [3.3])])


class FigureTest(unittest.TestCase):
    ports = ["Y", "Y_N", "VB", "VCC", "VEE"]
    source = npn("XQ1", "Y", "VB", "VEE")
    other = npn("XQ2", "Y_N", "VCC", "VEE")
    cell = {"inputs": {"A": 0}, "outputs": ["Y"], "states": []}

    def point(self, label, y, y_n, vb, tail):
        values = {"v(y)": y, "v(y_n)": y_n, "v(vb)": vb, "v(vcc)": 3.36, "v(vee)": 0.0,
                  script.current_vector(self.source, 0): tail}
        return {"A": label}, values

    def test_worst_over_states_in_both_orders(self):
        first = self.point(1, 1.0, 2.0, 0.9, 1.0e-3)
        second = self.point(0, 1.5, 0.5, 0.8, 1.2e-3)
        with mock.patch.dict(script.CELLS, {"small": self.cell}):
            for points in ([first, second], [second, first]):
                figures = script.device_figures("small", self.ports, [self.source, self.other], points)
                self.assertEqual(figures["tail"], (1.0e-3, 1.2e-3))
                self.assertEqual(figures["swing"], {"Y": 0.5, "Y_N": 1.5})
                self.assertEqual(figures["vce"], (2.0, "XQ2 at A=1"))
                self.assertEqual(figures["source_vce"], (1.0, "XQ1 at A=1"))
                self.assertEqual(figures["source_vbc"], (0.9 - 1.0, "XQ1 at A=1"))
                self.assertEqual(figures["vbc"], (3.36 - 0.5, "XQ2 at A=0"))
                self.assertEqual(figures["vbe_reverse"], (-0.8, "XQ1 at A=0"))

    def test_bias_cell_gives_the_row_load_current(self):
        source = npn("XQ4", "c4", "d", "VB")
        divider = resistor("XRT", "VB", "e1")
        values = {"v(vb)": 1.1, "v(vcc)": 3.2, "v(vee)": 0.0, "v(xcell.c4)": 2.2, "v(xcell.d)": 2.0,
                  script.current_vector(source, 0): 0.3e-3, script.current_vector(source, 1): 1e-6,
                  script.current_vector(source, 2): -0.301e-3, script.current_vector(divider, 0): 0.1e-3}
        figures = script.device_figures("cml_bias_1", ["VB", "VCC", "VEE"], [source, divider], [({}, values)])
        low, high = figures["row_load"]
        self.assertAlmostEqual(low, 0.201e-3, places=12)
        self.assertEqual(low, high)
        self.assertNotIn("tail", figures)

    def test_no_current_source(self):
        with mock.patch.dict(script.CELLS, {"small": self.cell}):
            with self.assertRaisesRegex(script.CellError, "base on VB"):
                script.device_figures("small", self.ports, [self.other],
                                      [self.point(1, 1.0, 2.0, 0.9, 0.0)])


class KitTest(unittest.TestCase):
    def test_slow_corner_from_the_kit(self):
        settings = script.corner_settings(["slow", "tt"])
        self.assertEqual(settings["slow"]["vbic_is"], "0.74")
        self.assertEqual(settings["tt"]["vbic_is"], "1.0")
        self.assertEqual(settings["slow"]["rsh_rppd"], "286.0")
        self.assertEqual(settings["slow"]["cap_carea"], "1.1*1.5E-15")

    def test_missing_section(self):
        corners = {"nokit": [("cornerHBT.lib", "nokit_typ")]}
        with mock.patch.dict(script.CORNERS, corners):
            with self.assertRaisesRegex(script.KitError, "cornerHBT.lib has no section nokit_typ"):
                script.corner_settings(["nokit"])

    def test_corners_that_set_other_parameters(self):
        corners = {"nores": [("cornerHBT.lib", "hbt_wcs")]}
        with mock.patch.dict(script.CORNERS, corners):
            with self.assertRaisesRegex(script.KitError, "corners nores and tt do not set the same"):
                script.corner_settings(["nores", "tt"])


class BenchFileTest(unittest.TestCase):
    load = ".subckt cml_row_load VB VCC VEE\nIload VB VEE 100u\n.ends cml_row_load\n"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.tree = pathlib.Path(self.folder.name)
        self.row_load = self.tree / "benches" / "row_load.spice"
        self.row_load.parent.mkdir()
        patches = [mock.patch.object(script, "ROOT", self.tree), mock.patch.object(script, "ROW_LOAD", self.row_load)]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)

    def tearDown(self):
        self.folder.cleanup()

    def test_row_load(self):
        self.row_load.write_text(self.load)
        self.assertEqual(script.read_row_load("cml_buf_1"), self.load)

    def test_missing_row_load(self):
        with self.assertRaisesRegex(script.CellError, "^cml_buf_1: row load benches/row_load.spice is missing"):
            script.read_row_load("cml_buf_1")

    def test_garbled_row_load(self):
        cases = [
            (self.load.replace("VB VCC VEE", "VB VCC"), "has no .subckt cml_row_load VB VCC VEE"),
            (self.load.replace("cml_row_load VB", "row_load VB"), "has no .subckt cml_row_load VB VCC VEE"),
            (self.load.replace(".ends cml_row_load", ".ends"), "does not close cml_row_load"),
            ("", "has no .subckt"),
        ]
        for text, message in cases:
            with self.subTest(message=message):
                self.row_load.write_text(text)
                with self.assertRaisesRegex(script.CellError, message):
                    script.read_row_load("cml_buf_1")

    def test_missing_bias_schematic(self):
        with self.assertRaisesRegex(script.CellError,
                                    "^cml_buf_1: bias cell schematic cells/cml_bias_1/cml_bias_1.spice is missing"):
            script.read_bias("cml_buf_1")

    def test_bias_with_a_signal_port(self):
        self.assertTrue(SLICEGEN.is_file(), f"{SLICEGEN} is missing; run make generator")
        schematic = self.tree / "cells" / "cml_bias_1" / "cml_bias_1.spice"
        schematic.parent.mkdir(parents=True)
        schematic.write_text(".subckt cml_bias_1 VB EN VCC VEE\n"
                             "XQ1 VCC EN VB VEE npn13G2 Nx=1\n.ends cml_bias_1\n")
        with mock.patch.dict(os.environ, {"SLICEGEN": str(SLICEGEN)}):
            with self.assertRaisesRegex(script.CellError, "^cml_buf_1: bias cell cml_bias_1 has port EN"):
                script.read_bias("cml_buf_1")


class DeckTest(unittest.TestCase):
    """Decks of the project's own cells, as ngspice gets them."""

    def setUp(self):
        self.assertTrue(SLICEGEN.is_file(), f"{SLICEGEN} is missing; run make generator")
        patch = mock.patch.dict(os.environ, {"SLICEGEN": str(SLICEGEN)})
        patch.start()
        self.addCleanup(patch.stop)
        self.settings = script.corner_settings(["slow", "tt"])

    def deck(self, cell, index, conditions=script.RECIPE_CONDITIONS):
        ports, devices, bench = script.read_cell(cell)
        deck, _ = script.testbench(cell, ports, devices, script.CELLS[cell]["states"][index],
                                   conditions, bench, self.settings)
        return deck.splitlines()

    def test_held_state_over_the_grid(self):
        lines = self.deck("cml_latch_1", 3)
        self.assertIn(f".lib {script.kit_folder() / 'models' / 'cornerHBT.lib'} hbt_typ", lines)
        self.assertEqual([line for line in lines if line.startswith("dc ")], ["dc Vsweep 0 40 1"] * 6)
        self.assertEqual(lines.count("reset"), 1)
        self.assertEqual([line for line in lines if line.startswith("option temp=")],
                         [f"option temp={temp}" for temp in (-40, 27, 125) * 2])
        markers = [line.removeprefix("echo ") for line in lines if line.startswith("echo ")]
        self.assertEqual(markers, [script.condition_marker(number) for number in range(18)])
        reset = lines.index("reset")
        marker = max(number for number in range(reset) if lines[number].startswith("echo "))
        self.assertEqual(lines[marker], "echo " + script.condition_marker(9))
        altered = lines[marker + 1:reset]
        self.assertEqual(len(altered), len(self.settings["slow"]))
        self.assertIn("alterparam vbic_is=0.74", altered)
        self.assertIn("alterparam rsh_rppd=286.0", altered)
        prints = [line.split()[1] for line in lines if line.startswith("print v(d)")]
        self.assertEqual(prints, ["v(d)[20]", "v(d)[30]", "v(d)[40]"] * 6)

    def test_every_cell_takes_vb_from_the_bias_cell(self):
        for cell in ("cml_buf_1", "cml_latch_1"):
            with self.subTest(cell=cell):
                lines = self.deck(cell, 0)
                self.assertIn("Xbias VB VCC VEE cml_bias_1", lines)
                self.assertIn("Xload VB VCC VEE cml_row_load", lines)
                self.assertIn(".subckt cml_bias_1 VB VCC VEE", lines)
                self.assertFalse(any("vb_fixture" in line.lower() for line in lines))

    def test_bias_cell_deck(self):
        lines = self.deck("cml_bias_1", 0, [("tt", 3.2, 27)])
        self.assertNotIn("Xbias VB VCC VEE cml_bias_1", lines)
        self.assertIn("Xcell VB VCC VEE cml_bias_1", lines)
        self.assertIn("Xload VB VCC VEE cml_row_load", lines)
        self.assertIn("Bsupply VCC 0 V = 3.2", lines)
        self.assertIn("dc Vsweep 0 0 1", lines)
        self.assertIn("vprobe_xq4_2 VB probe_XQ4_2 0", lines)
        self.assertFalse(any(line.startswith("Bdrive") for line in lines))
        self.assertTrue(all("[" not in line for line in lines if line.startswith("print ")))

    def test_capacitors_are_left_out_of_the_dc_decks(self):
        # in the bias cell's own deck the capacitors keep their probes, which then carry nothing
        own = self.deck("cml_bias_1", 0, [("tt", 3.2, 27)])
        self.assertFalse(any("cap_cmim" in line for line in own))
        self.assertIn("vprobe_xc2_0 dz probe_XC2_0 0", own)
        self.assertIn("XQ4 probe_XQ4_0 probe_XQ4_1 probe_XQ4_2 probe_XQ4_3 npn13G2 nx=1", own)

        # as the bias of another cell it is written plain, without them
        other = self.deck("cml_latch_1", 0)
        start = other.index(".subckt cml_bias_1 VB VCC VEE")
        bias = other[start:other.index(".ends cml_bias_1")]
        self.assertFalse(any("cap_cmim" in line for line in bias))
        self.assertTrue(any(line.startswith("XQ4 c4 d VB VEE npn13G2") for line in bias))


class SessionTest(unittest.TestCase):
    """One ngspice session over the grid gives what a session of one condition gives."""

    def setUp(self):
        self.assertTrue(SLICEGEN.is_file(), f"{SLICEGEN} is missing; run make generator")
        patch = mock.patch.dict(os.environ, {"SLICEGEN": str(SLICEGEN)})
        patch.start()
        self.addCleanup(patch.stop)
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def compare(self, cell, index, condition):
        # tt and then slow, the way the recipe grid goes, with a step of VCC at each
        grid = [("tt", 3.2, 27), ("tt", 3.36, 27), ("slow", 3.2, -40), ("slow", 3.36, -40)]
        ports, devices, bench = script.read_cell(cell)
        run_dir = pathlib.Path(self.folder.name)
        settings = script.corner_settings(["slow", "tt"])
        session = script.state_points(cell, ports, devices, bench, grid, run_dir, settings, index)
        alone = script.state_points(cell, ports, devices, bench, [condition], run_dir, settings, index)
        for vector, value in alone[0].items():
            tolerance = 1e-5 if vector.startswith("v(") else 1e-8
            self.assertAlmostEqual(session[grid.index(condition)][vector], value, delta=tolerance, msg=vector)

    def test_bias_cell_at_the_slow_corner(self):
        # the session loads tt and reaches slow by alterparam, the single run loads slow
        self.compare("cml_bias_1", 0, ("slow", 3.36, -40))

    def test_held_latch_state(self):
        self.compare("cml_latch_1", 3, ("slow", 3.36, -40))


class ReportConditionTest(unittest.TestCase):
    """--temp and --vcc of --report, each end of both ranges, refused before ngspice starts."""

    def setUp(self):
        self.assertTrue(SLICEGEN.is_file(), f"{SLICEGEN} is missing; run make generator")
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.tree = pathlib.Path(self.folder.name)
        # an ngspice that leaves a mark and fails, so that a run shows whether it got that far
        self.mark = self.tree / "ngspice_started"
        fake = self.tree / "bin" / "ngspice"
        fake.parent.mkdir()
        fake.write_text(f"#!/bin/sh\ntouch {self.mark}\nexit 1\n")
        fake.chmod(0o755)
        self.environment = dict(os.environ, SLICEGEN=str(SLICEGEN), PATH=f"{fake.parent}:{os.environ['PATH']}")

    def run_report(self, option, value):
        self.mark.unlink(missing_ok=True)
        shutil.rmtree(self.tree / "build", ignore_errors=True)
        command = [sys.executable, str(ROOT / "flow" / "net_currents.py"), "--report", f"{option}={value}",
                   "--run-dir", str(self.tree / "build"), "cml_buf_1"]
        return subprocess.run(command, env=self.environment, capture_output=True, text=True, timeout=120)

    def assertRefused(self, option, value, message):
        result = self.run_report(option, value)
        self.assertEqual(result.returncode, 2, result.stderr)
        self.assertIn(f"argument {option}: {message}", result.stderr)
        self.assertFalse(self.mark.exists(), f"{option}={value} started ngspice")
        self.assertFalse((self.tree / "build").exists())

    def assertAccepted(self, option, value):
        result = self.run_report(option, value)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("ngspice failed", result.stderr)
        self.assertTrue(self.mark.exists(), f"{option}={value} did not reach ngspice")

    def test_temperature_range(self):
        low, high = script.MODEL_TEMPS
        self.assertEqual((low, high), (-40.0, 125.0))
        for value in (low, high):
            with self.subTest(value=value):
                self.assertAccepted("--temp", repr(value))
        for value in (math.nextafter(low, -math.inf), math.nextafter(high, math.inf)):
            with self.subTest(value=value):
                self.assertRefused("--temp", repr(value), f"{value!r} C lies outside the models' range of -40 C to 125 C")
        self.assertRefused("--temp", "300", "300 C lies outside")

    def test_supply_range(self):
        low, high = script.SUPPLY_RANGE
        self.assertEqual((low, high), (0.0, 4.0))
        for value in (math.nextafter(low, math.inf), high):
            with self.subTest(value=value):
                self.assertAccepted("--vcc", repr(value))
        for value in (low, math.nextafter(high, math.inf)):
            with self.subTest(value=value):
                self.assertRefused("--vcc", repr(value), f"VCC of {value!r} V must be above 0 V and at most 4 V")
        self.assertRefused("--vcc", "3200", "VCC of 3200 V must be above")

    def test_values_that_are_not_finite_numbers(self):
        for option in ("--temp", "--vcc"):
            for value in ("nan", "inf", "-inf"):
                with self.subTest(option=option, value=value):
                    self.assertRefused(option, value, f"'{value}' is not a finite number")
            for value in ("3.2V", "27 C", "", "0x1p1"):
                with self.subTest(option=option, value=value):
                    self.assertRefused(option, value, f"'{value}' is not a number")

    def test_recipe_grid_lies_within_both_ranges(self):
        for _, vdd, temp in script.RECIPE_CONDITIONS + [script.REPORT_CONDITION]:
            self.assertEqual(script.supply(repr(vdd)), vdd)
            self.assertEqual(script.temperature(repr(temp)), temp)


class RunTest(unittest.TestCase):
    """Runs of a copy of the script on cml_buf_1, in a scratch tree with ngspice, the kit and slicegen."""

    cell = "cml_buf_1"

    def setUp(self):
        self.assertTrue(SLICEGEN.is_file(), f"{SLICEGEN} is missing; run make generator")
        self.folder = tempfile.TemporaryDirectory()
        self.tree = pathlib.Path(self.folder.name)
        self.environment = dict(os.environ, SLICEGEN=str(SLICEGEN))
        for name in ("flow/net_currents.py", "flow/slicegen.py", "benches/row_load.spice",
                     "cells/cml_bias_1/cml_bias_1.spice",
                     f"cells/{self.cell}/{self.cell}.spice", f"cells/{self.cell}/recipe.toml"):
            (self.tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / name, self.tree / name)
        self.recipe = self.tree / "cells" / self.cell / "recipe.toml"

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *options, cell=None):
        command = [sys.executable, str(self.tree / "flow" / "net_currents.py"), *options,
                   "--run-dir", str(self.tree / "build"), cell or self.cell]
        return subprocess.run(command, env=self.environment, capture_output=True, text=True, timeout=300)

    def assertRuns(self, *options, cell=None):
        result = self.run_script(*options, cell=cell)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result

    def assertStopped(self, *options):
        result = self.run_script(*options)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        return result

    def test_write_then_check(self):
        # check also fails when a rewrite would change the table, so a second write is not needed
        written = self.assertRuns("--table")
        result = self.assertRuns("--check")
        agreed = f"^{self.cell}: [0-9]+ nets agree with cells/{self.cell}/recipe.toml\\n$"
        self.assertRegex(result.stdout, agreed)

        # one session per state, which runs every condition
        outputs = sorted(path.relative_to(self.tree / "build" / self.cell)
                         for path in (self.tree / "build" / self.cell).rglob("ngspice.out"))
        self.assertEqual(outputs, [pathlib.Path(f"state{index}/ngspice.out") for index in range(2)])
        for output in outputs:
            text = (self.tree / "build" / self.cell / output).read_text()
            markers = re.findall(r"^net_currents condition (\d+)$", text, re.M)
            self.assertEqual(markers, [str(number) for number in range(18)])

        # the table names the condition that sets each worst
        lines = written.stdout.splitlines()
        corners, supplies, temps = (line.split() for line in lines[1:4])
        heads = [f"{corner} {supplies[2 * k]} V {temps[2 * k]} C" for k, corner in enumerate(corners)]
        self.assertEqual(heads, [script.condition_label(c) for c in script.RECIPE_CONDITIONS])
        tail = next(line.split(maxsplit=19) for line in lines if line.startswith("  tail "))
        values = [float(value) for value in tail[1:19]]
        worst, named = tail[19].removeprefix("worst ").split(" at ")
        self.assertEqual(float(worst), max(values))
        self.assertEqual(values[heads.index(named)], max(values))

    def test_report_defaults_to_tt_at_3_2_volts_and_27_degrees(self):
        result = self.assertRuns("--report")
        self.assertEqual(result.stdout.splitlines()[0], f"{self.cell} at tt 3.2 V 27 C")
        self.assertTrue((self.tree / "build" / self.cell / "tt_3.2V_27C" / "state1" / "ngspice.out").is_file())

    def test_condition_options_need_report(self):
        for options in (("--temp", "125"), ("--check", "--corner", "tt"), ("--vcc", "3.36")):
            with self.subTest(options=options):
                result = self.run_script(*options)
                self.assertEqual(result.returncode, 2)
                self.assertIn("need --report", result.stderr)

    def test_failing_condition_writes_nothing(self):
        # an ngspice that fails only with the slow models at 125 C and 3.36 V, the last condition run
        self.assertEqual(script.RECIPE_CONDITIONS[-1], ("slow", 3.36, 125))
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is not on the PATH")
        wrapper = self.tree / "bin" / "ngspice"
        wrapper.parent.mkdir()
        marker = script.condition_marker(17)
        wrapper.write_text("#!/bin/sh\n"
                           f"sed -i 's/^echo {marker}$/&\\necho Error: the test stops this condition/' deck.cir\n"
                           f"exec {ngspice} \"$@\"\n")
        wrapper.chmod(0o755)
        self.environment["PATH"] = f"{wrapper.parent}{os.pathsep}{os.environ['PATH']}"
        text = self.recipe.read_text().replace("\nVCC = ", "\nVCC = 9")
        self.recipe.write_text(text)
        for options in ((), ("--check",)):
            with self.subTest(options=options):
                result = self.assertStopped(*options)
                self.assertIn("ngspice failed on state A=1 Y=1 at slow 3.36 V 125 C: Error: the test stops",
                              result.stderr)
                self.assertEqual(result.stdout, "")
        self.assertEqual(self.recipe.read_text(), text)
        earlier = (self.tree / "build" / self.cell / "state0" / "ngspice.out").read_text()
        self.assertIn(script.condition_marker(16), earlier)

    def test_missing_bias_cell_or_row_load_writes_nothing(self):
        text = self.recipe.read_text().replace("\nVCC = ", "\nVCC = 9")
        self.recipe.write_text(text)
        for name, message in (("cells/cml_bias_1/cml_bias_1.spice", "bias cell schematic"),
                              ("benches/row_load.spice", "row load")):
            path = self.tree / name
            kept = path.read_text()
            path.unlink()
            for options in ((), ("--check",), ("--report",)):
                with self.subTest(name=name, options=options):
                    result = self.assertStopped(*options)
                    self.assertEqual(result.stderr, f"net_currents: {self.cell}: {message} {name} is missing\n")
            path.write_text(kept)
        self.assertEqual(self.recipe.read_text(), text)
        self.assertFalse((self.tree / "build").exists())

    def test_bias_vb_counts_the_row_load(self):
        # ideal row loads that differ by 100 uA, which the bias cell supplies through VB
        def vb_current(load):
            (self.tree / "benches" / "row_load.spice").write_text(
                f".subckt cml_row_load VB VCC VEE\nIload VB VEE {load}\n.ends cml_row_load\n")
            self.assertRuns(cell="cml_bias_1")
            table = script.committed_currents("cml_bias_1", (self.tree / "cells/cml_bias_1/recipe.toml").read_text())
            return table["VB"]

        light, heavy = vb_current("1u"), vb_current("101u")
        self.assertGreater(heavy - light, 0.095)
        self.assertLess(heavy - light, 0.105)

    def test_missing_slicegen_writes_nothing(self):
        missing = self.tree / "target" / "release" / "slicegen"
        self.environment["SLICEGEN"] = str(missing)
        text = self.recipe.read_text().replace("\nVCC = ", "\nVCC = 9")
        self.recipe.write_text(text)
        for options in ((), ("--check",), ("--report",)):
            with self.subTest(options=options):
                result = self.assertStopped(*options)
                self.assertIn(f"net_currents: {self.cell}: slicegen is not built at {missing}", result.stderr)
        self.assertEqual(self.recipe.read_text(), text)

    def test_check_names_the_changed_net(self):
        text = self.recipe.read_text()
        self.recipe.write_text(text.replace("\nVCC = ", "\nVCC = 9"))
        result = self.run_script("--check")
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, f"{self.cell}: .*net VCC is 9")

    def test_duplicated_marker_stops_both_modes(self):
        text = self.recipe.read_text() + script.MARKER + "\n"
        self.recipe.write_text(text)
        for options in ((), ("--check",)):
            result = self.run_script(*options)
            self.assertEqual(result.returncode, 1)
            self.assertIn("marker line 2 times", result.stderr)
        self.assertEqual(self.recipe.read_text(), text)

    def test_garbled_schematic_writes_nothing(self):
        schematic = self.tree / "cells" / self.cell / f"{self.cell}.spice"
        schematic.write_text(schematic.read_text().replace("XRE degen VEE VEE", "XRE degen VEE"))
        before = self.recipe.read_text()
        for options in ((), ("--check",)):
            result = self.run_script(*options)
            self.assertEqual(result.returncode, 1)
            self.assertIn("instance XRE has 2 nets, rppd takes 3", result.stderr)
        self.assertEqual(self.recipe.read_text(), before)

    def test_check_without_recipe(self):
        self.recipe.unlink()
        result = self.run_script("--check")
        self.assertEqual(result.returncode, 1)
        self.assertIn("recipe.toml is missing", result.stderr)

    def test_at_most_three_sessions_at_once(self):
        for jobs in ("0", "4"):
            with self.subTest(jobs=jobs):
                self.assertEqual(self.run_script("--jobs", jobs).returncode, 2)

    def test_check_and_report_together(self):
        self.assertEqual(self.run_script("--check", "--report").returncode, 2)

    def test_table_and_report_together(self):
        result = self.run_script("--report", "--table")
        self.assertEqual(result.returncode, 2)
        self.assertIn("--table goes with", result.stderr)

    def test_ngspice_error(self):
        deck = "broken deck\nXQ1 a b c d nokit_device\n.control\nop\n.endc\n.end\n"
        with self.assertRaisesRegex(script.CellError, "ngspice failed on broken deck: Error: unknown subckt"):
            script.run_ngspice(self.cell, "broken deck", deck, self.tree / "broken")

    def test_hung_ngspice_fails(self):
        folder = self.tree / "fake"
        folder.mkdir()
        fake = folder / "ngspice"
        fake.write_text("#!/bin/sh\nsleep 30\n")
        fake.chmod(0o755)
        path = f"{folder}:{os.environ['PATH']}"
        with mock.patch.dict(os.environ, {"PATH": path}), mock.patch.object(script, "NGSPICE_TIMEOUT", 1):
            with self.assertRaisesRegex(script.CellError, "did not finish"):
                script.run_ngspice(self.cell, "hung deck", "hung\n.end\n", self.tree / "hung")


class FillerRunTest(unittest.TestCase):
    """Runs of a copy of the script on cml_fill_4, which has no devices and so no currents."""

    cell = "cml_fill_4"

    def setUp(self):
        self.assertTrue(SLICEGEN.is_file(), f"{SLICEGEN} is missing; run make generator")
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.tree = pathlib.Path(self.folder.name)
        for name in ("flow/net_currents.py", "flow/slicegen.py",
                     f"cells/{self.cell}/{self.cell}.spice", f"cells/{self.cell}/recipe.toml"):
            (self.tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / name, self.tree / name)
        self.recipe = self.tree / "cells" / self.cell / "recipe.toml"
        # no kit and no ngspice, which a filler never needs
        self.environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        self.environment.update(SLICEGEN=str(SLICEGEN), PATH=os.defpath)

    def run_script(self, *options):
        command = [sys.executable, str(self.tree / "flow" / "net_currents.py"), *options,
                   "--run-dir", str(self.tree / "build")]
        return subprocess.run(command, env=self.environment, capture_output=True, text=True, timeout=120)

    def test_every_mode_leaves_the_recipe_as_it_is(self):
        text = self.recipe.read_text()
        for options in ((), ("--check",), ("--report",)):
            with self.subTest(options=options):
                result = self.run_script(*options)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(result.stdout,
                                 f"{self.cell}: no devices, so no currents in cells/{self.cell}/recipe.toml\n")
        self.assertEqual(self.recipe.read_text(), text)
        self.assertFalse((self.tree / "build").exists())

    def test_currents_in_the_recipe_stop_every_mode(self):
        text = self.recipe.read_text()
        for extra in (f"\n{script.MARKER}\n", "\n[net_ma]\nVCC = 0.001\n", '\n[terminal_ma]\n"XQ1.C" = 0.001\n'):
            self.recipe.write_text(text + extra)
            for options in ((), ("--check",), ("--report",)):
                with self.subTest(extra=extra, options=options):
                    result = self.run_script(*options)
                    self.assertEqual(result.returncode, 1)
                    self.assertEqual(result.stderr, f"net_currents: {self.cell}: cells/{self.cell}/recipe.toml "
                                                    "gives currents, but the cell has no devices\n")
            self.assertEqual(self.recipe.read_text(), text + extra)

    def test_garbled_or_missing_recipe_fails(self):
        self.recipe.write_text('cell = "cml_fill_4\nsites = 4\n')
        result = self.run_script("--check")
        self.assertEqual(result.returncode, 1)
        self.assertIn("recipe.toml is not valid TOML", result.stderr)
        self.recipe.unlink()
        result = self.run_script("--check")
        self.assertEqual(result.returncode, 1)
        self.assertIn("recipe.toml is missing", result.stderr)

    def test_a_cell_with_devices_still_needs_its_states(self):
        schematic = self.tree / "cells" / self.cell / f"{self.cell}.spice"
        schematic.write_text(schematic.read_text().replace(".ends", "XR1 VCC VB VEE rppd w=1.8u l=1.82u b=0\n.ends"))
        result = self.run_script("--check")
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{self.cell}: no input states are defined", result.stderr)


if __name__ == "__main__":
    unittest.main()


class TerminalCurrentTest(unittest.TestCase):
    def setUp(self):
        self.upper = script.Device("XR1", ["VCC", "a", "VEE"], "rppd", "XR1 VCC a VEE rppd", ["1", "2", "S"])
        self.lower = script.Device("XQ1", ["a", "b", "VEE", "VEE"], "npn13g2", "XQ1 a b VEE VEE npn13G2",
                                   ["C", "B", "E", "S"])

    def point(self, amps):
        values = {script.current_vector(self.upper, 0): amps, script.current_vector(self.upper, 1): -amps,
                  script.current_vector(self.upper, 2): 1e-12,
                  script.current_vector(self.lower, 0): amps, script.current_vector(self.lower, 1): 1e-6,
                  script.current_vector(self.lower, 2): -amps - 1e-6, script.current_vector(self.lower, 3): 1e-12}
        return values

    def test_each_terminal_keeps_its_worst_state_in_either_order(self):
        low, high = ({}, self.point(0.4e-3)), ({}, self.point(0.9e-3))
        for points in ([low, high], [high, low]):
            found = script.terminal_currents([self.upper, self.lower], points)
            self.assertAlmostEqual(found["XR1.1"], 0.9)
            self.assertAlmostEqual(found["XQ1.E"], 0.901)
            self.assertAlmostEqual(found["XQ1.B"], 0.001)

    def test_substrate_terminals_are_left_out(self):
        found = script.terminal_currents([self.upper, self.lower], [({}, self.point(1e-3))])
        self.assertEqual(sorted(found), ["XQ1.B", "XQ1.C", "XQ1.E", "XR1.1", "XR1.2"])

    def test_a_current_that_is_not_finite_or_no_point_fails(self):
        values = self.point(1e-3)
        values[script.current_vector(self.lower, 0)] = math.nan
        with self.assertRaisesRegex(ValueError, "XQ1 terminal C"):
            script.terminal_currents([self.upper, self.lower], [({}, values)])
        with self.assertRaises(ValueError):
            script.terminal_currents([self.upper, self.lower], [])

    def test_recipe_holds_and_checks_the_terminal_table(self):
        nets = {"VCC": 1.0, "a": 1.0}
        terminals = {"XR1.1": 1.0, "XQ1.C": 0.5}
        text = script.updated_recipe("small", RECIPE_HEAD, nets, terminals)
        self.assertIn('[terminal_ma]\n"XQ1.C" = 0.500\n"XR1.1" = 1.000\n', text)
        self.assertEqual(script.check_recipe("small", text, nets, terminals), [])
        self.assertEqual(script.check_recipe("small", text, nets, dict(terminals, **{"XQ1.C": 0.6})),
                         ["terminal XQ1.C is 0.500 mA, the run gives 0.600 mA"])
        self.assertEqual(script.check_recipe("small", text, nets, {"XR1.1": 1.0}), ["terminal XQ1.C is not in the schematic"])
        # a rewrite keeps the table, and anything else below the marker is refused
        self.assertEqual(script.updated_recipe("small", text, nets, terminals), text)
        with self.assertRaises(script.CellError):
            script.updated_recipe("small", text + "\n[extra]\nx = 1\n", nets, terminals)

    def test_a_garbled_or_missing_terminal_table_fails_the_check(self):
        nets = {"VCC": 1.0}
        text = script.updated_recipe("small", RECIPE_HEAD, nets, {"XQ1.C": 0.5})
        with self.assertRaisesRegex(script.CellError, "terminal XQ1.C"):
            script.check_recipe("small", text.replace('"XQ1.C" = 0.500', '"XQ1.C" = "half"'), nets, {"XQ1.C": 0.5})
        with self.assertRaisesRegex(script.CellError, r"no \[terminal_ma\] entries"):
            script.check_recipe("small", script.updated_recipe("small", RECIPE_HEAD, nets), nets, {"XQ1.C": 0.5})
