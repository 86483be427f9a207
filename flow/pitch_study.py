# npn13G2 pitch study for the slice template, checked by the kit's DRC
#
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/pitch_study.py -rd out=build/pitch
#           [-rd devices=build/devices]

import math
import os
import shutil
import subprocess
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slicegen  # noqa: E402
from drc_report import violations  # noqa: E402

VARIANT = "npn13G2_nx1"
STRAP_SITES = 25

LAYERS = {
    "Activ": (1, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
}

# The VCC rail and the TopMetal1 twins stay out of the side-by-side and row cases: no device comes
# near VCC, and a twin shares no layer with the devices or the ties.
FRAME_KEPT = {("Metal1", "VEE"), ("pSD", None), ("Activ", None), ("Cont", None)}
STRAP_FRAME_KEPT = {("Metal1", "VEE"), ("TopMetal1", "VEE")}

# side-by-side site counts, then centre pitches in um off the site grid
SIDE_BY_SIDE_SITES = (11, 12, 13, 14, 15)
SIDE_BY_SIDE_OFF_GRID = (6.30, 6.50)


def fail(message):
    # Exit through sys.exit(1), because KLayout ends with status 0 on a SystemExit that carries a text.
    sys.stderr.write("pitch_study.py: " + message + "\n")
    sys.exit(1)


def nm(value):
    return int(round(value * 1000))


def geometry(devices, sites=None):
    try:
        return slicegen.geometry(sites=sites, variant=VARIANT, devices=devices)
    except slicegen.SlicegenError as error:
        fail(str(error))


def first_x(template, implant):
    # leftmost grid column that keeps the implant the edge margin inside the cell
    offset = nm(template["grid_offset"])
    pitch = nm(template["grid_pitch"])
    least = nm(template["edge_margin"]) - nm(implant[0])
    column = max(0, -((offset - least) // pitch))
    return (offset + column * pitch) / 1000


def sites_for(template, length):
    return math.ceil(round(length / template["site_width"], 6))


class Case:
    def __init__(self, name, found):
        self.name = name
        self.template = found["template"]
        self.frame = found["frame"]
        self.device = found["device"]
        self.width = self.frame["width"]
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.npn = None
        self.centres = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def shape(self, shape, dx=0.0, dy=0.0):
        x1, y1, x2, y2 = shape["rect"]
        layer = self.layout.layer(*shape["gds"])
        self.top.shapes(layer).insert(pya.Box(nm(x1 + dx), nm(y1 + dy), nm(x2 + dx), nm(y2 + dy)))
        return [x1 + dx, y1 + dy, x2 + dx, y2 + dy]

    def frame_shapes(self, kept):
        drawn = {}
        for shape in self.frame["shapes"]:
            key = (shape["layer"], shape["net"])
            if key in kept:
                drawn[key] = self.shape(shape)
        missing = kept - set(drawn)
        if missing:
            fail("%s: slicegen's frame has no %s" % (self.name, ", ".join("%s %s" % key for key in sorted(missing, key=str))))
        return drawn

    def vee_rail(self):
        return self.frame_shapes(FRAME_KEPT)[("Metal1", "VEE")]

    def npn13g2(self, x, y):
        if self.npn is None:
            self.npn = self.layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
            if self.npn is None:
                fail("the kit has no PCell npn13G2 in SG13_dev")
        self.top.insert(pya.CellInstArray(self.npn.cell_index(), pya.Trans(nm(x), nm(y))))
        self.centres.append((x, y))

        # pads and substrate tie as slicegen draws them
        tie = None
        for shape in self.device["shapes"]:
            drawn = self.shape(shape, x, y)
            if shape["layer"] == "Metal1" and shape["net"] == "VEE":
                tie = drawn
        if tie is None:
            fail("slicegen draws no VEE tie strip for %s" % VARIANT)
        return tie

    def riser(self, x, bottom, top):
        half = self.template["wire_half"]
        self.box("Metal1", x - half, bottom, x + half, top)

    def tie_ring(self):
        activ = pya.Region()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == LAYERS["Activ"]:
                activ += pya.Region(self.npn.begin_shapes_rec(index))
        rings = [polygon for polygon in activ.merged().each() if polygon.holes() > 0]
        if len(rings) != 1:
            fail("npn13G2 tie ring not found on Activ")
        return rings[0]

    def ring_overlap(self, pitch):
        return self.tie_ring().bbox().width() / 1000 - pitch

    def tie_inside_neighbour(self):
        # tie Activ of one device between another device's ring and its TRANS
        ring = self.tie_ring()
        hull = pya.Polygon(list(ring.each_point_hull()))
        for i, (xi, yi) in enumerate(self.centres):
            hole = pya.Region(hull.moved(nm(xi), nm(yi))) - pya.Region(ring.moved(nm(xi), nm(yi)))
            for j, (xj, yj) in enumerate(self.centres):
                if i != j and not (hole & pya.Region(ring.moved(nm(xj), nm(yj)))).is_empty():
                    return True
        return False

    def write(self, folder):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path, options)
        return path


def middle(rect):
    return (rect[1] + rect[3]) / 2


def side_by_side(devices, template, left, pitch):
    xs = [left, left + pitch]
    case = Case("pitch_%d" % nm(pitch), geometry(devices, sites_for(template, xs[1] + left)))
    rail = case.vee_rail()
    for x in xs:
        tie = case.npn13g2(x, template["lower_row_y"])
        case.riser(x, rail[3], middle(tie))
    return case


def vertical(devices, template, left):
    case = Case("rows", geometry(devices, sites_for(template, 2 * left)))
    rail = case.vee_rail()
    lower_tie = case.npn13g2(left, template["lower_row_y"])
    case.riser(left, rail[3], middle(lower_tie))

    # The upper tie drops to VEE on grid column 1, over the lower ring's left bar: column 0 is the
    # only one left of the ring, and it stays empty for abutment.
    upper_tie = case.npn13g2(left, template["upper_row_y"])
    drop = template["grid_offset"] + template["grid_pitch"]
    half = template["wire_half"]
    case.box("Metal1", drop - half, middle(upper_tie) - half, upper_tie[0], middle(upper_tie) + half)
    case.riser(drop, rail[3], middle(upper_tie))
    return case


def via_array(case, layer, x, y, columns, rows, size, space):
    pitch = size + space
    left = x - ((columns - 1) * pitch + size) / 2
    bottom = y - ((rows - 1) * pitch + size) / 2
    for i in range(columns):
        for j in range(rows):
            case.box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def strap(devices):
    # one strap on a shared rail, with the via counts of doc/slice_template.rst
    case = Case("strap", geometry(devices, STRAP_SITES))
    case.frame_shapes(STRAP_FRAME_KEPT)
    x = case.width / 2
    for metal in ("Metal2", "Metal3", "Metal4"):
        case.box(metal, x - 0.555, -0.555, x + 0.555, 0.555)
    case.box("Metal5", x - 1.15, -0.555, x + 1.15, 0.555)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        via_array(case, via, x, 0, 3, 3, 0.19, 0.22)
    via_array(case, "TopVia1", x, 0, 3, 1, 0.42, 0.42)
    return case


def run_drc(gds, name, folder):
    python = os.environ.get("PYTHON_EXE")
    pdk = os.environ.get("PDK_ROOT")
    if not python or not pdk:
        fail("PYTHON_EXE and PDK_ROOT must be set to run the kit's DRC")
    script = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not os.path.isfile(script):
        fail("%s is missing" % script)

    run_dir = os.path.join(folder, "drc", name)
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    command = [python, script, "--path=" + gds, "--run_dir=" + run_dir, "--topcell=" + name,
               "--no_density", "--mp=1", "--density_thr=1"]
    with open(os.path.join(run_dir, "run_drc.out"), "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT)
    return status, run_dir


def main():
    folder = os.path.abspath(globals().get("out", "build/pitch"))
    devices = os.path.abspath(globals().get("devices", "build/devices"))
    os.makedirs(folder, exist_ok=True)

    base = geometry(devices)
    template = base["template"]
    left = first_x(template, base["device"]["implant"])
    pitches = [(round(sites * template["site_width"], 2), sites) for sites in SIDE_BY_SIDE_SITES]
    pitches += [(pitch, None) for pitch in SIDE_BY_SIDE_OFF_GRID]

    cases = []
    for pitch, sites in pitches:
        cases.append((side_by_side(devices, template, left, pitch), pitch, sites, sites == template["npn_pitch_sites"]))
    cases.append((vertical(devices, template, left), round(template["upper_row_y"] - template["lower_row_y"], 2), None, True))
    cases.append((strap(devices), None, None, True))

    row = "%-11s %9s %6s %15s %22s  %s"
    lines = [row % ("case", "pitch_um", "sites", "ring_overlap_um", "tie_in_neighbour_ring", "violations")]
    print(lines[0], flush=True)
    failed = []
    for case, pitch, sites, template_case in cases:
        gds = case.write(folder)
        status, run_dir = run_drc(gds, case.name, folder)
        counts = violations(status, run_dir, case.name)

        overlap = "-"
        inside = "-"
        if case.centres:
            inside = "yes" if case.tie_inside_neighbour() else "no"
        if case.name.startswith("pitch_"):
            overlap = "%.2f" % case.ring_overlap(pitch)
        found = ", ".join("%s %d" % (rule, counts[rule]) for rule in sorted(counts)) or "none"
        lines.append(row % (case.name, "-" if pitch is None else "%.2f" % pitch, sites or "-", overlap, inside, found))
        print(lines[-1], flush=True)
        if template_case and counts:
            failed.append(case.name)

    with open(os.path.join(folder, "pitch_study.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if failed:
        fail("template cases with violations: " + ", ".join(failed))


main()
