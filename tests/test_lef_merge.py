"""Merged LEF pin and obstruction shapes cover exactly the metal that slicegen drew."""

import pathlib
import re
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import slicegen  # noqa: E402

DEVICES = ROOT / "build" / "devices"
RECT = re.compile(r"^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+;$")


class LefError(Exception):
    pass


def nanometres(text):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise LefError(f"not a number: {text}")


def lef_shapes(path):
    """RECTs of every pin and of OBS in a one-macro LEF, as {owner: {layer: [(x0, y0, x1, y1)]}}."""
    shapes = {}
    owner = layer = None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            owner, layer = words[1], None
        elif words[0] == "OBS":
            owner, layer = "OBS", None
        elif words[0] == "LAYER" and owner is not None:
            layer = words[1]
        elif words[0] == "RECT":
            match = RECT.match(line)
            if not match or owner is None or layer is None:
                raise LefError(f"{path.name} line {number}: unreadable RECT: {line}")
            rect = tuple(nanometres(value) for value in match.groups())
            shapes.setdefault(owner, {}).setdefault(layer, []).append(rect)
        elif words[0] == "END" and len(words) == 2 and words[1] == owner:
            owner = layer = None
    if not shapes:
        raise LefError(f"{path.name} has no RECT")
    return shapes


def drawn_shapes(cell):
    found = slicegen.run("abstract", cell, "--cells", str(ROOT / "cells"), "--devices", str(DEVICES))
    shapes = {pin: layers for pin, layers in found["pins"].items()}
    if found["obstructions"]:
        shapes["OBS"] = found["obstructions"]
    return {owner: {layer: [tuple(round(value * 1000) for value in rect) for rect in rects]
                    for layer, rects in layers.items()} for owner, layers in shapes.items()}


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*rect))
    return result


def differences(drawn, merged):
    """Owners and layers whose union differs, either way, between the drawn and the merged shapes."""
    found = []
    for owner in sorted(set(drawn) | set(merged)):
        layers = set(drawn.get(owner, {})) | set(merged.get(owner, {}))
        for layer in sorted(layers):
            before = region(drawn.get(owner, {}).get(layer, []))
            after = region(merged.get(owner, {}).get(layer, []))
            if not (before - after).is_empty():
                found.append(f"{owner} {layer}: drawn metal that the LEF misses")
            if not (after - before).is_empty():
                found.append(f"{owner} {layer}: LEF metal that was not drawn")
            pieces = merged.get(owner, {}).get(layer, [])
            area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in pieces)
            if area != after.merged().area():
                found.append(f"{owner} {layer}: LEF rectangles overlap")
    return found


def cells():
    names = sorted(path.parent.name for path in (ROOT / "cells").glob("*/recipe.toml"))
    if not names:
        raise LefError("no cells under cells/")
    return names


class MergeTest(unittest.TestCase):
    def test_every_cell_covers_the_drawn_metal_exactly(self):
        for cell in cells():
            with self.subTest(cell=cell):
                merged = lef_shapes(ROOT / "cells" / cell / f"{cell}.lef")
                self.assertEqual(differences(drawn_shapes(cell), merged), [])

    def test_changed_rectangles_are_found_both_ways(self):
        cell = cells()[0]
        merged = lef_shapes(ROOT / "cells" / cell / f"{cell}.lef")
        drawn = drawn_shapes(cell)
        layer = sorted(merged["VEE"])[0]

        # deliberate faults: one rectangle 5 nm short, one above the cell, one given twice
        short = {owner: {name: list(rects) for name, rects in layers.items()} for owner, layers in merged.items()}
        x0, y0, x1, y1 = short["VEE"][layer][0]
        short["VEE"][layer][0] = (x0, y0, x1 - 5, y1)
        self.assertIn(f"VEE {layer}: drawn metal that the LEF misses", differences(drawn, short))

        extra = {owner: dict(layers) for owner, layers in merged.items()}
        extra["VEE"] = dict(extra["VEE"], **{layer: merged["VEE"][layer] + [(0, 40000, 100, 40100)]})
        self.assertIn(f"VEE {layer}: LEF metal that was not drawn", differences(drawn, extra))

        doubled = {owner: dict(layers) for owner, layers in merged.items()}
        doubled["VEE"] = dict(doubled["VEE"], **{layer: merged["VEE"][layer] + [merged["VEE"][layer][0]]})
        self.assertIn(f"VEE {layer}: LEF rectangles overlap", differences(drawn, doubled))

    def test_unreadable_or_missing_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "garbled.lef"
            path.write_text("MACRO x\n  PIN A\n    PORT\n      LAYER Metal2 ;\n        RECT 0 0 1 ;\n")
            with self.assertRaisesRegex(LefError, "unreadable RECT"):
                lef_shapes(path)
            path.write_text("MACRO x\nEND x\n")
            with self.assertRaisesRegex(LefError, "no RECT"):
                lef_shapes(path)
            with self.assertRaises(FileNotFoundError):
                lef_shapes(pathlib.Path(folder) / "missing.lef")

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(slicegen.SlicegenError, "nocell"):
            drawn_shapes("nocell")


if __name__ == "__main__":
    unittest.main()
