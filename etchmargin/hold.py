# ----------------------------------------------------------------------------
# hold.py: held outputs of the hold bench against Liberty delays
# ----------------------------------------------------------------------------

import itertools
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy

from etchmargin import arcs, decks, noise, specify, wrdata
from etchmargin.errors import BuildError
from etchmargin.output import write_text
from etchmargin.spec import shown

USAGE   = ("usage: python -m etchmargin.hold DECK --lib CORNER=LIBERTY [--lib CORNER=LIBERTY ...]\n"
           "       (waveforms in $SIGNOFF_DIR, corner in $SIGNOFF_CORNER, supply in $SIGNOFF_VDD)")
DETAILS = "hold.csv"

# A held output that crosses VDD/2 must be back within the largest Liberty
# delay into it plus the larger of these two.
ALLOWANCE_SHARE = 0.05
ALLOWANCE_NS    = 0.002

# Every pin must be within 10% of VDD of its rail over the last 30 ps of each
# window, as the settle rows of the restore proof ask.
SETTLE_BAND = 0.1
SETTLE_SPAN = 30e-12

# The run may end this far from a whole number of windows.
TIME_TOLERANCE = 1e-12

LIBERTY_UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1pf"}
LIBERTY_FIXED = {
    "input_threshold_pct_rise":  50,
    "input_threshold_pct_fall":  50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_derate_from_library":  1,
}
SLEW_THRESHOLDS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")

DATA_NAME = re.compile(r"hold_(([a-z][a-z0-9]*)_[a-z0-9_]+)\.txt\Z")
COLUMN    = re.compile(r"v\(([^()\s]+)\)\Z")
NUMBER    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*\Z", re.IGNORECASE)
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ---- deck ------------------------------------------------------------------

@dataclass(frozen=True)
class Copy:
    """A cell under test: its instance, the node on each pin and the load on each output."""
    name:   str
    prefix: str
    cell:   object
    nodes:  dict
    loads:  dict
    data:   str


def spice_number(word, where=None, line=None):
    match = NUMBER.match(word)
    if not match:
        raise BuildError(f"'{word}' is not a number", where, line)
    scale = match.group(2)
    return float(match.group(1)) * (SCALE[scale.lower()] if scale else 1.0)


def deck_window(found, where):
    values = []
    for number, words, control in found:
        if control or words[0].lower() != ".param":
            continue
        match = re.fullmatch(r"window\s*=\s*(\S+)", " ".join(words[1:]), re.IGNORECASE)
        if match:
            values.append(spice_number(match.group(1), where, number))
    if len(values) != 1:
        raise BuildError(f"the deck sets .param window {len(values)} times, not once", where)
    if not values[0] > 0:
        raise BuildError(f"window {values[0]:g} s is not above 0", where)
    return values[0]


def output_load(node, copy_name, found, where):
    """The capacitance from an output node to ground; any other element on the node fails."""
    total, seen = 0.0, 0
    for number, words, control in found:
        if control or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "x" and words[0][1:].lower() == copy_name:
            continue
        if kind == "c" and node in (word.lower() for word in words[1:3]):
            other = [word.lower() for word in words[1:3] if word.lower() != node]
            if other not in (["0"], ["gnd"]) or len(words) < 4:
                raise BuildError(f"{words[0]} does not join {node} to ground", where, number)
            total += spice_number(words[3], where, number)
            seen += 1
        elif node in (word.lower() for word in words[1:]):
            raise BuildError(f"{words[0]} is on {node}, so the load of {copy_name} is not known", where, number)
    if not seen:
        raise BuildError(f"no capacitor on {node}", where)
    if not total > 0:
        raise BuildError(f"the load on {node} is {total:g} F", where)
    return total


def read_deck(path):
    """(window in s, every Copy that the control block writes waveforms of)."""
    where = shown(path)
    found = decks.statements(path)
    window = deck_window(found, where)
    instances = {instance.prefix: instance for instance in noise.instances(found, where)}

    copies, cells = [], {}
    for number, words, control in found:
        if not control or words[0].lower() != "wrdata":
            continue
        if len(words) < 3:
            raise BuildError("wrdata names no file or no vector", where, number)
        match = DATA_NAME.match(words[1])
        if not match:
            raise BuildError(f"waveform file '{words[1]}' is not hold_PREFIX_COPY.txt", where, number)
        name, prefix = match.groups()
        columns = []
        for word in words[2:]:
            column = COLUMN.match(word.lower())
            if not column:
                raise BuildError(f"'{word}' is not a node voltage v(NODE)", where, number)
            columns.append(column.group(1))

        instance = instances.get(name)
        if instance is None:
            raise BuildError(f"{words[1]} is of X{name}, which the deck does not instantiate", where, number)
        cell = instance.cell
        if cells.setdefault(prefix, cell.name) != cell.name:
            raise BuildError(f"copies of prefix '{prefix}' are of {cells[prefix]} and {cell.name}", where, number)
        inputs = arcs.input_names(cell)
        outputs = [pin for pin, _ in arcs.output_trees(cell, inputs)]
        if not inputs or not outputs:
            raise BuildError(f"{cell.name} needs an input and an output with a function", where, number)
        for pin in [*inputs, *outputs]:
            if instance.nodes[pin] not in columns:
                raise BuildError(f"{words[1]} does not hold {pin} of X{name} (v({instance.nodes[pin]}))", where, number)
        loads = {pin: output_load(instance.nodes[pin], name, found, where) for pin in outputs}
        copies.append(Copy(name, prefix, cell, dict(instance.nodes), loads, words[1]))
    if not copies:
        raise BuildError("the deck writes no waveform file", where)
    return window, copies


# ---- waveforms -------------------------------------------------------------

@dataclass(frozen=True)
class Waves:
    """One wrdata file: the time and each vector, by its lower-case name."""
    path:    str
    time:    numpy.ndarray
    columns: dict

    def column(self, name):
        if name not in self.columns:
            raise BuildError(f"no column '{name}' (columns: {', '.join(self.columns) or 'none'})", self.path)
        return self.columns[name]


def read_waves(path):
    where, lines = wrdata.lines_of(path, "waveform")
    header_line, names = lines[0]
    names = [name.lower() for name in names]
    if names[0] != "time" or len(names) < 2:
        raise BuildError("first line is not 'time' and the vector names", where, header_line)
    if len(set(names)) != len(names):
        raise BuildError("header names a vector twice", where, header_line)

    rows = []
    for number, values in wrdata.numbers(lines[1:], len(names), where):
        if rows and values[0] <= rows[-1][0]:
            raise BuildError(f"time {values[0]:g} s does not follow {rows[-1][0]:g} s", where, number)
        rows.append(values)
    if len(rows) < 2:
        raise BuildError(f"{len(rows)} time points", where)

    table = numpy.array(rows)
    return Waves(where, table[:, 0], {name: table[:, index] for index, name in enumerate(names) if index})


def crossings(time, values, level):
    """(time, rising) of every crossing of level, interpolated between samples."""
    above = values >= level
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        found.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), bool(above[index + 1])))
    return found


# ---- Liberty ---------------------------------------------------------------

def _text(group, name):
    try:
        value = group[name]
    except KeyError:
        return None
    if isinstance(value, list):
        return "".join(str(item).strip('"') for item in value)
    return None if value is None else str(value).strip('"')


def _name(group):
    return str(group.args[0]).strip('"')


class Library:
    """The delay tables of one corner, with the thresholds that they were measured at."""

    def __init__(self, path):
        self.where = shown(path)
        self.group = specify.read(path)
        for name, expected in LIBERTY_UNITS.items():
            found = _text(self.group, name)
            if found is None or found.replace(" ", "").lower() != expected:
                raise BuildError(f"{name} is {found}, the bench reads {expected}", self.where)
        for name, expected in LIBERTY_FIXED.items():
            if self.number(name) != expected:
                raise BuildError(f"{name} is {self.number(name):g}, the bench reads {expected:g}", self.where)
        low_rise, high_rise, low_fall, high_fall = (self.number(name) / 100 for name in SLEW_THRESHOLDS)
        self.slew = {True: (low_rise, high_rise), False: (low_fall, high_fall)}
        for low, high in self.slew.values():
            if not 0 < low < 0.5 < high < 1:
                raise BuildError(f"slew thresholds {low:g} and {high:g} of VDD do not lie either side of 0.5", self.where)
        self._tables = {}

    def number(self, name):
        text = _text(self.group, name)
        if text is None:
            raise BuildError(f"no {name}", self.where)
        try:
            value = float(text)
        except ValueError:
            raise BuildError(f"{name} '{text}' is not a number", self.where) from None
        if not math.isfinite(value):
            raise BuildError(f"{name} is {value}", self.where)
        return value

    def tables(self, cell, pin):
        """(label, Table) of the cell_rise and cell_fall of every arc into a pin."""
        key = (cell, pin)
        if key not in self._tables:
            self._tables[key] = self._read_tables(cell, pin)
        return self._tables[key]

    def timings(self, cell, pin):
        """The timing groups of the one pin of that name of the one cell of that name."""
        cells = [group for group in self.group.get_groups("cell") if _name(group) == cell]
        if len(cells) != 1:
            raise BuildError(f"{len(cells)} cells named {cell}, not one", self.where)
        pins = [group for group in cells[0].get_groups("pin") if _name(group) == pin]
        if len(pins) != 1:
            raise BuildError(f"{cell} has {len(pins)} pins named {pin}, not one", self.where)
        return pins[0].get_groups("timing")

    def arc_table(self, cell, pin, related, kind):
        """The kind table (cell_rise, rise_transition, ...) of the one arc from related into pin."""
        found = [timing for timing in self.timings(cell, pin) if _text(timing, "related_pin") == related]
        if len(found) != 1:
            raise BuildError(f"{cell} has {len(found)} arcs {related} to {pin}, not one", self.where)
        if _text(found[0], "when"):
            raise BuildError(f"{cell} arc {related} to {pin} has a when, which the bench does not read", self.where)
        count = len(found[0].get_groups(kind))
        if count != 1:
            raise BuildError(f"{cell} arc {related} to {pin} has {count} {kind} tables, not one", self.where)
        return specify.table(found[0], kind, self.where)

    def _read_tables(self, cell, pin):
        found = []
        for timing in self.timings(cell, pin):
            related = _text(timing, "related_pin") or "?"
            when = _text(timing, "when")
            arc = f"{related} to {pin}" + (f" when {when}" if when else "")
            for kind in ("cell_rise", "cell_fall"):
                count = len(timing.get_groups(kind))
                if count != 1:
                    raise BuildError(f"{cell} arc {arc} has {count} {kind} tables, not one", self.where)
                found.append((f"{arc} {kind}", specify.table(timing, kind, self.where)))
        if not found:
            raise BuildError(f"{cell} has no timing arc into {pin}", self.where)
        return found

    def largest(self, cell, pin, slew, load):
        """(label, delay in ns) of the largest cell_rise or cell_fall into a pin, at slew (ns) and load (pF)."""
        return largest(self.tables(cell, pin), slew, load, f"{self.where}: {cell} {pin}")


def largest(tables, slew, load, what="table"):
    """The (label, value) of the largest bilinear value of the tables at a point; the first on a tie."""
    if not tables:
        raise BuildError(f"{what}: no table")
    values = []
    for label, table in tables:
        try:
            values.append((label, table.lookup(slew, load)))
        except BuildError as error:
            raise BuildError(f"{what} {label}: {error}") from None
    return max(values, key=lambda item: item[1])


def bound(delay):
    """The latest back time allowed for a Liberty delay, both in ns."""
    return max((1 + ALLOWANCE_SHARE) * delay, delay + ALLOWANCE_NS)


# ---- events ----------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    """An output that holds while one input moves: its peak and, if it crosses VDD/2, when it is back."""
    copy:   str
    cell:   str
    load:   float
    state:  tuple
    input:  str
    rising: bool
    output: str
    at:     float
    slew:   float
    arc:    str
    delay:  float
    peak:   float
    back:   float | None

    @property
    def bound(self):
        return bound(self.delay)

    @property
    def ratio(self):
        return 0.0 if self.back is None else self.back / self.bound


def window_span(time, start, end):
    return slice(int(numpy.searchsorted(time, start, "left")), int(numpy.searchsorted(time, end, "right")))


def end_level(time, values, end, vdd, what):
    """0 or 1 for a pin within SETTLE_BAND of a rail over the last SETTLE_SPAN before end."""
    tail = window_span(time, end - SETTLE_SPAN, end)
    if tail.stop - tail.start < 1:
        raise BuildError(f"{what}: no time point in the last {SETTLE_SPAN * 1e12:g} ps before {end * 1e9:g} ns")
    low, high = float(values[tail].min()), float(values[tail].max())
    if high <= SETTLE_BAND * vdd:
        return 0
    if low >= (1 - SETTLE_BAND) * vdd:
        return 1
    raise BuildError(f"{what} runs from {low:.4g} to {high:.4g} V in the last {SETTLE_SPAN * 1e12:g} ps "
                     f"before {end * 1e9:g} ns, not within {SETTLE_BAND:.0%} of a rail")


def edge_slew(time, values, at, rising, vdd, thresholds, what):
    """Seconds between the slew thresholds on either side of the VDD/2 crossing at time at."""
    low, high = (share * vdd for share in thresholds)
    first, last = (low, high) if rising else (high, low)
    before = [when for when, up in crossings(time, values, first) if up == rising and when <= at]
    after = [when for when, up in crossings(time, values, last) if up == rising and when >= at]
    if not before or not after:
        raise BuildError(f"{what}: no {thresholds[0]:.0%} to {thresholds[1]:.0%} edge around {at * 1e9:.4f} ns")
    return after[0] - before[-1]


def label_of(state):
    return " ".join(f"{pin}={level}" for pin, level in state)


def analyse(copy, waves, window, vdd, library):
    """Every held-output event of one copy, after the checks that its run is whole."""
    time = waves.time
    where = f"{copy.name} ({waves.path})"
    if abs(time[0]) > TIME_TOLERANCE:
        raise BuildError(f"{where}: the run starts at {time[0]:g} s, not 0")
    windows = round(time[-1] / window)
    if windows < 2 or abs(time[-1] - windows * window) > TIME_TOLERANCE:
        raise BuildError(f"{where}: the run ends at {time[-1]:g} s, not after a whole number of "
                         f"{window * 1e9:g} ns windows (at least two)")

    inputs = arcs.input_names(copy.cell)
    outputs = arcs.output_trees(copy.cell, inputs)
    traces = {pin: waves.column(f"v({copy.nodes[pin]})") for pin in [*inputs, *(pin for pin, _ in outputs)]}

    events, seen, state = [], set(), None
    for index in range(windows):
        start, end = index * window, (index + 1) * window
        span = window_span(time, start, end)
        here = f"{where}, window {index} ({start * 1e9:g} to {end * 1e9:g} ns)"

        # inputs
        after = {pin: end_level(time, traces[pin], end, vdd, f"{here}: input {pin}") for pin in inputs}
        before = after if state is None else state
        state = after
        moved = [pin for pin in inputs if before[pin] != after[pin]]
        edges = {pin: crossings(time[span], traces[pin][span], vdd / 2) for pin in inputs}
        for pin in inputs:
            if pin not in moved and edges[pin]:
                raise BuildError(f"{here}: input {pin} crosses VDD/2 {len(edges[pin])} times and ends where it began")
        if len(moved) > 1:
            raise BuildError(f"{here}: inputs {', '.join(moved)} all move")
        if moved and len(edges[moved[0]]) != 1:
            raise BuildError(f"{here}: input {moved[0]} crosses VDD/2 {len(edges[moved[0]])} times, not once")

        # outputs at the end of the window
        for pin, tree in outputs:
            expected = arcs.evaluate(tree, after)
            if end_level(time, traces[pin], end, vdd, f"{here}: output {pin}") != expected:
                raise BuildError(f"{here}: output {pin} ends at {1 - expected}, where its function gives {expected}")
        if not moved:
            continue

        # held outputs
        pin = moved[0]
        at, rising = edges[pin][0]
        slew = edge_slew(time[span], traces[pin][span], at, rising, vdd, library.slew[rising], f"{here}: input {pin}")
        side = tuple((name, before[name]) for name in inputs)
        seen.add((side, pin))
        for output, tree in outputs:
            level = arcs.evaluate(tree, before)
            if level != arcs.evaluate(tree, after):
                continue
            values = traces[output][span]
            peak = float(numpy.abs(values - level * vdd).max()) / vdd
            crossed = crossings(time[span], values, vdd / 2)
            back = crossed[-1][0] - at if crossed else None
            load = copy.loads[output]
            arc, delay = library.largest(copy.cell.name, output, slew * 1e9, load * 1e12)
            events.append(Event(copy.name, copy.cell.name, load, side, pin, rising, output, at, slew,
                                arc, delay, peak, None if back is None else back * 1e9))

    check_edges(copy, inputs, seen)
    return events


def check_edges(copy, inputs, seen):
    """Every single-input edge from every state must be in the run: seen holds (side state, input)."""
    every = {(tuple(zip(inputs, levels)), pin) for levels in itertools.product((0, 1), repeat=len(inputs))
             for pin in inputs}
    missing = sorted(every - set(seen))
    if missing:
        listed = "; ".join(f"{pin} from {label_of(side)}" for side, pin in missing[:4])
        raise BuildError(f"{copy.name}: {len(missing)} of {len(every)} single-input edges are not in the run "
                         f"({listed}{' ...' if len(missing) > 4 else ''})")


# ---- figures ---------------------------------------------------------------

def figures(events, output):
    """(ratio, peak) of one output: the largest over its events, 0 where none crosses VDD/2."""
    held = [event for event in events if event.output == output]
    ratio = max([0.0, *(event.ratio for event in held if event.back is not None)])
    peak = max([0.0, *(event.peak for event in held)])
    return ratio, peak


def detail_row(event):
    back = "" if event.back is None else f"{event.back:.6g}"
    values = [event.cell, f"{event.load * 1e15:g}", label_of(event.state), event.input,
              "rise" if event.rising else "fall", event.output, f"{event.at * 1e9:.6g}", f"{event.slew * 1e9:.6g}",
              event.arc, f"{event.delay:.6g}", f"{event.peak:.6g}", back, f"{event.bound:.6g}",
              f"{event.ratio:.6g}"]
    return ",".join(values)


DETAILS_HEADER = ("cell,load_ff,state,input,edge,output,edge_ns,slew_ns,liberty_arc,delay_ns,"
                  "peak_vdd,back_ns,bound_ns,ratio")


# ---- command line ----------------------------------------------------------

def command_line(arguments, options=()):
    """(word, {option: [values]}, {corner: Liberty path}) of a bench script, or None.

    One word stands without a dash. --lib CORNER=LIBERTY gives at least one
    corner and each named option at least one value, every value once.
    """
    word, found, libraries = None, {name: [] for name in options}, {}
    words = list(arguments)
    while words:
        item = words.pop(0)
        if item in ("--lib", *options) and words and words[0] and not words[0].startswith("-"):
            value = words.pop(0)
            if item != "--lib":
                if value in found[item]:
                    return None
                found[item].append(value)
                continue
            corner, equals, path = value.partition("=")
            if not equals or not corner or not path or corner in libraries:
                return None
            libraries[corner] = path
        elif not item.startswith("-") and word is None:
            word = item
        else:
            return None
    if word is None or not libraries or not all(found.values()):
        return None
    return word, found, libraries


def parse(arguments):
    """(deck, {corner: Liberty path}), or None for a command line that is not understood."""
    found = command_line(arguments)
    return None if found is None else (found[0], found[2])


def main(arguments=(), environment=None):
    environment = os.environ if environment is None else environment
    parsed = parse(arguments)
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    deck, libraries = parsed
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        corner = environment["SIGNOFF_CORNER"]
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"hold: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"hold: SIGNOFF_VDD is '{environment['SIGNOFF_VDD']}', not a number", file=sys.stderr)
        return 1
    if not vdd > 0:
        print(f"hold: SIGNOFF_VDD is {vdd:g}, not above 0 V", file=sys.stderr)
        return 1
    if corner not in libraries:
        print(f"hold: no Liberty for corner '{corner}' (--lib gives {', '.join(libraries)})", file=sys.stderr)
        return 1

    try:
        window, copies = read_deck(deck)
        library = Library(libraries[corner])
    except BuildError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    failed, events, broken = False, defaultdict(list), set()
    for copy in copies:
        try:
            events[copy.prefix] += analyse(copy, read_waves(folder / copy.data), window, vdd, library)
        except BuildError as error:
            failed = True
            broken.add(copy.prefix)
            print(f"hold: {error}", file=sys.stderr)

    # A prefix with a broken copy prints nothing, because its largest would
    # be taken over fewer loads.
    details = [DETAILS_HEADER]
    for prefix in dict.fromkeys(copy.prefix for copy in copies):
        if prefix in broken:
            continue
        cell = next(copy.cell for copy in copies if copy.prefix == prefix)
        for pin, _ in arcs.output_trees(cell, arcs.input_names(cell)):
            ratio, peak = figures(events[prefix], pin)
            print(f"{prefix}_{pin.lower()}_hold_ratio = {ratio:.6g}")
            print(f"{prefix}_{pin.lower()}_hold_peak = {peak:.6g}")
        details += [detail_row(event) for event in events[prefix]]
    write_text(folder / DETAILS, "\n".join(details) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
