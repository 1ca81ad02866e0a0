# ----------------------------------------------------------------------------
# noise.py: noise margins from swept transfer curves
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from etchmargin import arcs, decks, spec as cellspec, wrdata
from etchmargin.errors import BuildError
from etchmargin.output import write_text
from etchmargin.spec import shown

USAGE      = "usage: python -m etchmargin.noise DECK   (curves in $SIGNOFF_DIR, supply in $SIGNOFF_VDD)"
MIN_POINTS = 10
DETAILS    = "noise.csv"

# The sweep must reach both rails to within this share of VDD.
RAIL_TOLERANCE = 1e-3

# curve_PREFIX_INPUT_SIDE_DIRECTION.txt: PREFIX names the instance, INPUT
# the swept pin and SIDE each other input pin with its level (b0_cin1)
CURVE_NAME = re.compile(r"curve_([a-z][a-z0-9]*)_([a-z][a-z0-9]*)((?:_[a-z][a-z0-9]*[01])*)_(up|down)\.txt\Z")
SIDE_PART  = re.compile(r"_([a-z][a-z0-9]*)([01])(?=_|\Z)")


# ---- curves ----------------------------------------------------------------

@dataclass(frozen=True)
class Curve:
    """One sweep as written by ngspice wrdata: the swept input and named outputs."""
    path:    str
    inputs:  tuple
    columns: dict

    def output(self, name):
        if name not in self.columns:
            raise BuildError(f"no column '{name}' (columns: {', '.join(self.columns) or 'none'})", self.path)
        return self.columns[name]


def read_curve(path):
    """A curve file with one header line of vector names and a row of numbers per point."""
    where, lines = wrdata.lines_of(path, "curve")
    header_line, names = lines[0]
    if len(names) < 2:
        raise BuildError("header names no output", where, header_line)
    if any(_is_number(name) for name in names):
        raise BuildError("first line is not a header of vector names", where, header_line)
    if len(set(names)) != len(names):
        raise BuildError("header names a vector twice", where, header_line)

    rows = [values for _, values in wrdata.numbers(lines[1:], len(names), where)]
    if len(rows) < MIN_POINTS:
        raise BuildError(f"{len(rows)} points, fewer than {MIN_POINTS}", where)

    inputs = tuple(row[0] for row in rows)
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise BuildError("the swept input neither rises nor falls at every point", where)
    columns = {name.lower(): tuple(row[index] for row in rows) for index, name in enumerate(names) if index}
    return Curve(where, inputs, columns)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ---- margins of one curve --------------------------------------------------

@dataclass(frozen=True)
class Margins:
    """Input thresholds, output levels and margins of one curve, in volts."""
    vil:     float
    vih:     float
    vol:     float
    voh:     float
    nm_low:  float
    nm_high: float


def unit_slope_points(inputs, outputs, where=None):
    """VIL and VIH: the lowest and highest inputs where the gain magnitude is 1.

    The slope of each interval stands at its midpoint, and the crossing of
    a gain of 1 is interpolated between two midpoints. Both ends of the sweep
    must be flatter than unit slope, so that each crossing is seen.
    """
    if len(inputs) != len(outputs):
        raise BuildError(f"{len(inputs)} inputs against {len(outputs)} outputs", where)
    if len(inputs) < MIN_POINTS:
        raise BuildError(f"{len(inputs)} points, fewer than {MIN_POINTS}", where)
    if not all(math.isfinite(value) for value in (*inputs, *outputs)):
        raise BuildError("a point is not finite", where)
    points = sorted(zip(inputs, outputs))
    middles, gains = [], []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x1 <= x0:
            raise BuildError(f"the input {x0:g} V is swept twice", where)
        middles.append((x0 + x1) / 2)
        gains.append(abs((y1 - y0) / (x1 - x0)))

    steep = [index for index, gain in enumerate(gains) if gain >= 1]
    if not steep:
        raise BuildError(f"no point of unit slope: the gain never reaches 1 (at most {max(gains):.3g})", where)
    first, last = steep[0], steep[-1]
    if first == 0 or last == len(gains) - 1:
        end = points[0][0] if first == 0 else points[-1][0]
        raise BuildError(f"the gain is 1 or more at the end of the sweep ({end:g} V)", where)

    vil = _crossing(middles[first - 1], gains[first - 1], middles[first], gains[first])
    vih = _crossing(middles[last + 1], gains[last + 1], middles[last], gains[last])
    return vil, vih


def _crossing(flat_input, flat_gain, steep_input, steep_gain):
    share = (1 - flat_gain) / (steep_gain - flat_gain)
    return flat_input + share * (steep_input - flat_input)


def margins(inputs, outputs, vdd, where=None):
    """Margins of a curve swept from rail to rail, inverting or not.

    VOL and VOH are the output levels at the two ends of the sweep, so that
    NM_L = VIL - VOL and NM_H = VOH - VIH.
    """
    if not vdd > 0:
        raise BuildError(f"supply {vdd!r} is not above 0 V", where)
    low, high = min(inputs, default=0.0), max(inputs, default=0.0)
    tolerance = RAIL_TOLERANCE * vdd
    if abs(low) > tolerance or abs(high - vdd) > tolerance:
        raise BuildError(f"the sweep runs from {low:g} to {high:g} V, not from 0 to {vdd:g} V", where)

    vil, vih = unit_slope_points(inputs, outputs, where)
    at_low = outputs[inputs.index(low)]
    at_high = outputs[inputs.index(high)]
    if abs(at_high - at_low) < vdd / 2:
        raise BuildError(f"the output moves {abs(at_high - at_low):.3g} V over the sweep, less than half of VDD", where)
    vol, voh = min(at_low, at_high), max(at_low, at_high)
    return Margins(vil, vih, vol, voh, vil - vol, voh - vih)


def worst(results):
    """The (label, Margins) of least NM_L and of least NM_H; the first on a tie."""
    results = list(results)
    if not results:
        raise BuildError("no curve to take the worst of")
    least_low = min(results, key=lambda result: result[1].nm_low)
    least_high = min(results, key=lambda result: result[1].nm_high)
    return least_low, least_high


# ---- bench -----------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    """A library cell in the deck, with the node on each of its pins."""
    prefix: str
    cell:   cellspec.CellSpec
    nodes:  dict


def deck_instances(path):
    """Every library cell that the deck instantiates, outside its control block."""
    return instances(decks.statements(path), shown(path))


def instances(found, where):
    """The library cells of deck statements (line, words, inside the control block)."""
    cells = [_instance(words, where, number) for number, words, control in found
             if not control and words[0].lower().startswith("x")]
    if not cells:
        raise BuildError("the deck instantiates no cell", where)
    return cells


def _instance(words, where, number):
    name, nodes, cell = words[0], words[1:-1], words[-1]
    path = cellspec.spec_path(cell)
    if not path.is_file():
        raise BuildError(f"instance {name} names '{cell}', which is no cell of the library", where, number)
    loaded = cellspec.load(path)
    if len(nodes) != len(loaded.pins):
        raise BuildError(f"instance {name} has {len(nodes)} nodes for the {len(loaded.pins)} pins of {cell}", where, number)
    return Instance(name[1:].lower(), loaded, {pin.name: node.lower() for pin, node in zip(loaded.pins, nodes)})


@dataclass(frozen=True)
class Sweep:
    """One curve file: the instance, its swept input pin and the levels of its other inputs."""
    prefix:    str
    input:     str
    side:      dict
    direction: str
    path:      Path

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side.items())
        return f"{self.input} {self.direction} ({side})"


def sweeps(folder):
    """The curve files that the deck wrote, by their names."""
    found = []
    for path in sorted(Path(folder).glob("curve_*")):
        match = CURVE_NAME.match(path.name)
        if not match:
            raise BuildError("curve file name is not curve_PREFIX_INPUT_SIDE_up.txt or _down.txt", shown(path))
        side = {pin: int(level) for pin, level in SIDE_PART.findall(match.group(3))}
        found.append(Sweep(match.group(1), match.group(2), side, match.group(4), path))
    if not found:
        raise BuildError("no curve files", shown(folder))
    return found


def check_sweeps(instances, found):
    """Every curve belongs to an instance, sweeps one of its inputs and names all the others."""
    by_prefix = {instance.prefix: instance for instance in instances}
    for sweep in found:
        instance = by_prefix.get(sweep.prefix)
        if instance is None:
            raise BuildError(f"curve of '{sweep.prefix}', which is no instance of the deck", shown(sweep.path))
        inputs = [name.lower() for name in arcs.input_names(instance.cell)]
        if sweep.input not in inputs:
            raise BuildError(f"'{sweep.input}' is no input of {instance.cell.name}", shown(sweep.path))
        others = sorted(name for name in inputs if name != sweep.input)
        if sorted(sweep.side) != others:
            named = ", ".join(sorted(sweep.side)) or "none"
            raise BuildError(f"side inputs {named}, where {instance.cell.name} has {', '.join(others) or 'none'}",
                             shown(sweep.path))


def output_margins(instance, pin, tree, found, vdd):
    """(label, Margins) of every curve on which this output follows one of its inputs."""
    results = []
    node = f"v({instance.nodes[pin]})"
    for related in arcs.input_names(instance.cell):
        others = [name for name in arcs.input_names(instance.cell) if name != related]
        for state in arcs.arc_states(tree, related, others):
            levels = {name.lower(): level for name, level in state.side}
            wanted = [sweep for sweep in found if sweep.prefix == instance.prefix
                      and sweep.input == related.lower() and sweep.side == levels]
            for direction in ("up", "down"):
                chosen = [sweep for sweep in wanted if sweep.direction == direction]
                if not chosen:
                    side = " ".join(f"{name}={level}" for name, level in state.side) or "no side input"
                    raise BuildError(f"{instance.cell.name} {pin}: no {direction} sweep of {related} with {side}")
                for sweep in chosen:
                    curve = read_curve(sweep.path)
                    result = margins(curve.inputs, curve.output(node), vdd, curve.path)
                    results.append((f"{related} on {sweep.label}", result))
    if not results:
        raise BuildError(f"{instance.cell.name} {pin}: no input moves this output")
    return results


# ---- command line ----------------------------------------------------------

def main(arguments=(), environment=None):
    environment = os.environ if environment is None else environment
    arguments = list(arguments)
    if len(arguments) != 1 or arguments[0].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"noise: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"noise: SIGNOFF_VDD is '{environment['SIGNOFF_VDD']}', not a number", file=sys.stderr)
        return 1

    try:
        instances = deck_instances(arguments[0])
        found = sweeps(folder)
        check_sweeps(instances, found)
    except BuildError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    failed = False
    details = ["cell,output,curve,vil,vih,vol,voh,nm_low,nm_high"]
    for instance in instances:
        try:
            outputs = arcs.output_trees(instance.cell, arcs.input_names(instance.cell))
            if not outputs:
                raise BuildError(f"{instance.cell.name} has no output with a function")
        except BuildError as error:
            failed = True
            print(f"noise: {error}", file=sys.stderr)
            continue
        for pin, tree in outputs:
            try:
                results = output_margins(instance, pin, tree, found, vdd)
            except BuildError as error:
                failed = True
                print(f"noise: {error}", file=sys.stderr)
                continue
            for label, result in results:
                values = (result.vil, result.vih, result.vol, result.voh, result.nm_low, result.nm_high)
                details.append(f"{instance.cell.name},{pin},{label}," + ",".join(f"{value:.6g}" for value in values))
            (_, low), (_, high) = worst(results)
            name = f"{instance.prefix}_{pin.lower()}"
            print(f"{name}_nm_low = {low.nm_low / vdd:.4f}")
            print(f"{name}_nm_high = {high.nm_high / vdd:.4f}")
    write_text(folder / DETAILS, "\n".join(details) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
