# ----------------------------------------------------------------------------
# liberty.py: Liberty library of one characterised corner
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import jinja2

from etchmargin import ROOT
from etchmargin.errors import BuildError
from etchmargin.output import write_text
from etchmargin.spec import function_names, parse_function

TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE  = "library.lib.j2"
OUTPUT    = ROOT / "build" / "lib"

GRID_SIZE    = 5
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES       = ("positive_unate", "negative_unate", "non_unate")

# supply pin: pg_type, and whether it sits at vdd
SUPPLIES = {
    "VPWR": ("primary_power",  True),
    "VGND": ("primary_ground", False),
    "VPB":  ("nwell",          True),
    "VNB":  ("pwell",          False),
}

LIBRARY_NAME = re.compile(r"etm_([a-z]+)_(n\d{2}|\d{3})C_(\d+)v(\d{2})\Z")


# ---- numbers ---------------------------------------------------------------

def number(value):
    """Six significant digits."""
    return f"{value + 0.0:.6g}" if value != 0 else "0"


def row(values):
    return ", ".join(number(value) for value in values)


def real(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BuildError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise BuildError(f"{what} is {value}")
    return float(value)


# ---- corner and grid -------------------------------------------------------

def check_corner(corner):
    vdd = real(corner.vdd, f"vdd of corner '{corner.name}'")
    temp = real(corner.temp, f"temperature of corner '{corner.name}'")
    name = corner.library
    match = LIBRARY_NAME.match(name)
    if match:
        process, degrees, volts, hundredths = match.groups()
        named_temp = -int(degrees[1:]) if degrees.startswith("n") else int(degrees)
        named_vdd = int(volts) + int(hundredths) / 100
    if (not match or process != corner.process or named_temp != temp or abs(named_vdd - vdd) > 1e-9
            or vdd <= 0):
        raise BuildError(f"library name '{name}' does not describe corner '{corner.name}' "
                         f"({corner.process}, {vdd:g} V, {temp:g} C)")
    return vdd, temp


def check_grid(grid):
    axes = []
    for axis, values in (("slew", grid.slews), ("load", grid.loads)):
        if len(values) != GRID_SIZE:
            raise BuildError(f"grid has {len(values)} {axis}s, not {GRID_SIZE}")
        numbers = [real(value, f"grid {axis}") for value in values]
        if numbers[0] < 0 or any(high <= low for low, high in zip(numbers, numbers[1:])):
            raise BuildError(f"grid {axis}s {row(numbers)} must rise strictly from zero or above")
        axes.append(tuple(numbers))
    return axes


def check_table(table, axes, what):
    if table is None:
        raise BuildError(f"{what}: no table")
    if (tuple(table.grid.slews), tuple(table.grid.loads)) != tuple(axes):
        raise BuildError(f"{what}: table is on another grid")
    try:
        rows = [list(values) for values in table.values]
    except TypeError:
        raise BuildError(f"{what}: table values are not rows of numbers") from None
    shape = (len(rows), *{len(values) for values in rows})
    if shape != (GRID_SIZE, GRID_SIZE):
        columns = "/".join(str(size) for size in sorted(shape[1:])) or "0"
        raise BuildError(f"{what}: table is {shape[0]} by {columns}, not {GRID_SIZE} by {GRID_SIZE}")
    return [[real(value, what) for value in values] for values in rows]


# ---- cells -----------------------------------------------------------------

def check_cell(result, spec, axes):
    name = result.name
    signals = [pin for pin in spec.pins if pin.use == "signal"]
    inputs = [pin.name for pin in signals if pin.direction == "input"]
    outputs = [pin for pin in signals if pin.direction == "output"]
    for pin in signals:
        if pin.direction == "inout":
            raise BuildError(f"{name}: inout signal pin '{pin.name}' is not supported")

    # supplies
    supplies = []
    for pin in spec.pins:
        if pin.use == "signal":
            continue
        if pin.name not in SUPPLIES:
            raise BuildError(f"{name}: supply pin '{pin.name}' has no voltage_map")
        supplies.append((pin.name, SUPPLIES[pin.name][0]))

    area = real(result.area, f"{name}: area")
    if area <= 0:
        raise BuildError(f"{name}: area {area:g} is not positive")

    # leakage states
    leakage = []
    for when, value in result.leakage:
        when = when or None
        if when is not None:
            try:
                unknown = function_names(parse_function(when)) - set(inputs)
            except ValueError as error:
                raise BuildError(f"{name}: leakage state: {error}") from None
            if unknown:
                raise BuildError(f"{name}: leakage state '{when}' reads '{sorted(unknown)[0]}', which is no input")
        leakage.append((when, real(value, f"{name}: leakage '{when}'")))
    if not leakage:
        raise BuildError(f"{name}: no leakage state")
    if len({when for when, _ in leakage}) != len(leakage):
        raise BuildError(f"{name}: a leakage state is given twice")

    # input capacitance
    if set(result.capacitance) != set(inputs):
        raise BuildError(f"{name}: capacitance is given for {sorted(result.capacitance)}, "
                         f"the inputs are {sorted(inputs)}")
    pins = []
    for pin in inputs:
        values = result.capacitance[pin]
        if len(values) != 2:
            raise BuildError(f"{name}: capacitance of '{pin}' is not a (rise, fall) pair")
        rise, fall = (real(value, f"{name}: capacitance of '{pin}'") for value in values)
        pins.append({"name": pin, "rise": rise, "fall": fall, "mean": (rise + fall) / 2})

    # arcs
    arcs = {}
    for arc in result.arcs:
        what = f"{name} {arc.related}->{arc.pin}"
        if arc.pin not in [pin.name for pin in outputs]:
            raise BuildError(f"{what}: '{arc.pin}' is no output of {name}")
        if arc.related not in inputs:
            raise BuildError(f"{what}: '{arc.related}' is no input of {name}")
        if arc.sense not in SENSES:
            raise BuildError(f"{what}: unknown timing sense '{arc.sense}'")
        if (arc.related, arc.pin) in arcs:
            raise BuildError(f"{what}: arc is given twice")
        tables = {kind: check_table(getattr(arc, kind), axes, f"{what} {kind}")
                  for kind in DELAY_TABLES + POWER_TABLES}
        arcs[arc.related, arc.pin] = {"related": arc.related, "sense": arc.sense, "tables": tables}

    written = []
    for pin in outputs:
        needed = function_names(parse_function(pin.function))
        found = {related for related, output in arcs if output == pin.name}
        if found != needed:
            raise BuildError(f"{name}: output '{pin.name}' has arcs from {sorted(found)}, "
                             f"its function reads {sorted(needed)}")
        pin_arcs = [arcs[related, pin.name] for related in inputs if related in needed]
        written.append({"name": pin.name, "function": pin.function, "arcs": pin_arcs})

    return {
        "name":         name,
        "area":         area,
        "leakage":      leakage,
        "leakage_mean": sum(value for _, value in leakage) / len(leakage),
        "supplies":     supplies,
        "inputs":       pins,
        "outputs":      written,
    }


# ---- library ---------------------------------------------------------------

def environment():
    loader = jinja2.FileSystemLoader(TEMPLATES)
    environment = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True, autoescape=False)
    environment.filters["number"] = number
    environment.filters["row"] = row
    return environment


def text(corner, grid, cells, specs):
    """The Liberty library of one corner."""
    vdd, temp = check_corner(corner)
    slews, loads = check_grid(grid)
    specs = {spec.name: spec for spec in (specs.values() if isinstance(specs, dict) else specs)}

    written = {}
    for result in cells:
        if result.name in written:
            raise BuildError(f"cell '{result.name}' is given twice")
        if result.name not in specs:
            raise BuildError(f"cell '{result.name}' has no spec")
        written[result.name] = check_cell(result, specs[result.name], (slews, loads))
    if not written:
        raise BuildError(f"library '{corner.library}' has no cells")

    size = f"{GRID_SIZE}x{GRID_SIZE}"
    template = environment().get_template(TEMPLATE)
    return template.render(
        library        = corner.library,
        conditions     = corner.name,
        vdd            = vdd,
        temp           = temp,
        supplies       = [(name, vdd if high else 0.0) for name, (_, high) in SUPPLIES.items()],
        slews          = slews,
        loads          = loads,
        max_load       = max(loads),
        delay_template = f"delay_{size}",
        power_template = f"power_{size}",
        cells          = [written[name] for name in sorted(written)],
    )


def write(corner, grid, cells, specs, path=None):
    """Write the library whole, or nothing when any input is at fault."""
    library = text(corner, grid, cells, specs)
    path = Path(path or OUTPUT / f"{corner.library}.lib")
    write_text(path, library)
    return path
