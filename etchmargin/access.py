# ----------------------------------------------------------------------------
# access.py: judge of a routed DEF's pin access, each via cut inside its pin
# ----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction

from etchmargin.errors import BuildError
from etchmargin.spec import shown

ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
SUPPLY  = ("POWER", "GROUND")
TOKEN   = re.compile(r'"[^"]*"|#.*|[^\s"#]+|"')

# LEF statements that end at ';' and blocks that end at 'END name' or 'END'
LEF_STATEMENTS = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN",
                  "USEMINSPACING", "CLEARANCEMEASURE", "MANUFACTURINGGRID", "FIXEDMASK", "MAXVIASTACK",
                  "ANTENNAINPUTGATEAREA", "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA")
LEF_NAMED_BLOCKS = ("VIARULE", "SITE", "NONDEFAULTRULE")
LEF_FIXED_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING")

# DEF statements that end at ';' and sections that end at 'END SECTION'
DEF_STATEMENTS = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "HISTORY", "DIEAREA",
                  "ROW", "TRACKS", "GCELLGRID", "COMPONENTMASKSHIFT")
DEF_SKIPPED = ("PROPERTYDEFINITIONS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES",
               "BLOCKAGES", "SLOTS", "FILLS", "SCANCHAINS", "GROUPS")


# ---- tokens ----------------------------------------------------------------


class Stream:
    """The tokens of one LEF or DEF file, with their line numbers."""

    def __init__(self, path):
        self.where = shown(path)
        try:
            text = open(path, encoding="utf-8").read()
        except FileNotFoundError:
            raise BuildError("file not found", self.where) from None
        except (OSError, UnicodeDecodeError) as error:
            raise BuildError(f"cannot read: {error}", self.where) from None
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            for match in TOKEN.finditer(line):
                word = match.group()
                if word == '"':
                    raise BuildError("unterminated string", self.where, number)
                if not word.startswith("#"):
                    self.items.append((word, number))
        self.at = 0

    def line(self):
        """The line of the token taken last."""
        return self.items[max(self.at - 1, 0)][1] if self.items else None

    def fail(self, message, line=None):
        raise BuildError(message, self.where, line or self.line())

    def peek(self):
        return self.items[self.at][0] if self.at < len(self.items) else None

    def take(self):
        if self.at >= len(self.items):
            self.fail("unexpected end of file")
        self.at += 1
        return self.items[self.at - 1][0]

    def expect(self, *words):
        word = self.take()
        if word not in words:
            self.fail(f"expected {' or '.join(words)}, found '{word}'")
        return word

    def number(self):
        word = self.take()
        try:
            return Fraction(word)
        except (ValueError, ZeroDivisionError):
            self.fail(f"'{word}' is not a number")

    def integer(self):
        word = self.take()
        if not re.fullmatch(r"[-+]?\d+", word):
            self.fail(f"'{word}' is not an integer")
        return int(word)

    def statement(self):
        """Skip through the next ';'."""
        while self.take() != ";":
            pass

    def block(self, *end):
        """Skip through the words END *end."""
        while True:
            if self.take() == "END" and all(self.take() == word for word in end):
                return

    def point(self, last=None):
        """( x y [ext] ), '*' repeating the last point's value."""
        self.expect("(")
        values = []
        for axis in range(2):
            if self.peek() == "*" and last is not None:
                self.take()
                values.append(last[axis])
            else:
                values.append(self.integer())
        if self.peek() != ")":
            self.integer()
        self.expect(")")
        return tuple(values)


# ---- geometry --------------------------------------------------------------


def box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def moved(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overshoot(cut, rect):
    """How far a cut reaches past a rectangle on each side, as {side: amount > 0}."""
    sides = {"left": rect[0] - cut[0], "bottom": rect[1] - cut[1],
             "right": cut[2] - rect[2], "top": cut[3] - rect[3]}
    return {side: amount for side, amount in sides.items() if amount > 0}


def oriented(rect, orient, width, height):
    """A cell rectangle turned by a DEF orientation inside its width by height box."""
    def turn(x, y):
        return {"N": (x, y), "S": (width - x, height - y), "FN": (width - x, y), "FS": (x, height - y),
                "W": (height - y, x), "E": (y, width - x), "FW": (height - y, width - x), "FE": (y, x)}[orient]
    return box(*turn(rect[0], rect[1]), *turn(rect[2], rect[3]))


def microns(value):
    return f"{value:.3f}"


# ---- LEF -------------------------------------------------------------------


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)   # (layer, (x1, y1, x2, y2)) in um
    unsupported: str = ""


@dataclass
class Macro:
    name: str
    where: str
    size: tuple = None
    pins: dict = field(default_factory=dict)


@dataclass
class Library:
    layers: dict = field(default_factory=dict)    # name: (order, TYPE)
    vias: dict = field(default_factory=dict)      # name: [(layer, rect in um)] or a reason it is not read
    macros: dict = field(default_factory=dict)


def lef_shapes(stream, shapes):
    """LAYER and RECT statements up to END; returns the first statement it cannot read, or ''."""
    layer, unsupported = None, ""
    while stream.peek() != "END":
        word = stream.take()
        if word == "LAYER":
            layer = stream.take()
            stream.statement()
        elif word == "RECT":
            if layer is None:
                stream.fail("RECT before any LAYER")
            if stream.peek() == "MASK":
                stream.take()
                stream.integer()
            rect = box(*(stream.number() for _ in range(4)))
            stream.expect(";")
            shapes.append((layer, rect))
        elif word in ("POLYGON", "VIA", "VIARULE", "CUTSIZE"):
            unsupported = unsupported or f"{word} at line {stream.line()}"
            stream.statement()
        else:
            stream.statement()
    return unsupported


def read_pin(stream, name):
    pin = Pin(name)
    while stream.peek() != "END":
        word = stream.take()
        if word == "USE":
            pin.use = stream.take()
            stream.expect(";")
        elif word == "PORT":
            pin.unsupported = lef_shapes(stream, pin.shapes) or pin.unsupported
            stream.expect("END")
        else:
            stream.statement()
    stream.expect("END")
    stream.expect(name)
    return pin


def read_macro(stream, name, library):
    if name in library.macros:
        stream.fail(f"macro {name} defined twice")
    macro = Macro(name, f"{stream.where}:{stream.line()}")
    while stream.peek() != "END":
        word = stream.take()
        if word == "SIZE":
            width = stream.number()
            stream.expect("BY")
            macro.size = (width, stream.number())
            stream.expect(";")
        elif word == "ORIGIN":
            if (stream.number(), stream.number()) != (0, 0):
                stream.fail(f"macro {name} has an ORIGIN other than 0 0, which the judge does not read")
            stream.expect(";")
        elif word == "PIN":
            pin_name = stream.take()
            macro.pins[pin_name] = read_pin(stream, pin_name)
        elif word == "OBS":
            stream.block()
        else:
            stream.statement()
    stream.expect("END")
    stream.expect(name)
    if macro.size is None:
        stream.fail(f"macro {name} has no SIZE")
    library.macros[name] = macro


def read_lef(path, library):
    stream = Stream(path)
    while True:
        word = stream.peek()
        if word is None:
            stream.fail("no END LIBRARY")
        stream.take()
        if word == "END":
            stream.expect("LIBRARY")
            break
        if word in LEF_STATEMENTS:
            stream.statement()
        elif word in LEF_FIXED_BLOCKS:
            stream.block(word)
        elif word in LEF_NAMED_BLOCKS:
            stream.block(stream.take())
        elif word == "BEGINEXT":
            while stream.take() != "ENDEXT":
                pass
        elif word in ("LAYER", "VIA") and stream.peek() in (library.layers, library.vias)[word == "VIA"]:
            stream.fail(f"{word} {stream.peek()} defined twice")
        elif word == "LAYER":
            name, kind = stream.take(), None
            while (word := stream.take()) != "END" or stream.peek() != name:
                kind = stream.take() if word == "TYPE" else kind
            stream.expect(name)
            if kind is None:
                stream.fail(f"layer {name} has no TYPE")
            library.layers[name] = (len(library.layers), kind)
        elif word == "VIA":
            name = stream.take()
            while stream.peek() in ("DEFAULT", "GENERATED"):
                stream.take()
            shapes = []
            unsupported = lef_shapes(stream, shapes)
            stream.expect("END")
            stream.expect(name)
            library.vias[name] = f"its {unsupported} is not read" if unsupported else shapes
        elif word == "MACRO":
            read_macro(stream, stream.take(), library)
        else:
            stream.fail(f"unknown LEF statement '{word}'")
    if stream.peek() is not None:
        stream.fail(f"text after END LIBRARY: '{stream.peek()}'")


# ---- DEF -------------------------------------------------------------------


@dataclass
class Component:
    name: str
    master: str
    line: int
    place: tuple = None     # (x, y, orient)


@dataclass
class Via:
    name: str
    x: int
    y: int
    line: int


@dataclass
class Net:
    name: str
    line: int
    pins: list = field(default_factory=list)     # (component, pin)
    vias: list = field(default_factory=list)
    routed: bool = False


@dataclass
class Design:
    where: str
    units: int = None
    vias: dict = field(default_factory=dict)       # name: [(layer, rect in DEF units)] or a reason
    components: dict = field(default_factory=dict)
    nets: list = field(default_factory=list)
    special: list = field(default_factory=list)    # (net, component, pin, line)


def counted(stream, section, read):
    """A DEF section 'SECTION n ; - ... ; END SECTION' whose count must match."""
    count = stream.integer()
    stream.expect(";")
    seen = 0
    while stream.peek() == "-":
        stream.take()
        read()
        seen += 1
    stream.expect("END")
    stream.expect(section)
    if seen != count:
        stream.fail(f"{section} says {count} entries, found {seen}")


def read_def_via(stream, design):
    name, line = stream.take(), stream.line()
    if name in design.vias:
        stream.fail(f"via {name} defined twice")
    shapes, rule, reason = [], {}, ""
    while stream.expect("+", ";") == "+":
        word = stream.take()
        if word == "RECT":
            layer = stream.take()
            if stream.peek() == "+":
                stream.take()
                stream.expect("MASK")
                stream.integer()
            shapes.append((layer, box(*stream.point(), *stream.point())))
        elif word in ("CUTSIZE", "CUTSPACING", "ORIGIN", "ROWCOL"):
            rule[word] = (stream.integer(), stream.integer())
        elif word in ("ENCLOSURE", "OFFSET"):
            rule[word] = tuple(stream.integer() for _ in range(4))
        elif word == "LAYERS":
            rule[word] = (stream.take(), stream.take(), stream.take())
        elif word == "VIARULE":
            rule[word] = stream.take()
        else:
            reason = reason or f"its + {word} at line {stream.line()} is not read"
            while stream.peek() not in ("+", ";"):
                stream.take()
        if stream.peek() not in ("+", ";"):
            stream.fail(f"via {name}: unexpected '{stream.peek()}'")
    if reason:
        design.vias[name] = reason
        return
    if rule:
        missing = [word for word in ("VIARULE", "CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE") if word not in rule]
        if missing or shapes:
            stream.fail(f"via {name} has an incomplete VIARULE form ({', '.join(missing) or 'RECT too'})", line)
        shapes = rule_shapes(rule)
    if not shapes:
        stream.fail(f"via {name} has no shapes", line)
    design.vias[name] = shapes


def rule_shapes(rule):
    """The shapes of a DEF via given by a via rule, centred on its origin."""
    bottom, cut, top = rule["LAYERS"]
    (size_x, size_y), (space_x, space_y) = rule["CUTSIZE"], rule["CUTSPACING"]
    rows, columns = rule.get("ROWCOL", (1, 1))
    origin_x, origin_y = rule.get("ORIGIN", (0, 0))
    offset = rule.get("OFFSET", (0, 0, 0, 0))
    enclosure = rule["ENCLOSURE"]
    width, height = columns * size_x + (columns - 1) * space_x, rows * size_y + (rows - 1) * space_y
    # the cut array's box is centred on the origin; OFFSET moves the metals only
    x0, y0 = -(width // 2), -(height // 2)
    shapes = [(cut, moved((0, 0, size_x, size_y), x0 + column * (size_x + space_x) + origin_x,
                          y0 + row * (size_y + space_y) + origin_y))
              for row in range(rows) for column in range(columns)]
    for index, layer in ((0, bottom), (2, top)):
        metal = (x0 - enclosure[index], y0 - enclosure[index + 1],
                 x0 + width + enclosure[index], y0 + height + enclosure[index + 1])
        shapes.append((layer, moved(metal, origin_x + offset[index], origin_y + offset[index + 1])))
    return shapes


def read_component(stream, design):
    name = stream.take()
    component = Component(name, stream.take(), stream.line())
    if name in design.components:
        stream.fail(f"component {name} placed twice")
    while stream.expect("+", ";") == "+":
        word = stream.take()
        if word in ("PLACED", "FIXED", "COVER"):
            x, y = stream.point()
            orient = stream.take()
            if orient not in ORIENTS:
                stream.fail(f"'{orient}' is not an orientation")
            component.place = (x, y, orient)
        elif word == "UNPLACED":
            pass
        elif word in ("EEQMASTER", "SOURCE", "MASKSHIFT", "HALO", "ROUTEHALO", "WEIGHT", "REGION", "PROPERTY"):
            while stream.peek() not in ("+", ";"):
                stream.take()
        else:
            stream.fail(f"unknown component attribute '+ {word}'")
        if stream.peek() not in ("+", ";"):
            stream.fail(f"component {component.name}: unexpected '{stream.peek()}'")
    design.components[component.name] = component


def connections(stream):
    """The ( component pin ) pairs at the head of a net."""
    found = []
    while stream.peek() == "(":
        stream.take()
        name = stream.take()
        found.append((name, stream.take(), stream.line()))
        if stream.peek() == "+":
            stream.take()
            stream.expect("SYNTHESIZED")
        stream.expect(")")
    return found


def read_wiring(stream, net, design, library):
    """Regular wiring after + ROUTED, FIXED, COVER or NOSHIELD up to the next '+' or ';'."""
    net.routed = True
    while True:
        layer = stream.take()
        if layer not in library.layers:
            stream.fail(f"net {net.name}: '{layer}' is not a layer of the technology LEF")
        while stream.peek() in ("TAPER", "TAPERRULE", "STYLE"):
            if stream.take() != "TAPER":
                stream.take()
        last = stream.point()
        while stream.peek() not in ("NEW", "+", ";"):
            word = stream.peek()
            if word == "(":
                last = stream.point(last)
            elif word == "MASK":
                stream.take()
                stream.integer()
            elif word == "RECT":
                stream.take()
                stream.expect("(")
                for _ in range(4):
                    stream.integer()
                stream.expect(")")
            elif word == "VIRTUAL":
                stream.take()
                last = stream.point(last)
            else:
                name, line = stream.take(), stream.line()
                if name not in design.vias and name not in library.vias:
                    stream.fail(f"net {net.name}: '{name}' is neither a via nor a routing statement")
                if stream.peek() in ORIENTS:
                    if stream.take() != "N":
                        stream.fail(f"net {net.name}: via {name} is turned, which the judge does not read")
                net.vias.append(Via(name, last[0], last[1], line))
        if stream.peek() != "NEW":
            return
        stream.take()


def read_net(stream, design, library):
    net = Net(stream.take(), stream.line())
    net.pins = connections(stream)
    while stream.expect("+", ";") == "+":
        word = stream.take()
        if word in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
            read_wiring(stream, net, design, library)
        elif word in ("USE", "SOURCE", "XTALK", "NONDEFAULTRULE", "ESTCAP", "WEIGHT", "FREQUENCY", "ORIGINAL",
                      "PATTERN", "FIXEDBUMP", "PROPERTY", "SHIELDNET"):
            while stream.peek() not in ("+", ";"):
                stream.take()
        else:
            stream.fail(f"net {net.name}: '+ {word}' is not read by the judge")
        if stream.peek() not in ("+", ";"):
            stream.fail(f"net {net.name}: unexpected '{stream.peek()}'")
    design.nets.append(net)


def read_special(stream, design):
    name = stream.take()
    for component, pin, line in connections(stream):
        design.special.append((name, component, pin, line))
    stream.statement()


def read_def(path, library):
    stream = Stream(path)
    design = Design(stream.where)
    while True:
        word = stream.peek()
        if word is None:
            stream.fail("no END DESIGN")
        stream.take()
        if word == "END":
            stream.expect("DESIGN")
            break
        if word == "UNITS":
            stream.expect("DISTANCE")
            stream.expect("MICRONS")
            design.units = stream.integer()
            stream.expect(";")
        elif word in DEF_STATEMENTS:
            stream.statement()
        elif word in DEF_SKIPPED:
            stream.block(word)
        elif word == "BEGINEXT":
            while stream.take() != "ENDEXT":
                pass
        elif word == "VIAS":
            counted(stream, word, lambda: read_def_via(stream, design))
        elif word == "COMPONENTS":
            counted(stream, word, lambda: read_component(stream, design))
        elif word == "NETS":
            counted(stream, word, lambda: read_net(stream, design, library))
        elif word == "SPECIALNETS":
            counted(stream, word, lambda: read_special(stream, design))
        else:
            stream.fail(f"unknown DEF statement '{word}'")
    if stream.peek() is not None:
        stream.fail(f"text after END DESIGN: '{stream.peek()}'")
    if design.units is None:
        stream.fail("no UNITS DISTANCE MICRONS")
    return design


# ---- judging ---------------------------------------------------------------


def to_units(value, design, what):
    scaled = value * design.units
    if scaled.denominator != 1:
        raise BuildError(f"{what}: {float(value)} um is off the DEF grid of 1/{design.units} um", design.where)
    return int(scaled)


def placed_pin(component, macro, pin, design):
    """The pin's rectangles in DEF units, as (layer, rect)."""
    where = f"{component.name} {pin.name}"
    if pin.unsupported:
        raise BuildError(f"{where}: the {pin.unsupported} of pin {pin.name} of {macro.name} is not read",
                         macro.where)
    if not pin.shapes:
        raise BuildError(f"{where}: pin {pin.name} of {macro.name} has no shapes", macro.where)
    if component.place is None:
        raise BuildError(f"{where}: component is not placed", design.where, component.line)
    x, y, orient = component.place
    width, height = (to_units(value, design, f"{macro.name} SIZE") for value in macro.size)
    shapes = []
    for layer, rect in pin.shapes:
        rect = tuple(to_units(value, design, f"{macro.name} {pin.name}") for value in rect)
        shapes.append((layer, moved(oriented(rect, orient, width, height), x, y)))
    return shapes


def via_shapes(via, design, library):
    """(bottom layer, bottom rects, cut rects) of a placed via, in DEF units."""
    shapes = design.vias.get(via.name, library.vias.get(via.name))
    if isinstance(shapes, str):
        raise BuildError(f"via {via.name}: {shapes}", design.where, via.line)
    if not all(layer in library.layers for layer, _ in shapes):
        raise BuildError(f"via {via.name} names a layer the technology LEF lacks", design.where, via.line)
    if via.name not in design.vias:
        shapes = [(layer, tuple(to_units(value, design, f"via {via.name}") for value in rect))
                  for layer, rect in shapes]
    routing = [layer for layer, _ in shapes if library.layers[layer][1] == "ROUTING"]
    if not routing or not any(library.layers[layer][1] == "CUT" for layer, _ in shapes):
        raise BuildError(f"via {via.name} has no routing or no cut layer", design.where, via.line)
    bottom = min(routing, key=lambda layer: library.layers[layer][0])
    placed = [(layer, moved(rect, via.x, via.y)) for layer, rect in shapes]
    return (bottom, [rect for layer, rect in placed if layer == bottom],
            [rect for layer, rect in placed if library.layers[layer][1] == "CUT"])


def judge_pin(label, shapes, vias, design, library):
    """Report lines for one pin and whether it passes."""
    lines, passed = [], True
    for via in vias:
        bottom, metals, cuts = via_shapes(via, design, library)
        pins = [rect for layer, rect in shapes if layer == bottom]
        if not any(touches(metal, rect) for metal in metals for rect in pins):
            continue
        at = f"{label} {via.name} at ({microns(via.x / design.units)}, {microns(via.y / design.units)})"
        worst = {}
        for cut in cuts:
            best = min((overshoot(cut, rect) for rect in pins), key=lambda sides: max(sides.values(), default=0))
            if max(best.values(), default=0) > max(worst.values(), default=0):
                worst = best
        if worst:
            passed = False
            sides = ", ".join(f"{microns(amount / design.units)} um {side}" for side, amount in worst.items())
            lines.append(f"{at}: cut OUTSIDE the {bottom} pin by {sides}")
        else:
            lines.append(f"{at}: cut inside")
    if not lines:
        return [f"{label}: NOT REACHED, no via of the net lands on the pin"], False
    return lines, passed


def judge(design, library):
    """(report lines, failures) of every instance signal pin on a net."""
    lines, failures, pins = [], 0, 0
    # a signal pin on a special net would go unjudged
    for net, name, pin_name, line in design.special:
        if name == "PIN":
            continue
        held = design.components.values() if name == "*" else [design.components.get(name)]
        for component in held:
            macro = library.macros.get(component.master) if component else None
            pin = macro.pins.get(pin_name) if macro else None
            if (name != "*" and pin is None) or (pin is not None and pin.use not in SUPPLY):
                raise BuildError(f"special net {net} holds ( {name} {pin_name} ), which the judge does not read",
                                 design.where, line)
    for net in design.nets:
        # a net with one connection and no route has nothing to reach
        if len(net.pins) < 2 and not net.routed:
            lines.append(f"net {net.name} has one connection and no route; not judged")
            continue
        for name, pin_name, line in net.pins:
            if name == "PIN":
                continue
            component = design.components.get(name)
            if component is None:
                raise BuildError(f"net {net.name}: no component {name}", design.where, line)
            macro = library.macros.get(component.master)
            if macro is None:
                raise BuildError(f"component {name}: no LEF macro {component.master}", design.where, line)
            pin = macro.pins.get(pin_name)
            if pin is None:
                raise BuildError(f"net {net.name}: macro {macro.name} has no pin {pin_name}", design.where, line)
            if pin.use in SUPPLY:
                continue
            pins += 1
            shapes = placed_pin(component, macro, pin, design)
            label = f"{name} {pin_name} {component.place[2]}"
            found, passed = judge_pin(label, shapes, net.vias, design, library)
            lines += found
            failures += not passed
    if pins == 0:
        raise BuildError("no instance signal pin on any net", design.where)
    return lines, failures, pins


def main(arguments):
    if len(arguments) < 2 or arguments[0].startswith("-"):
        print("usage: python -m etchmargin.access ROUTED.def TECH.lef CELL.lef ...", file=sys.stderr)
        return 2
    try:
        library = Library()
        for path in arguments[1:]:
            read_lef(path, library)
        if not library.layers:
            raise BuildError("no LAYER in any LEF; give the technology LEF first", shown(arguments[1]))
        design = read_def(arguments[0], library)
        lines, failures, pins = judge(design, library)
    except BuildError as error:
        print(f"pin access: {error}", file=sys.stderr)
        print("PIN ACCESS FAIL")
        return 1
    print("\n".join(lines))
    verdict = "PASS" if failures == 0 else f"FAIL ({failures} failing)"
    print(f"PIN ACCESS {verdict}: {pins} instance signal pins judged in {design.where}")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
