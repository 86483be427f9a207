#!/usr/bin/env python3
"""Checks the straps and TopMetal2 feeds of a block's supply grid in its DEF against the slice template."""

import collections
import fractions
import sys

import lefdef
from lefdef import Unreadable

# figures of the slice template's power grid, in DEF units of 1 nm
SITE_WIDTH = 480
ROW_HEIGHT = 30240
STRAP_PITCH_SITES = 25
STRAP_END_SITES = 12
STRAP_CUTS = {"Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 3}
FEED_CUT = "TopVia2"
FEED_CUTS = 6
FEED_PITCH = 192000
FEED_END = 102000
STRIPE_LAYER = "TopMetal2"

METALS = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
CUTS = set(STRAP_CUTS) | {FEED_CUT}
SUPPLIES = ("VEE", "VCC")
OTHER = {"VEE": "VCC", "VCC": "VEE"}

# the rail at the bottom of a row as placed is VEE, and a row flipped about x has VCC there
BOTTOM_NET = {"N": "VEE", "FN": "VEE", "FS": "VCC", "S": "VCC"}
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
ROUTES = {"ROUTED", "FIXED", "COVER"}

Placement = collections.namedtuple("Placement", "net via x y")


class Rail:
    def __init__(self, y):
        self.y = y
        self.nets = collections.defaultdict(list)
        self.left = None
        self.right = None
        self.straps = collections.defaultdict(lambda: collections.defaultdict(set))
        self.feeds = collections.defaultdict(set)
        self.strangers = collections.defaultdict(lambda: collections.defaultdict(set))

    @property
    def net(self):
        return next(iter(self.nets)) if len(self.nets) == 1 else None

    def label(self):
        return f"{self.net} rail at y {self.y}"


class Source:
    """Stands in for lefdef's tokens, so its number readers report lines of the SPECIALNETS entries."""

    def __init__(self, path):
        self.path = path

    def error(self, line, message):
        raise Unreadable(f"cannot read DEF {self.path}: line {line}: {message}")


# wiring

def segment(layer, width, start, end):
    (x1, y1, extend1), (x2, y2, extend2) = start, end
    half = fractions.Fraction(width, 2)
    if x1 == x2:
        (low, low_extend), (high, high_extend) = sorted([(y1, extend1), (y2, extend2)])
        return layer, (x1 - half, low - low_extend, x1 + half, high + high_extend)
    (low, low_extend), (high, high_extend) = sorted([(x1, extend1), (x2, extend2)])
    return layer, (low - low_extend, y1 - half, high + high_extend, y1 + half)


def read_route(source, net, words):
    """The shapes and vias of one ROUTED, FIXED or COVER wire with its NEW branches."""
    where = f"a wire of net {net.name}"
    branches = [[]]
    for word in words:
        if word.upper() == "NEW":
            branches.append([])
        else:
            branches[-1].append(word)

    shapes, placements = [], []
    for branch in branches:
        if len(branch) < 2:
            source.error(net.line, f"{where} has no layer and width")
        layer, width = branch[0], lefdef.integer(source, branch[1], net.line)
        if width < 0:
            source.error(net.line, f"{where} on {layer} has a width of {width}")
        position = 2
        while branch[position:position + 1] == ["+"]:
            option = branch[position + 1].upper() if position + 1 < len(branch) else "nothing"
            if option != "SHAPE" or position + 2 >= len(branch):
                source.error(net.line, f"+ {option} in {where} on {layer} is not handled")
            position += 3

        point, count = None, 0
        while position < len(branch):
            word = branch[position]
            if word == "(":
                if ")" not in branch[position:]:
                    source.error(net.line, f"a point of {where} on {layer} is not closed")
                close = branch.index(")", position)
                inside = branch[position + 1:close]
                if len(inside) not in (2, 3):
                    source.error(net.line, f"'( {' '.join(inside)} )' in {where} on {layer} is not "
                                 "'( x y [extension] )'")
                if point is None and "*" in inside[:2]:
                    source.error(net.line, f"the first point of {where} on {layer} repeats a coordinate with '*'")
                x = point[0] if inside[0] == "*" else lefdef.integer(source, inside[0], net.line)
                y = point[1] if inside[1] == "*" else lefdef.integer(source, inside[1], net.line)
                extend = lefdef.integer(source, inside[2], net.line) if len(inside) == 3 else 0
                if point is not None and (x, y) != point[:2]:
                    if x != point[0] and y != point[1]:
                        source.error(net.line, f"{where} on {layer} runs at a slant from ( {point[0]} {point[1]} ) "
                                     f"to ( {x} {y} )")
                    shapes.append(segment(layer, width, point, (x, y, extend)))
                point = (x, y, extend)
                count += 1
                position = close + 1
            elif word.upper() in ("MASK", "+", ";") or word in (")", "*"):
                source.error(net.line, f"{word!r} in {where} on {layer} is not handled")
            else:
                if point is None:
                    source.error(net.line, f"via {word} in {where} on {layer} comes before any point")
                following = branch[position + 1].upper() if position + 1 < len(branch) else None
                if following == "DO" or following in ORIENTS - {"N"}:
                    source.error(net.line, f"via {word} in {where} is turned or repeated, which is not handled")
                placements.append(Placement(net.name, word, point[0], point[1]))
                position += 2 if following == "N" else 1
        if count == 0:
            source.error(net.line, f"{where} on {layer} has no point")
    return shapes, placements


def read_wiring(source, net):
    shapes, placements = [], []
    for part in net.parts:
        keyword, words = part[0], part[1:]
        if keyword in ROUTES:
            more_shapes, more_placements = read_route(source, net, words)
            shapes += more_shapes
            placements += more_placements
        elif keyword == "RECT":
            corners = lefdef.points(source, words[1:], net.line, f"+ RECT in net {net.name}")
            if len(corners) != 2:
                source.error(net.line, f"+ RECT {words[0]} in net {net.name} has {len(corners)} points, not 2")
            (x1, y1), (x2, y2) = corners
            shapes.append((words[0], (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        else:
            source.error(net.line, f"+ {keyword} in net {net.name} is not handled")
    return shapes, placements


# vias

def via_findings(via):
    """Why a via's definition cannot be counted, if it cannot."""
    if via.rule is not None:
        return [f"via {via.name} is generated from VIARULE {via.rule['VIARULE'][0]}, and only cuts drawn "
                f"with RECT are counted"]
    findings = []
    foreign = sorted({layer for layer, _ in via.rects} - METALS - CUTS)
    if foreign:
        findings.append(f"via {via.name} has shapes on {', '.join(foreign)}, which the grid does not use")
    drawn = sorted({layer for layer, _ in via.polygons} & CUTS)
    if drawn:
        findings.append(f"via {via.name} draws its {', '.join(drawn)} cuts as polygons, which are not counted")
    if not any(layer in CUTS for layer, _ in via.rects):
        findings.append(f"via {via.name} has no cut on Via1 to Via4, TopVia1 or TopVia2")
    return findings


def cuts(via, x, y):
    result = collections.defaultdict(set)
    for layer, (x1, y1, x2, y2) in via.rects:
        if layer in CUTS:
            result[layer].add((x + x1, y + y1, x + x2, y + y2))
    return result


# rows and rails

def rails_of(rows):
    rails, findings = {}, []
    for row in rows:
        if row.count > 1 and row.step != SITE_WIDTH:
            findings.append(f"row {row.name} steps by {row.step}, not by the site width of {SITE_WIDTH}")
        right = row.x + row.count * SITE_WIDTH
        bottom = BOTTOM_NET[row.orient]
        for y, net in ((row.y, bottom), (row.y + ROW_HEIGHT, OTHER[bottom])):
            rail = rails.setdefault(y, Rail(y))
            rail.nets[net].append(row.name)
            rail.left = row.x if rail.left is None else min(rail.left, row.x)
            rail.right = right if rail.right is None else max(rail.right, right)

    for index, row in enumerate(rows):
        for other in rows[index + 1:]:
            apart = abs(row.y - other.y)
            if apart < ROW_HEIGHT and row.x < other.x + other.count * SITE_WIDTH \
                    and other.x < row.x + row.count * SITE_WIDTH:
                findings.append(f"rows {row.name} and {other.name} overlap")
    for y in sorted(rails):
        nets = rails[y].nets
        if len(nets) > 1:
            findings.append(f"the rail at y {y} is " + " and ".join(
                f"{net} for {', '.join(names)}" for net, names in sorted(nets.items()))
                + ", so its vias are not checked")
    return [rails[y] for y in sorted(rails)], findings


# lengths

def sites(length):
    if length % SITE_WIDTH:
        return f"{length / SITE_WIDTH:.3f} sites"
    return lefdef.plural(length // SITE_WIDTH, "site")


def microns(length):
    return f"{length / 1000:.2f} um" if length % 10 == 0 else f"{length / 1000:.3f} um"


def spacing_findings(rail, positions, thing, pitch, end, length):
    """Gaps along the rail and the distances of its outer points from the row ends; also the largest of each."""
    findings = []
    gaps = [(right - left, left, right) for left, right in zip(positions, positions[1:])]
    for gap, left, right in gaps:
        if gap > pitch:
            findings.append(f"{rail.label()}: {thing}s at x {left} and {right} are {length(gap)} apart, "
                            f"over {length(pitch)}")
    ends = [(positions[0] - rail.left, "first", positions[0], "left", rail.left),
            (rail.right - positions[-1], "last", positions[-1], "right", rail.right)]
    for distance, which, x, side, edge in ends:
        if distance > end:
            findings.append(f"{rail.label()}: the {which} {thing} at x {x} is {length(distance)} from the {side} "
                            f"end at x {edge}, over {length(end)}")
    return findings, max((gap for gap, _, _ in gaps), default=None), max(distance for distance, *_ in ends)


def rail_findings(rail, stripes):
    findings = []
    for x in sorted(rail.strangers):
        for net in sorted(rail.strangers[x]):
            findings.append(f"{rail.label()}: vias of {net} at x {x} ({', '.join(sorted(rail.strangers[x][net]))})")

    outside = [x for x in sorted(set(rail.straps) | set(rail.feeds)) if not rail.left <= x <= rail.right]
    for x in outside:
        findings.append(f"{rail.label()}: vias at x {x} lie beyond the row ends at x {rail.left} and {rail.right}")

    # straps
    straps = [x for x in sorted(rail.straps) if x not in outside]
    for x in straps:
        for layer, needed in STRAP_CUTS.items():
            count = len(rail.straps[x][layer])
            if count < needed:
                held = f"{count} {layer} cuts" if count else f"no {layer} cut"
                findings.append(f"{rail.label()}: the strap at x {x} has {held}, {needed} needed")
    strap_gap = strap_end = None
    if straps:
        found, strap_gap, strap_end = spacing_findings(rail, straps, "strap", STRAP_PITCH_SITES * SITE_WIDTH,
                                                       STRAP_END_SITES * SITE_WIDTH, sites)
        findings += found
    else:
        findings.append(f"{rail.label()} has no strap")

    # feeds
    feeds = [x for x in sorted(rail.feeds) if x not in outside]
    for x in feeds:
        feed = rail.feeds[x]
        if len(feed) < FEED_CUTS:
            findings.append(f"{rail.label()}: the feed at x {x} has {len(feed)} {FEED_CUT} cuts, {FEED_CUTS} needed")
        left, bottom = min(cut[0] for cut in feed), min(cut[1] for cut in feed)
        right, top = max(cut[2] for cut in feed), max(cut[3] for cut in feed)
        if not any(x1 <= left and y1 <= bottom and right <= x2 and top <= y2 for x1, y1, x2, y2 in stripes):
            findings.append(f"{rail.label()}: the feed at x {x} lies under no {STRIPE_LAYER} stripe of {rail.net}")
    feed_gap = feed_end = None
    if feeds:
        found, feed_gap, feed_end = spacing_findings(rail, feeds, "feed", FEED_PITCH, FEED_END, microns)
        findings += found
    else:
        findings.append(f"{rail.label()} has no feed")
    return findings, len(straps), len(feeds), strap_gap, strap_end, feed_gap, feed_end


def check(def_path):
    design = lefdef.read_def(def_path, None, needed=("ROW", "VIAS", "SPECIALNETS"))
    source = Source(def_path)
    vias = {}
    for via in design["VIAS"]:
        if via.name in vias:
            source.error(via.line, f"via {via.name} is defined a second time")
        vias[via.name] = via

    stripes = collections.defaultdict(list)
    placements, seen = [], set()
    for net in design["SPECIALNETS"]:
        if net.name in seen:
            source.error(net.line, f"net {net.name} is listed twice in SPECIALNETS")
        seen.add(net.name)
        shapes, more = read_wiring(source, net)
        stripes[net.name] += [rect for layer, rect in shapes if layer == STRIPE_LAYER]
        placements += more

    rails, findings = rails_of(design["rows"])
    for net in SUPPLIES:
        if net not in seen:
            findings.append(f"SPECIALNETS has no net {net}")

    # every supply via onto its rail, and any other via found on a rail
    by_y = {rail.y: rail for rail in rails}
    judged = {}
    for net, name, x, y in placements:
        rail = by_y.get(y)
        if rail is None:
            if net in SUPPLIES:
                findings.append(f"via {name} of {net} at ( {x} {y} ) is on no rail")
            continue
        if rail.net is None:
            continue
        if net != rail.net:
            rail.strangers[x][net].add(name)
            continue
        via = vias.get(name)
        if via is None:
            findings.append(f"via {name} of {net} at ( {x} {y} ) is not defined in VIAS")
            continue
        if name not in judged:
            judged[name] = via_findings(via)
            findings += judged[name]
        for layer, rects in cuts(via, x, y).items():
            if layer == FEED_CUT:
                rail.feeds[x] |= rects
            else:
                rail.straps[x][layer] |= rects

    totals = {"straps": 0, "feeds": 0}
    largest = {"strap gap": [], "strap end": [], "feed gap": [], "feed end": []}
    for rail in rails:
        if rail.net is None:
            continue
        found, straps, feeds, *extremes = rail_findings(rail, stripes[rail.net])
        findings += found
        totals["straps"] += straps
        totals["feeds"] += feeds
        for key, value in zip(largest, extremes):
            if value is not None:
                largest[key].append(value)
    if totals["straps"] == 0:
        findings.append("the DEF has no strap on any rail")

    def most(key, length):
        return length(max(largest[key])) if largest[key] else "none"

    summary = (f"{lefdef.plural(len(rails), 'rail')}, {lefdef.plural(totals['straps'], 'strap')}, "
               f"{lefdef.plural(totals['feeds'], 'feed')}, largest strap gap {most('strap gap', sites)} "
               f"and end distance {most('strap end', sites)}, largest feed gap {most('feed gap', microns)} "
               f"and end distance {most('feed end', microns)}")
    return findings, summary


def main(arguments=None):
    parser = lefdef.Parser(prog="grid_check", description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True, help="the block's DEF")
    parsed = parser.parse_args(arguments)
    return lefdef.verdict("grid_check", lambda: check(parsed.def_path))


if __name__ == "__main__":
    sys.exit(main())
