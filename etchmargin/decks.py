# ----------------------------------------------------------------------------
# decks.py: cells, walks, sources and statements of bench decks
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from etchmargin import arcs, spec as cellspec
from etchmargin.errors import BuildError
from etchmargin.spec import shown

PREFIX      = re.compile(r"[a-z][a-z0-9]*\Z")
PIN         = re.compile(r"[A-Za-z][A-Za-z0-9]*\Z")
STATES_LINE = 12
FLIPS_LINE  = 2

# CPL cells of the restore and hold benches. Every node, source and figure of
# a cell starts with its prefix, and the figure names of
# signoff/etchmargin.toml follow from it.
CPL_CELLS = (
    ("xor2", "etm_xor2_1"),
    ("ha",   "etm_ha_1"),
    ("fa",   "etm_fa_1"),
)


def banner(name, about):
    rule = "* " + "-" * 76
    return f"{rule}\n* {name}: {about}\n{rule}"


def ruled(title):
    return f"* ---- {title} " + "-" * max(4, 71 - len(title))


def wrapped(words, per_line, lead):
    return [lead + " ".join(words[index:index + per_line]) for index in range(0, len(words), per_line)]


# ---- cells -----------------------------------------------------------------

def instance(name, spec, nodes, supply):
    """An instance line: supplies from the spec, signal pins from nodes {pin: node}."""
    words = []
    for pin in spec.pins:
        if pin.use == "ground":
            words.append("0")
        elif pin.use == "power":
            words.append(supply)
        elif pin.name in nodes:
            words.append(nodes[pin.name])
        else:
            raise BuildError(f"{spec.name}: pin {pin.name} is neither a supply, an input nor an output with a function")
    return f"X{name}  " + " ".join(words) + f"  {spec.name}"


@dataclass(frozen=True)
class Cell:
    prefix:  str
    spec:    cellspec.CellSpec
    inputs:  tuple
    outputs: tuple

    @property
    def name(self):
        return self.spec.name

    def node(self, pin):
        return f"{self.prefix}_{pin.lower()}"

    def level(self, pin):
        return f"{self.prefix}_{pin.lower()}_level"

    def instance(self, supply):
        """The instance line, with inputs and outputs on the cell's own nodes."""
        pins = [*self.inputs, *dict(self.outputs)]
        return instance(self.prefix, self.spec, {pin: self.node(pin) for pin in pins}, supply)


def load(prefix, name):
    if not PREFIX.match(prefix):
        raise BuildError(f"prefix '{prefix}' of {name} is not lower-case letters and digits")
    path = cellspec.spec_path(name)
    if not path.is_file():
        raise BuildError(f"no cell '{name}'", cellspec.shown(path))
    spec = cellspec.load(path)
    inputs = tuple(arcs.input_names(spec))
    outputs = tuple(arcs.output_trees(spec, inputs))
    if not inputs or not outputs:
        raise BuildError(f"{name} needs an input and an output with a function", cellspec.shown(path))
    for pin in inputs:
        if not PIN.match(pin):
            raise BuildError(f"{name}: pin {pin} does not fit a curve file name", cellspec.shown(path))
    return Cell(prefix, spec, inputs, outputs)


def load_all(cells):
    loaded = [load(prefix, name) for prefix, name in cells]
    prefixes = [cell.prefix for cell in loaded]
    if len(set(prefixes)) != len(prefixes):
        raise BuildError(f"a prefix is used twice in {', '.join(prefixes)}")
    return loaded


# ---- walks -----------------------------------------------------------------

def walk(count):
    """States of a closed walk over every directed edge of the count-cube.

    The walk starts and ends at state 0 and takes n * 2^n edges. Bit
    count - 1 - i of a state is input i, so a state reads as the inputs in
    spec order.
    """
    if count < 1:
        raise BuildError(f"a walk needs at least one input, not {count}")
    flips = {state: [state ^ (1 << bit) for bit in range(count)] for state in range(1 << count)}
    stack, circuit = [0], []
    while stack:
        state = stack[-1]
        if flips[state]:
            stack.append(flips[state].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def bits(state, count):
    return [(state >> (count - 1 - index)) & 1 for index in range(count)]


def state_lines(cell_walk, count):
    """Comment lines that list the states of a walk, one window each."""
    states = ["".join(str(bit) for bit in bits(state, count)) for state in cell_walk]
    return wrapped(states, STATES_LINE, "*   ")


# ---- sources ---------------------------------------------------------------

def pwl(node, cell_walk, index, count):
    """A rail-to-rail source that takes each edge of the walk on which this input flips."""
    flips = []
    for edge, (before, after) in enumerate(zip(cell_walk, cell_walk[1:]), start=1):
        old, new = bits(before, count)[index], bits(after, count)[index]
        if old != new:
            start = "0" if old == 0 else "{vdd}"
            end = "{vdd}" if new else "0"
            flips.append(f"{{{edge}*window}} {start} {{{edge}*window+edge}} {end}")
    head = f"{'V' + node:<18} {node:<16} 0  pwl(0 0"
    lines = wrapped(flips, FLIPS_LINE, "+" + " " * 16)
    if not lines:
        raise BuildError(f"input {node} never flips in its walk")
    lines[-1] += ")"
    return [head] + lines


# ---- reading ---------------------------------------------------------------

def statements(path):
    """(line, words, inside the control block) of every statement after the title line."""
    where = shown(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BuildError("deck not found", where) from None
    except OSError as error:
        raise BuildError(f"cannot read deck: {error.strerror}", where) from None

    # Lines of a subcircuit body are left out, because their nodes are local.
    found, control, body, kept = [], False, False, False
    for number, line in enumerate(text.splitlines()[1:], start=2):
        stripped = line.strip()
        if stripped.startswith("+"):
            if kept:
                found[-1][1].extend(stripped[1:].split())
            continue
        if not stripped or stripped.startswith("*"):
            continue
        kept = False
        first = stripped.split()[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif first == ".subckt":
            body = True
        elif first == ".ends":
            body = False
        elif not body:
            found.append((number, stripped.split(), control))
            kept = True
    return found
