# ----------------------------------------------------------------------------
# characterise.py: ngspice runs behind the Liberty tables
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from etchmargin import ROOT, arcs as cellarcs, rules, spec as cellspec, timing
from etchmargin.errors import BuildError

RUNS      = ROOT / "build" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
LEFS      = ROOT / "build" / "lef"
LIBRARIES = ROOT / "build" / "lib"

# Slews from a strong driver on a short wire to a weak one on a long wire,
# loads from a bare pin to about forty inverter inputs.
GRID = timing.Grid(slews=(0.01, 0.03, 0.1, 0.4, 1.5), loads=(0.0005, 0.002, 0.008, 0.03, 0.1))
EDGES  = ("rise", "fall")

# Side states are screened on the smallest load at the first, middle and
# last slews, because their order changes with the slew, and at the middle
# slew on the middle load, because it changes with the load as well. The pin
# capacitance is read at the middle slew on the smallest load.
SCREEN_LOAD   = 0
SCREEN_SLEWS  = (0, 2, 4)
MIDDLE_POINT  = (2, 2)
SCREEN_POINTS = tuple((slew, SCREEN_LOAD) for slew in SCREEN_SLEWS) + (MIDDLE_POINT,)
PIN_POINT     = (2, SCREEN_LOAD)

# Every run ends in this many seconds or fails; the longest deck, the grid
# of the full adder, takes about two minutes on a core of its own.
RUN_TIMEOUT = 900

START            = 0.05e-9
SETTLE_FIRST     = 1e-9
SETTLE_LEAST     = 0.5e-9
SETTLE_REACHES   = 2
SETTLE_TRIES     = 3
SETTLE_PER_F     = 30e3
STEP_SHARE       = 0.2
STEP_LEAST       = 2e-12
STEP_MOST        = 50e-12
LOOK_BACK        = 1e-12
RAIL_MARGIN      = 0.1

# The default charge tolerance of 10 fC is more than a small load holds, so
# the truncation error of the output node would go unchecked and a slow
# output edge came out up to 10% short.
CHARGE_TOLERANCE = 1e-17

# Arcs with more side states than this are screened before their grid.
SCREENED_ABOVE = 2

SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
NUMBER      = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
MEASURES    = ("delay", "slope", "charge", "pin", "level", "last", "stop", "runs")


def _site(cell, corner):
    return f"{cell} at {corner.name}"


# ---- netlist ---------------------------------------------------------------

def ports(cell, spec, path, site, first=True):
    """Port names of the extracted subcircuit, in order.

    The cell's own netlist holds it first. A netlist of several cells, as
    signoff gives a bench, is searched for it with first=False.
    """
    if not path.is_file():
        raise BuildError(f"{site}: no extracted netlist {cellspec.shown(path)}; run signoff extract")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            if found is None:
                found = words[1]
            if words[1] != cell:
                if first:
                    raise BuildError(f"{site}: {cellspec.shown(path)} holds subcircuit {words[1]}")
                continue
            unknown = [pin for pin in words[2:] if spec.pin(pin) is None]
            if unknown:
                raise BuildError(f"{site}: extracted port {unknown[0]} is no pin of the spec")
            return words[2:]
    if found is not None:
        raise BuildError(f"{site}: {cellspec.shown(path)} holds no subcircuit {cell}")
    raise BuildError(f"{site}: no .subckt line in {cellspec.shown(path)}")


def net(pin):
    return SUPPLY_NETS.get(pin, pin.lower())


def header(title, corner, netlist):
    library = rules.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    return [
        f"* {title}",
        f'.lib "{library}" {corner.process}',
        ".option seed=1",
        f".temp {corner.temp:g}",
        f'.include "{netlist}"',
        "vvpwr vpwr 0 {:g}".format(corner.vdd),
        "vvgnd vgnd 0 0",
    ]


def instance(cell, pins):
    return f"xdut {' '.join(net(pin) for pin in pins)} {cell}"


# ---- points ------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """One output edge of one arc in one side state, at one grid point."""
    arc:   int
    state: int
    edge:  str
    slew:  int
    load:  int


def window(slew):
    """Input ramp and start of the input edge of a grid point, in s."""
    return slew * 1e-9 / (timing.SLEW_HIGH - timing.SLEW_LOW), START


def input_edge(state, edge):
    """The input edge that gives this output edge in this side state."""
    return "rise" if state.rise_output == edge else "fall"


def chain(points, known=None):
    """The neighbour whose output edge sizes each point's step and window.

    Each entry is an earlier point's index, a key of known (figures measured
    by an earlier deck) or None. Output edges only slow down as the slew or
    the load grows, so a point follows the same arc, state and edge on the
    next smaller load or slew, then any state of the arc at the same point,
    on the next smaller load or on the next smaller slew.
    """
    known = known or {}
    seen = {}
    found = []
    for index, point in enumerate(points):
        arc, state, edge, slew, load = point.arc, point.state, point.edge, point.slew, point.load
        before = None
        for key in ((arc, state, edge, slew, load - 1), (arc, state, edge, slew - 1, load),
                    (arc, None, edge, slew, load), (arc, None, edge, slew, load - 1),
                    (arc, None, edge, slew - 1, load)):
            if key in seen:
                before = seen[key]
                break
            if key in known:
                before = key
                break
        found.append(before)
        seen[(arc, state, edge, slew, load)] = index
        seen.setdefault((arc, None, edge, slew, load), index)
    return found


def step_after(slew):
    """The longest step that follows an output edge of this 20% to 80% time."""
    return min(max(slew * STEP_SHARE, STEP_LEAST), STEP_MOST)


def settle_after(reach):
    """Time after the input ramp, less the load's part, for a neighbour whose reach is given.

    A reach runs from the end of the neighbour's ramp to its last crossing of
    VDD/2, plus its output slew.
    """
    return max(reach * SETTLE_REACHES, SETTLE_LEAST)


def known_of(figured):
    """(output slew, reach) of measured points, keyed as chain() looks them up."""
    known = {}
    for point, value in figured.items():
        entry = (value["slew"], value["reach"])
        known[(point.arc, point.state, point.edge, point.slew, point.load)] = entry
        known.setdefault((point.arc, None, point.edge, point.slew, point.load), entry)
    return known


# ---- deck --------------------------------------------------------------------

def cell_deck(cell, spec, arcs, corner, netlist, pins, points, leakage=(), known=None, head=None):
    """One deck that runs every point, each in its own transient, then every leakage state.

    Every input is a piecewise-linear source and every output carries a
    capacitor, which are altered between the runs, so the models load once.
    head, where given, takes the place of header(): the lines that load the
    models and the netlist and hold VPWR and VGND.
    """
    vdd = corner.vdd
    half = vdd / 2
    low, high = timing.SLEW_LOW * vdd, timing.SLEW_HIGH * vdd
    inputs = cellarcs.input_names(spec)
    outputs = [pin.name for pin in spec.pins
               if pin.direction == "output" and pin.use == "signal" and pin.function is not None]

    # The resistor networks of an RC extraction stall the step at an input
    # edge with the default current tolerance of 1 pA, so arcs run at 1 nA.
    lines = list(head) if head is not None else header(f"{cell} at {corner.name}", corner, netlist)
    lines.append(f".option method=gear trtol=1 abstol=1e-9 chgtol={CHARGE_TOLERANCE:g} klu")
    lines += [f"v{net(name)} {net(name)} 0 pwl(0 0 1 0)" for name in inputs]
    lines += [f"cload_{net(name)} {net(name)} 0 1e-18" for name in outputs]
    lines += [instance(cell, pins), ".control", "set num_threads=1"]

    previous = chain(points, known)
    loaded = None
    for index, point in enumerate(points):
        arc = arcs[point.arc]
        state = arc.states[point.state]
        related, output = net(arc.related), net(arc.pin)
        slew, load = GRID.slews[point.slew], GRID.loads[point.load]
        ramp, first = window(slew)
        edge = input_edge(state, point.edge)
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        levels = dict(state.side)

        lines.append(f"* point {index}: {arc.related} to {arc.pin}, state {point.state}, "
                     f"output {point.edge}, slew {slew:g} ns, load {load:g} pF")
        for name in inputs:
            source = net(name)
            if name == arc.related:
                lines.append(f"alter @v{source}[pwl] = [ 0 {start:g} {first:.6e} {start:g} "
                             f"{first + ramp:.6e} {end:g} ]")
            else:
                level = levels[name] * vdd
                lines.append(f"alter @v{source}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        if loaded != (output, load):
            for name in outputs:
                value = load * 1e-12 if net(name) == output else 1e-18
                lines.append(f"alter @cload_{net(name)}[capacitance] = {value:.6e}")
            loaded = (output, load)

        # The step and the window follow the neighbour's output edge: a fifth
        # of its slew, and after the ramp twice the time the neighbour took
        # to cross VDD/2 for the last time and finish its slew.
        before = previous[index]
        if before is None:
            step, settle = f"{STEP_LEAST:.1e}", f"{SETTLE_FIRST:.1e}"
        elif isinstance(before, int):
            step, settle = f"$step{before}", f"$settle{before}"
        else:
            step, settle = f"{step_after(known[before][0]):.3e}", f"{settle_after(known[before][1]):.3e}"
        lines.append(f"let settle = {settle}")

        # A neighbour much faster than this point leaves the output short of
        # its rail, so the point runs again with twice the time after the ramp.
        low_first, high_first = (low, high) if point.edge == "rise" else (high, low)
        target = vdd if point.edge == "rise" else 0.0
        for attempt in range(SETTLE_TRIES):
            body = [
                f"let stop = {first + ramp:.6e} + settle + {SETTLE_PER_F * load * 1e-12:.6e}",
                'set tstop = "$&stop"',
                f"let look = stop - {LOOK_BACK:.0e}",
                'set tlook = "$&look"',
                'set tsettle = "$&settle"',
                f"tran {STEP_LEAST:.1e} $tstop 0 {step}",
                f"meas tran delay trig v({related}) val={half:g} td={first:.6e} {edge}=1 "
                f"targ v({output}) val={half:g} td={first:.6e} {point.edge}=1",
                f"meas tran slope trig v({output}) val={low_first:g} td={first:.6e} {point.edge}=1 "
                f"targ v({output}) val={high_first:g} td={first:.6e} {point.edge}=1",
                f"meas tran charge integ i(vvpwr) from={first:.6e} to=$tstop",
                f"meas tran pin integ i(v{related}) from={first:.6e} to=$tstop",
                f"meas tran level find v({output}) at=$tlook",
                f"meas tran last when v({output})={half:g} cross=last",
                "let stop = $tstop",
                f"let short = abs(level - {target:g}) gt {RAIL_MARGIN * vdd:g}",
            ]
            if attempt == 0:
                lines += ["set runs = 1", *body]
            else:
                lines += ["if short", "  destroy all", "  let settle = 2 * $tsettle", f"  set runs = {attempt + 1}",
                          *(f"  {text}" for text in body), "end"]
        fields = " ".join(f"{name}=$&{name}" for name in MEASURES[:-1]) + " runs=$runs"
        lines.append(f'echo "ETM point {index} {fields}"')

        # step and window of the points that follow this one
        lines += [
            f"let step = slope * {STEP_SHARE:g}",
            f"if step < {STEP_LEAST:.1e}", f"  let step = {STEP_LEAST:.1e}", "end",
            f"if step > {STEP_MOST:.1e}", f"  let step = {STEP_MOST:.1e}", "end",
            f'set step{index} = "$&step"',
            f"let settle = (last - {first + ramp:.6e} + slope) * {SETTLE_REACHES:g}",
            f"if settle < {SETTLE_LEAST:.1e}", f"  let settle = {SETTLE_LEAST:.1e}", "end",
            f'set settle{index} = "$&settle"',
            "destroy all",
        ]

    # leakage, one operating point a state at the default current tolerance
    if leakage:
        lines.append("option abstol=1e-12")
    for index, (vector, _) in enumerate(leakage):
        for name, value in vector:
            level = value * vdd
            lines.append(f"alter @v{net(name)}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        lines += ["op", f"let current = i(vvpwr)", f'echo "ETM leakage {index} current=$&current"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- running ---------------------------------------------------------------

def run(deck, folder, site):
    """Run one deck in its own folder; the ETM lines it printed."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spinit = rules.kit_dir() / "libs.tech" / "combined" / "spinit"
    if not spinit.is_file():
        raise BuildError(f"{site}: kit file {spinit} not found")
    shutil.copy(spinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise BuildError(f"{site}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"{site}: ngspice ran past {RUN_TIMEOUT} s") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BuildError(f"{site}: ngspice failed (exit {result.returncode}), see "
                         f"{cellspec.shown(folder / 'ngspice.out')}")
    return [line for line in result.stdout.splitlines() if line.startswith("ETM ")]


def records(lines, counts, site):
    """{(kind, index): {name: value}} from ETM lines; every record once, every value a number.

    counts gives the number of records of each kind, with the names each
    must hold: {"point": (25, MEASURES), "leakage": (8, ("current",))}.
    """
    found = {}
    for line in lines:
        words = line.split()[1:]
        if (len(words) < 2 or words[0] not in counts or not words[1].isdigit()
                or int(words[1]) >= counts[words[0]][0]):
            raise BuildError(f"{site}: unparsed result line '{line}'")
        kind, index = words[0], int(words[1])
        names = counts[kind][1]
        values = {}
        for word in words[2:]:
            name, _, value = word.partition("=")
            if name not in names or not NUMBER.match(value):
                raise BuildError(f"{site}: measure '{name}' has no value in '{line}'")
            values[name] = float(value)
        if set(values) != set(names):
            raise BuildError(f"{site}: measures {sorted(set(names) - set(values))} missing in '{line}'")
        if (kind, index) in found:
            raise BuildError(f"{site}: result {kind} {index} printed twice")
        found[(kind, index)] = values
    missing = [(kind, index) for kind, (count, _) in counts.items() for index in range(count)
               if (kind, index) not in found]
    if missing:
        kind, index = missing[0]
        raise BuildError(f"{site}: no result for {kind} {index}"
                         + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


# ---- figures -----------------------------------------------------------------

def figures(values, point, corner, static, site):
    """Delay, slew, internal energy and input pin charge of one point.

    The internal energy is what the supply gave over the window less the
    static current of the final input state over it and, on a rising output,
    less C VDD V of the load at the end of the window. Taking V as measured
    keeps the charge still on its way to the load out of the figure, and
    the static current from an operating point keeps the tail of that charge
    out of the leakage.
    """
    vdd = corner.vdd
    load = GRID.loads[point.load] * 1e-12
    ramp, first = window(GRID.slews[point.slew])
    stop = values["stop"]
    level = values["level"]
    expected = vdd if point.edge == "rise" else 0.0
    if abs(level - expected) > RAIL_MARGIN * vdd:
        raise BuildError(f"{site}: output settled at {level:.3f} V, not within 10% of {expected:g} V")
    supplied = -values["charge"] * vdd
    leakage = -static * vdd * (stop - first)
    charged = load * vdd * level if point.edge == "rise" else 0.0
    return {
        "delay":  values["delay"],
        "slew":   values["slope"],
        "energy": supplied - leakage - charged,
        "pin":    abs(values["pin"]) / vdd,
        "reach":  values["last"] - (first + ramp) + values["slope"],
    }


def final_state(spec, arc, point):
    """Index, in states_of order, of the input vector at the end of a point's edge."""
    levels = dict(arc.states[point.state].side)
    levels[arc.related] = 1 if input_edge(arc.states[point.state], point.edge) == "rise" else 0
    index = 0
    for name in cellarcs.input_names(spec):
        index = index * 2 + levels[name]
    return index


# ---- one cell ----------------------------------------------------------------

def screen_points(arcs):
    """Every side state of each screened arc at every screen point."""
    return [Point(number, state, edge, slew, load)
            for number, arc in enumerate(arcs) if len(arc.states) > SCREENED_ABOVE
            for edge in EDGES for state in range(len(arc.states)) for slew, load in SCREEN_POINTS]


def row_points(slew):
    """The screen points that choose the states of a slew row.

    A row on a screened slew takes its own point on the smallest load, and
    a row between two screened slews takes both of theirs. Every row takes
    the middle point.
    """
    if slew in SCREEN_SLEWS:
        near = [slew]
    else:
        near = [max(item for item in SCREEN_SLEWS if item < slew), min(item for item in SCREEN_SLEWS if item > slew)]
    return [(item, SCREEN_LOAD) for item in near] + [MIDDLE_POINT]


def choose(arcs, screened):
    """{(arc, edge, slew): states} whose grid row is run.

    Every state of an arc that is not screened. Otherwise the state of the
    longest delay and the state of the longest output slew at each screen
    point of the row, once each.
    """
    chosen = {}
    for number, arc in enumerate(arcs):
        for edge in EDGES:
            for slew in range(len(GRID.slews)):
                if len(arc.states) <= SCREENED_ABOVE:
                    chosen[(number, edge, slew)] = tuple(range(len(arc.states)))
                    continue
                picked = set()
                for at in row_points(slew):
                    found = [(point.state, value) for point, value in screened.items()
                             if (point.arc, point.edge, point.slew, point.load) == (number, edge, *at)]
                    if len(found) != len(arc.states):
                        raise BuildError(f"{arc.related} to {arc.pin} {edge}: {len(found)} of "
                                         f"{len(arc.states)} side states screened at slew "
                                         f"{GRID.slews[at[0]]:g} ns, load {GRID.loads[at[1]]:g} pF")
                    picked |= {cellarcs.pick_slowest([(state, value[key]) for state, value in found], 1)[0]
                               for key in ("delay", "slew")}
                chosen[(number, edge, slew)] = tuple(sorted(picked))
    return chosen


def grid_points(arcs, chosen, screened):
    """Every grid point of the chosen states that the screen has not run."""
    return [Point(number, state, edge, slew, load)
            for number in range(len(arcs)) for edge in EDGES for slew in range(len(GRID.slews))
            for state in chosen[(number, edge, slew)] for load in range(len(GRID.loads))
            if Point(number, state, edge, slew, load) not in screened]


def measure(cell, spec, arcs, corner, netlist, pins, points, leakage, folder, site, known=None, currents=None):
    """Figures of every point, the supply current of every leakage state and the transients run.

    The leakage states run in the deck unless an earlier deck gave their
    currents.
    """
    running = leakage if currents is None else ()
    deck = cell_deck(cell, spec, arcs, corner, netlist, pins, points, running, known)
    lines = run(deck, folder, site)
    found = records(lines, {"point": (len(points), MEASURES), "leakage": (len(running), ("current",))}, site)
    figured = {}
    if currents is None:
        currents = [found[("leakage", index)]["current"] for index in range(len(leakage))]
    for index, point in enumerate(points):
        arc = arcs[point.arc]
        where = f"{site}, {arc.related}->{arc.pin} state {point.state} {point.edge}"
        static = currents[final_state(spec, arc, point)]
        figured[point] = figures(found[("point", index)], point, corner, static, where)
    return figured, currents, round(sum(found[("point", index)]["runs"] for index in range(len(points))))


def characterise_cell(cell, spec, corner, netlist, pins, folder):
    """CellResult of one cell at one corner, and the counts of transients and model loads."""
    site = _site(cell, corner)
    arcs = cellarcs.arcs(spec)
    states = cellarcs.states_of(spec)
    transients = loads = 0

    # side states screened
    screen = screen_points(arcs)
    screened, currents = {}, None
    if screen:
        screened, currents, runs = measure(cell, spec, arcs, corner, netlist, pins, screen, states,
                                           folder / "screen", site)
        transients, loads = transients + runs, loads + 1
    chosen = choose(arcs, screened)

    # rest of the chosen rows
    points = grid_points(arcs, chosen, screened)
    figured, currents, runs = measure(cell, spec, arcs, corner, netlist, pins, points, states, folder / "grid",
                                      site, known_of(screened), currents)
    transients, loads = transients + runs, loads + 1
    figured.update(screened)

    # each entry the largest over the row's chosen states
    result = timing.CellResult(cell, lef_area(cell))
    for number, arc in enumerate(arcs):
        tables = {}
        for edge in EDGES:
            for name, key, unit in ((f"cell_{edge}", "delay", timing.TIME_UNIT),
                                    (f"{edge}_transition", "slew", timing.TIME_UNIT),
                                    (f"{edge}_power", "energy", timing.ENERGY_UNIT)):
                tables[name] = timing.Table(GRID, [
                    [max(figured[Point(number, state, edge, slew, load)][key]
                         for state in chosen[(number, edge, slew)]) / unit
                     for load in range(len(GRID.loads))]
                    for slew in range(len(GRID.slews))])
        result.arcs.append(timing.ArcResult(arc.related, arc.pin, arc.sense, **tables))

    # Pin capacitance, input rise and fall apart, the largest over arcs and
    # states. The screen holds both input edges where the chosen states of
    # an arc are driven by one.
    for point, value in figured.items():
        if (point.slew, point.load) != PIN_POINT:
            continue
        arc = arcs[point.arc]
        rise, fall = result.capacitance.get(arc.related, (0.0, 0.0))
        capacitance = value["pin"] / timing.CAP_UNIT
        if input_edge(arc.states[point.state], point.edge) == "rise":
            rise = max(rise, capacitance)
        else:
            fall = max(fall, capacitance)
        result.capacitance[arc.related] = (rise, fall)

    result.leakage = [(when, -current * corner.vdd / timing.LEAKAGE_UNIT + 0.0)
                      for (_, when), current in zip(states, currents)]
    return result, transients, loads


# ---- cells -------------------------------------------------------------------

def lef_area(cell):
    path = LEFS / f"{cell}.lef"
    if not path.is_file():
        raise BuildError(f"{cell}: no LEF to take the area from", cellspec.shown(path))
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise BuildError(f"{cell}: no SIZE line in the LEF", cellspec.shown(path))
    return round(float(match.group(1)) * float(match.group(2)), 6)


def jobs_for(specs, corners):
    """(cell, spec, corner) of every ngspice job, the cells with most arcs first."""
    order = sorted(specs, key=lambda cell: -sum(len(arc.states) for arc in cellarcs.arcs(specs[cell])))
    return [(cell, specs[cell], corner) for cell in order for corner in corners]


def characterise(specs, corners, workers=1, report=print):
    """{corner name: [CellResult]} for every cell, given {name: spec}, at every corner."""
    cells = list(specs)
    for cell in cells:
        lef_area(cell)

    def work(job):
        cell, spec, corner = job
        started = time.monotonic()
        netlist = EXTRACTED / f"{cell}.spice"
        pins = ports(cell, spec, netlist, _site(cell, corner))
        result, transients, loads = characterise_cell(cell, spec, corner, netlist, pins,
                                                      RUNS / corner.name / cell)
        report(f"{corner.name:<4} {cell:<14} {transients:4d} transients {loads:2d} loads "
               f"{time.monotonic() - started:7.1f} s")
        return result

    jobs = jobs_for(specs, corners)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        try:
            outcomes = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    results = {corner.name: {} for corner in corners}
    for (cell, _, corner), result in zip(jobs, outcomes):
        results[corner.name][cell] = result
    for corner_name, corner_results in results.items():
        for result in corner_results.values():
            for name, (rise, fall) in result.capacitance.items():
                if not (math.isfinite(rise) and math.isfinite(fall)) or rise <= 0 or fall <= 0:
                    raise BuildError(f"{result.name} pin {name} at {corner_name}: no positive capacitance")
    return {name: [corner_results[cell] for cell in cells] for name, corner_results in results.items()}


def libraries(cells, workers=1, folder=None, report=print):
    """Characterise every cell at every corner and write one Liberty file each.

    A failed run leaves no Liberty of these corners behind, so that no later
    stage reads a library that the present netlists did not make.
    """
    from etchmargin import liberty

    folder = Path(folder or LIBRARIES)
    corners = timing.corners()
    specs = {cell: cellspec.load(cellspec.spec_path(cell)) for cell in cells}
    targets = [folder / f"{corner.library}.lib" for corner in corners]
    try:
        results = characterise(specs, corners, workers, report)
        return [liberty.write(corner, GRID, results[corner.name], specs, target)
                for corner, target in zip(corners, targets)]
    except BaseException:
        for target in targets:
            target.unlink(missing_ok=True)
        raise
