#!/usr/bin/env python3
"""Checks the space beside wide TopMetal2 lines (TM2.bR) of a GDS, with shielding off."""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

import lefdef
import stream_block
from lefdef import Unreadable

# kit layers (layers_def.drc of the kit's KLayout DRC)
TOPMETAL2 = (134, 0)
IND = (27, 0)
RULE_FILES = ("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
              "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULE_KEYS = ("TM2_bR", "TM2_bR_w", "TM2_bR_cr")


def rule_file():
    """The kit's rule values, in the order that its run_drc.py tries them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Unreadable("PDK_ROOT is not set, so the kit's rule values cannot be read")
    for name in RULE_FILES:
        path = Path(pdk_root) / "ihp-sg13g2" / name
        if path.is_file():
            return path
    raise Unreadable(f"no rule file of the ihp-sg13g2 kit under {pdk_root}")


def read_rule(path):
    try:
        rules = json.loads(Path(path).read_text())["drc_rules"]
        space, width, run = (float(rules[key]) for key in RULE_KEYS)
    except OSError as error:
        raise Unreadable(f"cannot read {path} ({error.strerror})")
    except (ValueError, KeyError, TypeError) as error:
        raise Unreadable(f"{path} has no usable {', '.join(RULE_KEYS)} under drc_rules ({error})")
    if min(space, width, run) <= 0:
        raise Unreadable(f"{path} gives TM2.bR a space, width or run that is not positive")
    return space, width, run


def top_cell(layout, gds, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Unreadable(f"{gds} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{gds} has {len(tops)} top cells, so --top must name one")
    return tops[0]


def layer(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check(gds, top=None, rules=None):
    space, width, run = read_rule(rules or rule_file())
    try:
        [(_, layout)] = stream_block.read_gds([Path(gds)])
    except stream_block.StreamError as error:
        raise Unreadable(str(error))
    cell = top_cell(layout, gds, top)

    # the kit's construction: lines wider than the width outside IND, and any TopMetal2 beside them
    dbu = layout.dbu
    metal = layer(layout, cell, TOPMETAL2)
    metal.merge()
    half = round(width / 2 / dbu)
    wide = (metal - layer(layout, cell, IND)).sized(-half).sized(half)

    # Shielding stays off. With it on, as in the kit's deck, KLayout reports nothing between two
    # lines that are both wide.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)

    # each pair of lines comes once from each side
    places = {}
    for pair in pairs.each():
        places[tuple(sorted((ends(pair.first), ends(pair.second))))] = pair

    findings = []
    for key in sorted(places):
        pair = places[key]
        centre = pair.bbox().center()
        findings.append(f"TM2.bR: {pair.distance() * dbu:.3f} um of space beside a line wider than {width:g} um, "
                        f"over a run of {projection(pair) * dbu:.2f} um, at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) "
                        f"in {cell.name}; the least is {space:g} um")
    counts = (f"{cell.name}: {lefdef.plural(metal.count(), 'TopMetal2 shape')}, "
              f"{wide.count()} wider than {width:g} um, space of at least {space:g} um beside them "
              f"over runs of more than {run:g} um")
    return findings, counts


def ends(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def projection(pair):
    """Length of the second edge's projection onto the first that lies within the first."""
    first, second = pair.first, pair.second
    length = first.length()
    along = [((point.x - first.p1.x) * first.dx() + (point.y - first.p1.y) * first.dy()) / length
             for point in (second.p1, second.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def main(arguments=None):
    parser = lefdef.Parser(prog="tm2_space", description=__doc__)
    parser.add_argument("gds", help="the layout")
    parser.add_argument("--top", help="the cell to check, when the GDS has more than one top cell")
    parser.add_argument("--rules", help="a JSON of rule values in the kit's form, instead of the kit's own")
    parsed = parser.parse_args(arguments)
    return lefdef.verdict("tm2_space", lambda: check(parsed.gds, parsed.top, parsed.rules))


if __name__ == "__main__":
    sys.exit(main())
