# ----------------------------------------------------------------------------
# spec.py: cell specifications read from cells/CELL/spec.toml
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from etchmargin import ROOT
from etchmargin.errors import BuildError

# ---- schema ----------------------------------------------------------------

CLASSES      = ("CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW")
DIRECTIONS   = ("input", "output", "inout")
USES         = ("signal", "power", "ground")
DEVICE_TYPES = ("nfet_01v8", "pfet_01v8")

TABLES = {
    "cell":     ("name", "class", "sites"),
    "pin":      ("name", "direction", "use", "function"),
    "contacts": ("diffusion", "mcon"),
    "device":   ("name", "type", "d", "g", "s", "b", "w", "l", "fingers"),
}
ARRAYS = ("pin", "device")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


@dataclass(frozen=True)
class Pin:
    name:      str
    direction: str
    use:       str
    function:  str | None


@dataclass(frozen=True)
class Device:
    """One transistor; w is the width of each finger, not the total."""

    name:    str
    type:    str
    d:       str
    g:       str
    s:       str
    b:       str
    w:       float
    l:       float
    fingers: int

    def instances(self):
        """Netlist names of the fingers."""
        if self.fingers == 1:
            return [self.name]
        return [f"{self.name}_{index}" for index in range(self.fingers)]


@dataclass(frozen=True)
class CellSpec:
    name:      str
    lef_class: str
    sites:     int
    pins:      tuple
    contacts:  dict
    devices:   tuple
    path:      Path

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        return None

    def device(self, name):
        """The device of that name; a missing one is a fault of the spec."""
        for device in self.devices:
            if device.name == name:
                return device
        raise BuildError(f"no device {name}", self.path)


def shown(path):
    """A path as printed in messages: relative to the repository when inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def all_cells():
    """Every cell folder holding a spec.toml, by name."""
    return sorted(path.parent.name for path in (ROOT / "cells").glob("*/spec.toml"))


def spec_path(name):
    return ROOT / "cells" / name / "spec.toml"


# ---- key lines -------------------------------------------------------------

HEADER = re.compile(r"\s*(\[\[?)\s*([A-Za-z0-9_.\"' -]+?)\s*\]\]?\s*(#.*)?$")
KEY    = re.compile(r"\s*([A-Za-z0-9_\"'-]+)\s*=")


class Lines:
    """Where each table and key sits in the text, found by scanning it."""

    def __init__(self, text):
        self.tables = {}
        self.keys = {}
        counts = {}
        table = None
        for number, line in enumerate(text.splitlines(), start=1):
            header = HEADER.match(line)
            if header:
                name = header.group(2).strip("\"'")
                index = counts.get(name, 0)
                counts[name] = index + 1
                table = (name, index)
                self.tables.setdefault(table, number)
                continue
            key = KEY.match(line)
            if key:
                self.keys.setdefault((table, key.group(1).strip("\"'")), number)

    def table(self, name, index=0):
        line = self.tables.get((name, index))
        return line if line is not None else self.keys.get((None, name))

    def key(self, name, index, key):
        table = None if name is None else (name, index)
        line = self.keys.get((table, key))
        return line if line is not None else self.tables.get(table)


# ---- functions -------------------------------------------------------------

# Liberty precedence: ! binds tightest, then ^, then &, then |.
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"unexpected '{text[position:].strip()[0]}' in function '{text}'")
        if match.group(1):
            found.append(("name", match.group(1)))
        elif match.group(2):
            found.append(("const", int(match.group(2))))
        else:
            found.append((match.group(3), None))
        position = match.end()
    return found


def shown_token(token):
    kind, value = token
    return kind if value is None else str(value)


def parse_function(text):
    """A Liberty function as a tree of ('or'|'and'|'xor', [terms]), ('not', x), ('name', A), ('const', 0|1)."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position][0] if position < len(items) else None

    def chain(operator, operand):
        nonlocal position
        terms = [operand()]
        while peek() == operator:
            position += 1
            terms.append(operand())
        return terms[0] if len(terms) == 1 else ({"|": "or", "&": "and", "^": "xor"}[operator], terms)

    def disjunction():
        return chain("|", conjunction)

    def conjunction():
        return chain("&", exclusive)

    def exclusive():
        return chain("^", unary)

    def unary():
        nonlocal position
        kind = peek()
        if kind == "!":
            position += 1
            return ("not", unary())
        if kind in ("name", "const"):
            position += 1
            return items[position - 1]
        if kind == "(":
            position += 1
            inner = disjunction()
            if peek() != ")":
                raise ValueError(f"unbalanced parenthesis in function '{text}'")
            position += 1
            return inner
        if kind is None:
            raise ValueError(f"function '{text}' ends early")
        raise ValueError(f"unexpected '{shown_token(items[position])}' in function '{text}'")

    if not items:
        raise ValueError("empty function")
    tree = disjunction()
    if position != len(items):
        raise ValueError(f"unexpected '{shown_token(items[position])}' in function '{text}'")
    return tree


def function_names(tree):
    """Every pin name that a function tree reads."""
    kind, value = tree
    if kind == "name":
        return {value}
    if kind == "const":
        return set()
    if kind == "not":
        return function_names(value)
    return set().union(*(function_names(term) for term in value))


# ---- loading ---------------------------------------------------------------


class Reader:
    """Checks one spec file, raising BuildError at the line of the fault."""

    def __init__(self, path, text):
        self.path = shown(path)
        self.lines = Lines(text)

    def fail(self, message, table=None, index=0, key=None):
        if key is None:
            line = self.lines.table(table, index) if table else None
        else:
            line = self.lines.key(table, index, key)
        raise BuildError(message, self.path, line if line is not None else 1)

    def keys(self, data, table, index=0):
        if not isinstance(data, dict):
            self.fail(f"[{table}] must be a table", table, index)
        for key in data:
            if key not in TABLES[table]:
                self.fail(f"unknown key '{key}' in [{table}]", table, index, key)

    def require(self, data, table, index, key, kinds=(str,)):
        if key not in data:
            self.fail(f"[{table}] has no '{key}'", table, index)
        value = data[key]
        if not isinstance(value, kinds) or isinstance(value, bool):
            self.fail(f"'{key}' in [{table}] has the wrong type", table, index, key)
        return value

    def name(self, data, table, index, key):
        value = self.require(data, table, index, key)
        if not NAME.match(value):
            self.fail(f"'{value}' is not a valid name", table, index, key)
        return value

    def positive(self, data, table, index, key, kinds):
        value = self.require(data, table, index, key, kinds)
        if value <= 0:
            self.fail(f"'{key}' must be positive, not {value}", table, index, key)
        return value


def load(path):
    """The checked spec of one cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BuildError(f"cannot read spec: {error.strerror}", shown(path)) from None
    reader = Reader(path, text)

    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"line (\d+)", str(error))
        line = int(found.group(1)) if found else len(text.splitlines()) or 1
        raise BuildError(f"TOML syntax: {error}", reader.path, line) from None

    # top level
    for key, value in data.items():
        if key not in TABLES:
            table = key if reader.lines.table(key) else None
            reader.fail(f"unknown key '{key}'", table, 0, None if table else key)
        if key in ARRAYS and not isinstance(value, list):
            reader.fail(f"'{key}' must be written as [[{key}]]", key, 0, None)
        if key not in ARRAYS and not isinstance(value, dict):
            reader.fail(f"'{key}' must be written as [{key}]", key, 0, None)

    # cell
    if "cell" not in data:
        reader.fail("no [cell] table")
    cell = data["cell"]
    reader.keys(cell, "cell")
    name = reader.name(cell, "cell", 0, "name")
    if name != path.parent.name:
        reader.fail(f"cell '{name}' is in folder '{path.parent.name}'", "cell", 0, "name")
    lef_class = reader.require(cell, "cell", 0, "class")
    if lef_class not in CLASSES:
        reader.fail(f"unknown class '{lef_class}'", "cell", 0, "class")
    sites = reader.positive(cell, "cell", 0, "sites", (int,))

    pins = load_pins(reader, data.get("pin", []))
    contacts = load_contacts(reader, data.get("contacts", {}))
    devices = load_devices(reader, data.get("device", []))

    return CellSpec(name, lef_class, sites, pins, contacts, devices, path)


def load_pins(reader, tables):
    pins = []
    seen = set()
    for index, table in enumerate(tables):
        reader.keys(table, "pin", index)
        name = reader.name(table, "pin", index, "name")
        if name in seen:
            reader.fail(f"pin '{name}' is given twice", "pin", index, "name")
        seen.add(name)
        direction = reader.require(table, "pin", index, "direction")
        if direction not in DIRECTIONS:
            reader.fail(f"unknown direction '{direction}'", "pin", index, "direction")
        use = table.get("use", "signal")
        if use not in USES:
            reader.fail(f"unknown use '{use}'", "pin", index, "use")
        function = table.get("function")
        if function is not None and not isinstance(function, str):
            reader.fail("'function' must be a string", "pin", index, "function")
        if function is not None and direction != "output":
            reader.fail(f"{direction} pin '{name}' has a function", "pin", index, "function")
        if function is None and direction == "output":
            reader.fail(f"output '{name}' has no function", "pin", index, "name")
        pins.append(Pin(name, direction, use, function))

    # functions read input pins only
    inputs = {pin.name for pin in pins if pin.direction == "input" and pin.use == "signal"}
    for index, pin in enumerate(pins):
        if pin.function is None:
            continue
        try:
            tree = parse_function(pin.function)
        except ValueError as error:
            reader.fail(str(error), "pin", index, "function")
        for unknown in sorted(function_names(tree) - inputs):
            reader.fail(f"function of '{pin.name}' reads '{unknown}', which is no input pin", "pin", index, "function")
    return tuple(pins)


def load_contacts(reader, table):
    reader.keys(table, "contacts")
    contacts = {}
    for key in TABLES["contacts"]:
        value = table.get(key, "max")
        valid = value == "max" or (isinstance(value, int) and not isinstance(value, bool) and value > 0)
        if not valid:
            reader.fail(f"'{key}' must be \"max\" or a positive integer", "contacts", 0, key)
        contacts[key] = value
    return contacts


def load_devices(reader, tables):
    devices = []
    instances = set()
    for index, table in enumerate(tables):
        reader.keys(table, "device", index)
        for key in TABLES["device"]:
            if key not in table:
                reader.fail(f"[device] has no '{key}'", "device", index)
        name = reader.name(table, "device", index, "name")
        kind = reader.require(table, "device", index, "type")
        if kind not in DEVICE_TYPES:
            reader.fail(f"unknown device type '{kind}'", "device", index, "type")
        nets = [reader.name(table, "device", index, terminal) for terminal in "dgsb"]
        w = reader.positive(table, "device", index, "w", (int, float))
        l = reader.positive(table, "device", index, "l", (int, float))
        fingers = reader.positive(table, "device", index, "fingers", (int,))
        device = Device(name, kind, *nets, float(w), float(l), fingers)

        # finger names must not meet another device's
        for instance in device.instances():
            if instance in instances:
                reader.fail(f"device '{name}' gives the netlist name '{instance}' twice", "device", index, "name")
            instances.add(instance)
        devices.append(device)
    return tuple(devices)
