#!/usr/bin/env python3
"""Checks the per-row VB nets and VB tracks of a placed and routed block in its DEF against the cell LEFs."""

import argparse
import collections
import decimal
import re
import sys

VB = "VB"
DEF_UNITS = 1000

# rows run horizontally, and a cell sits in a row as placed or mirrored about its own vertical axis
ROW_ORIENTS = {"N": ("N", "FN"), "FN": ("FN", "N"), "FS": ("FS", "S"), "S": ("S", "FS")}
TURNED = {"E", "W", "FE", "FW"}

LEF_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN",
                  "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE", "MAXVIASTACK", "FIXEDMASK"}
LEF_NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "ARRAY"}
LEF_KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "ORIGIN", "EEQ", "LEQ", "SYMMETRY", "SITE", "SOURCE", "POWER",
                    "PROPERTY", "FIXEDMASK"}
PIN_STATEMENTS = {"TAPERRULE", "DIRECTION", "USE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
                  "SHAPE", "MUSTJOIN", "PROPERTY"}
SITE_STATEMENTS = {"CLASS", "SYMMETRY", "ROWPATTERN"}

DEF_STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "HISTORY", "DIEAREA",
                  "TRACKS", "GCELLGRID", "COMPONENTMASKSHIFT"}
DEF_SKIPPED_SECTIONS = {"PROPERTYDEFINITIONS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINPROPERTIES",
                        "BLOCKAGES", "SLOTS", "FILLS", "SCANCHAINS", "GROUPS"}
DEF_READ_SECTIONS = ("VIAS", "COMPONENTS", "PINS", "SPECIALNETS", "NETS")
DEF_NEEDED_SECTIONS = ("COMPONENTS", "SPECIALNETS", "NETS")

# option keyword: number of arguments, None for any number, "pairs" for PROPERTY
COMPONENT_OPTIONS = {"EEQMASTER": 1, "SOURCE": 1, "PLACED": 5, "FIXED": 5, "COVER": 5, "UNPLACED": 0,
                     "MASKSHIFT": 1, "HALO": None, "ROUTEHALO": 3, "WEIGHT": 1, "REGION": 1, "PROPERTY": "pairs"}
PIN_OPTIONS = {"SPECIAL", "DIRECTION", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "USE", "PORT",
               "LAYER", "POLYGON", "VIA", "COVER", "FIXED", "PLACED"}
NET_OPTIONS = {"SHIELDNET": 1, "XTALK": 1, "NONDEFAULTRULE": 1, "SOURCE": 1, "FIXEDBUMP": 0, "FREQUENCY": 1,
               "ORIGINAL": 1, "USE": 1, "PATTERN": 1, "ESTCAP": 1, "WEIGHT": 1, "PROPERTY": "pairs"}
SPECIAL_NET_OPTIONS = {"VOLTAGE": 1, "SOURCE": 1, "FIXEDBUMP": 0, "ORIGINAL": 1, "USE": 1, "PATTERN": 1,
                       "ESTCAP": 1, "WEIGHT": 1, "PROPERTY": "pairs"}
NET_WIRING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
SPECIAL_NET_WIRING = {"ROUTED", "FIXED", "COVER", "SHIELD", "POLYGON", "RECT", "VIA"}
SPECIAL_WIRING_PARTS = {"SHAPE", "MASK", "STYLE"}
VIA_OPTIONS = {"VIARULE": 1, "CUTSIZE": 2, "LAYERS": 3, "CUTSPACING": 2, "ENCLOSURE": 4, "ROWCOL": 2, "ORIGIN": 2,
               "OFFSET": 4, "PATTERN": 1, "RECT": None, "POLYGON": None, "MASK": None}
VIA_RULE_NEEDS = ("CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE")

Macro = collections.namedtuple("Macro", "width height pins")
Row = collections.namedtuple("Row", "name site x y orient count step line")
Component = collections.namedtuple("Component", "name macro place line")
Net = collections.namedtuple("Net", "name pins block_pins wiring line parts")
Via = collections.namedtuple("Via", "name rects polygons rule line")


class Unreadable(Exception):
    pass


class Tokens:
    """Words with their line numbers, quoted strings kept whole and # comments dropped."""

    def __init__(self, path, kind):
        self.path = path
        self.kind = kind
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError as error:
            raise Unreadable(f"cannot read {kind} {path}: {error.strerror}")
        except UnicodeDecodeError as error:
            raise Unreadable(f"cannot read {kind} {path}: it is not text ({error.reason})")
        self.words = []
        line, last = 1, 0
        for match in re.finditer(r'"[^"]*"|#[^\n]*|"|\S+', text):
            line += text.count("\n", last, match.start())
            last = match.start()
            word = match.group()
            if word == '"':
                self.error(line, "a quoted string is not closed")
            # only a LEF property value may run over lines, so a lost quote cannot swallow statements
            if word.startswith('"') and "\n" in word and (kind != "LEF" or len(self.words) < 2
                                                          or self.words[-2][0].upper() != "PROPERTY"):
                self.error(line, "a quoted string runs over lines outside a LEF property")
            if not word.startswith("#"):
                self.words.append((word, line))
        self.position = 0

    def error(self, line, message):
        where = "" if line is None else f"line {line}: "
        raise Unreadable(f"cannot read {self.kind} {self.path}: {where}{message}")

    def done(self):
        return self.position >= len(self.words)

    def line(self):
        if self.done():
            return self.words[-1][1] if self.words else 0
        return self.words[self.position][1]

    def next(self, what="a word"):
        if self.done():
            self.error(self.line(), f"the file ends where {what} was expected")
        word = self.words[self.position][0]
        self.position += 1
        return word

    def keyword(self):
        return self.next("a keyword").upper()

    def statement(self):
        """Words up to the next ';', which is dropped."""
        start = self.line()
        words = []
        while True:
            if self.done():
                self.error(start, "the statement is cut off before its ';'")
            word = self.next()
            if word == ";":
                return words
            words.append(word)

    def skip_to(self, *ending):
        start = self.line()
        while True:
            if self.done():
                self.error(start, f"no {' '.join(ending)} before the end of the file")
            word = self.next()
            if word.upper() == ending[0].upper() and (len(ending) == 1 or self.peek() == ending[1]):
                self.position += len(ending) - 1
                return

    def peek(self):
        return None if self.done() else self.words[self.position][0]


# LEF

def microns(tokens, text, line):
    try:
        value = decimal.Decimal(text)
    except decimal.InvalidOperation:
        tokens.error(line, f"{text!r} is not a number")
    scaled = value * DEF_UNITS
    if scaled != scaled.to_integral_value() or value <= 0:
        tokens.error(line, f"{text} um is not a positive whole number of DEF units")
    return int(scaled)


def read_size(tokens, line):
    words = tokens.statement()
    if len(words) != 3 or words[1].upper() != "BY":
        tokens.error(line, "SIZE is not 'SIZE width BY height ;'")
    return microns(tokens, words[0], line), microns(tokens, words[2], line)


def read_block_end(tokens, name):
    end = tokens.next("a name after END")
    if end != name:
        tokens.error(tokens.line(), f"END {end} closes {name}")


def read_lef_pin(tokens, name):
    while True:
        line = tokens.line()
        word = tokens.keyword()
        if word == "END":
            return read_block_end(tokens, name)
        if word == "PORT":
            while tokens.peek() is not None and tokens.peek().upper() != "END":
                tokens.statement()
            tokens.next()
        elif word in PIN_STATEMENTS or word.startswith("ANTENNA"):
            tokens.statement()
        else:
            tokens.error(line, f"{word} is not read in PIN {name}")


def read_macro(tokens, name):
    size, pins = None, set()
    while True:
        line = tokens.line()
        word = tokens.keyword()
        if word == "END":
            read_block_end(tokens, name)
            break
        if word == "PIN":
            pin = tokens.next("a pin name")
            read_lef_pin(tokens, pin)
            pins.add(pin)
        elif word in ("OBS", "DENSITY"):
            while tokens.peek() is not None and tokens.peek().upper() != "END":
                tokens.statement()
            tokens.next()
        elif word == "SIZE":
            size = read_size(tokens, line)
        elif word in MACRO_STATEMENTS:
            tokens.statement()
        else:
            tokens.error(line, f"{word} is not read in MACRO {name}")
    if size is None:
        tokens.error(tokens.line(), f"MACRO {name} has no SIZE")
    return Macro(size[0], size[1], pins)


def read_site(tokens, name):
    size = None
    while True:
        line = tokens.line()
        word = tokens.keyword()
        if word == "END":
            read_block_end(tokens, name)
            break
        if word == "SIZE":
            size = read_size(tokens, line)
        elif word in SITE_STATEMENTS:
            tokens.statement()
        else:
            tokens.error(line, f"{word} is not read in SITE {name}")
    if size is None:
        tokens.error(tokens.line(), f"SITE {name} has no SIZE")
    return size


def read_lef(path, macros, sites):
    tokens = Tokens(path, "LEF")
    while not tokens.done():
        line = tokens.line()
        word = tokens.keyword()
        if word in ("MACRO", "SITE"):
            name = tokens.next("a name")
            table = macros if word == "MACRO" else sites
            if name in table:
                tokens.error(line, f"{word} {name} is defined a second time")
            table[name] = read_macro(tokens, name) if word == "MACRO" else read_site(tokens, name)
        elif word in LEF_NAMED_BLOCKS:
            tokens.skip_to("END", tokens.next("a name"))
        elif word in LEF_KEYWORD_BLOCKS:
            tokens.skip_to("END", word)
        elif word == "BEGINEXT":
            tokens.skip_to("ENDEXT")
        elif word == "END":
            if tokens.keyword() != "LIBRARY" or not tokens.done():
                tokens.error(line, "only END LIBRARY may close the file, and nothing may follow it")
        elif word in LEF_STATEMENTS:
            tokens.statement()
        else:
            tokens.error(line, f"{word} is not a LEF statement that is read here")


# DEF

def integer(tokens, text, line):
    if not re.fullmatch(r"-?[0-9]+", text):
        tokens.error(line, f"{text!r} is not a whole number")
    return int(text)


def options(tokens, words, line, table, what):
    """Splits '+ KEYWORD args' groups and checks each keyword's argument count."""
    groups = []
    for word in words:
        if word == "+":
            groups.append([])
        elif not groups:
            tokens.error(line, f"{word!r} in {what} is outside any '+' option")
        else:
            groups[-1].append(word)
    result = []
    for group in groups:
        if not group:
            tokens.error(line, f"an empty '+' option in {what}")
        keyword, arguments = group[0].upper(), group[1:]
        if keyword not in table:
            tokens.error(line, f"+ {keyword} is not read in {what}")
        count = table[keyword]
        wrong = (count == "pairs" and (not arguments or len(arguments) % 2)) or \
                (isinstance(count, int) and len(arguments) != count)
        if wrong:
            tokens.error(line, f"+ {keyword} in {what} has {len(arguments)} arguments")
        result.append((keyword, arguments))
    return result


def read_component(tokens, words, line):
    if len(words) < 2 or words[1] == "+":
        tokens.error(line, "a component without a name and a macro")
    name, macro = words[0], words[1]
    place = None
    for keyword, arguments in options(tokens, words[2:], line, COMPONENT_OPTIONS, f"component {name}"):
        if keyword in ("PLACED", "FIXED", "COVER"):
            if arguments[0] != "(" or arguments[3] != ")":
                tokens.error(line, f"+ {keyword} of {name} is not '( x y ) orient'")
            if place is not None:
                tokens.error(line, f"component {name} is placed twice")
            place = (integer(tokens, arguments[1], line), integer(tokens, arguments[2], line), arguments[4].upper())
        elif keyword == "UNPLACED" and place is not None:
            tokens.error(line, f"component {name} is placed and unplaced")
    return Component(name, macro, place, line)


def read_block_pin(tokens, words, line):
    if len(words) < 4 or words[1:3] != ["+", "NET"]:
        tokens.error(line, "a block pin that does not begin with '- name + NET net'")
    name, net = words[0], words[3]
    for word_index, word in enumerate(words[4:], 4):
        if words[word_index - 1] == "+" and word.upper() not in PIN_OPTIONS and not word.upper().startswith("ANTENNA"):
            tokens.error(line, f"+ {word} is not read in block pin {name}")
    return name, net


def read_net(tokens, words, line, section):
    name, position = words[0], 1
    pins, block_pins = [], []
    while position < len(words) and words[position] != "+":
        if words[position].upper() == "MUSTJOIN":
            position += 1
        group = words[position:position + 4]
        if group[:1] != ["("]:
            tokens.error(line, f"{words[position]!r} in net {name} is not a connection")
        if group[3:4] == [")"]:
            position += 4
        elif words[position + 3:position + 6] == ["+", "SYNTHESIZED", ")"]:
            position += 6
        else:
            tokens.error(line, f"a connection of net {name} is not '( component pin )'")
        if group[1] == "PIN":
            block_pins.append(group[2])
        else:
            pins.append((group[1], group[2]))

    if section == "NETS":
        table, wiring_words = dict(NET_OPTIONS), NET_WIRING
    else:
        table, wiring_words = dict(SPECIAL_NET_OPTIONS), SPECIAL_NET_WIRING
    table.update((word, None) for word in wiring_words | SPECIAL_WIRING_PARTS | {"SUBNET", "VPIN"})
    wiring, parts, after_wiring = [], [], False
    for keyword, arguments in options(tokens, words[position:], line, table, f"net {name}"):
        if keyword in ("SUBNET", "VPIN"):
            tokens.error(line, f"+ {keyword} in net {name} is not handled")
        if keyword in SPECIAL_WIRING_PARTS and not (section == "SPECIALNETS" and after_wiring):
            tokens.error(line, f"+ {keyword} in net {name} does not follow a wire")
        if keyword in wiring_words:
            if not arguments:
                tokens.error(line, f"+ {keyword} in net {name} has no layer")
            wiring.append(f"{keyword} {arguments[0]}")
            parts.append([keyword] + arguments)
        elif keyword in SPECIAL_WIRING_PARTS:
            parts[-1] += ["+", keyword] + arguments
        if keyword in wiring_words or keyword in SPECIAL_WIRING_PARTS:
            wiring.extend(f"NEW {arguments[index + 1]}" for index, word in enumerate(arguments[:-1])
                          if word.upper() == "NEW")
        after_wiring = keyword in wiring_words or (after_wiring and keyword in SPECIAL_WIRING_PARTS)
    return Net(name, pins, block_pins, wiring, line, parts)


def points(tokens, words, line, what):
    if len(words) % 4 or any(words[index:index + 4:3] != ["(", ")"] for index in range(0, len(words), 4)):
        tokens.error(line, f"{what} is not a list of '( x y )' points")
    return [(integer(tokens, words[index + 1], line), integer(tokens, words[index + 2], line))
            for index in range(0, len(words), 4)]


def read_via(tokens, words, line):
    name = words[0]
    rects, polygons, rule, shapes = [], [], {}, []
    for keyword, arguments in options(tokens, words[1:], line, VIA_OPTIONS, f"via {name}"):
        if keyword in ("RECT", "POLYGON"):
            if not arguments:
                tokens.error(line, f"+ {keyword} in via {name} has no layer")
            shapes.append((keyword, arguments[0], arguments[1:]))
        elif keyword == "MASK":
            if not shapes or shapes[-1][2] or not arguments:
                tokens.error(line, f"+ MASK in via {name} does not follow the layer of a RECT or POLYGON")
            shapes[-1][2].extend(arguments[1:])
        else:
            if keyword in rule:
                tokens.error(line, f"+ {keyword} is given twice in via {name}")
            rule[keyword] = arguments
    for keyword, layer, corners in shapes:
        where = points(tokens, corners, line, f"+ {keyword} {layer} in via {name}")
        if keyword == "RECT" and len(where) != 2:
            tokens.error(line, f"+ RECT {layer} in via {name} has {len(where)} points, not 2")
        if keyword == "POLYGON" and len(where) < 3:
            tokens.error(line, f"+ POLYGON {layer} in via {name} has {len(where)} points")
        if keyword == "RECT":
            (x1, y1), (x2, y2) = where
            rects.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        else:
            polygons.append((layer, where))
    if rule and shapes:
        tokens.error(line, f"via {name} has both + VIARULE and shapes")
    if rule and ("VIARULE" not in rule or any(keyword not in rule for keyword in VIA_RULE_NEEDS)):
        tokens.error(line, f"via {name} lacks one of + VIARULE, " + ", ".join(f"+ {word}" for word in VIA_RULE_NEEDS))
    if not rule and not shapes:
        tokens.error(line, f"via {name} has neither + VIARULE nor shapes")
    return Via(name, rects, polygons, rule or None, line)


def read_row(tokens, words, line, sites):
    if len(words) < 5:
        tokens.error(line, "ROW is not 'ROW name site x y orient ...'")
    name, site, orient = words[0], words[1], words[4].upper()
    if sites is not None and site not in sites:
        tokens.error(line, f"row {name} is of site {site}, which no LEF defines")
    if orient not in ROW_ORIENTS:
        tokens.error(line, f"row {name} has orientation {orient}, and only N, FN, FS and S rows are handled")
    x, y = integer(tokens, words[2], line), integer(tokens, words[3], line)
    count, step, rest = 1, 0, words[5:]
    if rest[:1] == ["DO"]:
        if len(rest) < 4 or rest[2] != "BY":
            tokens.error(line, f"row {name} has no 'DO count BY 1'")
        count = integer(tokens, rest[1], line)
        if integer(tokens, rest[3], line) != 1:
            tokens.error(line, f"row {name} is {rest[3]} sites tall, and only rows one site tall are handled")
        rest = rest[4:]
        if rest[:1] == ["STEP"]:
            if len(rest) < 3 or integer(tokens, rest[2], line) != 0:
                tokens.error(line, f"row {name} steps in y")
            step = integer(tokens, rest[1], line)
            rest = rest[3:]
        if count < 1 or (count > 1 and step <= 0):
            tokens.error(line, f"row {name} has {count} sites at a step of {step}")
    if rest and (rest[0] != "+" or rest[1:2] != ["PROPERTY"]):
        tokens.error(line, f"row {name} has {' '.join(rest)!r} after its sites")
    return Row(name, site, x, y, orient, count, step, line)


def read_def(path, sites, needed=DEF_NEEDED_SECTIONS):
    tokens = Tokens(path, "DEF")
    design = {"rows": [], "units": None, "end": False}
    while not tokens.done():
        line = tokens.line()
        word = tokens.keyword()
        if word == "END":
            if tokens.keyword() != "DESIGN" or not tokens.done():
                tokens.error(line, "only END DESIGN may close the file, and nothing may follow it")
            design["end"] = True
        elif word == "UNITS":
            words = tokens.statement()
            if [text.upper() for text in words[:2]] != ["DISTANCE", "MICRONS"] or len(words) != 3:
                tokens.error(line, "UNITS is not 'UNITS DISTANCE MICRONS n'")
            if words[2] != str(DEF_UNITS):
                tokens.error(line, f"UNITS DISTANCE MICRONS {words[2]} is not handled, only {DEF_UNITS}")
            design["units"] = DEF_UNITS
        elif word == "ROW":
            design["rows"].append(read_row(tokens, tokens.statement(), line, sites))
        elif word in DEF_STATEMENTS:
            tokens.statement()
        elif word in DEF_SKIPPED_SECTIONS:
            tokens.skip_to("END", word)
        elif word in DEF_READ_SECTIONS:
            if word in design:
                tokens.error(line, f"a second {word} section")
            design[word] = read_section(tokens, word, line, sites)
        else:
            tokens.error(line, f"{word} is not a DEF statement that is read here")

    if not design["end"]:
        tokens.error(tokens.line(), "the file ends without END DESIGN")
    if design["units"] is None:
        tokens.error(None, "there is no UNITS statement")
    if not design["rows"]:
        tokens.error(None, "there is no ROW statement")
    for section in needed:
        if section not in design:
            tokens.error(None, f"there is no {section} section")
    for section in DEF_READ_SECTIONS:
        design.setdefault(section, [])
    return design


def read_section(tokens, section, line, sites):
    words = tokens.statement()
    if len(words) != 1:
        tokens.error(line, f"{section} is not '{section} count ;'")
    count = integer(tokens, words[0], line)
    items = []
    while True:
        item_line = tokens.line()
        word = tokens.next(f"an item or END {section}")
        if word.upper() == "END":
            read_block_end(tokens, section)
            break
        if word != "-":
            tokens.error(item_line, f"{word!r} in {section} does not begin an item")
        words = tokens.statement()
        if not words:
            tokens.error(item_line, f"an empty item in {section}")
        if section == "VIAS":
            items.append(read_via(tokens, words, item_line))
        elif section == "COMPONENTS":
            items.append(read_component(tokens, words, item_line))
        elif section == "PINS":
            items.append(read_block_pin(tokens, words, item_line))
        else:
            items.append(read_net(tokens, words, item_line, section))
    if len(items) != count:
        tokens.error(line, f"{section} {count} holds {len(items)} items")
    return items


# checks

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


def check(def_path, lef_paths, bias):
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
    for name, net in design["PINS"]:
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
    for row in sorted(row_cells, key=lambda row: (row.name, row.line)):
        findings.extend(track_findings(row, row_cells[row], macros, sites, bias))
        for component in strangers[row]:
            x, y, orient = component.place
            findings.append(f"{component.name} ({component.macro}) at ( {x} {y} ) {orient} sits in row {row.name} "
                            f"and has no {VB} pin")

    summary = (len(biased), len(vb_nets), len(row_cells))
    return findings, summary


def listed(names, most=4):
    names = list(names)
    if len(names) <= most:
        return names
    return names[:most - 1] + [f"{len(names) - most + 1} more"]


def plural(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: {message}")
        print(f"{self.prog}: fail, the check did not run")
        sys.exit(1)


def verdict(tool, run):
    """Print what run() found and a last line with the counts; return the exit status."""
    try:
        findings, counts = run()
    except Unreadable as error:
        print(f"{tool}: {error}")
        print(f"{tool}: fail, 1 finding, input not read")
        return 1
    for finding in findings:
        print(f"{tool}: {finding}")
    if findings:
        print(f"{tool}: fail, {plural(len(findings), 'finding')} ({counts})")
        return 1
    print(f"{tool}: pass, {counts}")
    return 0


def main(arguments=None):
    parser = Parser(prog="vb_check", description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True, help="the block's DEF")
    parser.add_argument("--lef", action="append", required=True, help="a LEF with sites or cells, repeated")
    parser.add_argument("--bias", default="cml_bias_1", help="the macro that drives a row's VB")
    parsed = parser.parse_args(arguments)

    def run():
        findings, (pins, nets, rows) = check(parsed.def_path, parsed.lef, parsed.bias)
        return findings, f"{plural(pins, VB + ' pin')} on {plural(nets, 'net')} in {plural(rows, 'row')}"

    return verdict("vb_check", run)


if __name__ == "__main__":
    sys.exit(main())
