# Device cells for slicegen, drawn by the kit's own PCells (library SG13_dev)
#
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/devices.py \
#           -rd out=build/devices -rd schematics="cells/a/a.spice cells/b/b.spice" [-rd slicegen=PATH]
#
# Every npn13G2, rppd and cap_cmim variant that a schematic instantiates is written to
# OUT/VARIANT.gds with one top cell named VARIANT. The layout is the PCell's own and is never
# flattened or edited (SG13G2 layout rules, Section 6.1), so slicegen places these cells as references.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
# -rd slicegen=PATH arrives as a global named slicegen, so import the names, not the module
from slicegen import SlicegenError, schematic  # noqa: E402


def fail(message):
    # KLayout ends with status 0 on a SystemExit that carries a text, so print and exit with 1
    sys.stderr.write(f"devices.py: {message}\n")
    sys.exit(1)


def variants(paths):
    wanted = {}
    for path in paths:
        cell = os.path.splitext(os.path.basename(path))[0]
        try:
            found = schematic(cell, path)
        except SlicegenError as error:
            fail(str(error))
        for device in found["devices"]:
            wanted[device["variant"]] = (device["pcell"]["name"], device["pcell"]["params"])
    return wanted


def main():
    out = globals().get("out", "build/devices")
    schematics = globals().get("schematics", "").split()
    if not schematics:
        fail("no schematics given (-rd schematics=...)")
    if "slicegen" in globals():
        if not globals()["slicegen"]:
            fail("-rd slicegen= names no binary")
        os.environ["SLICEGEN"] = globals()["slicegen"]

    wanted = variants(schematics)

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


main()
