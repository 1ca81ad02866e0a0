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
CENTRE = (2, 2)

# Every run ends in this many seconds or fails; a transient of a small cell
# takes well under one.
RUN_TIMEOUT = 600

START        = 0.05e-9
SETTLE_FIXED = 2e-9
SETTLE_PER_F = 30e3
STEP_SHARE   = 0.1
STEP_LEAST   = 2e-12
STEP_MOST    = 50e-12
LOOK_BACK    = 1e-12
RAIL_MARGIN  = 0.1

SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
NUMBER      = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def _site(cell, corner, arc=None):
    where = f"{cell} {arc.related}->{arc.pin}" if arc else f"{cell} leakage"
    return f"{where} at {corner.name}"


# ---- netlist ---------------------------------------------------------------

def ports(cell, spec, path, site):
    """Port names of the extracted subcircuit, in order."""
    if not path.is_file():
        raise BuildError(f"{site}: no extracted netlist {cellspec.shown(path)}; run signoff extract")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            if words[1] != cell:
                raise BuildError(f"{site}: {cellspec.shown(path)} holds subcircuit {words[1]}")
            unknown = [pin for pin in words[2:] if spec.pin(pin) is None]
            if unknown:
                raise BuildError(f"{site}: extracted port {unknown[0]} is no pin of the spec")
            return words[2:]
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


# ---- arc deck ----------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    state:  int
    slew:   int
    load:   int


def windows(slew, load):
    """Input ramp, start of each edge and stop time of one grid point, in s."""
    ramp = slew * 1e-9 / (timing.SLEW_HIGH - timing.SLEW_LOW)
    settle = SETTLE_FIXED + ramp + SETTLE_PER_F * load * 1e-12
    first = START
    second = first + ramp + settle
    return ramp, first, second, second + ramp + settle


def arc_deck(cell, arc, corner, netlist, pins, points):
    """One deck that runs every point of an arc, each in its own transient."""
    vdd = corner.vdd
    half = vdd / 2
    low, high = timing.SLEW_LOW * vdd, timing.SLEW_HIGH * vdd
    related, output = net(arc.related), net(arc.pin)

    # The resistor networks of an RC extraction stall the step at an input
    # edge with the default current tolerance of 1 pA, so arcs run at 1 nA.
    lines = header(f"{cell} {arc.related} to {arc.pin} at {corner.name}", corner, netlist)
    lines += [
        ".option method=gear trtol=1 abstol=1e-9 klu",
        ".param ramp=1n load=1f first=1n second=3n",
        f"v{related} {related} 0 pwl(0 0 {{first}} 0 {{first+ramp}} {vdd:g} {{second}} {vdd:g} "
        f"{{second+ramp}} 0)",
        f"cload {output} 0 {{load}}",
        instance(cell, pins),
    ]
    sides = [name for name, _ in arc.states[0].side]
    for name in sides:
        lines.append(f"v{net(name)} {net(name)} 0 dc 0")

    # The longest step is a tenth of the faster output edge of the point
    # before, on the next smaller load, because the edges only slow down as
    # the load grows. The first load of a row takes the least step.
    lines += [".control", "set num_threads=1", f"let step = {STEP_LEAST:.1e}"]
    previous = None
    for point in points:
        state = arc.states[point.state]
        slew, load = GRID.slews[point.slew], GRID.loads[point.load]
        ramp, first, second, stop = windows(slew, load)
        follows = previous is not None and (previous.state, previous.slew, previous.load + 1) == (
            point.state, point.slew, point.load)
        step = "$&step" if follows else f"{STEP_LEAST:.1e}"
        previous = point
        edges = (state.rise_output, "fall" if state.rise_output == "rise" else "rise")
        # reset takes the netlist back to its parameters, so the side inputs
        # are altered after it
        lines += [
            f"alterparam ramp={ramp:.6e}",
            f"alterparam load={load * 1e-12:.6e}",
            f"alterparam first={first:.6e}",
            f"alterparam second={second:.6e}",
            "reset",
        ]
        lines += [f"alter v{net(name)} dc = {value * vdd:g}" for name, value in state.side]
        lines.append(f"tran {STEP_LEAST:.1e} {stop:.6e} 0 {step}")
        names = []
        for window, (input_edge, output_edge, start, end) in enumerate(
                (("rise", edges[0], first, second), ("fall", edges[1], second, stop))):
            low_first, high_first = (low, high) if output_edge == "rise" else (high, low)
            delay, slope, charge, pin_charge, leak, level = (
                f"{word}{window}" for word in ("delay", "slope", "charge", "pin", "leak", "level"))
            lines += [
                f"meas tran {delay} trig v({related}) val={half:g} td={start:.6e} {input_edge}=1 "
                f"targ v({output}) val={half:g} td={start:.6e} {output_edge}=1",
                f"meas tran {slope} trig v({output}) val={low_first:g} td={start:.6e} {output_edge}=1 "
                f"targ v({output}) val={high_first:g} td={start:.6e} {output_edge}=1",
                f"meas tran {charge} integ i(vvpwr) from={start:.6e} to={end:.6e}",
                f"meas tran {pin_charge} integ i(v{related}) from={start:.6e} to={end:.6e}",
                f"meas tran {leak} find i(vvpwr) at={end - LOOK_BACK:.6e}",
                f"meas tran {level} find v({output}) at={end - LOOK_BACK:.6e}",
            ]
            names += [delay, slope, charge, pin_charge, leak, level]
        fields = " ".join(f"{name}=$&{name}" for name in names)
        lines.append(f'echo "ETM {point.state} {point.slew} {point.load} {fields}"')
        lines += [
            "let step = slope0",
            "if slope1 < step", "  let step = slope1", "end",
            f"let step = step * {STEP_SHARE:g}",
            f"if step < {STEP_LEAST:.1e}", f"  let step = {STEP_LEAST:.1e}", "end",
            f"if step > {STEP_MOST:.1e}", f"  let step = {STEP_MOST:.1e}", "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- leakage deck ------------------------------------------------------------

def leakage_deck(cell, corner, netlist, pins, states):
    lines = header(f"{cell} leakage at {corner.name}", corner, netlist)
    lines.append(instance(cell, pins))
    inputs = [name for name, _ in states[0][0]]
    lines += [f"v{net(name)} {net(name)} 0 dc 0" for name in inputs]
    lines += [".control", "set num_threads=1"]
    for index, (vector, _) in enumerate(states):
        lines += [f"alter v{net(name)} dc = {value * corner.vdd:g}" for name, value in vector]
        lines += ["op", f"let current{index} = i(vvpwr)", f'echo "ETM {index} current=$&current{index}"']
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


def records(lines, keys, names, site):
    """{key: {name: value}} from ETM lines; every key once, every value a number."""
    found = {}
    for line in lines:
        words = line.split()[1:]
        key = tuple(int(word) for word in words[:len(keys[0])] if word.isdigit())
        if len(key) != len(keys[0]) or key not in keys:
            raise BuildError(f"{site}: unparsed result line '{line}'")
        values = {}
        for word in words[len(key):]:
            name, _, value = word.partition("=")
            if name not in names or not NUMBER.match(value):
                raise BuildError(f"{site}: measure '{name}' has no value in '{line}'")
            values[name] = float(value)
        if set(values) != set(names):
            raise BuildError(f"{site}: measures {sorted(set(names) - set(values))} missing in '{line}'")
        if key in found:
            raise BuildError(f"{site}: result {key} printed twice")
        found[key] = values
    missing = [key for key in keys if key not in found]
    if missing:
        raise BuildError(f"{site}: no result for {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


# ---- one arc -----------------------------------------------------------------

MEASURES = [f"{word}{window}" for window in (0, 1)
            for word in ("delay", "slope", "charge", "pin", "leak", "level")]


def figures(values, state, point, corner, site):
    """Delay, slew and internal energy of each output edge, and the pin's charge.

    The internal energy is what the supply gave less the load's C VDD^2 on a
    rising output and less the leakage over the window.
    """
    vdd = corner.vdd
    load = GRID.loads[point.load] * 1e-12
    ramp, first, second, stop = windows(GRID.slews[point.slew], GRID.loads[point.load])
    falling = "fall" if state.rise_output == "rise" else "rise"
    found = {}
    for window, output_edge, span in ((0, state.rise_output, second - first), (1, falling, stop - second)):
        level = values[f"level{window}"]
        expected = vdd if output_edge == "rise" else 0.0
        if abs(level - expected) > RAIL_MARGIN * vdd:
            raise BuildError(f"{site}: output settled at {level:.3f} V, not within 10% of {expected:g} V")
        supplied = -values[f"charge{window}"] * vdd
        leakage = -values[f"leak{window}"] * vdd * span
        charged = load * vdd * vdd if output_edge == "rise" else 0.0
        found[output_edge] = {
            "delay":  values[f"delay{window}"],
            "slew":   values[f"slope{window}"],
            "energy": supplied - leakage - charged,
        }
    pin = {"rise": -values["pin0"] / vdd, "fall": values["pin1"] / vdd}
    return found, pin


def characterise_arc(cell, arc, corner, netlist, pins, folder):
    """Tables of one arc: the slowest side states over the whole grid."""
    site = _site(cell, corner, arc)
    states = range(len(arc.states))

    # side states screened at the centre
    chosen = list(states)
    if len(arc.states) > 2:
        points = [Point(state, *CENTRE) for state in states]
        lines = run(arc_deck(cell, arc, corner, netlist, pins, points), folder / "screen", site)
        found = records(lines, [(point.state, point.slew, point.load) for point in points], MEASURES, site)
        chosen = set()
        for edge in ("rise", "fall"):
            delays = []
            for state in states:
                edges, _ = figures(found[(state, *CENTRE)], arc.states[state], Point(state, *CENTRE),
                                   corner, site)
                delays.append((state, edges[edge]["delay"]))
            chosen.update(cellarcs.pick_slowest(delays, 2))
        chosen = sorted(chosen)

    # full grid for the chosen states
    points = [Point(state, slew, load) for state in chosen
              for slew in range(len(GRID.slews)) for load in range(len(GRID.loads))]
    lines = run(arc_deck(cell, arc, corner, netlist, pins, points), folder / "grid", site)
    found = records(lines, [(point.state, point.slew, point.load) for point in points], MEASURES, site)

    shape = [[None] * len(GRID.loads) for _ in GRID.slews]
    tables = {name: [list(row) for row in shape] for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    capacitance = {"rise": 0.0, "fall": 0.0}
    for point in points:
        edges, pin = figures(found[(point.state, point.slew, point.load)], arc.states[point.state],
                             point, corner, site)
        for edge in ("rise", "fall"):
            for name, value in ((f"cell_{edge}", edges[edge]["delay"] / timing.TIME_UNIT),
                                (f"{edge}_transition", edges[edge]["slew"] / timing.TIME_UNIT),
                                (f"{edge}_power", edges[edge]["energy"] / timing.ENERGY_UNIT)):
                current = tables[name][point.slew][point.load]
                tables[name][point.slew][point.load] = value if current is None else max(current, value)
        if (point.slew, point.load) == CENTRE:
            for edge in ("rise", "fall"):
                capacitance[edge] = max(capacitance[edge], pin[edge] / timing.CAP_UNIT)

    result = timing.ArcResult(arc.related, arc.pin, arc.sense,
                              **{name: timing.Table(GRID, values) for name, values in tables.items()})
    return result, capacitance


def characterise_leakage(cell, spec, corner, netlist, pins, folder):
    site = _site(cell, corner)
    states = cellarcs.states_of(spec)
    lines = run(leakage_deck(cell, corner, netlist, pins, states), folder, site)
    found = records(lines, [(index,) for index in range(len(states))], ["current"], site)
    return [(when, -found[(index,)]["current"] * corner.vdd / timing.LEAKAGE_UNIT + 0.0)
            for index, (_, when) in enumerate(states)]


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
    """(kind, cell, spec, arc, corner) of every ngspice job, in a fixed order."""
    jobs = []
    for corner in corners:
        for cell, spec in specs.items():
            for arc in cellarcs.arcs(spec):
                jobs.append(("arc", cell, spec, arc, corner))
            jobs.append(("leakage", cell, spec, None, corner))
    return jobs


def characterise(specs, corners, workers=1, report=print):
    """{corner name: [CellResult]} for every cell, given {name: spec}, at every corner."""
    cells = list(specs)
    areas = {cell: lef_area(cell) for cell in cells}

    def work(job):
        kind, cell, spec, arc, corner = job
        started = time.monotonic()
        netlist = EXTRACTED / f"{cell}.spice"
        pins = ports(cell, spec, netlist, _site(cell, corner, arc))
        if kind == "leakage":
            folder = RUNS / corner.name / cell / "leakage"
            value = characterise_leakage(cell, spec, corner, netlist, pins, folder)
        else:
            folder = RUNS / corner.name / cell / f"{arc.related}_{arc.pin}"
            value = characterise_arc(cell, arc, corner, netlist, pins, folder)
        report(f"{corner.name:<4} {cell:<14} {kind if arc is None else arc.related + '->' + arc.pin:<10} "
               f"{time.monotonic() - started:6.1f} s")
        return value

    jobs = jobs_for(specs, corners)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        try:
            outcomes = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    results = {corner.name: {cell: timing.CellResult(cell, areas[cell]) for cell in cells} for corner in corners}
    for (kind, cell, spec, arc, corner), outcome in zip(jobs, outcomes):
        result = results[corner.name][cell]
        if kind == "leakage":
            result.leakage = outcome
            continue
        arc_result, capacitance = outcome
        result.arcs.append(arc_result)
        rise, fall = result.capacitance.get(arc.related, (0.0, 0.0))
        result.capacitance[arc.related] = (max(rise, capacitance["rise"]), max(fall, capacitance["fall"]))
    for corner_name, corner_results in results.items():
        for result in corner_results.values():
            for name, (rise, fall) in result.capacitance.items():
                if not (math.isfinite(rise) and math.isfinite(fall)) or rise <= 0 or fall <= 0:
                    raise BuildError(f"{result.name} pin {name} at {corner_name}: no positive capacitance")
    return {name: list(corner_results.values()) for name, corner_results in results.items()}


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
