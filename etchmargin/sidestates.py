# ----------------------------------------------------------------------------
# sidestates.py: every side state of an arc at every grid point, against Liberty
# ----------------------------------------------------------------------------

# The Liberty of the etm_ cells carries no when, so STA applies each entry in
# every side state, and each entry must be the largest over them. This bench
# runs every side state of each arc into the named outputs at every point of
# the characterisation grid, by the measures of the characteriser
# (Characterisation of the etm_ cells, section 3), and compares each delay and
# slew entry of the committed Liberty of the corner with the largest.

import csv
import io
import os
import sys
from pathlib import Path

from etchmargin import arcs as cellarcs, characterise, decks, spec as cellspec, timing
from etchmargin.errors import BuildError
from etchmargin.hold import Library, command_line
from etchmargin.output import write_text

USAGE   = ("usage: python -m etchmargin.sidestates CELL --output PIN [--output PIN ...] "
           "--lib CORNER=LIBERTY [--lib CORNER=LIBERTY ...]\n"
           "       (run by signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER, "
           "$SIGNOFF_PROCESS, $SIGNOFF_VDD, $SIGNOFF_TEMP)")
DETAILS = "sidestates.csv"
RUNS    = "sidestates"

# An entry holds within the larger of these of the largest over the states,
# as the specification asks of a table that is simulated again.
SHARE    = 0.05
LEAST_NS = 0.002

# (table, figure, output edge)
TABLES = (
    ("cell_rise",       "delay", "rise"),
    ("cell_fall",       "delay", "fall"),
    ("rise_transition", "slew",  "rise"),
    ("fall_transition", "slew",  "fall"),
)

DETAILS_HEADER = ("arc", "table", "slew_ns", "load_pf", "liberty_ns", "largest_ns", "largest_state",
                  "states_ns", "ratio")


# ---- points ------------------------------------------------------------------

def chosen_arcs(spec, outputs):
    """(index, Arc) of every arc into the named outputs, in the characteriser's order."""
    found = cellarcs.arcs(spec)
    pins = {pin.name for pin in spec.pins if pin.direction == "output" and pin.use == "signal"}
    for name in outputs:
        if name not in pins:
            raise BuildError(f"{spec.name} has no signal output {name}")
    chosen = [(index, arc) for index, arc in enumerate(found) if arc.pin in outputs]
    missing = [name for name in outputs if not any(arc.pin == name for _, arc in chosen)]
    if missing:
        raise BuildError(f"{spec.name} has no timing arc into {missing[0]}")
    return found, chosen


def points_of(number, arc):
    """Every state and output edge of one arc at every grid point, loads innermost.

    The order puts each point after the same state on the next smaller load
    or slew, which the characteriser's step and window follow.
    """
    grid = characterise.GRID
    return [characterise.Point(number, state, edge, slew, load)
            for edge in characterise.EDGES for state in range(len(arc.states))
            for slew in range(len(grid.slews)) for load in range(len(grid.loads))]


# ---- comparison --------------------------------------------------------------

def allowance(largest):
    """How far an entry may lie from the largest over the states, in ns."""
    return max(SHARE * abs(largest), LEAST_NS)


def ratio(entry, largest):
    """Distance of an entry from the largest over the states, over its allowance."""
    return abs(entry - largest) / allowance(largest)


def label(state):
    return " ".join(f"{name}={level}" for name, level in state.side) or "-"


def compare(arc, number, figured, table, kind, edge):
    """(worst ratio, rows) of one table of one arc against every state's figure.

    figured maps each Point to {"delay": ns, "slew": ns}. A point that was
    not run fails, as does a table whose grid is not the characteriser's.
    """
    grid = characterise.GRID
    if tuple(table.grid.slews) != tuple(grid.slews) or tuple(table.grid.loads) != tuple(grid.loads):
        raise BuildError(f"{arc.related} to {arc.pin} {kind}: Liberty grid {table.grid} is not the "
                         f"characterisation grid {grid}")
    worst, rows = None, []
    for slew in range(len(grid.slews)):
        for load in range(len(grid.loads)):
            values = []
            for state in range(len(arc.states)):
                point = characterise.Point(number, state, edge, slew, load)
                if point not in figured:
                    raise BuildError(f"{arc.related} to {arc.pin} state {state} {edge}: no figure at "
                                     f"slew {grid.slews[slew]:g} ns, load {grid.loads[load]:g} pF")
                values.append(figured[point])
            largest_state = max(range(len(values)), key=lambda index: (values[index], -index))
            largest = values[largest_state]
            entry = table.at(slew, load)
            found = ratio(entry, largest)
            worst = found if worst is None else max(worst, found)
            rows.append((f"{arc.related} to {arc.pin}", kind, f"{grid.slews[slew]:g}", f"{grid.loads[load]:g}",
                         f"{entry:.6g}", f"{largest:.6g}", label(arc.states[largest_state]),
                         " ".join(f"{value:.6g}" for value in values), f"{found:.4f}"))
    return worst, rows


# ---- running -----------------------------------------------------------------

def head(corner, header, netlist):
    """The lines that load signoff's models and netlist and hold the supplies."""
    return [
        f"* side states at {corner.name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vvpwr vpwr 0 {corner.vdd:g}",
        "vvgnd vgnd 0 0",
    ]


def run_arc(cell, spec, arcs, number, corner, header, netlist, pins, folder):
    """{Point: {"delay": ns, "slew": ns}} of every state of one arc, from one ngspice run."""
    arc = arcs[number]
    site = f"{cell} {arc.related} to {arc.pin} at {corner.name}"
    points = points_of(number, arc)
    deck = characterise.cell_deck(cell, spec, arcs, corner, netlist, pins, points,
                                  head=head(corner, header, netlist))
    lines = characterise.run(deck, folder, site)
    found = characterise.records(lines, {"point": (len(points), characterise.MEASURES)}, site)
    figured = {}
    for index, point in enumerate(points):
        where = f"{site}, state {point.state} {point.edge}"
        values = characterise.figures(found[("point", index)], point, corner, 0.0, where)
        figured[point] = {"delay": values["delay"] / timing.TIME_UNIT, "slew": values["slew"] / timing.TIME_UNIT}
    return figured


def figure_name(cell, arc, kind):
    """The printed name of a figure, led by the cell's prefix of the CPL bench decks."""
    prefixes = {name: prefix for prefix, name in decks.CPL_CELLS}
    if cell not in prefixes:
        raise BuildError(f"{cell} is no CPL cell of the bench decks, so its figures have no prefix")
    return f"{prefixes[cell]}_{arc.pin}_{arc.related}_{kind}_ratio".lower()


# ---- command line ------------------------------------------------------------

def parse(arguments):
    """(cell, [outputs], {corner: Liberty path}), or None for a command line that is not understood."""
    found = command_line(arguments, ("--output",))
    return None if found is None else (found[0], found[1]["--output"], found[2])


def corner_of(environment):
    """The corner that signoff runs, from its environment."""
    try:
        name = environment["SIGNOFF_CORNER"]
        process = environment["SIGNOFF_PROCESS"]
        text = {key: environment[f"SIGNOFF_{key.upper()}"] for key in ("vdd", "temp")}
    except KeyError as error:
        raise BuildError(f"{error.args[0]} is not set") from None
    numbers = {}
    for key, value in text.items():
        try:
            numbers[key] = float(value)
        except ValueError:
            raise BuildError(f"SIGNOFF_{key.upper()} is '{value}', not a number") from None
    if not numbers["vdd"] > 0:
        raise BuildError(f"SIGNOFF_VDD is {numbers['vdd']:g}, not above 0 V")
    return timing.Corner(name, process, numbers["vdd"], numbers["temp"])


def files_of(environment):
    found = []
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in environment:
            raise BuildError(f"{key} is not set")
        found.append(Path(environment[key]))
    folder, header, netlist = found
    if not folder.is_dir():
        raise BuildError(f"SIGNOFF_DIR {folder} is no folder")
    for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise BuildError(f"{key} {path} is no file")
    return folder, header, netlist


def main(arguments=(), environment=None, runner=run_arc):
    environment = os.environ if environment is None else environment
    parsed = parse(arguments)
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    cell, outputs, libraries = parsed
    try:
        corner = corner_of(environment)
        folder, header, netlist = files_of(environment)
        if corner.name not in libraries:
            raise BuildError(f"no Liberty for corner '{corner.name}' (--lib gives {', '.join(libraries)})")
        library = Library(libraries[corner.name])
        if library.slew[True] != (timing.SLEW_LOW, timing.SLEW_HIGH) or library.slew[False] != library.slew[True]:
            raise BuildError(f"Liberty slews run between {library.slew}, the bench measures "
                             f"{timing.SLEW_LOW:g} to {timing.SLEW_HIGH:g} of VDD", library.where)
        spec = cellspec.load(cellspec.spec_path(cell))
        arcs, chosen = chosen_arcs(spec, outputs)
        pins = characterise.ports(cell, spec, netlist, f"{cell} at {corner.name}", first=False)
        tables = {(number, kind): library.arc_table(cell, arc.pin, arc.related, kind)
                  for number, arc in chosen for kind, _, _ in TABLES}

        figures, rows = [], []
        for number, arc in chosen:
            figured = runner(cell, spec, arcs, number, corner, header, netlist, pins,
                             folder / RUNS / f"{arc.related}_{arc.pin}".lower())
            for kind, measure, edge in TABLES:
                values = {point: value[measure] for point, value in figured.items() if point.edge == edge}
                worst, found = compare(arc, number, values, tables[(number, kind)], kind, edge)
                figures.append((figure_name(cell, arc, kind), worst))
                rows += found
    except BuildError as error:
        print(f"sidestates: {error}", file=sys.stderr)
        return 1

    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(DETAILS_HEADER)
    writer.writerows(rows)
    write_text(folder / DETAILS, text.getvalue())
    for name, worst in figures:
        print(f"{name} = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
