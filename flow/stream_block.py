#!/usr/bin/env python3
"""Stream a routed block from its DEF to GDS, with our cells' own GDS in place of the LEF macros."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

import lefdef

FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
LAYER_MAP = FLOW_HOME / "platforms" / "ihp-sg13g2" / "sg13g2.map"
DBU = 0.001

# OpenROAD names the second and later pins of one port PORT.extraN, and KLayout labels them PORT
EXTRA_PIN = re.compile(r"\.extra\d+$")


class StreamError(Exception):
    pass


def readable(path, kind):
    if not path.is_file() or not os.access(path, os.R_OK):
        raise StreamError(f"cannot read {kind} {path}")
    return path


def read_quietly(layout, path, options):
    """Read, and return what the reader printed. KLayout prints its warnings on stdout."""
    sys.stdout.flush()
    sys.stderr.flush()
    with tempfile.TemporaryFile() as log:
        saved = os.dup(1), os.dup(2)
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            layout.read(str(path), options)
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
        log.seek(0)
        return log.read().decode(errors="replace")


def check_lef(path):
    """KLayout reads a file that holds no LEF statement as an empty LEF, so each LEF is read here first."""
    try:
        lefdef.read_lef(readable(path, "LEF"), {}, {})
    except lefdef.Unreadable as error:
        raise StreamError(str(error))
    if not re.search(r"^\s*(MACRO|SITE|LAYER|VIA)\s", path.read_text(), re.MULTILINE | re.IGNORECASE):
        raise StreamError(f"{path} holds no MACRO, SITE, LAYER or VIA")


# layer map

def label_layers(path):
    """Label layer of each metal and the layer its routing lands on, as {(layer, datatype): (layer, datatype)}."""
    routing, labels = {}, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise StreamError(f"{path} line {number}: unreadable map line: {raw.strip()}")
        name, purposes, layer = words[0], words[1].split(","), (int(words[2]), int(words[3]))
        if name == "NAME":
            metal, _, purpose = purposes[0].partition("/")
            if purpose == "PIN":
                labels[layer] = metal
        elif "NET" in purposes:
            routing[name] = layer
    if not labels:
        raise StreamError(f"{path} maps no pin labels")
    missing = sorted(metal for metal in labels.values() if metal not in routing)
    if missing:
        raise StreamError(f"{path} maps no routing of {', '.join(missing)}")
    return {label: routing[metal] for label, metal in labels.items()}


# cell GDS

def read_gds(paths):
    layouts = []
    for path in paths:
        layout = db.Layout()
        try:
            printed = read_quietly(layout, readable(path, "GDS"), db.LoadLayoutOptions())
        except RuntimeError as error:
            raise StreamError(f"cannot read GDS {path}: {first_line(error)}")
        if printed.strip():
            raise StreamError(f"reading {path}: {first_line(printed)}")
        if abs(layout.dbu - DBU) > 1e-9:
            raise StreamError(f"{path} has a database unit of {layout.dbu} um, not {DBU} um")
        if layout.cells() == 0:
            raise StreamError(f"{path} holds no cell")
        layouts.append((path, layout))
    return layouts


def check_shared(layouts):
    """Every cell name held by two or more files must have the same contents in all of them."""
    holders = {}
    for path, layout in layouts:
        for cell in layout.each_cell():
            holders.setdefault(cell.name, []).append((path, layout))

    # LayoutDiff counts a layer that only one layout has as a difference, even when it is empty
    infos = {(info.layer, info.datatype) for _, layout in layouts for info in layout.layer_infos()}
    for _, layout in layouts:
        for layer, datatype in sorted(infos):
            layout.layer(layer, datatype)

    differences = []
    shared = 0
    for name, files in sorted(holders.items()):
        if len(files) < 2:
            continue
        shared += 1
        first_path, first = files[0]
        for path, layout in files[1:]:
            if not db.LayoutDiff().compare(first.cell(name), layout.cell(name), db.LayoutDiff.NoLayerNames):
                differences.append(f"{name} differs between {first_path} and {path}")
    if differences:
        raise StreamError("; ".join(differences))
    return shared


def merged_library(layouts):
    """One copy of every cell of the given layouts, children ahead of their parents."""
    library = db.Layout()
    library.dbu = DBU
    for _, layout in layouts:
        for index in layout.each_cell_bottom_up():
            source = layout.cell(index)
            if library.has_cell(source.name):
                continue
            target = library.create_cell(source.name)
            target.copy_shapes(source)
            for instance in source.each_inst():
                array = instance.cell_inst.dup()
                array.cell_index = library.cell(instance.cell.name).cell_index()
                if instance.has_prop_id():
                    target.insert(array, library.properties_id(instance.properties()))
                else:
                    target.insert(array)
    return library


# DEF

def def_outline(path):
    """Design name, components and block pins of a DEF, each placed."""
    try:
        design = lefdef.read_def(path, None, needed=("COMPONENTS", "PINS"))
    except lefdef.Unreadable as error:
        raise StreamError(str(error))
    for component in design["COMPONENTS"]:
        if component.place is None:
            raise StreamError(f"{path} line {component.line}: component {component.name} is not placed")
    for pin in design["PINS"]:
        if not pin.placed:
            raise StreamError(f"{path}: pin {pin.name} is not placed")
    components = [(component.name, component.macro) for component in design["COMPONENTS"]]
    return design["name"], components, [pin.name for pin in design["PINS"]]


def read_def(path, lefs, library):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = DBU
    config.map_file = str(LAYER_MAP)
    config.paths_relative_to_cwd = True
    config.lef_files = [str(lef.resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = [library]

    # The DEF reader goes on past an unknown layer, via or macro with no more than a warning, and
    # each of those loses layout, so a warning stops the stream.
    layout = db.Layout()
    try:
        printed = read_quietly(layout, path, options)
    except RuntimeError as error:
        raise StreamError(f"cannot read DEF {path}: {first_line(error)}")
    warnings = [line.strip() for line in printed.splitlines() if line.strip()]
    if warnings:
        more = f" (and {len(warnings) - 1} more)" if len(warnings) > 1 else ""
        raise StreamError(f"reading {path}: {warnings[0]}{more}")
    return layout


def check_macros(layout, top, components, library):
    """Every component is placed from its GDS cell, and every placed cell holds its GDS cell exactly."""
    missing = sorted({macro for _, macro in components if not library.has_cell(macro)})
    if missing:
        raise StreamError(f"no GDS cell for {', '.join(missing)}")

    macros = {macro for _, macro in components}
    placed = sum(1 for instance in top.each_inst() if instance.cell.name in macros)
    if placed != len(components):
        raise StreamError(f"the DEF lists {len(components)} components but {placed} are placed in {top.name}")

    infos = {(info.layer, info.datatype) for target in (layout, library) for info in target.layer_infos()}
    for target in (layout, library):
        for layer, datatype in sorted(infos):
            target.layer(layer, datatype)
    for macro in sorted(macros):
        if not db.LayoutDiff().compare(layout.cell(macro), library.cell(macro), db.LayoutDiff.NoLayerNames):
            raise StreamError(f"{macro} in the stream is not its GDS cell")


def check_labels(layout, top, pins, labels):
    """Every block pin is labelled on its label layer over a shape of its metal in the top cell."""
    metal = {}
    for label, routing in labels.items():
        index = layout.find_layer(*routing)
        metal[label] = db.Region(top.shapes(index)) if index is not None else db.Region()
    found = set()
    for label in labels:
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            if any(polygon.inside(db.Point(point.x, point.y)) for polygon in metal[label].each()):
                found.add(shape.text.string)
    unlabelled = sorted({EXTRA_PIN.sub("", pin) for pin in pins} - found)
    if unlabelled:
        raise StreamError(f"no label on pin metal in {top.name} for {', '.join(unlabelled)}")


# stream

def stream(def_path, top_name, lefs, gds_paths, out):
    readable(LAYER_MAP, "layer map")
    for lef in lefs:
        check_lef(lef)
    readable(def_path, "DEF")
    labels = label_layers(LAYER_MAP)

    layouts = read_gds(gds_paths)
    shared = check_shared(layouts)
    library = merged_library(layouts)
    if library.has_cell(top_name):
        raise StreamError(f"the GDS files hold a cell {top_name}, the name of the block")

    design, components, pins = def_outline(def_path)
    if design != top_name:
        raise StreamError(f"{def_path} holds design {design}, not {top_name}")
    layout = read_def(def_path, lefs, library)
    top = layout.cell(top_name)
    if top is None:
        raise StreamError(f"no cell {top_name} after reading {def_path}")
    stray = sorted(cell.name for cell in layout.top_cells() if cell.name != top_name)
    if stray:
        raise StreamError(f"cells outside {top_name} after reading {def_path}: {', '.join(stray)}")
    check_macros(layout, top, components, library)
    check_labels(layout, top, pins, labels)

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(str(partial), options)
    except RuntimeError as error:
        partial.unlink(missing_ok=True)
        raise StreamError(f"cannot write {out}: {first_line(error)}")
    partial.replace(out)
    return len(components), shared, len(pins)


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"stream_block: {message}", file=sys.stderr)
        sys.exit(1)


def main():
    parser = Parser(description="Stream a routed block DEF to GDS with our cells' GDS merged in.")
    parser.add_argument("--def", dest="def_path", type=Path, required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", type=Path, action="append", required=True)
    parser.add_argument("--gds", type=Path, action="append", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    # An old stream is removed first, so a failed run leaves none behind.
    try:
        if args.out.resolve() in {path.resolve() for path in [args.def_path, *args.lef, *args.gds]}:
            raise StreamError(f"the output {args.out} is one of the inputs")
        try:
            args.out.unlink(missing_ok=True)
        except OSError as error:
            raise StreamError(f"cannot remove the old {args.out}: {error.strerror}")
        placed, shared, pins = stream(args.def_path, args.top, args.lef, args.gds, args.out)
    except StreamError as error:
        print(f"stream_block: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"stream_block: {args.out} holds {args.top} with {placed} placed cells from {len(args.gds)} GDS files, "
          f"{shared} cells held by more than one file and identical, {pins} pins labelled")
    return 0


if __name__ == "__main__":
    sys.exit(main())
