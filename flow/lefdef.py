"""LEF and DEF as the block checks read them, and the form in which a check reports."""

import argparse
import collections
import decimal
import re
import sys

DEF_UNITS = 1000

# rows run horizontally, and a cell sits in a row as placed or mirrored about its own vertical axis
ROW_ORIENTS = {"N": ("N", "FN"), "FN": ("FN", "N"), "FS": ("FS", "S"), "S": ("S", "FS")}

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
DEF_NEEDED_SECTIONS = ("ROW", "COMPONENTS", "SPECIALNETS", "NETS")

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
Pin = collections.namedtuple("Pin", "direction use")
Row = collections.namedtuple("Row", "name site x y orient count step line")
Component = collections.namedtuple("Component", "name macro place line")
BlockPin = collections.namedtuple("BlockPin", "name net placed")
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
    """The pin's DIRECTION and USE, lower case, or None where the LEF gives none."""
    direction = use = None
    while True:
        line = tokens.line()
        word = tokens.keyword()
        if word == "END":
            read_block_end(tokens, name)
            return Pin(direction, use)
        if word == "PORT":
            while tokens.peek() is not None and tokens.peek().upper() != "END":
                tokens.statement()
            tokens.next()
        elif word in ("DIRECTION", "USE"):
            words = tokens.statement()
            if not words:
                tokens.error(line, f"{word} of PIN {name} gives no value")
            if word == "DIRECTION":
                direction = words[0].lower()
            else:
                use = words[0].lower()
        elif word in PIN_STATEMENTS or word.startswith("ANTENNA"):
            tokens.statement()
        else:
            tokens.error(line, f"{word} is not read in PIN {name}")


def read_macro(tokens, name):
    size, pins = None, {}
    while True:
        line = tokens.line()
        word = tokens.keyword()
        if word == "END":
            read_block_end(tokens, name)
            break
        if word == "PIN":
            pin = tokens.next("a pin name")
            if pin in pins:
                tokens.error(line, f"PIN {pin} of MACRO {name} is defined a second time")
            pins[pin] = read_lef_pin(tokens, pin)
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
    name, net, placed = words[0], words[3], False
    for word_index, word in enumerate(words[4:], 4):
        if words[word_index - 1] != "+":
            continue
        if word.upper() not in PIN_OPTIONS and not word.upper().startswith("ANTENNA"):
            tokens.error(line, f"+ {word} is not read in block pin {name}")
        placed = placed or word.upper() in ("PLACED", "FIXED", "COVER")
    return BlockPin(name, net, placed)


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
    design = {"name": None, "rows": [], "units": None, "end": False}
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
        elif word == "DESIGN":
            words = tokens.statement()
            if len(words) != 1 or design["name"] is not None:
                tokens.error(line, "DESIGN must name the design once")
            design["name"] = words[0]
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
    if design["name"] is None:
        tokens.error(None, "there is no DESIGN statement")
    if design["units"] is None:
        tokens.error(None, "there is no UNITS statement")
    if "ROW" in needed and not design["rows"]:
        tokens.error(None, "there is no ROW statement")
    for section in needed:
        if section != "ROW" and section not in design:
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


