# ----------------------------------------------------------------------------
# specify.py: Verilog path delays taken from a Liberty library
# ----------------------------------------------------------------------------

from pathlib import Path

from liberty.parser import parse_liberty

from etchmargin import timing
from etchmargin.errors import BuildError

# The load of each path delay is the grid load nearest this many inputs of
# the reference inverter.
REFERENCE_CELL = "etm_inv_1"
REFERENCE_PIN  = "A"
FANOUT         = 4


def read(path):
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except FileNotFoundError:
        raise BuildError("Liberty file not found; run python -m etchmargin characterise", path) from None
    except Exception as error:
        raise BuildError(f"cannot read Liberty: {error}", path) from None


def _group(parent, kind, name, where):
    found = [group for group in parent.get_groups(kind) if name is None or str(group.args[0]).strip('"') == name]
    if len(found) != 1:
        raise BuildError(f"{len(found)} {kind} groups named {name}", where)
    return found[0]


def _array(group, name, where):
    try:
        return [[float(value) for value in row] for row in group.get_array(name).tolist()]
    except (KeyError, ValueError, AttributeError, TypeError):
        raise BuildError(f"{group.group_name} has no readable {name}", where) from None


def table(timing_group, name, where):
    """A Liberty delay table as a timing.Table."""
    group = _group(timing_group, name, None, where)
    slews = tuple(_array(group, "index_1", where)[0])
    loads = tuple(_array(group, "index_2", where)[0])
    values = _array(group, "values", where)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise BuildError(f"{name} values are not {len(slews)} by {len(loads)}", where)
    return timing.Table(timing.Grid(slews, loads), values)


def reference_load(library, where):
    cell = _group(library, "cell", REFERENCE_CELL, where)
    pin = _group(cell, "pin", REFERENCE_PIN, where)
    try:
        capacitance = float(pin["capacitance"])
    except (KeyError, TypeError, ValueError):
        raise BuildError(f"{REFERENCE_CELL} pin {REFERENCE_PIN} has no capacitance", where) from None
    return FANOUT * capacitance


def delays(library, cell_name, where):
    """(related, pin, rise, fall) in ns of every timing arc of a cell."""
    load = reference_load(library, where)
    cell = _group(library, "cell", cell_name, where)
    found = []
    for pin in cell.get_groups("pin"):
        for arc in pin.get_groups("timing"):
            related = str(arc["related_pin"]).strip('"')
            rise = table(arc, "cell_rise", where)
            fall = table(arc, "cell_fall", where)
            column = timing.nearest(rise.grid.loads, load)
            found.append((related, str(pin.args[0]).strip('"'), rise.at(0, column), fall.at(0, column)))
    return found


def lines(library, cell_name, where):
    """Specify lines, one path delay per arc as (rise, fall)."""
    return [f"({related} => {pin}) = ({rise:.3f}, {fall:.3f});"
            for related, pin, rise, fall in delays(library, cell_name, where)]
