"""flow/stream_block.py: DEF to GDS with our cells' GDS in place of the LEF macros."""

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import stream_block  # noqa: E402

SCRIPT = ROOT / "flow" / "stream_block.py"
CASES = ROOT / "tests" / "cases" / "stream"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
TECH_LEF = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
BLOCK_DEF = (CASES / "block.def").read_text()

# kit layers of the layer map
METAL1, METAL1_PIN, METAL1_TEXT, METAL1_OBS = (8, 0), (8, 2), (8, 25), (8, 4)
METAL2, METAL2_PIN, METAL2_TEXT, METAL2_OBS = (10, 0), (10, 2), (10, 25), (10, 4)
VIA1 = (19, 0)
ACTIV = (1, 0)
CONT = (6, 0)
BOUNDARY = (189, 4)

# LEF shapes of the macros at their places in block.def, in nm
LEF_PINS = [
    (960, 2000, 1280, 3000), (3360, 2000, 3680, 3000),          # b1 N at (0, 0)
    (5760, 9480, 6080, 10480), (8160, 9480, 8480, 10480),       # l1 FS at (4800, 6240)
    (13120, 2000, 13440, 3000), (10720, 2000, 11040, 3000),     # b2 FN at (9600, 0)
]
LEF_OBSTRUCTIONS = [
    (METAL1, (500, 4000, 4300, 4500)),
    (METAL2, (6800, 10980, 7600, 11980)),
    (METAL1, (10100, 4000, 13900, 4500)),
]


def device(layout, variant=None):
    """The subcell that both cell GDS hold; a variant differs from it by one shape, text or instance."""
    contact = layout.create_cell("tiny_contact")
    contact.shapes(layout.layer(*CONT)).insert(db.Box(0, 0, 160, 160))
    cell = layout.create_cell("tiny_npn")
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 500, 300))
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(50, 50, 450, 250))
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("E", db.Trans(db.Vector(250, 150))))
    cell.insert(db.CellInstArray(contact.cell_index(), db.Trans(db.Vector(100, 100))))
    if variant == "shape":
        cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 500, 310))
    elif variant == "text":
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("B", db.Trans(db.Vector(250, 150))))
    elif variant == "instance":
        cell.insert(db.CellInstArray(contact.cell_index(), db.Trans(db.Vector(300, 100))))
    return cell


def write_cell(folder, name, variant=None):
    """A 4.8 um by 6.24 um cell with a Metal1 mark near its origin and the shared device."""
    layout = db.Layout()
    layout.dbu = 0.001
    npn = device(layout, variant)
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, 4800, 6240))
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(200, 200, 1000, 600))
    cell.shapes(layout.layer(*METAL2)).insert(db.Box(960, 2000, 1280, 3000))
    cell.shapes(layout.layer(*METAL2)).insert(db.Box(3360, 2000, 3680, 3000))
    cell.insert(db.CellInstArray(npn.cell_index(), db.Trans(db.Vector(2000, 1000))))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(folder, def_text=BLOCK_DEF, gds=None, lefs=None, top="tiny_block", def_path=None):
    if def_path is None:
        def_path = folder / "block.def"
        def_path.write_text(def_text)
    if gds is None:
        gds = [write_cell(folder, "tiny_buf"), write_cell(folder, "tiny_latch")]
    if lefs is None:
        lefs = [CASES / "tech.lef", CASES / "cells.lef"]
    out = folder / "out" / f"{top}.gds"
    command = ["/usr/bin/python3", str(SCRIPT), "--def", str(def_path), "--top", top, "--out", str(out)]
    for lef in lefs:
        command += ["--lef", str(lef)]
    for path in gds:
        command += ["--gds", str(path)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result, out


def variant(old, new):
    if old not in BLOCK_DEF:
        raise AssertionError(f"block.def has no {old!r}")
    return BLOCK_DEF.replace(old, new, 1)


def flat(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


class StreamTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="stream_block_")
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def passes(self, result, out):
        self.assertEqual(result.returncode, 0, result.stderr)
        layout = db.Layout()
        layout.read(str(out))
        return layout

    def fails(self, result, out, *words):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        lines = result.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertTrue(lines[0].startswith("stream_block: "), lines[0])
        for word in words:
            self.assertIn(word, lines[0])
        self.assertFalse(out.exists())
        return lines[0]


class Merge(StreamTest):
    def test_shared_subcell_is_kept_once(self):
        layout = self.passes(*run(self.folder))
        names = sorted(cell.name for cell in layout.each_cell())
        self.assertEqual([name for name in names if name.startswith("tiny_")],
                         ["tiny_block", "tiny_buf", "tiny_contact", "tiny_latch", "tiny_npn"])
        self.assertEqual(layout.top_cell().name, "tiny_block")
        self.assertEqual(len(layout.top_cells()), 1)

    def test_cells_at_their_places_and_orientations(self):
        layout = self.passes(*run(self.folder))
        top = layout.top_cell()
        placed = sorted((instance.cell.name, str(instance.trans), instance.bbox())
                        for instance in top.each_inst() if instance.cell.name.startswith("tiny_"))
        self.assertEqual(placed, [
            ("tiny_buf", "m90 14400,0", db.Box(9600, 0, 14400, 6240)),
            ("tiny_buf", "r0 0,0", db.Box(0, 0, 4800, 6240)),
            ("tiny_latch", "m0 4800,12480", db.Box(4800, 6240, 9600, 12480)),
        ])

        # the mark near each cell's origin moves with the flip
        marks = flat(layout, METAL1) & db.Region(db.Box(0, 0, 14400, 12480))
        for box in (db.Box(200, 200, 1000, 600), db.Box(5000, 11880, 5800, 12280), db.Box(13400, 200, 14200, 600)):
            self.assertTrue((db.Region(box) - marks).is_empty(), box)

    def test_routing_lands_on_kit_layers(self):
        layout = self.passes(*run(self.folder))
        top = layout.top_cell()

        def boxes(layer):
            index = layout.find_layer(*layer)
            return [shape.bbox() for shape in top.shapes(index).each()] if index is not None else []

        metal2_wire = db.Box(5820, 3500, 6020, 10080)
        metal1_wire = db.Box(3440, 3520, 6000, 3680)
        rail = db.Box(0, 5940, 14400, 6540)
        self.assertIn(metal2_wire, boxes(METAL2))
        self.assertIn(metal1_wire, boxes(METAL1))
        self.assertIn(rail, boxes(METAL1))
        for layer in (METAL1, METAL1_PIN, METAL2_PIN, METAL1_OBS, METAL2_OBS, VIA1):
            self.assertNotIn(metal2_wire, boxes(layer), layer)
        cuts = flat(layout, VIA1)
        self.assertEqual(sorted(str(polygon.bbox().center()) for polygon in cuts.each()),
                         ["3520,3600", "5920,3600", "8320,9000"])

    def test_block_pins_labelled_on_their_metal(self):
        layout = self.passes(*run(self.folder))
        top = layout.top_cell()
        labels = {}
        for layer in (METAL1_TEXT, METAL2_TEXT):
            for shape in top.shapes(layout.find_layer(*layer)).each(db.Shapes.STexts):
                labels[shape.text.string] = (layer, str(shape.text.trans.disp))
        self.assertEqual(labels, {
            "IN": (METAL2_TEXT, "1120,150"),
            "OUT": (METAL1_TEXT, "14250,9000"),
            "VCC": (METAL1_TEXT, "300,6240"),
        })
        for layer, box in ((METAL2_PIN, db.Box(1020, 0, 1220, 300)), (METAL1_PIN, db.Box(14100, 8920, 14400, 9080))):
            self.assertIn(box, [shape.bbox() for shape in top.shapes(layout.find_layer(*layer)).each()])

    def test_no_lef_geometry_of_the_macros(self):
        buf, latch = write_cell(self.folder, "tiny_buf"), write_cell(self.folder, "tiny_latch")
        layout = self.passes(*run(self.folder, gds=[buf, latch]))
        for layer in (METAL1_OBS, METAL2_OBS):
            self.assertTrue(flat(layout, layer).is_empty(), layer)

        # the test cells draw nothing on the pin purpose, and the block pins lie clear of the cell pins
        pins = flat(layout, METAL1_PIN) + flat(layout, METAL2_PIN)
        for box in LEF_PINS:
            self.assertTrue((pins & db.Region(db.Box(*box))).is_empty(), box)
        for layer, box in LEF_OBSTRUCTIONS:
            self.assertTrue((flat(layout, layer) & db.Region(db.Box(*box))).is_empty(), box)

        # each placed cell holds exactly its GDS
        for path in (buf, latch):
            source = db.Layout()
            source.read(str(path))
            name = source.top_cell().name
            for target in (source, layout):
                for info in list(source.layer_infos()) + list(layout.layer_infos()):
                    target.layer(info.layer, info.datatype)
            self.assertTrue(db.LayoutDiff().compare(layout.cell(name), source.cell(name), db.LayoutDiff.NoLayerNames), name)

    def test_real_cells_share_identical_devices(self):
        """cml_buf_1 and cml_latch_1 from `make`, on the platform's tech LEF."""
        gds = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in ("cml_buf_1", "cml_latch_1")]
        lefs = [TECH_LEF, ROOT / "cells" / "cml_site.lef",
                ROOT / "cells" / "cml_buf_1" / "cml_buf_1.lef", ROOT / "cells" / "cml_latch_1" / "cml_latch_1.lef"]
        result, out = run(self.folder, gds=gds, lefs=lefs, top="real_cells", def_path=CASES / "real_cells.def")
        layout = self.passes(result, out)
        names = [cell.name for cell in layout.each_cell()]
        self.assertIn("npn13G2_nx1", names)
        self.assertEqual([name for name in names if "$" in name], [])

        # the cells reach past their frames, so the flipped one is found by its prBoundary
        boundary = layout.find_layer(*BOUNDARY)
        flipped = [(instance.cell.name, str(instance.cell.bbox_per_layer(boundary).transformed(instance.trans)))
                   for instance in layout.top_cell().each_inst() if str(instance.trans) == "m0 0,60480"]
        self.assertEqual(flipped, [("cml_latch_1", "(0,30240;27840,60480)")])


class SharedCells(StreamTest):
    def differs(self, kind, order=1):
        gds = [write_cell(self.folder, "tiny_buf"), write_cell(self.folder, "tiny_latch", kind)][::order]
        result, out = run(self.folder, gds=gds)
        return self.fails(result, out, "tiny_npn", "tiny_buf.gds", "tiny_latch.gds")

    def test_one_shape_differs(self):
        self.differs("shape")

    def test_one_shape_differs_other_order(self):
        self.differs("shape", -1)

    def test_one_text_differs(self):
        self.differs("text")

    def test_one_instance_differs(self):
        self.differs("instance")


class BadInput(StreamTest):
    def test_macro_without_gds_cell(self):
        self.fails(*run(self.folder, variant("- b2 tiny_buf", "- b2 tiny_nogds")), "tiny_nogds")

    def test_macro_in_neither_lef_nor_gds(self):
        self.fails(*run(self.folder, variant("- b2 tiny_buf", "- b2 tiny_nowhere")), "tiny_nowhere")

    def test_missing_gds_file(self):
        gds = [write_cell(self.folder, "tiny_buf"), self.folder / "tiny_latch.gds"]
        self.fails(*run(self.folder, gds=gds), "tiny_latch.gds")

    def test_garbled_gds_file(self):
        garbled = self.folder / "tiny_latch.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
        self.fails(*run(self.folder, gds=[write_cell(self.folder, "tiny_buf"), garbled]), "tiny_latch.gds")

    def test_missing_def(self):
        self.fails(*run(self.folder, def_path=self.folder / "none.def"), "none.def")

    def test_missing_lef(self):
        self.fails(*run(self.folder, lefs=[CASES / "tech.lef", self.folder / "none.lef"]), "none.lef")

    def test_lef_with_no_statement(self):
        empty = self.folder / "empty.lef"
        empty.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
        self.fails(*run(self.folder, lefs=[CASES / "tech.lef", CASES / "cells.lef", empty]), "empty.lef holds no MACRO")

    def test_lef_not_a_lef(self):
        junk = self.folder / "junk.lef"
        junk.write_text("this is no LEF\n")
        self.fails(*run(self.folder, lefs=[CASES / "tech.lef", CASES / "cells.lef", junk]), "junk.lef")

    def test_lef_rect_cut_short(self):
        broken = self.folder / "broken.lef"
        broken.write_text((CASES / "cells.lef").read_text().replace("RECT 0.96 2 1.28 3 ;", "RECT 0.96 2 1.28 ;", 1))
        self.fails(*run(self.folder, lefs=[CASES / "tech.lef", broken]), "broken.lef")

    def test_output_over_an_input(self):
        buf = write_cell(self.folder, "tiny_buf")
        command = ["/usr/bin/python3", str(SCRIPT), "--def", str(CASES / "block.def"), "--top", "tiny_block",
                   "--lef", str(CASES / "tech.lef"), "--lef", str(CASES / "cells.lef"),
                   "--gds", str(buf), "--gds", str(write_cell(self.folder, "tiny_latch")), "--out", str(buf)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 1)
        self.assertIn("one of the inputs", result.stderr)
        self.assertTrue(buf.exists())

    def test_def_not_a_def(self):
        self.fails(*run(self.folder, "this is no DEF\n"))

    def test_def_cut_short(self):
        self.fails(*run(self.folder, BLOCK_DEF[:BLOCK_DEF.index("NEW Metal1 ( 3520")]), "cut off before its ';'")

    def test_def_without_end_design(self):
        self.fails(*run(self.folder, BLOCK_DEF[:BLOCK_DEF.index("NETS 3")]), "END DESIGN")

    def test_def_point_not_closed(self):
        self.fails(*run(self.folder, variant("( 4800 6240 ) FS", "( 4800 6240 FS")), "+ PLACED in component l1 has 4 arguments")

    def test_def_unknown_via(self):
        self.fails(*run(self.folder, variant("( 3520 3600 ) Via1_square", "( 3520 3600 ) Via9_square")), "Via9_square")

    def test_def_unknown_layer(self):
        self.fails(*run(self.folder, variant("ROUTED Metal2 ( 1120 0 )", "ROUTED Metal7 ( 1120 0 )")), "Metal7")

    def test_def_component_not_placed(self):
        self.fails(*run(self.folder, variant("+ FIXED ( 9600 0 ) FN", "+ UNPLACED")), "b2")

    def test_def_component_count(self):
        self.fails(*run(self.folder, variant("COMPONENTS 3 ;", "COMPONENTS 4 ;")), "COMPONENTS")

    def test_pin_not_placed(self):
        self.fails(*run(self.folder, variant("+ PLACED ( 14250 9000 ) N", "")), "OUT")

    def test_pin_on_a_layer_without_labels(self):
        self.fails(*run(self.folder, variant("+ LAYER Metal1 ( -150 -80 )", "+ LAYER Via1 ( -150 -80 )")), "Via1")

    def test_top_name_differs_from_design(self):
        result, out = run(self.folder, top="other_block")
        self.fails(result, out, "tiny_block", "other_block")

    def test_top_name_taken_by_a_cell(self):
        self.fails(*run(self.folder, variant("DESIGN tiny_block", "DESIGN tiny_npn"), top="tiny_npn"), "tiny_npn")

    def test_failure_removes_old_output(self):
        out = self.folder / "out" / "tiny_block.gds"
        out.parent.mkdir()
        out.write_bytes(b"old")
        self.fails(*run(self.folder, variant("- b2 tiny_buf", "- b2 tiny_nogds")))


class Labels(unittest.TestCase):
    """The label check on its own, since the DEF reader warns before a pin can go unlabelled."""

    def setUp(self):
        self.layout = db.Layout()
        self.top = self.layout.create_cell("tiny_block")
        self.top.shapes(self.layout.layer(*METAL1)).insert(db.Box(0, 0, 300, 160))
        self.labels = stream_block.label_layers(stream_block.LAYER_MAP)

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def test_label_on_its_metal(self):
        self.label("OUT", 150, 80)
        stream_block.check_labels(self.layout, self.top, ["OUT", "OUT.extra1"], self.labels)

    def test_label_on_the_metal_edge(self):
        self.label("OUT", 300, 160)
        stream_block.check_labels(self.layout, self.top, ["OUT"], self.labels)

    def test_label_just_off_its_metal(self):
        self.label("OUT", 301, 80)
        with self.assertRaisesRegex(stream_block.StreamError, "for OUT$"):
            stream_block.check_labels(self.layout, self.top, ["OUT"], self.labels)

    def test_label_on_another_metal(self):
        self.top.shapes(self.layout.layer(*METAL2_TEXT)).insert(db.Text("OUT", db.Trans(db.Vector(150, 80))))
        with self.assertRaisesRegex(stream_block.StreamError, "for OUT$"):
            stream_block.check_labels(self.layout, self.top, ["OUT"], self.labels)

    def test_pin_without_label(self):
        self.label("OUT", 150, 80)
        with self.assertRaisesRegex(stream_block.StreamError, "for IN$"):
            stream_block.check_labels(self.layout, self.top, ["OUT", "IN"], self.labels)


class LayerMap(unittest.TestCase):
    def test_kit_map(self):
        labels = stream_block.label_layers(stream_block.LAYER_MAP)
        self.assertEqual(labels[METAL1_TEXT], METAL1)
        self.assertEqual(labels[(134, 25)], (134, 0))
        self.assertEqual(len(labels), 7)

    def test_garbled_map(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "garbled.map"
            path.write_text("Metal1 NET,SPNET 8\n")
            with self.assertRaises(stream_block.StreamError):
                stream_block.label_layers(path)

    def test_map_without_labels(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "plain.map"
            path.write_text("Metal1 NET,SPNET,PIN 8 0\n")
            with self.assertRaises(stream_block.StreamError):
                stream_block.label_layers(path)


if __name__ == "__main__":
    unittest.main()
