# ----------------------------------------------------------------------------
# arcs.py: timing arcs implied by cell functions
# ----------------------------------------------------------------------------

import itertools
import math
import numbers
from dataclasses import dataclass

from etchmargin.errors import BuildError
from etchmargin.spec import function_names, parse_function, shown

MAX_INPUTS = 12

SENSES = {
    frozenset({"rise"}):         "positive_unate",
    frozenset({"fall"}):         "negative_unate",
    frozenset({"rise", "fall"}): "non_unate",
}


@dataclass(frozen=True)
class State:
    """Side inputs that sensitise an arc, and the output edge for a rising input."""
    side:        tuple
    rise_output: str


@dataclass(frozen=True)
class Arc:
    related: str
    pin:     str
    sense:   str
    states:  tuple


def fault(spec, pin, message):
    raise BuildError(f"cell {spec.name}, pin {pin}: {message}", shown(spec.path))


# ---- evaluation ------------------------------------------------------------


def evaluate(tree, values):
    """The 0 or 1 that a function tree gives for {pin: 0 or 1}."""
    try:
        kind, value = tree
    except (TypeError, ValueError):
        raise BuildError(f"malformed function node {tree!r}") from None
    if kind == "const":
        return int(value)
    if kind == "name":
        if value not in values:
            raise BuildError(f"no value given for '{value}'")
        level = values[value]
        if level not in (0, 1):
            raise BuildError(f"'{value}' is {level!r}, not 0 or 1")
        return int(level)
    if kind == "not":
        return 1 - evaluate(value, values)

    # every term is evaluated, so a missing value fails in every vector
    results = [evaluate(term, values) for term in value]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    if kind == "xor":
        return sum(results) % 2
    raise BuildError(f"unknown function node '{kind}'")


# ---- pins ------------------------------------------------------------------


def input_names(spec):
    """Signal inputs in spec order."""
    names = [pin.name for pin in spec.pins if pin.direction == "input" and pin.use == "signal"]
    if len(names) > MAX_INPUTS:
        fault(spec, names[MAX_INPUTS], f"cell has {len(names)} inputs, more than {MAX_INPUTS}")
    return names


def output_trees(spec, inputs):
    """(pin, function tree) of every signal output with a function, in spec order."""
    found = []
    for pin in spec.pins:
        if pin.direction != "output" or pin.use != "signal" or pin.function is None:
            continue
        if not isinstance(pin.function, str):
            fault(spec, pin.name, f"function {pin.function!r} is not a string")
        try:
            tree = parse_function(pin.function)
        except ValueError as error:
            fault(spec, pin.name, f"cannot parse function: {error}")
        for unknown in sorted(function_names(tree) - set(inputs)):
            fault(spec, pin.name, f"function reads '{unknown}', which is no input of the cell")
        found.append((pin.name, tree))
    return found


# ---- arcs ------------------------------------------------------------------


def arc_states(tree, related, others):
    """Sensitising side states, side values counted up in binary."""
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, levels))
        values = dict(side)
        low = evaluate(tree, {**values, related: 0})
        high = evaluate(tree, {**values, related: 1})
        if low != high:
            states.append(State(side, "rise" if high else "fall"))
    return tuple(states)


def arcs(spec):
    """One Arc per output and every input its function depends on."""
    inputs = input_names(spec)
    found = []
    used = set()
    for pin, tree in output_trees(spec, inputs):
        for related in inputs:
            others = [name for name in inputs if name != related]
            states = arc_states(tree, related, others)
            if not states:
                continue
            used.add(related)
            sense = SENSES[frozenset(state.rise_output for state in states)]
            found.append(Arc(related, pin, sense, states))

    for name in inputs:
        if name not in used:
            fault(spec, name, "no output depends on this input")
    return found


# ---- conditions ------------------------------------------------------------


def condition(pairs, spec):
    """Liberty condition of (pin, value) pairs, pins in spec order."""
    inputs = input_names(spec)
    levels = {}
    for pair in pairs:
        try:
            name, level = pair
        except (TypeError, ValueError):
            raise BuildError(f"cell {spec.name}: malformed input state {pair!r}", shown(spec.path)) from None
        if name not in inputs:
            fault(spec, name, "state names a pin that is no input of the cell")
        if name in levels:
            fault(spec, name, "state gives this input twice")
        if level not in (0, 1):
            fault(spec, name, f"state value {level!r} is not 0 or 1")
        levels[name] = level
    return "&".join(name if levels[name] else f"!{name}" for name in inputs if name in levels)


def when(state, spec):
    """Liberty when of a side state; empty where the arc has no side inputs."""
    return condition(state.side, spec)


def states_of(spec):
    """Every input vector with its Liberty when, counted up in binary."""
    inputs = input_names(spec)
    found = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        vector = tuple(zip(inputs, levels))
        found.append((vector, condition(vector, spec)))
    return found


# ---- side-state screening --------------------------------------------------


def pick_slowest(values, count=2):
    """Indices of the count largest of (state index, value) pairs, largest first."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise BuildError(f"count must be a positive integer, not {count!r}")
    if not values:
        raise BuildError("no side-state measures to screen")

    # A failed measure must fail the screen rather than sort to either end.
    seen = set()
    for entry in values:
        try:
            index, value = entry
        except (TypeError, ValueError):
            raise BuildError(f"malformed side-state measure {entry!r}") from None
        if isinstance(index, bool) or not isinstance(index, numbers.Integral):
            raise BuildError(f"side-state index {index!r} is not an integer")
        if index in seen:
            raise BuildError(f"side state {index} is measured twice")
        seen.add(index)
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise BuildError(f"side state {index} has no measure ({value!r})")
        if not math.isfinite(value):
            raise BuildError(f"side state {index} measure is {value!r}")

    ranked = sorted(values, key=lambda entry: (-entry[1], entry[0]))
    return [index for index, _ in ranked[:count]]
