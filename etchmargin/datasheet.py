# ----------------------------------------------------------------------------
# datasheet.py: one markdown datasheet page per cell
# ----------------------------------------------------------------------------

import csv
import itertools
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from etchmargin import ROOT, spec, specify, timing
from etchmargin.arcs import evaluate
from etchmargin.errors import BuildError
from etchmargin.output import replace_from, temporary_beside, write_text
from etchmargin.spec import shown

TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE  = "datasheet.md.j2"
COMMAND   = "python -m etchmargin.datasheet"

# ---- nominal point ---------------------------------------------------------

NOMINAL_SLEW = 0.1
NOMINAL_LOAD = 0.008

# ---- runs behind each figure -----------------------------------------------

MADE_BY = {
    "liberty": "python -m etchmargin characterise",
    "lef":     "python -m etchmargin abstract",
    "cdl":     "python -m etchmargin netlist",
    "gds":     "python -m etchmargin layout",
}

# The Liberty units that the page headings name. Internal energy is in
# capacitive_load_unit times voltage_unit squared, so in pJ.
UNITS = {
    "time_unit":            "1ns",
    "leakage_power_unit":   "1nW",
    "capacitive_load_unit": "1pf",
    "voltage_unit":         "1V",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# ---- kit cells -------------------------------------------------------------

KITS = ("sky130_fd_sc_hd", "sky130_fd_sc_hs")

# The kit's tap_1 brings its wells out as VPB and VNB pins. tapvpwrvgnd_1
# ties them to the rails as etm_tap_1 does, so it is the twin.
TWIN_NAMES = {"etm_tap_1": "tapvpwrvgnd_1"}

# Places of each kit's views, searched in order. The lib entry is a folder
# that holds one Liberty file a corner. The ORFS sky130hs platform holds
# the Liberty and LEF only.
KIT_PLACES = {
    "sky130_fd_sc_hd": (
        ("PDK_ROOT", "/opt/pdk", "sky130A/libs.ref/sky130_fd_sc_hd", {
            "lef":   "lef/sky130_fd_sc_hd.lef",
            "lib":   "lib",
            "spice": "spice/sky130_fd_sc_hd.spice",
        }),
    ),
    "sky130_fd_sc_hs": (
        ("PDK_ROOT", "/opt/pdk", "sky130A/libs.ref/sky130_fd_sc_hs", {
            "lef":   "lef/sky130_fd_sc_hs.lef",
            "lib":   "lib",
            "spice": "spice/sky130_fd_sc_hs.spice",
        }),
        ("FLOW_HOME", "/opt/orfs/flow", "platforms/sky130hs", {
            "lef":   "lef/sky130_fd_sc_hs_merged.lef",
            "lib":   "lib",
        }),
    ),
}

# ---- kit Liberty units -----------------------------------------------------

# Each unit the comparison converts, in ns, pF and V.
TIME_SCALES        = {"ps": 1e-3, "ns": 1.0}
CAPACITANCE_SCALES = {"ff": 1e-3, "pf": 1.0}
VOLTAGE_SCALES     = {"mv": 1e-3, "v": 1.0}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# Measurement thresholds in percent: the Liberty default, which holds where
# a library leaves one out, and the value of the etm tables.
THRESHOLDS = {
    "input_threshold_pct_rise":      (50.0, 100 * timing.DELAY_THRESHOLD),
    "input_threshold_pct_fall":      (50.0, 100 * timing.DELAY_THRESHOLD),
    "output_threshold_pct_rise":     (50.0, 100 * timing.DELAY_THRESHOLD),
    "output_threshold_pct_fall":     (50.0, 100 * timing.DELAY_THRESHOLD),
    "slew_lower_threshold_pct_rise": (20.0, 100 * timing.SLEW_LOW),
    "slew_lower_threshold_pct_fall": (20.0, 100 * timing.SLEW_LOW),
    "slew_upper_threshold_pct_rise": (80.0, 100 * timing.SLEW_HIGH),
    "slew_upper_threshold_pct_fall": (80.0, 100 * timing.SLEW_HIGH),
    "slew_derate_from_library":      (1.0,  1.0),
}

# ---- picture ---------------------------------------------------------------

PIXELS_PER_UM    = 200
LAYER_PROPERTIES = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


# ---- numbers ---------------------------------------------------------------

def figure(value, digits=4):
    """Fixed point with this many significant digits."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def microns(value):
    return f"{value:.3f}"


def area(value):
    return f"{value:.4f}"


def aligned(header, rows):
    """A markdown table with its columns padded to one width."""
    cells = [list(header)] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |" for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


# ---- functions -------------------------------------------------------------

def truth_table(inputs, functions):
    """Rows of input values then output values, inputs counting up from all 0."""
    trees = [spec.parse_function(text) for _, text in functions]
    rows = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        rows.append([*values, *(evaluate(tree, state) for tree in trees)])
    return rows


# ---- LEF and netlists ------------------------------------------------------

@dataclass
class Macro:
    name:   str
    width:  float | None = None
    height: float | None = None
    pins:   dict = field(default_factory=dict)

    @property
    def area(self):
        return self.width * self.height


def read_lef(path, where=None):
    """Every MACRO of a LEF file with its SIZE and pin directions."""
    path = Path(path)
    where = where or shown(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BuildError("LEF file not found", where) from None

    macros = {}
    macro = pin = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            macro = macros.setdefault(words[1], Macro(words[1]))
        elif macro is None:
            continue
        elif words[0] == "SIZE" and pin is None:
            try:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise ValueError
                macro.width, macro.height = float(words[1]), float(words[3])
            except ValueError:
                raise BuildError(f"cannot read '{line.strip()}'", where, number) from None
        elif words[0] == "PIN" and len(words) == 2:
            pin = words[1]
            macro.pins[pin] = None
        elif words[0] == "DIRECTION" and pin is not None:
            macro.pins[pin] = words[1].lower()
        elif words[0] == "END" and len(words) == 2:
            if pin is not None and words[1] == pin:
                pin = None
            elif words[1] == macro.name:
                macro = None
    return macros


def lef_macro(macros, name, where):
    macro = macros.get(name)
    if macro is None:
        raise BuildError(f"no MACRO {name}", where)
    if macro.width is None:
        raise BuildError(f"MACRO {name} has no SIZE", where)
    return macro


def element_lines(text):
    """(line number, line) with continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            joined.append((number, stripped))
    return joined


def transistors(path, cell, where=None):
    """MOSFET count of one subcircuit of a SPICE or CDL netlist."""
    path = Path(path)
    where = where or shown(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BuildError("netlist not found", where) from None

    count = None
    for number, line in element_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if count is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                count = 0
            continue
        if keyword == ".ends":
            return count
        if keyword.startswith("."):
            continue

        # an X line is a transistor only when its model is one of the kit's fets
        models = [word for word in words[1:] if "=" not in word]
        multiplier = 1
        for word in words:
            if word.lower().startswith("m="):
                try:
                    multiplier = int(float(word[2:]))
                except ValueError:
                    raise BuildError(f"cannot read '{word}'", where, number) from None
        if keyword.startswith("m"):
            count += multiplier
        elif keyword.startswith("x"):
            # the kit's resistors and capacitors are devices but no transistors
            if models and re.fullmatch(r"sky130_fd_pr__(res|cap)_\w*", models[-1]):
                continue
            if not models or not re.fullmatch(r"sky130_fd_pr__[np]fet\w*", models[-1]):
                raise BuildError(f"'{words[0]}' is no transistor; hierarchical subcircuits are not counted",
                                 where, number)
            count += multiplier
    if count is None:
        raise BuildError(f"no .subckt {cell}", where)
    raise BuildError(f".subckt {cell} has no .ends", where)


# ---- Liberty ---------------------------------------------------------------

def text_of(group, name):
    """An attribute as plain text, or None where the group has none."""
    try:
        value = group[name]
    except KeyError:
        return None
    if value is None:
        return None
    if isinstance(value, list):
        return "".join(str(item).strip('"') for item in value)
    return str(value).strip('"')


class Library:
    """One corner's Liberty file, read once."""

    def __init__(self, corner, path):
        self.corner = corner
        self.path = Path(path)
        self.where = shown(self.path)
        self.group = specify.read(self.path)
        for name, expected in UNITS.items():
            found = text_of(self.group, name)
            if found is None or found.replace(" ", "").lower() != expected.lower():
                raise BuildError(f"{name} is {found}, the datasheet reads {expected}", self.where)

    def cell_names(self):
        return [str(group.args[0]).strip('"') for group in self.group.get_groups("cell")]

    def cell(self, name):
        found = [group for group in self.group.get_groups("cell") if str(group.args[0]).strip('"') == name]
        if not found:
            raise BuildError(f"no cell '{name}' in the Liberty; run {MADE_BY['liberty']}", self.where)
        if len(found) > 1:
            raise BuildError(f"cell '{name}' is given {len(found)} times", self.where)
        return found[0]


def pins_of(group):
    return {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}


def number_of(group, attribute, what, where):
    text = text_of(group, attribute)
    if text is None:
        raise BuildError(f"{what} has no {attribute}", where)
    try:
        value = float(text)
    except ValueError:
        raise BuildError(f"{what}: {attribute} '{text}' is not a number", where) from None
    if not math.isfinite(value):
        raise BuildError(f"{what}: {attribute} is {value}", where)
    return value


def at_nominal(group, kind, what, where):
    if len(group.get_groups(kind)) != 1:
        raise BuildError(f"{what} has {len(group.get_groups(kind))} {kind} tables, not one", where)
    table = specify.table(group, kind, where)
    try:
        return table.lookup(NOMINAL_SLEW, NOMINAL_LOAD)
    except BuildError as error:
        raise BuildError(f"{what} {kind}: {error}", where) from None


def corner_figures(library, cell, cell_spec):
    """Pin capacitance, arcs at the nominal point and leakage of one cell at one corner."""
    group = library.cell(cell)
    where = library.where
    pins = pins_of(group)

    # pins
    capacitance = {}
    for pin in cell_spec.pins:
        if pin.use != "signal":
            continue
        if pin.name not in pins:
            raise BuildError(f"{cell} has no pin '{pin.name}'", where)
        if pin.direction == "input":
            capacitance[pin.name] = number_of(pins[pin.name], "capacitance", f"{cell} pin {pin.name}", where)

    # arcs
    inputs = {pin.name for pin in cell_spec.pins if pin.direction == "input" and pin.use == "signal"}
    arcs = {}
    for pin in cell_spec.pins:
        if pin.direction != "output" or pin.use != "signal":
            continue
        output = pins[pin.name]
        energy = {}
        for power in output.get_groups("internal_power"):
            related = text_of(power, "related_pin")
            what = f"{cell} {related} to {pin.name}"
            if related is None or related in energy:
                raise BuildError(f"{what}: internal_power needs one group for each related_pin", where)
            energy[related] = (at_nominal(power, "rise_power", what, where)
                               + at_nominal(power, "fall_power", what, where))
        for arc in output.get_groups("timing"):
            related = text_of(arc, "related_pin")
            what = f"{cell} {related} to {pin.name}"
            if related is None:
                raise BuildError(f"{cell} pin {pin.name} has a timing group with no related_pin", where)
            if related not in inputs:
                raise BuildError(f"{what}: {related} is no input of {cell}", where)
            if (related, pin.name) in arcs:
                raise BuildError(f"{what} has more than one timing group", where)
            if related not in energy:
                raise BuildError(f"{what} has no internal_power group", where)
            arcs[related, pin.name] = {
                "sense":           text_of(arc, "timing_sense") or "",
                "rise":            at_nominal(arc, "cell_rise", what, where),
                "fall":            at_nominal(arc, "cell_fall", what, where),
                "rise_transition": at_nominal(arc, "rise_transition", what, where),
                "fall_transition": at_nominal(arc, "fall_transition", what, where),
                "energy":          energy[related],
            }

    # leakage
    states = [(text_of(leakage, "when"), number_of(leakage, "value", f"{cell} leakage_power", where))
              for leakage in group.get_groups("leakage_power")]
    if not states:
        raise BuildError(f"{cell} has no leakage_power group", where)

    # the first state listed wins a tie
    worst = max(states, key=lambda state: state[1])
    return {
        "capacitance": capacitance,
        "arcs":        arcs,
        "leakage":     {"mean": sum(value for _, value in states) / len(states),
                        "worst": worst[1], "state": worst[0] or "any"},
    }


# ---- kit libraries ---------------------------------------------------------

@dataclass
class KitFile:
    path:  Path
    label: str


@dataclass(frozen=True)
class Scales:
    """Library units in ns, pF and V."""
    time:        float
    capacitance: float
    voltage:     float

    @property
    def energy(self):
        return self.capacitance * self.voltage ** 2


def unit_scale(text, scales, attribute, where):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*", text or "")
    if match is None or match.group(2).lower() not in scales:
        raise BuildError(f"{attribute} is {text}, which the datasheet does not convert", where)
    return float(match.group(1)) * scales[match.group(2).lower()]


def kit_conditions(file_name, kit):
    """The corner a kit Liberty file is named for, such as ss_100C_1v60, or None."""
    match = re.fullmatch(re.escape(kit) + r"__([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)\.lib", file_name)
    if match is None:
        return None
    process, below, temp, volts, hundredths = match.groups()
    return timing.Corner(file_name.removesuffix(".lib"), process, float(f"{volts}.{hundredths}"),
                         -float(temp) if below else float(temp))


def nearest_liberty(folder, kit, corner):
    """The kit Liberty of the corner's process nearest it in supply, then in temperature; None without one."""
    candidates = []
    for path in sorted(Path(folder).glob(f"{kit}__*.lib")):
        conditions = kit_conditions(path.name, kit)
        if conditions is not None and conditions.process == corner.process:
            candidates.append((abs(conditions.vdd - corner.vdd), abs(conditions.temp - corner.temp), path.name))
    if not candidates:
        return None
    return Path(folder) / min(candidates)[2]


class KitLiberty:
    """One Liberty file of a kit, cut into cell blocks as they are asked for."""

    def __init__(self, file, kit):
        self.file = file
        self.label = file.label
        self.name = file.path.name
        self.conditions = kit_conditions(self.name, kit)
        self._text = None
        self._header = None
        self._cells = {}

    def text(self):
        if self._text is None:
            try:
                self._text = self.file.path.read_text()
            except FileNotFoundError:
                raise BuildError("Liberty file not found", self.label) from None
        return self._text

    def cell(self, name):
        """The cell's group, or None where the library has no such cell."""
        if name in self._cells:
            return self._cells[name]
        text = self.text()
        match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if match is None:
            self._cells[name] = None
            return None

        # Parsing a whole kit Liberty takes half a minute, so the cell's own
        # block is cut out by matching its braces and parsed alone.
        depth = 0
        for position in range(match.end() - 1, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    break
        else:
            raise BuildError(f"cell {name} is not closed", self.label)
        block = "library (kit) {\n" + text[match.start():position + 1] + "\n}\n"
        try:
            self._cells[name] = parse_liberty(block).get_groups("cell")[0]
        except Exception as error:
            raise BuildError(f"cannot read cell {name}: {error}", self.label) from None
        return self._cells[name]

    def header(self):
        """Units, thresholds and table templates, read from the text ahead of the first cell."""
        if self._header is not None:
            return self._header
        text = self.text()
        match = re.search(r"\bcell\s*\(", text)
        head = text if match is None else text[:match.start()] + "\n}\n"
        try:
            group = parse_liberty(head)
        except Exception as error:
            raise BuildError(f"cannot read Liberty: {error}", self.label) from None

        # units
        scales = Scales(
            time=unit_scale(text_of(group, "time_unit"), TIME_SCALES, "time_unit", self.label),
            capacitance=unit_scale(text_of(group, "capacitive_load_unit"), CAPACITANCE_SCALES,
                                   "capacitive_load_unit", self.label),
            voltage=unit_scale(text_of(group, "voltage_unit"), VOLTAGE_SCALES, "voltage_unit", self.label),
        )

        # thresholds
        for attribute, (default, wanted) in THRESHOLDS.items():
            value = default
            if text_of(group, attribute) is not None:
                value = number_of(group, attribute, "the library", self.label)
            if abs(value - wanted) > 1e-9:
                raise BuildError(f"{attribute} is {value:g}; the datasheet compares figures taken at {wanted:g}",
                                 self.label)

        # templates
        templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in group.get_groups(kind):
                templates[str(template.args[0]).strip('"')] = (text_of(template, "variable_1"),
                                                               text_of(template, "variable_2"))
        self._header = (scales, templates)
        return self._header

    def scales(self):
        return self.header()[0]

    def lookup(self, group, kind, what):
        """One table of a timing or internal_power group at the nominal point, in the library's units."""
        tables = group.get_groups(kind)
        if len(tables) != 1:
            raise BuildError(f"{what} has {len(tables)} {kind} tables, not one", self.label)
        scales, templates = self.header()
        template = str(tables[0].args[0]).strip('"') if tables[0].args else ""
        if template not in templates:
            raise BuildError(f"{what} {kind}: no table template '{template}'", self.label)
        first, second = templates[template]

        table = specify.table(group, kind, self.label)
        if first in LOAD_VARIABLES and second in SLEW_VARIABLES:
            table = timing.Table(timing.Grid(table.grid.loads, table.grid.slews),
                                 [list(column) for column in zip(*table.values)])
        elif not (first in SLEW_VARIABLES and second in LOAD_VARIABLES):
            raise BuildError(f"{what} {kind}: template '{template}' is indexed by {first} and {second}, "
                             f"not by input slew and load", self.label)
        try:
            return table.lookup(NOMINAL_SLEW / scales.time, NOMINAL_LOAD / scales.capacitance)
        except BuildError as error:
            raise BuildError(f"{what} {kind}: {error} in the library's units", self.label) from None


class Kit:
    """One kit library's LEF, SPICE netlist and a Liberty file for each etm corner."""

    def __init__(self, name, lef, libraries, spice=None, missing=None):
        self.name = name
        self.lef = lef
        self.spice = spice
        self.libraries = {}
        self.missing = dict(missing or {})
        for corner, file in libraries.items():
            if file.path.is_file():
                self.libraries[corner] = KitLiberty(file, name)
            else:
                self.missing[corner] = f"{file.label} is not installed"
        self._macros = None

    @classmethod
    def find(cls, name, corners=None):
        corners = corners or timing.corners()
        found = {}
        searched = {}
        for variable, default, folder, files in KIT_PLACES[name]:
            base = Path(os.environ.get(variable, default)) / folder
            for kind, relative in files.items():
                label = f"${variable}/{folder}/{relative}"
                searched.setdefault(kind, []).append(label)
                path = base / relative
                present = any(path.glob(f"{name}__*.lib")) if kind == "lib" else path.is_file()
                if kind not in found and present:
                    found[kind] = KitFile(path, label)
        if "lef" not in found:
            raise BuildError(f"the kit's {name} lef is not installed (looked for {' and '.join(searched['lef'])})")

        libraries = {}
        missing = {}
        folder = found.get("lib")
        for corner in corners:
            path = None if folder is None else nearest_liberty(folder.path, name, corner)
            if folder is None:
                missing[corner.name] = f"no {name} Liberty is installed (looked in {' and '.join(searched['lib'])})"
            elif path is None:
                missing[corner.name] = f"{folder.label} holds no {name} Liberty of process {corner.process}"
            else:
                libraries[corner.name] = KitFile(path, f"{folder.label}/{path.name}")
        return cls(name, found["lef"], libraries, found.get("spice"), missing)

    def macros(self):
        if self._macros is None:
            self._macros = read_lef(self.lef.path, self.lef.label)
        return self._macros

    def function_liberty(self):
        """The Liberty that the function of a twin is read from: that of the first corner there is."""
        return next(iter(self.libraries.values()), None)

    def functions(self, name):
        """{output: function} of a kit cell, or None where its Liberty has no such cell."""
        liberty = self.function_liberty()
        cell = None if liberty is None else liberty.cell(name)
        if cell is None:
            return None
        functions = {}
        for pin, group in pins_of(cell).items():
            if text_of(group, "direction") == "output":
                functions[pin] = text_of(group, "function")
                if functions[pin] is None:
                    raise BuildError(f"{name} output {pin} has no function", liberty.label)
        return functions


# ---- kit twin --------------------------------------------------------------

def twin(cell_spec, functions, kit):
    """(twin, reason): the kit cell of the same function, or None and why there is none."""
    name = f"{kit.name}__" + TWIN_NAMES.get(cell_spec.name, cell_spec.name.removeprefix("etm_"))
    if name not in kit.macros():
        return None, f"{name} is not in the kit's LEF"
    macro = lef_macro(kit.macros(), name, kit.lef.label)
    if set(macro.pins) != {pin.name for pin in cell_spec.pins}:
        return None, f"{name} has the pins {', '.join(sorted(macro.pins))}"

    if functions:
        if kit.function_liberty() is None:
            return None, f"no {kit.name} Liberty is installed, so the function of {name} cannot be checked"
        theirs = kit.functions(name)
        if theirs is None:
            return None, f"{name} is not in the kit's Liberty"
        inputs = [pin.name for pin in cell_spec.pins if pin.direction == "input" and pin.use == "signal"]
        try:
            same = set(theirs) == set(functions) and (truth_table(inputs, sorted(functions.items()))
                                                      == truth_table(inputs, sorted(theirs.items())))
        except ValueError as error:
            raise BuildError(f"{name}: {error}", kit.function_liberty().label) from None
        except KeyError:
            same = False
        if not same:
            shown_functions = ", ".join(f"{pin} = {text}" for pin, text in sorted(theirs.items()))
            return None, f"{name} has the function {shown_functions}"

    count = None
    if kit.spice is not None:
        count = transistors(kit.spice.path, name, kit.spice.label)
    return {"name": name, "width": macro.width, "height": macro.height, "area": macro.area,
            "transistors": count}, None


def kit_arcs(library, name, outputs):
    """{(related, output): rise, fall, energy} of a kit cell at the nominal point, in ns and pJ."""
    group = library.cell(name)
    scales = library.scales()
    where = library.label
    pins = pins_of(group)
    tables = {}

    def related_pins(entry, output, kind):
        related = (text_of(entry, "related_pin") or "").split()
        if not related:
            raise BuildError(f"{name} pin {output} has a {kind} group with no related_pin", where)
        return related, f"{name} {' '.join(related)} to {output}"

    def entries(related, output):
        return [tables.setdefault((pin, output), {"rise": [], "fall": [], "rise_power": [], "fall_power": []})
                for pin in related]

    # timing and internal_power groups, every one of each arc
    for output in outputs:
        if output not in pins:
            raise BuildError(f"{name} has no pin '{output}'", where)
        for arc in pins[output].get_groups("timing"):
            related, what = related_pins(arc, output, "timing")
            kind = text_of(arc, "timing_type") or "combinational"
            if kind != "combinational":
                raise BuildError(f"{what}: timing_type {kind} is not read by the datasheet", where)
            rise, fall = library.lookup(arc, "cell_rise", what), library.lookup(arc, "cell_fall", what)
            for entry in entries(related, output):
                entry["rise"].append(rise)
                entry["fall"].append(fall)
        for power in pins[output].get_groups("internal_power"):
            related, what = related_pins(power, output, "internal_power")
            rise, fall = library.lookup(power, "rise_power", what), library.lookup(power, "fall_power", what)
            for entry in entries(related, output):
                entry["rise_power"].append(rise)
                entry["fall_power"].append(fall)

    # An arc given for each sense or side-input state takes the greatest
    # value of each table, as the etm tables hold the slowest side state.
    arcs = {}
    for (related, output), entry in tables.items():
        if not entry["rise"]:
            continue
        if not entry["rise_power"]:
            raise BuildError(f"{name} {related} to {output} has no internal_power group", where)
        arcs[related, output] = {
            "rise":   max(entry["rise"]) * scales.time,
            "fall":   max(entry["fall"]) * scales.time,
            "energy": (max(entry["rise_power"]) + max(entry["fall_power"])) * scales.energy,
        }
    return arcs


def same_conditions(first, second):
    return (first.process == second.process and abs(first.vdd - second.vdd) < 1e-9
            and abs(first.temp - second.temp) < 1e-9)


def kit_comparison(twins, libraries, arcs):
    """Kit figures of each twin at each etm corner, with the files they come from."""
    outputs = sorted({pin for _, pin in arcs})
    files = [{"library": "etm", "corner": library.corner.name, "label": library.where,
              "conditions": library.corner} for library in libraries]
    figures = {}
    notes = []
    for entry in twins:
        kit, kit_cell = entry["kit"], entry["twin"]
        if kit_cell is None:
            continue
        for library in libraries:
            corner = library.corner
            liberty = kit.libraries.get(corner.name)
            if liberty is None:
                reason = kit.missing.get(corner.name, f"no {kit.name} Liberty is given at {corner.name}")
                files.append({"library": kit.name, "corner": corner.name, "label": "not available",
                              "conditions": None})
                notes.append(f"The {kit.name} twin has no figures at {corner.name}, because {reason}.")
                figures[kit.name, corner.name] = None
                continue

            files.append({"library": kit.name, "corner": corner.name, "label": liberty.label,
                          "conditions": liberty.conditions})
            if liberty.conditions is None:
                raise BuildError(f"cannot tell the corner of {liberty.name} from its name", liberty.label)
            if not same_conditions(liberty.conditions, corner):
                theirs = liberty.conditions
                notes.append(f"No {kit.name} Liberty is at the {corner.name} corner itself, so {liberty.name}, the "
                             f"nearest of process {corner.process} in supply and then in temperature, is used. "
                             f"Its figures are at {theirs.vdd:.2f} V and {theirs.temp:g} °C, not at the corner's "
                             f"{corner.vdd:.2f} V and {corner.temp:g} °C.")
            if liberty.cell(kit_cell["name"]) is None:
                notes.append(f"The {kit.name} twin has no figures at {corner.name}, because {kit_cell['name']} "
                             f"is not in {liberty.name}.")
                figures[kit.name, corner.name] = None
                continue

            found = kit_arcs(liberty, kit_cell["name"], outputs)
            for related, pin in arcs:
                if (related, pin) not in found:
                    raise BuildError(f"{kit_cell['name']} has no timing group from {related} to {pin}",
                                     liberty.label)
            figures[kit.name, corner.name] = {"file": liberty.name, "arcs": found}
    return {"files": files, "figures": figures, "notes": notes}


# ---- sign-off rows ---------------------------------------------------------

def configuration(path):
    """Every [[spec]] entry of a signoff configuration and its includes, by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError("signoff configuration not found", shown(path)) from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"cannot read configuration: {error}", shown(path)) from None
    entries = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        entries.update(configuration(ROOT / include))
    return entries


def limit_text(entry, unit, where):
    low, high = entry.get("min"), entry.get("max")
    for bar in (low, high):
        if bar is not None and (isinstance(bar, bool) or not isinstance(bar, (int, float))):
            raise BuildError(f"row '{entry.get('name')}' has the limit {bar!r}, which is no number", where)
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f"at least {low:g}{suffix}"
    if high is not None:
        return f"at most {high:g}{suffix}"
    return "none"


def restore_rows(cell, values_path, config_path):
    """Rows of values.csv about one cell, one per row and condition; None without the file."""
    values_path = Path(values_path)
    where = shown(values_path)
    if not values_path.is_file():
        return None
    entries = configuration(config_path)

    with values_path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise BuildError(f"header is {header}, expected {VALUES_HEADER}", where, 1)
        records = list(enumerate(reader, start=2))

    groups = {}
    for number, record in records:
        if len(record) != len(VALUES_HEADER):
            raise BuildError(f"{len(record)} fields, expected {len(VALUES_HEADER)}", where, number)
        row, place, value, unit, netlist = record
        try:
            value = float(value)
        except ValueError:
            raise BuildError(f"value '{value}' is not a number", where, number) from None
        if not math.isfinite(value):
            raise BuildError(f"value is {value}", where, number)
        entry = entries.get(row)
        if entry is None:
            raise BuildError(f"row '{row}' is not in {shown(config_path)}; run signoff again", where, number)
        if entry.get("cell") != cell and entry.get("figure", "").rpartition(".")[0] != cell:
            continue

        # mismatch samples at one condition share a line
        condition = re.sub(r" sample \d+$", "", place)
        group = groups.setdefault((row, condition), {
            "row": row, "about": entry.get("about", ""), "limit": limit_text(entry, unit, shown(config_path)),
            "condition": condition, "unit": unit, "values": [], "netlists": []})
        group["values"].append(value)
        if netlist not in group["netlists"]:
            group["netlists"].append(netlist)

    return [{**group, "count": len(group["values"]), "least": min(group["values"]),
             "greatest": max(group["values"])} for group in groups.values()]


# ---- sources ---------------------------------------------------------------

@dataclass
class Sources:
    """Where each figure of a page is read from."""
    cells:  Path = ROOT / "cells"
    lib:    Path = ROOT / "lib"
    lef:    Path = ROOT / "lef"
    cdl:    Path = ROOT / "cdl"
    gds:    Path = ROOT / "build" / "gds"
    config: Path = ROOT / "signoff" / "etchmargin.toml"
    values: Path = ROOT / "build" / "signoff" / "etchmargin" / "spec" / "values.csv"
    kits:   list | None = None
    read:   list | None = field(default=None, init=False, repr=False)

    def libraries(self):
        if self.read is None:
            self.read = [Library(corner, self.lib / f"{corner.library}.lib") for corner in timing.corners()]
        return self.read

    def kit_views(self):
        if self.kits is None:
            self.kits = [Kit.find(name) for name in KITS]
        return self.kits

    def spec(self, cell):
        path = self.cells / cell / "spec.toml"
        if not path.is_file():
            raise BuildError(f"no cell '{cell}' (no {shown(path)})")
        return spec.load(path)

    def all_cells(self):
        return sorted(path.parent.name for path in self.cells.glob("*/spec.toml"))


# ---- figures ---------------------------------------------------------------

def figures(cell, sources):
    """Every figure of one cell's page, read and checked."""
    cell_spec = sources.spec(cell)
    libraries = sources.libraries()
    corners = [library.corner.name for library in libraries]
    per_corner = [corner_figures(library, cell, cell_spec) for library in libraries]
    tt = libraries[0]

    # function
    tt_pins = pins_of(tt.cell(cell))
    inputs = [pin.name for pin in cell_spec.pins if pin.direction == "input" and pin.use == "signal"]
    functions = {}
    for pin in cell_spec.pins:
        if pin.direction == "output" and pin.use == "signal":
            functions[pin.name] = text_of(tt_pins[pin.name], "function")
            if functions[pin.name] is None:
                raise BuildError(f"{cell} output {pin.name} has no function", tt.where)
    try:
        table = truth_table(inputs, list(functions.items()))
    except ValueError as error:
        raise BuildError(f"{cell}: {error}", tt.where) from None

    # arcs, the same set at every corner
    arcs = list(per_corner[0]["arcs"])
    for corner, found in zip(corners[1:], per_corner[1:]):
        if set(found["arcs"]) != set(arcs):
            raise BuildError(f"{cell} has other timing arcs at {corner} than at {corners[0]}")
    # a tie cell's constant outputs have no arcs, any other output must
    reads = any(spec.function_names(spec.parse_function(text)) for text in functions.values())
    if reads and not arcs:
        raise BuildError(f"{cell} has outputs that read inputs and no timing arcs", tt.where)

    # size and kit twins
    lef_path = sources.lef / f"{cell}.lef"
    cdl_path = sources.cdl / f"{cell}.cdl"
    macro = lef_macro(read_lef(lef_path), cell, shown(lef_path))
    twins = []
    for kit in sources.kit_views():
        kit_cell, reason = twin(cell_spec, functions, kit)
        twins.append({"kit": kit, "twin": kit_cell, "reason": reason})
    comparison = None
    if arcs and any(entry["twin"] for entry in twins):
        comparison = kit_comparison(twins, libraries, arcs)

    # reference load
    reference = pins_of(tt.cell(specify.REFERENCE_CELL)).get(specify.REFERENCE_PIN)
    what = f"{specify.REFERENCE_CELL} pin {specify.REFERENCE_PIN}"
    if reference is None:
        raise BuildError(f"no {what}", tt.where)
    reference_cap = number_of(reference, "capacitance", what, tt.where)

    # slow corner, whose library bounds delay at its own temperature only
    slow = next((library.corner for library in libraries if library.corner.process == "ss"), None)

    return {
        "spec":        cell_spec,
        "corners":     corners,
        "slow":        slow,
        "libraries":   [library.where for library in libraries],
        "inputs":      inputs,
        "functions":   functions,
        "truth_table": table,
        "capacitance": [found["capacitance"] for found in per_corner],
        "arcs":        {arc: [found["arcs"][arc] for found in per_corner] for arc in arcs},
        "leakage":     [found["leakage"] for found in per_corner],
        "size":        macro,
        "lef":         shown(lef_path),
        "cdl":         shown(cdl_path),
        "transistors": transistors(cdl_path, cell),
        "twins":       twins,
        "comparison":  comparison,
        "fanout":      NOMINAL_LOAD / reference_cap,
        "restore":     restore_rows(cell, sources.values, sources.config),
    }


# ---- page ------------------------------------------------------------------

def environment():
    loader = jinja2.FileSystemLoader(TEMPLATES)
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True, autoescape=False)


def tables(found):
    """The page's tables as aligned markdown, by name."""
    corners = found["corners"]
    cell = found["spec"].name
    made = {}

    made["functions"] = aligned(["Output", "Function"], found["functions"].items())
    made["truth"] = aligned([*found["inputs"], *found["functions"]], found["truth_table"])

    rows = []
    for pin in found["spec"].pins:
        values = [corner.get(pin.name) for corner in found["capacitance"]]
        rows.append([pin.name, pin.direction, pin.use, *("" if value is None else figure(value) for value in values)])
    made["pins"] = aligned(["Pin", "Direction", "Use", *(f"Capacitance {corner} (pF)" for corner in corners)], rows)

    size = found["size"]
    twins = [entry["twin"] for entry in found["twins"] if entry["twin"]]
    made["size"] = aligned(["", cell, *(twin_cell["name"] for twin_cell in twins)], [
        ["Width (µm)", microns(size.width), *(microns(twin_cell["width"]) for twin_cell in twins)],
        ["Height (µm)", microns(size.height), *(microns(twin_cell["height"]) for twin_cell in twins)],
        ["Area (µm²)", area(size.area), *(area(twin_cell["area"]) for twin_cell in twins)],
        ["Transistors", str(found["transistors"]),
         *("not available" if twin_cell["transistors"] is None else str(twin_cell["transistors"])
           for twin_cell in twins)],
    ])

    rows = []
    for (related, pin), values in found["arcs"].items():
        for corner, arc in zip(corners, values):
            rows.append([f"{related} to {pin}", arc["sense"].replace("_", " "), corner, figure(arc["rise"]),
                         figure(arc["fall"]), figure(arc["rise_transition"]), figure(arc["fall_transition"]),
                         figure(arc["energy"])])
    made["arcs"] = aligned(["Arc", "Sense", "Corner", "Rise delay (ns)", "Fall delay (ns)", "Rise transition (ns)",
                            "Fall transition (ns)", "Internal energy (pJ)"], rows)

    comparison = found["comparison"]
    if comparison:
        rows = []
        for item in comparison["files"]:
            conditions = item["conditions"]
            rows.append([item["library"], item["corner"], item["label"],
                         *(["", "", ""] if conditions is None else
                           [conditions.process, f"{conditions.vdd:.2f}", f"{conditions.temp:g}"])])
        made["kit_files"] = aligned(["Library", "Corner", "Liberty", "Process", "Supply (V)", "Temperature (°C)"],
                                    rows)

        rows = []
        for (related, pin), values in found["arcs"].items():
            for corner, library, arc in zip(corners, found["libraries"], values):
                rows.append([f"{related} to {pin}", corner, cell, figure(arc["rise"]), figure(arc["fall"]),
                             figure(arc["energy"]), Path(library).name])
                for entry in found["twins"]:
                    if not entry["twin"]:
                        continue
                    kit_figures = comparison["figures"][entry["kit"].name, corner]
                    if kit_figures is None:
                        rows.append([f"{related} to {pin}", corner, entry["twin"]["name"], *["not available"] * 3,
                                     "none"])
                        continue
                    kit_arc = kit_figures["arcs"][related, pin]
                    rows.append([f"{related} to {pin}", corner, entry["twin"]["name"], figure(kit_arc["rise"]),
                                 figure(kit_arc["fall"]), figure(kit_arc["energy"]), kit_figures["file"]])
        made["comparison"] = aligned(["Arc", "Corner", "Cell", "Rise delay (ns)", "Fall delay (ns)",
                                      "Internal energy (pJ)", "Liberty"], rows)

    made["leakage"] = aligned(["Corner", "Mean (nW)", "Worst state", "Worst (nW)"],
                              [[corner, figure(item["mean"]), item["state"], figure(item["worst"])]
                               for corner, item in zip(corners, found["leakage"])])

    if found["restore"]:
        made["restore"] = aligned(
            ["Row", "Limit", "Condition", "Values", "Least", "Greatest", "Unit", "Netlist"],
            [[item["row"], item["limit"], item["condition"], item["count"], f"{item['least']:.5g}",
              f"{item['greatest']:.5g}", item["unit"], ", ".join(item["netlists"])] for item in found["restore"]])
    return made


def page(cell, sources=None):
    """The page text of one cell; nothing is written."""
    sources = sources or Sources()
    found = figures(cell, sources)
    thresholds = {"delay": timing.DELAY_THRESHOLD, "low": timing.SLEW_LOW, "high": timing.SLEW_HIGH}
    return environment().get_template(TEMPLATE).render(
        found      = found,
        cell       = found["spec"],
        tables     = tables(found),
        command    = COMMAND,
        made_by    = MADE_BY,
        slew       = NOMINAL_SLEW,
        load       = NOMINAL_LOAD,
        reference  = specify.REFERENCE_CELL,
        thresholds = {name: round(100 * value) for name, value in thresholds.items()},
        values     = shown(sources.values),
        config     = shown(sources.config),
        gds        = shown(sources.gds / f"{cell}.gds"),
        picture    = f"build/datasheets/{cell}.png",
        link       = f"../../build/datasheets/{cell}.png",
    )


# ---- picture ---------------------------------------------------------------

def layer_properties():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES


def render(cell, gds_path, png_path):
    """A headless KLayout picture of the cell at every hierarchy level."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise BuildError(f"GDS not found; run {MADE_BY['gds']} first", shown(gds_path))
    properties = layer_properties()
    if not properties.is_file():
        raise BuildError("kit layer properties not found", str(properties))
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError as error:
        raise BuildError(f"KLayout's Python module cannot be loaded: {error}") from None

    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise BuildError(f"cannot read GDS: {error}", shown(gds_path)) from None
    top = layout.cell(cell)
    if top is None:
        raise BuildError(f"no cell '{cell}' in the GDS", shown(gds_path))
    box = top.dbbox()
    if box.empty():
        raise BuildError(f"cell '{cell}' is empty", shown(gds_path))

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds_path), True)
    view.cellview(index).set_cell_name(cell)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    temporary = temporary_beside(png_path, ".png")
    try:
        view.save_image(str(temporary), max(1, round(box.width() * PIXELS_PER_UM)),
                        max(1, round(box.height() * PIXELS_PER_UM)))
        if temporary.stat().st_size == 0:
            raise BuildError("KLayout wrote an empty picture", shown(png_path))
        replace_from(temporary, png_path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return Path(png_path)


# ---- writing ---------------------------------------------------------------

def default_cells(sources):
    """Cells with a spec that are in a corner's Liberty, and those that are in none yet."""
    characterised = set()
    for library in sources.libraries():
        characterised.update(library.cell_names())
    named = sources.all_cells()
    return [cell for cell in named if cell in characterised], [cell for cell in named if cell not in characterised]


def write(cell, sources=None, folder=None):
    """Page and picture of one cell, or neither when an input is at fault."""
    sources = sources or Sources()
    folder = Path(folder or ROOT / "build" / "datasheets")
    page_path = folder / f"{cell}.md"
    png_path = folder / f"{cell}.png"

    # A page left from an earlier run is removed too, so that --commit
    # cannot copy a page whose inputs have since failed.
    try:
        text = page(cell, sources)
        render(cell, sources.gds / f"{cell}.gds", png_path)
        write_text(page_path, text)
    except BaseException:
        page_path.unlink(missing_ok=True)
        png_path.unlink(missing_ok=True)
        raise
    return [page_path, png_path]


def commit(cells, folder=None, target=None):
    """Copy built pages into the committed folder; the pictures stay in build/."""
    folder = Path(folder or ROOT / "build" / "datasheets")
    target = Path(target or ROOT / "doc" / "datasheets")
    sources = [folder / f"{cell}.md" for cell in cells]
    missing = [shown(path) for path in sources if not path.is_file()]
    if missing:
        raise BuildError(f"not built yet: {', '.join(missing)}; run make datasheets")
    texts = {}
    for source in sources:
        texts[source.name] = source.read_text()
        if not texts[source.name].startswith("<!--") or COMMAND not in texts[source.name].splitlines()[0]:
            raise BuildError(f"first line does not say it is generated by {COMMAND}", shown(source), 1)

    written = []
    for name, text in texts.items():
        write_text(target / name, text)
        written.append(target / name)
    return written


def main(arguments):
    committing = arguments[:1] == ["--commit"]
    if committing:
        arguments = arguments[1:]
    if any(argument.startswith("-") for argument in arguments):
        print(f"usage: {COMMAND} [--commit] [CELL ...]", file=sys.stderr)
        return 2

    sources = Sources()
    try:
        cells = arguments
        if not cells:
            cells, waiting = default_cells(sources)
            for cell in waiting:
                print(f"note: {cell} is in no Liberty under lib/ yet, so it has no datasheet", file=sys.stderr)
        if committing:
            written = commit(cells)
        else:
            written = []
            for cell in cells:
                written += write(cell, sources)
            for kit in sources.kits or []:
                if kit.spice is None:
                    print(f"note: the kit's {kit.name} SPICE netlist is not installed, "
                          f"so the pages give no {kit.name} transistor count", file=sys.stderr)
    except BuildError as error:
        print(error, file=sys.stderr)
        return 1

    for path in written:
        print(shown(path))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
