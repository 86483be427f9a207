# npn13G2 pitch study for the slice template, checked by the kit's DRC
#
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/pitch_study.py -rd out=build/pitch

import math
import os
import shutil
import subprocess
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drc_report import violations  # noqa: E402

SITE = 0.48
LOWER_ROW_Y = 7.44
UPPER_ROW_Y = 18.00
RAIL_HALF = 0.90
TWIN_HALF = 1.00
TIE_Y = -2.88
TIE_HALF_LENGTH = 2.08
TIE_CONTACTS = 4
WIRE_HALF = 0.16
CONT_HALF = 0.08
COLLECTOR_PAD_TOP = 2.56
BASE_PAD_BOTTOM = -2.08
TAP_ACTIV = (0.25, 0.65)
TAP_PSD = (0.0, 0.80)
TAP_CONT = (0.37, 0.53)
TAP_SIDE_INSET = 0.12
ACTIV_OVER_CONT = 0.07
FIRST_X = 4.80
STRAP_PITCH = 12.48

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# centre pitches in um, with the site count where a pitch is on the site grid
SIDE_BY_SIDE = [(round(n * SITE, 2), n) for n in (11, 12, 13, 14, 15)] + [(6.30, None), (6.50, None)]
TEMPLATE_PITCH = 13


def fail(message):
    # Exit through sys.exit(1), because KLayout ends with status 0 on a SystemExit that carries a text.
    sys.stderr.write("pitch_study.py: " + message + "\n")
    sys.exit(1)


def nm(value):
    return int(round(value * 1000))


def site_width(length):
    return SITE * math.ceil(round(length / SITE, 6))


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.npn = None
        self.centres = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def npn13g2(self, x, y):
        if self.npn is None:
            self.npn = self.layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
            if self.npn is None:
                fail("the kit has no PCell npn13G2 in SG13_dev")
        self.top.insert(pya.CellInstArray(self.npn.cell_index(), pya.Trans(nm(x), nm(y))))
        self.centres.append((x, y))

        # pads as slicegen draws them
        self.box("Metal1", x - 0.925, y + 1.01, x + 0.925, y + COLLECTOR_PAD_TOP)
        self.box("Metal1", x - 0.975, y + BASE_PAD_BOTTOM, x + 0.975, y - 1.02)

        # substrate tie on the ring's lower bar
        tie_y = y + TIE_Y
        self.box("Metal1", x - TIE_HALF_LENGTH, tie_y - WIRE_HALF, x + TIE_HALF_LENGTH, tie_y + WIRE_HALF)
        for index in range(-TIE_CONTACTS, TIE_CONTACTS + 1):
            cx = x + index * SITE
            self.box("Cont", cx - CONT_HALF, tie_y - CONT_HALF, cx + CONT_HALF, tie_y + CONT_HALF)
        return tie_y

    def vee_rail(self, width):
        self.box("Metal1", 0, -RAIL_HALF, width, RAIL_HALF)

        # tap strip under the rail
        self.box("pSD", 0, TAP_PSD[0], width, TAP_PSD[1])
        start, end = TAP_SIDE_INSET, width - TAP_SIDE_INSET
        self.box("Activ", start, TAP_ACTIV[0], end, TAP_ACTIV[1])
        column = 0
        while True:
            x = SITE / 2 + column * SITE
            if x + CONT_HALF + ACTIV_OVER_CONT > end + 1e-9:
                break
            if x - CONT_HALF - ACTIV_OVER_CONT >= start - 1e-9:
                self.box("Cont", x - CONT_HALF, TAP_CONT[0], x + CONT_HALF, TAP_CONT[1])
            column += 1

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


def side_by_side(pitch):
    case = Case("pitch_%d" % nm(pitch))
    xs = [FIRST_X, FIRST_X + pitch]
    width = site_width(xs[1] + FIRST_X)
    for x in xs:
        tie_y = case.npn13g2(x, LOWER_ROW_Y)
        case.box("Metal1", x - WIRE_HALF, RAIL_HALF, x + WIRE_HALF, tie_y)
    case.vee_rail(width)
    return case


def vertical():
    case = Case("rows")
    x = FIRST_X
    width = site_width(2 * FIRST_X)
    lower_tie = case.npn13g2(x, LOWER_ROW_Y)
    case.box("Metal1", x - WIRE_HALF, RAIL_HALF, x + WIRE_HALF, lower_tie)

    # upper tie runs left of the lower ring down to VEE
    upper_tie = case.npn13g2(x, UPPER_ROW_Y)
    drop = x - 4.0
    case.box("Metal1", drop - WIRE_HALF, upper_tie - WIRE_HALF, x - TIE_HALF_LENGTH, upper_tie + WIRE_HALF)
    case.box("Metal1", drop - WIRE_HALF, RAIL_HALF, drop + WIRE_HALF, upper_tie)
    case.vee_rail(width)
    return case


def via_array(case, layer, x, y, columns, rows, size, space):
    pitch = size + space
    left = x - ((columns - 1) * pitch + size) / 2
    bottom = y - ((rows - 1) * pitch + size) / 2
    for i in range(columns):
        for j in range(rows):
            case.box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def strap():
    # one strap on a shared rail, with the via counts of doc/slice_template.rst
    case = Case("strap")
    x = STRAP_PITCH / 2
    case.box("Metal1", 0, -RAIL_HALF, STRAP_PITCH, RAIL_HALF)
    case.box("TopMetal1", 0, -TWIN_HALF, STRAP_PITCH, TWIN_HALF)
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
    os.makedirs(folder, exist_ok=True)

    cases = []
    for pitch, sites in SIDE_BY_SIDE:
        cases.append((side_by_side(pitch), pitch, sites, sites == TEMPLATE_PITCH))
    cases.append((vertical(), UPPER_ROW_Y - LOWER_ROW_Y, None, True))
    cases.append((strap(), None, None, True))

    row = "%-11s %9s %6s %15s %22s  %s"
    lines = [row % ("case", "pitch_um", "sites", "ring_overlap_um", "tie_in_neighbour_ring", "violations")]
    print(lines[0], flush=True)
    failed = []
    for case, pitch, sites, template in cases:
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
        if template and counts:
            failed.append(case.name)

    with open(os.path.join(folder, "pitch_study.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if failed:
        fail("template cases with violations: " + ", ".join(failed))


main()
