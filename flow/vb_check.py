#!/usr/bin/env python3
"""Checks the per-row VB nets, VB tracks and tails of a placed and routed block in its DEF against the cell LEFs."""

import collections
import re
import sys

import slicegen
from lefdef import DEF_UNITS, ROW_ORIENTS, Parser, Unreadable, listed, plural, read_def, read_lef, verdict
from row_load import LIMIT_TAILS, LIMIT_TRACK_UM

VB = "VB"
TURNED = {"E", "W", "FE", "FW"}
LIMIT_TRACK = round(LIMIT_TRACK_UM * DEF_UNITS)


def row_end(row, sites):
    return row.x + (row.count - 1) * row.step + sites[row.site][0]


def row_of(component, macro, rows, sites):
    """The one row that holds the component, or None and why not."""
    x, y, orient = component.place
    reasons, found = [], []
    for row in rows:
        if row.y != y:
            continue
        site_height = sites[row.site][1]
        end = row_end(row, sites)
        if orient not in ROW_ORIENTS[row.orient]:
            reasons.append(f"{orient} does not fit {row.orient} row {row.name}")
        elif macro.height != site_height:
            reasons.append(f"it is {macro.height} tall and row {row.name} is {site_height}")
        elif x < row.x or x + macro.width > end:
            reasons.append(f"x {x} to {x + macro.width} leaves row {row.name} (x {row.x} to {end})")
        elif row.step and (x - row.x) % row.step:
            reasons.append(f"x {x} is off the site grid of row {row.name}")
        else:
            found.append(row)
    if len(found) == 1:
        return found[0], None
    if found:
        return None, "sits in rows " + " and ".join(row.name for row in found)
    if not reasons:
        return None, f"sits in no row, because no ROW starts at y {y}"
    return None, "sits in no row, because " + ", and ".join(reasons)


def overlaps_row(component, macro, row, sites):
    x, y, orient = component.place
    width, height = (macro.height, macro.width) if orient in TURNED else (macro.width, macro.height)
    return x < row_end(row, sites) and x + width > row.x and y < row.y + sites[row.site][1] and y + height > row.y


def track_findings(row, cells, macros, sites, bias):
    """The row's start cell, then every gap and overlap of its VB track from left to right."""
    site_width = sites[row.site][0]

    def length(units):
        if units % site_width:
            return f"{units} DEF units"
        return plural(units // site_width, "site")

    cells = sorted(cells, key=lambda cell: (cell.place[0], cell.name))
    findings = []
    if cells[0].macro != bias:
        findings.append(f"row {row.name} starts with {cells[0].name} ({cells[0].macro}), not {bias}")

    reach, last = row.x, None
    for cell in cells:
        left = cell.place[0]
        right = left + macros[cell.macro].width
        if left > reach:
            where = f"between {last.name} and {cell.name}" if last else f"before {cell.name}"
            findings.append(f"row {row.name} has a gap of {length(left - reach)} in its {VB} track "
                            f"from x {reach} to {left}, {where}")
        elif left < reach:
            findings.append(f"row {row.name} has {last.name} and {cell.name} overlapping by "
                            f"{length(min(reach, right) - left)} from x {left} to {min(reach, right)}")
        if right > reach:
            reach, last = right, cell
    end = row_end(row, sites)
    if reach < end:
        findings.append(f"row {row.name} has a gap of {length(end - reach)} in its {VB} track "
                        f"from x {reach} to {end}, after {last.name}")
    return findings


def tails_of(macro, schematic_paths):
    """Number of npn13G2 whose base is on VB in the macro's schematic, the one given file that defines it."""
    heading = re.compile(rf"^\s*\.subckt\s+{re.escape(macro)}\s", re.I | re.M)
    holders = []
    for path in schematic_paths:
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError as error:
            raise Unreadable(f"cannot read schematic {path}: {error.strerror}")
        if heading.search(text):
            holders.append(path)
    if not holders:
        raise Unreadable(f"no schematic given defines {macro}, so its tails are not known")
    if len(holders) > 1:
        raise Unreadable(f"{macro} is defined in {len(holders)} schematics: {', '.join(holders)}")
    try:
        found = slicegen.schematic(macro, holders[0])
    except slicegen.SlicegenError as error:
        raise Unreadable(f"cannot read {macro}: {str(error).removeprefix(f'cell {macro}: ')}")
    if VB not in found["ports"]:
        raise Unreadable(f"the schematic of {macro} in {holders[0]} has no port {VB}")
    return sum(1 for device in found["devices"] if device["model"].lower() == "npn13g2"
               and dict(zip(device["terminals"], device["nets"])).get("B") == VB)


def limit_findings(row, cells, macros, tails, bias):
    """The row's tail count and its track length from the bias cell's left edge to the farthest tail."""
    biases = [cell for cell in cells if cell.macro == bias]
    if len(biases) != 1:
        return [], None
    driver = biases[0]
    left, right = driver.place[0], driver.place[0] + macros[bias].width
    count, length = 0, 0
    for cell in cells:
        if cell.macro == bias or not tails[cell.macro]:
            continue
        count += tails[cell.macro]
        start, end = cell.place[0], cell.place[0] + macros[cell.macro].width
        length = max(length, end - left if start >= left else right - start)
    serves = (f"row {row.name}: {driver.name} ({bias}) serves {plural(count, 'tail')} over "
              f"{length / DEF_UNITS:.2f} um of {VB} track")
    findings = []
    if count > LIMIT_TAILS:
        findings.append(f"{serves}, past the limit of {LIMIT_TAILS} tails")
    if length > LIMIT_TRACK:
        findings.append(f"{serves}, past the limit of {LIMIT_TRACK / DEF_UNITS:.2f} um")
    return findings, (count, length)


def check(def_path, lef_paths, bias, schematic_paths):
    macros, sites = {}, {}
    for path in lef_paths:
        read_lef(path, macros, sites)
    if bias not in macros:
        raise Unreadable(f"bias macro {bias} is in no LEF")
    if VB not in macros[bias].pins:
        raise Unreadable(f"bias macro {bias} has no pin {VB}")
    design = read_def(def_path, sites)

    def garbled(line, message):
        raise Unreadable(f"cannot read DEF {def_path}: line {line}: {message}")

    components = {}
    for component in design["COMPONENTS"]:
        if component.name in components:
            garbled(component.line, f"component {component.name} is listed twice")
        if component.macro not in macros:
            garbled(component.line, f"component {component.name} is of macro {component.macro}, which no LEF defines")
        components[component.name] = component

    # every pin's nets, and every net in either section
    nets = collections.defaultdict(dict)
    pin_nets = collections.defaultdict(set)
    net_pins = collections.defaultdict(set)
    for section in ("SPECIALNETS", "NETS"):
        for net in design[section]:
            if section in nets[net.name]:
                garbled(net.line, f"net {net.name} is listed twice in {section}")
            nets[net.name][section] = net
            for name, pin in net.pins:
                if name == "*":
                    members = [component for component in components.values() if pin in macros[component.macro].pins]
                elif name not in components:
                    garbled(net.line, f"net {net.name} holds {name}/{pin}, and there is no component {name}")
                else:
                    members = [components[name]]
                    if pin not in macros[members[0].macro].pins:
                        garbled(net.line, f"net {net.name} holds {name}/{pin}, and macro {members[0].macro} "
                                f"has no pin {pin}")
                for member in members:
                    pin_nets[member.name, pin].add(net.name)
                    net_pins[net.name].add((member.name, pin))
    block_pin_nets = collections.defaultdict(set)
    for name, net, _ in design["PINS"]:
        block_pin_nets[net].add(name)
    for net in nets:
        for entry in nets[net].values():
            block_pin_nets[net].update(entry.block_pins)

    findings = []
    biased = sorted(component.name for component in components.values() if VB in macros[component.macro].pins)
    if not biased:
        findings.append(f"no component has a pin {VB}")

    # every VB pin on exactly one net, every biased component in a row
    rows_of = {}
    vb_net_of = {}
    for name in biased:
        component = components[name]
        label = f"{name} ({component.macro})"
        on = sorted(pin_nets[name, VB])
        if not on:
            findings.append(f"{VB} pin of {label} is on no net")
        elif len(on) > 1:
            findings.append(f"{VB} pin of {label} is on {len(on)} nets: {', '.join(listed(on))}")
        else:
            vb_net_of[name] = on[0]
        if component.place is None:
            findings.append(f"{label} is not placed")
            continue
        row, reason = row_of(component, macros[component.macro], design["rows"], sites)
        if row is None:
            x, y, orient = component.place
            findings.append(f"{label} at ( {x} {y} ) {orient} {reason}")
        else:
            rows_of[name] = row

    # what each VB net holds
    vb_nets = sorted({net for name in biased for net in pin_nets[name, VB]})
    for net in vb_nets:
        members = sorted(name for name, pin in net_pins[net] if pin == VB)
        others = sorted(f"{name}/{pin}" for name, pin in net_pins[net] if pin != VB)
        if others:
            what = f"is not a {VB} pin" if len(others) == 1 else f"are not {VB} pins"
            findings.append(f"net {net} holds {', '.join(listed(others))}, which {what}")
        for pin in sorted(block_pin_nets[net]):
            findings.append(f"net {net} holds block pin {pin}")

        spans = collections.defaultdict(list)
        for name in members:
            if name in rows_of:
                spans[rows_of[name].name].append(name)
        if len(spans) > 1:
            findings.append(f"net {net} spans rows {' and '.join(sorted(spans))} ("
                            + ", ".join(f"{row}: {' '.join(listed(spans[row]))}" for row in sorted(spans)) + ")")

        biases = [name for name in members if components[name].macro == bias]
        if not biases:
            findings.append(f"net {net} holds no {bias}")
        elif len(biases) > 1:
            findings.append(f"net {net} holds {len(biases)} {bias} ({', '.join(listed(biases))}), not exactly one")

        regular, special = nets[net].get("NETS"), nets[net].get("SPECIALNETS")
        if regular is not None:
            findings.append(f"net {net} is listed in NETS (line {regular.line}), so it is not marked special")
            if regular.wiring:
                findings.append(f"net {net} has router wiring in NETS (line {regular.line}): "
                                + ", ".join(regular.wiring))
        if special is not None and special.wiring:
            findings.append(f"net {net} has special wiring in SPECIALNETS (line {special.line}): "
                            + ", ".join(special.wiring) + ", and the flow draws none")

    # one VB net a row
    row_nets = collections.defaultdict(set)
    for name, row in rows_of.items():
        if name in vb_net_of:
            row_nets[row.name].add(vb_net_of[name])
    for row in sorted(row_nets):
        if len(row_nets[row]) > 1:
            findings.append(f"row {row} has {VB} pins on {len(row_nets[row])} nets: {', '.join(sorted(row_nets[row]))}")

    # one unbroken VB track a row, from its bias cell on
    row_cells = collections.defaultdict(list)
    for name, row in rows_of.items():
        row_cells[row].append(components[name])
    strangers = collections.defaultdict(list)
    for component in sorted(components.values(), key=lambda component: component.name):
        if component.place is None or VB in macros[component.macro].pins:
            continue
        for row in row_cells:
            if overlaps_row(component, macros[component.macro], row, sites):
                strangers[row].append(component)
    tails = {macro: tails_of(macro, schematic_paths)
             for macro in sorted({cell.macro for cells in row_cells.values() for cell in cells}) if macro != bias}
    most = [0, 0]
    for row in sorted(row_cells, key=lambda row: (row.name, row.line)):
        findings.extend(track_findings(row, row_cells[row], macros, sites, bias))
        for component in strangers[row]:
            x, y, orient = component.place
            findings.append(f"{component.name} ({component.macro}) at ( {x} {y} ) {orient} sits in row {row.name} "
                            f"and has no {VB} pin")

        # row limit of one bias cell
        limits, served = limit_findings(row, row_cells[row], macros, tails, bias)
        findings.extend(limits)
        if served:
            most = [max(most[0], served[0]), max(most[1], served[1])]

    summary = (len(biased), len(vb_nets), len(row_cells), most[0], most[1])
    return findings, summary


def main(arguments=None):
    parser = Parser(prog="vb_check", description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True, help="the block's DEF")
    parser.add_argument("--lef", action="append", required=True, help="a LEF with sites or cells, repeated")
    parser.add_argument("--schematic", action="append", required=True,
                        help="a SPICE file with cell schematics, repeated; a tail is an npn13G2 with its base on VB")
    parser.add_argument("--bias", default="cml_bias_1", help="the macro that drives a row's VB")
    parsed = parser.parse_args(arguments)

    def run():
        findings, (pins, nets, rows, tails, track) = check(parsed.def_path, parsed.lef, parsed.bias, parsed.schematic)
        return findings, (f"{plural(pins, VB + ' pin')} on {plural(nets, 'net')} in {plural(rows, 'row')}, "
                          f"at most {plural(tails, 'tail')} and {track / DEF_UNITS:.2f} um of {VB} track a row")

    return verdict("vb_check", run)


if __name__ == "__main__":
    sys.exit(main())
