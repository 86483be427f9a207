# Device cells for slicegen, drawn by the kit's own PCells (library SG13_dev)
#
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/devices.py \
#           -rd out=build/devices -rd schematics="cells/a/a.spice cells/b/b.spice"
#
# Every npn13G2 and rppd variant that a schematic instantiates is written to OUT/VARIANT.gds with
# one top cell named VARIANT. The HBT layout is the PCell's own and is never flattened or edited
# (SG13G2 layout rules, Section 6.1), so slicegen places these cells as references.

import os
import re
import sys

import pya

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def fail(message):
    # KLayout ends with status 0 on a SystemExit that carries a text, so print and exit with 1
    sys.stderr.write(f"devices.py: {message}\n")
    sys.exit(1)


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def nanometres(metres):
    return int(round(metres * 1e9))


def instances(path):
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise ValueError(f"{path}: instance {words[0]} has no subcircuit")
        yield words[0], positional[-1], {key.lower(): value for key, value in params.items()}


def variant(path, name, model, params):
    if model == "npn13G2":
        nx = int(number(params.get("nx", "1")))
        if not 1 <= nx <= 10:
            raise ValueError(f"{path}: {name} has Nx={nx}, outside 1 to 10")
        return f"npn13G2_nx{nx}", "npn13G2", {"Nx": nx}
    if model == "rppd":
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {name} needs w and l")
        if number(params.get("b", "0")) != 0:
            raise ValueError(f"{path}: {name} is bent (b != 0); slicegen places straight resistors only")
        width = nanometres(number(params["w"]))
        length = nanometres(number(params["l"]))
        if width % 5 or length % 5:
            raise ValueError(f"{path}: {name} is off the 5 nm grid (w {width} nm, l {length} nm)")
        return f"rppd_w{width}_l{length}", "rppd", {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "b": 0}
    return None


def main():
    out = globals().get("out", "build/devices")
    schematics = globals().get("schematics", "").split()
    if not schematics:
        fail("no schematics given (-rd schematics=...)")

    wanted = {}
    for path in schematics:
        if not os.path.isfile(path):
            fail(f"schematic {path} is missing")
        for name, model, params in instances(path):
            try:
                found = variant(path, name, model, params)
            except ValueError as error:
                fail(f"{path}: {name}: {error}")
            if found:
                wanted[found[0]] = found[1:]

    os.makedirs(out, exist_ok=True)
    for name in sorted(wanted):
        pcell, params = wanted[name]
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            fail(f"the kit has no PCell {pcell} in SG13_dev")

        # Keep the PCell's shapes as they are, under the variant's own name
        top = layout.create_cell(name)
        top.copy_shapes(device)
        top.copy_instances(device)
        layout.delete_cell(device.cell_index())
        if top.bbox().empty():
            fail(f"PCell {pcell} {params} drew nothing")

        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        layout.write(os.path.join(out, name + ".gds"), options)
        print(f"devices.py: {name} from {pcell} {params}")


try:
    main()
except ValueError as error:
    fail(str(error))
