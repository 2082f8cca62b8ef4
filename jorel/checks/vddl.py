# =============================================================================
# vddl.py                    VDDL kept to met2 outside the low band
# =============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "vddl routing:"

# -----------------------------------------------------------------------------
# Kit layers and vias
# -----------------------------------------------------------------------------

# routing layers bottom up, default wire width in um
KIT_LAYERS = {
    "li1":  0.17,
    "met1": 0.14,
    "met2": 0.14,
    "met3": 0.30,
    "met4": 0.30,
    "met5": 1.60,
}

# Without the technology LEF a kit via is given the largest half-outline of
# its family (um), so one close to the region edge is judged on the safe side.
KIT_VIAS = {
    "L1M1": ("li1",  "met1", 0.145),
    "M1M2": ("met1", "met2", 0.16),
    "M2M3": ("met2", "met3", 0.185),
    "M3M4": ("met3", "met4", 0.19),
    "M4M5": ("met4", "met5", 0.71),
}
KIT_VIA_NAME = re.compile(r"(L1M1|M1M2|M2M3|M3M4|M4M5)_PR(_R|_M|_MR|_C)?")

ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")

SECTIONS = ("VIAS", "REGIONS", "COMPONENTS", "PINS", "SPECIALNETS", "NETS", "GROUPS", "BLOCKAGES",
            "FILLS", "NONDEFAULTRULES", "STYLES", "PROPERTYDEFINITIONS", "PINPROPERTIES",
            "SCANCHAINS", "SLOTS")

# net and pin attributes that carry no geometry
SPECIAL_ATTRIBUTES = ("USE", "SOURCE", "WEIGHT", "ORIGINAL", "PATTERN", "ESTCAP", "VOLTAGE",
                      "PROPERTY", "FIXEDBUMP")
NET_ATTRIBUTES     = ("USE", "SOURCE", "WEIGHT", "ORIGINAL", "PATTERN", "ESTCAP", "PROPERTY",
                      "FIXEDBUMP", "XTALK", "FREQUENCY", "SHIELDNET")
PIN_ATTRIBUTES     = ("SPECIAL", "DIRECTION", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
                      "USE", "ANTENNAPINPARTIALMETALAREA", "ANTENNAPINPARTIALMETALSIDEAREA",
                      "ANTENNAPINPARTIALCUTAREA", "ANTENNAPINDIFFAREA", "ANTENNAMODEL",
                      "ANTENNAPINGATEAREA", "ANTENNAPINMAXAREACAR", "ANTENNAPINMAXSIDEAREACAR",
                      "ANTENNAPINMAXCUTCAR")


class DefError(Exception):
    pass


@dataclass
class Via:
    layers: tuple
    box:    tuple


@dataclass
class Shape:
    kind:  str
    name:  str
    box:   tuple
    line:  int


@dataclass
class Tech:
    layers: dict
    vias:   dict = field(default_factory=dict)
    kit:    bool = False


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def transform(box, orient):
    x1, y1, x2, y2 = box
    turn = {
        "N":  lambda x, y: (x, y),
        "S":  lambda x, y: (-x, -y),
        "W":  lambda x, y: (-y, x),
        "E":  lambda x, y: (y, -x),
        "FN": lambda x, y: (-x, y),
        "FS": lambda x, y: (x, -y),
        "FW": lambda x, y: (y, x),
        "FE": lambda x, y: (-y, -x),
    }[orient]
    a, b = turn(x1, y1), turn(x2, y2)
    return min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1])


def moved(box, x, y):
    return box[0] + x, box[1] + y, box[2] + x, box[3] + y


def merged(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def inside(box, region):
    """True when the box, edges included, lies within the union of the region's rectangles."""
    x1, y1, x2, y2 = box
    xs = sorted({x1, x2} | {edge for part in region for edge in (part[0], part[2]) if x1 < edge < x2})
    ys = sorted({y1, y2} | {edge for part in region for edge in (part[1], part[3]) if y1 < edge < y2})
    columns = [(x1, x1)] if x1 == x2 else list(zip(xs, xs[1:]))
    rows = [(y1, y1)] if y1 == y2 else list(zip(ys, ys[1:]))
    for left, right in columns:
        for bottom, top in rows:
            x, y = (left + right) / 2, (bottom + top) / 2
            if not any(part[0] <= x <= part[2] and part[1] <= y <= part[3] for part in region):
                return False
    return True


# Special wires end flush with their points and regular wires run half their
# width past them, as OpenDB reads them; an extension given in a point
# overrides either.
def segment(start, end, width, reach):
    (x1, y1, start_reach), (x2, y2, end_reach) = start, end
    half = width / 2
    before = reach if start_reach is None else start_reach
    after = reach if end_reach is None else end_reach
    if x1 == x2:
        low, high = (y1 - before, y2 + after) if y2 > y1 else (y2 - after, y1 + before)
        return x1 - half, low, x1 + half, high
    if y1 == y2:
        low, high = (x1 - before, x2 + after) if x2 > x1 else (x2 - after, x1 + before)
        return low, y1 - half, high, y1 + half
    if abs(x2 - x1) == abs(y2 - y1):
        spread = half + max(before, after)
        return min(x1, x2) - spread, min(y1, y2) - spread, max(x1, x2) + spread, max(y1, y2) + spread
    return None


# -----------------------------------------------------------------------------
# Technology
# -----------------------------------------------------------------------------

def kit_tech():
    return Tech(dict(KIT_LAYERS), kit=True)


def kit_via(name, units):
    match = KIT_VIA_NAME.fullmatch(name)
    if not match:
        return None
    bottom, top, half = KIT_VIAS[match[1]]
    reach = round(half * units)
    return Via((bottom, top), (-reach, -reach, reach, reach))


def read_tech_lef(path, units):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DefError(f"cannot read the technology LEF {path}: {error.strerror}") from None

    layers = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        kind = re.search(r"^\s*TYPE\s+(\w+)\s*;", match[2], re.M)
        width = re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", match[2], re.M)
        if kind and kind[1] == "ROUTING":
            if not width:
                raise DefError(f"{path}: routing layer {match[1]} has no WIDTH")
            layers[match[1]] = float(width[1])
    if not layers:
        raise DefError(f"{path}: no routing layers")

    tech = Tech(layers)
    for match in re.finditer(r"^\s*VIA\s+(\S+)[^\n]*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        layer, boxes = None, {}
        for statement in match[2].split(";"):
            words = statement.split()
            if words[:1] == ["LAYER"] and len(words) == 2:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer:
                numbers = words[3:] if words[1:2] == ["MASK"] else words[1:]
                try:
                    x1, y1, x2, y2 = (round(float(value) * units) for value in numbers)
                except ValueError:
                    raise DefError(f"{path}: VIA {match[1]} has an unreadable RECT") from None
                boxes.setdefault(layer, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        routing = [name for name in layers if name in boxes]
        if len(routing) == 2:
            tech.vias[match[1]] = Via(tuple(routing), merged([box for name in routing for box in boxes[name]]))
    return tech


# -----------------------------------------------------------------------------
# DEF words
# -----------------------------------------------------------------------------

WORD = re.compile(r'"[^"]*"|\S+')


def split_words(text):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        first = True
        for match in WORD.finditer(line):
            if match[0].startswith("#"):
                break
            found.append((match[0], number, first))
            first = False
    return found


class Words:

    def __init__(self, items, path):
        self.items = items
        self.path  = path
        self.at    = 0

    def peek(self, ahead=0):
        index = self.at + ahead
        return self.items[index][0] if index < len(self.items) else None

    @property
    def line(self):
        if not self.items:
            return 0
        return self.items[min(self.at, len(self.items) - 1)][1]

    def error(self, message, line=None):
        return DefError(f"{self.path} line {line or self.line}: {message}")

    def take(self):
        if self.at >= len(self.items):
            self.at = len(self.items)
            raise self.error("the statement ends early")
        word = self.items[self.at][0]
        self.at += 1
        return word

    def expect(self, word):
        if self.peek() != word:
            raise self.error(f"expected {word}, found {self.peek() or 'the end of the statement'}")
        self.at += 1

    def integer(self):
        word = self.peek()
        try:
            value = int(word)
        except (TypeError, ValueError):
            raise self.error(f"expected an integer, found {word or 'the end of the statement'}") from None
        self.at += 1
        return value

    def point(self, previous=None, extension=False):
        self.expect("(")
        values = []
        for index in range(2):
            if self.peek() == "*":
                if previous is None:
                    raise self.error("'*' with no point before it")
                self.at += 1
                values.append(previous[index])
            else:
                values.append(self.integer())
        reach = None
        if extension and re.fullmatch(r"-?\d+", self.peek() or ""):
            reach = self.integer()
        self.expect(")")
        return values[0], values[1], reach

    def skip_attribute(self):
        while self.peek() not in (None, "+"):
            self.at += 1

    def skip_connections(self):
        while self.peek() in ("(", "MUSTJOIN"):
            if self.take() == "MUSTJOIN":
                continue
            while self.take() != ")":
                pass

    def done(self):
        return self.at >= len(self.items)


def split_sections(text, path):
    items = split_words(text)
    sections, units, ended = {}, None, False
    at = 0
    while at < len(items):
        word, line, _ = items[at]
        if word == "END" and at + 1 < len(items) and items[at + 1][0] == "DESIGN":
            ended = True
            break
        if word in SECTIONS:
            count, at = section_header(items, at, path)
            start = at
            statements = []
            while True:
                if at >= len(items):
                    raise DefError(f"{path} line {line}: {word} has no END {word}")
                here, here_line, first = items[at]
                if at == start and here == "END" and at + 1 < len(items) and items[at + 1][0] == word:
                    at += 2
                    break
                if at == start and count is not None and here != "-":
                    raise DefError(f"{path} line {here_line}: a {word} statement must begin with '-',"
                                   f" not {here}")
                if here == ";":
                    statements.append(Words(items[start:at], path))
                    start = at + 1
                elif here == "-" and first and at > start and items[start][0] == "-":
                    raise DefError(f"{path} line {items[start][1]}: the statement has no ';'"
                                   f" before line {here_line}")
                at += 1
            if count is not None and len(statements) != count:
                raise DefError(f"{path} line {line}: {word} {count} ; heads {len(statements)} statements")
            sections[word] = statements
        elif word == "BEGINEXT":
            while at < len(items) and items[at][0] != "ENDEXT":
                at += 1
            at += 1
        else:
            end = next_stop(items, at, path)
            if word == "UNITS":
                statement = [item[0] for item in items[at:end - 1]]
                if statement[:3] != ["UNITS", "DISTANCE", "MICRONS"] or len(statement) != 4 \
                        or not statement[3].isdigit() or int(statement[3]) == 0:
                    raise DefError(f"{path} line {line}: unreadable UNITS statement")
                units = int(statement[3])
            at = end
    if not ended:
        raise DefError(f"{path}: the file ends before END DESIGN")
    if units is None:
        raise DefError(f"{path}: no UNITS DISTANCE MICRONS")
    return sections, units


def section_header(items, at, path):
    """(statement count or None, index after the header) of the section starting at items[at]."""
    word, line, _ = items[at]

    # PROPERTYDEFINITIONS is the one section whose header carries no count
    # and no ';', and whose statements do not begin with '-'.
    if word == "PROPERTYDEFINITIONS":
        return None, at + 1
    end = next_stop(items, at, path)
    header = [item[0] for item in items[at:end]]
    if len(header) != 3 or not header[1].isdigit():
        raise DefError(f"{path} line {line}: unreadable {word} header, expected {word} count ;")
    return int(header[1]), end


def next_stop(items, at, path):
    """Index after the ';' that ends the statement starting at items[at]."""
    start = at
    while at < len(items) and items[at][0] != ";":
        if at > start and items[at][2] and items[at][0] in SECTIONS + ("END",):
            break
        at += 1
    if at >= len(items) or items[at][0] != ";":
        raise DefError(f"{path} line {items[start][1]}: the statement has no ';'")
    return at + 1


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def named(statements, name):
    """Statements of a section whose name is the given one, positioned after it."""
    found = []
    for words in statements:
        if words.peek() == "-" and words.peek(1) == name:
            words.at = 2
            found.append(words)
    return found


def read_region(sections, name, path):
    if "REGIONS" not in sections:
        raise DefError(f"{path}: no REGIONS section, so no region {name}")
    found = named(sections["REGIONS"], name)
    if not found:
        raise DefError(f"{path}: no region {name} in REGIONS")
    words = found[0]
    corners = []
    while words.peek() == "(":
        x, y, _ = words.point()
        corners.append((x, y))
    if not corners or len(corners) % 2:
        raise words.error(f"region {name} has no whole rectangle")
    while not words.done():
        words.expect("+")
        words.take()
        words.skip_attribute()
    boxes = []
    for (x1, y1), (x2, y2) in zip(corners[::2], corners[1::2]):
        boxes.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return boxes


def read_vias(sections, tech):
    vias = {}
    for words in sections.get("VIAS", []):
        words.expect("-")
        name = words.take()
        rule, layers, boxes = {}, None, {}
        while not words.done():
            words.expect("+")
            key = words.take()
            counts = {"CUTSIZE": 2, "CUTSPACING": 2, "ENCLOSURE": 4, "ROWCOL": 2, "ORIGIN": 2, "OFFSET": 4}
            if key in counts:
                rule[key] = [words.integer() for _ in range(counts[key])]
            elif key in ("VIARULE", "PATTERN"):
                words.take()
            elif key == "LAYERS":
                layers = (words.take(), words.take(), words.take())
            elif key in ("RECT", "POLYGON"):
                layer = words.take()
                boxes.setdefault(layer, []).append(outline(words, key, f"via {name}: {key} on {layer}"))
            else:
                raise words.error(f"via {name}: unknown statement + {key}")
        vias[name] = rule_via(name, rule, layers, words) if layers else rect_via(name, boxes, tech, words)
    return vias


def rule_via(name, rule, layers, words):
    for key in ("CUTSIZE", "CUTSPACING", "ENCLOSURE"):
        if key not in rule:
            raise words.error(f"via {name} has LAYERS but no {key}")
    (cut_x, cut_y), (space_x, space_y) = rule["CUTSIZE"], rule["CUTSPACING"]
    bottom_x, bottom_y, top_x, top_y = rule["ENCLOSURE"]
    rows, columns = rule.get("ROWCOL", (1, 1))
    origin_x, origin_y = rule.get("ORIGIN", (0, 0))
    offset = rule.get("OFFSET", (0, 0, 0, 0))
    width = columns * cut_x + (columns - 1) * space_x
    height = rows * cut_y + (rows - 1) * space_y
    bottom = (-width / 2 - bottom_x, -height / 2 - bottom_y, width / 2 + bottom_x, height / 2 + bottom_y)
    top = (-width / 2 - top_x, -height / 2 - top_y, width / 2 + top_x, height / 2 + top_y)
    box = merged([moved(bottom, offset[0], offset[1]), moved(top, offset[2], offset[3])])
    return Via((layers[0], layers[2]), moved(box, origin_x, origin_y))


def rect_via(name, boxes, tech, words):
    routing = [layer for layer in tech.layers if layer in boxes]
    if len(routing) != 2:
        raise words.error(f"via {name} does not join two routing layers")
    return Via(tuple(routing), merged([box for layer in routing for box in boxes[layer]]))


# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------

def outline(words, key, what):
    """Bounding box of a RECT or POLYGON after its layer name."""
    if words.peek() == "+" and words.peek(1) == "MASK":
        words.at += 3
    corners = []
    while words.peek() == "(":
        corners.append(words.point(corners[-1] if corners else None))
    if len(corners) < (2 if key == "RECT" else 3):
        raise words.error(f"{what} has too few points")
    return merged([(x, y, x, y) for x, y, _ in corners])


class Reader:

    def __init__(self, tech, vias, units):
        self.tech   = tech
        self.vias   = vias
        self.units  = units
        self.shapes = []

    def via(self, name, words):
        if name in self.vias:
            return self.vias[name]
        if name in self.tech.vias:
            return self.tech.vias[name]
        found = kit_via(name, self.units) if self.tech.kit else None
        if found is None:
            raise words.error(f"unknown via {name}")
        return found

    def width(self, layer, words):
        if layer not in self.tech.layers:
            raise words.error(f"unknown routing layer {layer}")
        return round(self.tech.layers[layer] * self.units)

    def route(self, words, special):
        while True:
            layer = words.take()
            if layer not in self.tech.layers:
                raise words.error(f"unknown routing layer {layer}")
            if special:
                width = words.integer()
                while words.peek() == "+" and words.peek(1) in ("SHAPE", "STYLE"):
                    if words.peek(1) == "STYLE":
                        raise words.error("wire styles are not read")
                    words.at += 3
            else:
                while words.peek() in ("TAPER", "TAPERRULE", "STYLE"):
                    if words.peek() != "TAPER":
                        raise words.error(f"{words.peek()} wires are not read")
                    words.at += 1
                width = self.width(layer, words)
            self.points(words, layer, width, special)
            if words.peek() != "NEW":
                return
            words.at += 1

    def points(self, words, layer, width, special):
        previous = None
        reach = 0 if special else width / 2
        while True:
            word, line = words.peek(), words.line
            if word == "MASK":
                words.at += 1
                words.integer()
            elif word == "(":
                point = words.point(previous, extension=True)
                if previous is not None and point[:2] != previous[:2]:
                    box = segment(previous, point, width, reach)
                    if box is None:
                        raise words.error("a segment neither straight nor at 45 degrees")
                    self.shapes.append(Shape("wire", layer, box, line))
                previous = point
            elif word == "VIRTUAL" and not special:
                words.at += 1
                point = words.point(previous)
                previous = (point[0], point[1], None)
            elif word == "RECT" and not special:
                words.at += 1
                if previous is None:
                    raise words.error("RECT before any point")
                words.expect("(")
                dx1, dy1, dx2, dy2 = (words.integer() for _ in range(4))
                words.expect(")")
                box = (previous[0] + min(dx1, dx2), previous[1] + min(dy1, dy2),
                       previous[0] + max(dx1, dx2), previous[1] + max(dy1, dy2))
                self.shapes.append(Shape("rect", layer, box, line))
            elif word in (None, "NEW", "+", ";"):
                if previous is None:
                    raise words.error(f"{layer} wiring with no point")
                return
            else:
                if previous is None:
                    raise words.error(f"via {word} before any point")
                words.at += 1
                layer = self.place_via(words, word, previous, layer, line, special)
                if not special:
                    width = self.width(layer, words)
                    reach = width / 2
                previous = (previous[0], previous[1], None)

    def place_via(self, words, name, point, layer, line, special):
        via = self.via(name, words)
        orient = words.take() if words.peek() in ORIENTS else "N"
        columns, rows, step_x, step_y = 1, 1, 0, 0
        if special and words.peek() == "DO":
            words.at += 1
            columns = words.integer()
            words.expect("BY")
            rows = words.integer()
            words.expect("STEP")
            step_x, step_y = words.integer(), words.integer()
        first = moved(transform(via.box, orient), point[0], point[1])
        last = moved(first, (columns - 1) * step_x, (rows - 1) * step_y)
        self.shapes.append(Shape("via", name, merged([first, last]), line))
        if layer == via.layers[0]:
            return via.layers[1]
        if layer == via.layers[1]:
            return via.layers[0]
        raise words.error(f"via {name} joins {via.layers[0]} and {via.layers[1]}, not {layer}")

    def special_net(self, words, net):
        words.skip_connections()
        while not words.done():
            words.expect("+")
            line, key = words.line, words.take()
            if key in ("ROUTED", "FIXED", "COVER"):
                self.route(words, special=True)
            elif key == "SHIELD":
                words.take()
                self.route(words, special=True)
            elif key in ("RECT", "POLYGON"):
                layer = words.take()
                if layer not in self.tech.layers:
                    raise words.error(f"unknown routing layer {layer}")
                box = outline(words, key, f"{key} on {layer}")
                self.shapes.append(Shape(key.lower(), layer, box, line))
            elif key == "VIA":
                name = words.take()
                orient = words.take() if words.peek() in ORIENTS else "N"
                if words.peek() != "(":
                    raise words.error(f"+ VIA {name} with no point")
                previous = None
                while words.peek() == "(":
                    previous = words.point(previous)
                    via = self.via(name, words)
                    box = moved(transform(via.box, orient), previous[0], previous[1])
                    self.shapes.append(Shape("via", name, box, line))
            elif key in SPECIAL_ATTRIBUTES:
                words.skip_attribute()
            else:
                raise words.error(f"{net}: unknown statement + {key}")

    def regular_net(self, words, net):
        words.skip_connections()
        while not words.done():
            words.expect("+")
            key = words.take()
            if key in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
                self.route(words, special=False)
            elif key == "NONDEFAULTRULE":
                raise words.error(f"{net}: wire widths under a NONDEFAULTRULE are not read")
            elif key in NET_ATTRIBUTES:
                words.skip_attribute()
            else:
                raise words.error(f"{net}: unknown statement + {key}")

    def pin(self, words, net):
        ports, current = [], None
        while not words.done():
            words.expect("+")
            line, key = words.line, words.take()
            if key == "NET":
                words.take()
            elif key == "PORT":
                current = {"shapes": [], "place": None}
                ports.append(current)
            elif key in ("LAYER", "POLYGON", "VIA"):
                if current is None:
                    current = {"shapes": [], "place": None}
                    ports.append(current)
                current["shapes"].append(self.pin_shape(words, key, line))
            elif key in ("PLACED", "FIXED", "COVER"):
                if current is None:
                    current = {"shapes": [], "place": None}
                    ports.append(current)
                x, y, _ = words.point()
                orient = words.take()
                if orient not in ORIENTS:
                    raise words.error(f"unknown orientation {orient}")
                current["place"] = (x, y, orient)
            elif key in PIN_ATTRIBUTES:
                words.skip_attribute()
            else:
                raise words.error(f"pin of {net}: unknown statement + {key}")
        for port in ports:
            if port["shapes"] and port["place"] is None:
                raise words.error(f"a pin of {net} has shapes but no placement")
            for kind, name, box, line in port["shapes"]:
                x, y, orient = port["place"]
                self.shapes.append(Shape(kind, name, moved(transform(box, orient), x, y), line))

    def pin_shape(self, words, key, line):
        if key == "VIA":
            name = words.take()
            if words.peek() == "MASK":
                words.at += 2
            x, y, _ = words.point()
            return "via", name, moved(self.via(name, words).box, x, y), line
        layer = words.take()
        if layer not in self.tech.layers:
            raise words.error(f"unknown routing layer {layer}")
        while words.peek() in ("MASK", "SPACING", "DESIGNRULEWIDTH"):
            words.at += 1
            words.integer()
        corners = []
        while words.peek() == "(":
            corners.append(words.point(corners[-1] if corners else None))
        if len(corners) < (2 if key == "LAYER" else 3):
            raise words.error(f"pin shape on {layer} has too few points", line)
        return "pin", layer, merged([(x, y, x, y) for x, y, _ in corners]), line


def pin_net(words):
    for index in range(len(words.items) - 2):
        if words.items[index][0] == "+" and words.items[index + 1][0] == "NET":
            return words.items[index + 2][0]
    return None


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def um(value, units):
    text = f"{value / units:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def where(box, units):
    x1, y1, x2, y2 = (um(value, units) for value in box)
    return f"({x1}, {y1})-({x2}, {y2})"


def read(def_path, region="LOW", net="VDDL", layer="met2", tech_lef=None):
    """(shapes of the net, region rectangles, DEF units); DefError when it cannot be read."""
    path = Path(def_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DefError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DefError(f"{path} is not a text DEF") from None

    sections, units = split_sections(text, path)
    tech = read_tech_lef(tech_lef, units) if tech_lef else kit_tech()
    if layer not in tech.layers:
        raise DefError(f"{layer} is not a routing layer")
    boxes = read_region(sections, region, path)
    reader = Reader(tech, read_vias(sections, tech), units)

    special = named(sections.get("SPECIALNETS", []), net)
    regular = named(sections.get("NETS", []), net)
    if not special and not regular:
        raise DefError(f"{path}: no net {net} in SPECIALNETS or NETS")
    for words in special:
        reader.special_net(words, net)
    for words in regular:
        reader.regular_net(words, net)
    for words in sections.get("PINS", []):
        if words.peek() == "-" and pin_net(words) == net:
            words.at = 2
            reader.pin(words, net)

    if not reader.shapes:
        raise DefError(f"{path}: {net} has no wire, via or pin shape to judge")
    return reader.shapes, boxes, units


def judge(shapes, boxes, units, region="LOW", net="VDDL", layer="met2"):
    faults = []
    for shape in shapes:
        if inside(shape.box, boxes):
            continue
        place = f"{where(shape.box, units)} on line {shape.line}"
        if shape.kind == "via":
            faults.append(f"{PREFIX} {net} via {shape.name} at {place} is not wholly inside {region}")
        elif shape.name != layer:
            faults.append(f"{PREFIX} {net} {shape.name} {shape.kind} at {place} leaves {region}"
                          f" on {shape.name}, not {layer}")
    return faults


def check(def_path, region="LOW", net="VDDL", layer="met2", tech_lef=None):
    """Faults of the DEF; a DEF that cannot be read gives a single fault."""
    try:
        shapes, boxes, units = read(def_path, region, net, layer, tech_lef)
    except DefError as error:
        return [f"{PREFIX} {error}"], 0
    return judge(shapes, boxes, units, region, net, layer), len(shapes)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="jorel check-vddl",
        description="Check that the low supply leaves its region on one layer alone.",
    )
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("--region", default="LOW", help="region of the low domain (default: LOW)")
    parser.add_argument("--net", default="VDDL", help="low supply net (default: VDDL)")
    parser.add_argument("--layer", default="met2", help="only layer allowed outside the region (default: met2)")
    parser.add_argument("--tech-lef", default=None, help="technology LEF for vias and wire widths"
                        " (default: the kit's via families and widths)")
    options = parser.parse_args(argv)

    faults, count = check(options.def_file, options.region, options.net, options.layer, options.tech_lef)
    for fault in faults:
        print(fault)
    if faults:
        return 1
    print(f"{options.net}: {count} shapes, each inside {options.region} or on {options.layer}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
