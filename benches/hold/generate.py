# ----------------------------------------------------------------------------
# generate.py: hold glitch deck from the CPL cell specs
# ----------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

from etchmargin import ROOT, arcs, decks, spec as cellspec
from etchmargin.decks import banner, pwl, ruled, state_lines, walk
from etchmargin.errors import BuildError
from etchmargin.output import write_text

FOLDER = ROOT / "benches" / "hold"
DECK   = "hold.sp"
USAGE  = ("usage: python benches/hold/generate.py [--check]\n"
          "       python benches/hold/generate.py --out FOLDER")

CELLS = decks.CPL_CELLS

# load on each output of a copy, in fF
LOADS  = (0.5, 2, 8)
DRIVER = "etm_inv_1"

NOTE = """\
* Written by benches/hold/generate.py from the cell specs. Edit the
* generator and run it again, never this deck."""


# ---- driver ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Driver:
    spec:   cellspec.CellSpec
    input:  str
    output: str


def driver():
    """The input buffer stage, which must invert, so that two of them keep the source's sense."""
    path = cellspec.spec_path(DRIVER)
    if not path.is_file():
        raise BuildError(f"no cell '{DRIVER}'", cellspec.shown(path))
    spec = cellspec.load(path)
    inputs = arcs.input_names(spec)
    outputs = arcs.output_trees(spec, inputs)
    if len(inputs) != 1 or len(outputs) != 1:
        raise BuildError(f"{DRIVER} must have one input and one output", cellspec.shown(path))
    (pin, tree), (name,) = outputs[0], inputs
    if [arcs.evaluate(tree, {name: level}) for level in (0, 1)] != [1, 0]:
        raise BuildError(f"{DRIVER} {pin} does not invert {name}", cellspec.shown(path))
    return Driver(spec, name, pin)


# ---- copies ----------------------------------------------------------------

def label(load):
    """The load as part of a node name: 0.5 gives 0p5f."""
    return f"{load:g}f".replace(".", "p")


def copy_of(cell, load):
    return dataclasses.replace(cell, prefix=f"{cell.prefix}_{label(load)}")


def copy_lines(copy, load, cell_walk, buffer):
    count = len(copy.inputs)
    lines = []
    for index, pin in enumerate(copy.inputs):
        node = copy.node(pin)
        lines += pwl(f"{node}_source", cell_walk, index, count)
        lines.append(decks.instance(f"{node}_first", buffer.spec,
                                    {buffer.input: f"{node}_source", buffer.output: f"{node}_middle"}, "vdd"))
        lines.append(decks.instance(f"{node}_second", buffer.spec,
                                    {buffer.input: f"{node}_middle", buffer.output: node}, "vdd"))
    lines.append(copy.instance("vdd"))
    for pin, _ in copy.outputs:
        node = copy.node(pin)
        lines.append(f"{'C' + node:<18} {node:<16} 0  {load:g}f")
    return lines


def columns(copy):
    return " ".join(f"v({copy.node(pin)})" for pin in [*copy.inputs, *dict(copy.outputs)])


# ---- deck ------------------------------------------------------------------

def hold_deck(cells):
    buffer = driver()
    body, writes, windows = [], [], 0
    for cell in cells:
        count = len(cell.inputs)
        cell_walk = walk(count)
        windows = max(windows, len(cell_walk))
        body += [ruled(cell.name), "", f"* states ({' '.join(cell.inputs)}), one window each"]
        body += state_lines(cell_walk, count)
        for load in LOADS:
            copy = copy_of(cell, load)
            body += ["", f"* {load:g} fF on each output", ""]
            body += copy_lines(copy, load, cell_walk, buffer)
            writes.append(f"wrdata hold_{copy.prefix}.txt {columns(copy)}")
        body.append("")

    return "\n".join([
        "Hold glitch: held CPL outputs on every single-input transition",
        banner(DECK, "CPL outputs that hold on single-input transitions"),
        "",
        NOTE,
        "",
        ruled("sequence"),
        "",
        "* Each cell has three copies, one for each load, and every input of",
        "* every copy has its own source and two etm_inv_1 in series, so each",
        "* driver sees that copy's pin alone. Every copy walks every directed",
        "* edge of the cube of its inputs once, one edge a window, and a cell",
        "* whose walk is shorter than the longest holds state 0 to the end.",
        "* python -m etchmargin.hold reads the waveforms that the control block",
        "* writes, and the window and the loads from this deck.",
        ".param window = 3n",
        ".param edge   = 100p",
        f".csparam stop = {{{windows}*window}}",
        "",
        "* KLU gives the same solution as the default solver in about half the",
        "* time on the extracted RC networks.",
        ".option klu",
        "",
        ruled("supply"),
        "",
        "Vdd  vdd  0  {vdd}",
        "",
        ruled("cells"),
        "",
        *body,
        ruled("run"),
        "",
        "* The control block runs the transient itself, because ngspice -b runs",
        "* it before any .tran line. The deck holds no .meas line, because one",
        "* makes ngspice -b run the analysis a second time.",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 2p $&stop 0 10p",
        *writes,
        ".endc",
        "",
        ".end",
        "",
    ])


# ---- command line ----------------------------------------------------------

def parse(arguments):
    """(check, folder), or None for a command line that is not understood."""
    if arguments == ["--check"]:
        return True, FOLDER
    if not arguments:
        return False, FOLDER
    if len(arguments) == 2 and arguments[0] == "--out" and not arguments[1].startswith("-"):
        return False, Path(arguments[1])
    return None


def main(arguments):
    parsed = parse(list(arguments))
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    check, folder = parsed
    try:
        text = hold_deck(decks.load_all(CELLS))
    except BuildError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1

    path = folder / DECK
    if check:
        if not path.is_file() or path.read_text() != text:
            print(f"generate: {cellspec.shown(path)} differs from the generator's output", file=sys.stderr)
            return 1
        return 0
    write_text(path, text)
    print(f"wrote {cellspec.shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
