"""Structural netlist and row list of a block from its blocks/NAME/block.toml."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import lefdef

ROOT = Path(__file__).resolve().parent.parent
BIAS_CELL = "cml_bias_1"
# the narrowest filler; a gap between 0 and this can't be filled
LEAST_GAP = 4
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class BlockError(Exception):
    pass


def lef_pins(path, cell):
    """Signal pins of a cell's macro, as {pin: direction}; rails and VB are left out."""
    macros = {}
    try:
        lefdef.read_lef(path, macros, {})
    except lefdef.Unreadable as error:
        raise BlockError(str(error))
    if cell not in macros:
        raise BlockError(f"{path} holds no macro {cell}")
    pins = {}
    for name, pin in macros[cell].pins.items():
        if pin.use == "signal":
            if pin.direction not in ("input", "output"):
                raise BlockError(f"{path}: pin {name} has direction {pin.direction}")
            pins[name] = pin.direction
    return pins


def read_block(path):
    try:
        block = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}")
    for key in ("block", "inputs", "outputs", "gap_sites", "cells"):
        if key not in block:
            raise BlockError(f"{path} has no {key}")
    unknown = set(block) - {"block", "inputs", "outputs", "gap_sites", "cells"}
    if unknown:
        raise BlockError(f"{path}: unknown key {sorted(unknown)[0]}")
    check_gap(block["gap_sites"], path)
    return block


def check_gap(gap, where):
    if not isinstance(gap, int) or isinstance(gap, bool) or gap < 0:
        raise BlockError(f"{where}: gap_sites must be a whole number of sites")
    if 0 < gap < LEAST_GAP:
        raise BlockError(f"{where}: a gap of {gap} sites is narrower than the narrowest filler ({LEAST_GAP} sites)")


def build(block, cells_folder):
    """Check the connections and return (verilog, rows); a row lists (instance, gap before it) left to right."""
    inputs, outputs = block["inputs"], block["outputs"]
    for name in [block["block"], *inputs, *outputs]:
        if not isinstance(name, str) or not NAME.match(name):
            raise BlockError(f"{name!r} is not a Verilog name")
    if len(set(inputs + outputs)) != len(inputs) + len(outputs):
        raise BlockError("a block port is named twice")

    rows, instances, masters = {}, [], {}
    drivers = {port: [f"input {port}"] for port in inputs}
    loads = {}
    for entry in block["cells"]:
        missing = {"row", "name", "cell", "pins"} - set(entry)
        if missing:
            raise BlockError(f"cell entry {entry} has no {sorted(missing)[0]}")
        unknown = set(entry) - {"row", "name", "cell", "pins", "gap_sites"}
        if unknown:
            raise BlockError(f"cell entry {entry['name']} has an unknown key {sorted(unknown)[0]}")
        gap = entry.get("gap_sites", block["gap_sites"])
        check_gap(gap, entry["name"])
        row, cell = entry["row"], entry["cell"]
        if not isinstance(row, int) or row < 0:
            raise BlockError(f"{entry['name']}: row must be a whole number")
        if cell == BIAS_CELL:
            raise BlockError(f"{entry['name']}: every row gets its {BIAS_CELL} from the script, not from the list")
        name = f"r{row}_{entry['name']}"
        if not NAME.match(entry["name"]) or name in [i[0] for i in instances]:
            raise BlockError(f"instance name {entry['name']!r} is not a new Verilog name")
        if cell not in masters:
            masters[cell] = lef_pins(cells_folder / cell / f"{cell}.lef", cell)
        pins = masters[cell]
        for pin in entry["pins"]:
            if pin not in pins:
                raise BlockError(f"{name}: {cell} has no signal pin {pin}")
        for pin, direction in pins.items():
            if pin not in entry["pins"]:
                raise BlockError(f"{name}: pin {pin} of {cell} is not connected")
            net = entry["pins"][pin]
            if not isinstance(net, str) or not NAME.match(net):
                raise BlockError(f"{name}: {net!r} on pin {pin} is not a Verilog name")
            if direction == "output":
                drivers.setdefault(net, []).append(f"{name}/{pin}")
            else:
                loads.setdefault(net, []).append(f"{name}/{pin}")
        instances.append((name, cell, entry["pins"]))
        rows.setdefault(row, []).append((name, gap))

    if not rows:
        raise BlockError("the block has no cells")
    if sorted(rows) != list(range(len(rows))):
        raise BlockError(f"rows must run from 0 without a gap, not {sorted(rows)}")
    for net, sources in drivers.items():
        if len(sources) > 1:
            raise BlockError(f"net {net} has {len(sources)} drivers: {', '.join(sources)}")
    for net, sinks in loads.items():
        if net not in drivers:
            raise BlockError(f"net {net} has no driver ({', '.join(sinks)})")
    for port in outputs:
        if port not in drivers:
            raise BlockError(f"output {port} has no driver")
    names = {}
    for net in [*drivers, *loads]:
        if names.setdefault(net.lower(), net) != net:
            raise BlockError(f"nets {names[net.lower()]} and {net} differ only in case, which LVS reads as one")
    for net, sources in drivers.items():
        if net not in loads and net not in outputs:
            raise BlockError(f"net {net} of {sources[0]} goes nowhere")

    lines = [f"// {block['block']}: written by flow/block_netlist.py from its block.toml",
             f"module {block['block']} ("]
    ports = [f"    input  {port}" for port in inputs] + [f"    output {port}" for port in outputs]
    lines.append(",\n".join(ports))
    lines.append(");")
    wires = sorted(set(drivers) - set(inputs) - set(outputs))
    if wires:
        lines.append("")
        lines.extend(f"    wire {wire};" for wire in wires)
    lines.append("")
    for row in sorted(rows):
        lines.append(f"    {BIAS_CELL} r{row}_bias ();")
    for name, cell, pins in instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"    {cell} {name} ({connections});")
    lines.append("")
    lines.append("endmodule")
    order = [[(f"r{row}_bias", 0), *rows[row]] for row in sorted(rows)]
    return "\n".join(lines) + "\n", order


def rows_tcl(block, order):
    lines = [f"# {block['block']}: written by flow/block_netlist.py from its block.toml",
             f"set block_name {block['block']}",
             "# each row: instance and the sites left free before it, left to right",
             "set block_rows {"]
    lines.extend("    {" + " ".join(f"{name} {gap}" for name, gap in row) + "}" for row in order)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", type=Path, help="blocks/NAME/block.toml")
    parser.add_argument("--out", type=Path, required=True, help="folder for NAME.v and NAME.rows.tcl")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    options = parser.parse_args(arguments)
    try:
        block = read_block(options.block)
        verilog, order = build(block, options.cells)
    except BlockError as error:
        print(f"block_netlist: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / f"{block['block']}.v").write_text(verilog)
    (options.out / f"{block['block']}.rows.tcl").write_text(rows_tcl(block, order))
    print(f"block_netlist: {block['block']}: {sum(len(row) for row in order)} cells in {len(order)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
