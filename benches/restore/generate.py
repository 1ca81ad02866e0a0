# ----------------------------------------------------------------------------
# generate.py: restore proof decks from the CPL cell specs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from etchmargin import ROOT, decks as shared, spec as cellspec
from etchmargin.decks import banner, bits, pwl, ruled, state_lines, walk
from etchmargin.errors import BuildError
from etchmargin.output import write_text

FOLDER = ROOT / "benches" / "restore"
USAGE  = ("usage: python benches/restore/generate.py [--check]\n"
          "       python benches/restore/generate.py --out FOLDER [--cell PREFIX ...]")

CELLS = shared.CPL_CELLS

NOTE = """\
* Written by benches/restore/generate.py from the cell specs. Edit the
* generator and run it again, never this deck."""


def load_all(cells=CELLS):
    return shared.load_all(cells)


# ---- walks -----------------------------------------------------------------

def sweeps(cell):
    """(swept pin, side levels) of every DC sweep of a cell, side states counted up."""
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for state in range(1 << len(others)):
            found.append((pin, tuple(zip(others, bits(state, len(others))))))
    return found


def curve_name(pin, side):
    """The middle of a curve file name: the swept pin, then each side pin with its level."""
    return "_".join([pin.lower(), *(f"{name.lower()}{level}" for name, level in side)])


# ---- function expressions --------------------------------------------------

def expression(tree, cell):
    """A B-source expression of 0 or 1 over the cell's input level nodes."""
    kind, value = tree
    if kind == "const":
        return str(int(value))
    if kind == "name":
        return f"v({cell.level(value)})"
    if kind == "not":
        return f"!{expression(value, cell)}"
    terms = [expression(term, cell) for term in value]
    if kind == "xor":
        text = terms[0]
        for term in terms[1:]:
            text = f"({text} != {term})"
        return text
    operator = {"and": " && ", "or": " || "}.get(kind)
    if operator is None:
        raise BuildError(f"{cell.name}: unknown function node '{kind}'")
    return "(" + operator.join(terms) + ")"


# ---- settle deck -----------------------------------------------------------

def settle_cell(cell):
    count = len(cell.inputs)
    cell_walk = walk(count)
    lines = [ruled(cell.name), "", f"* states ({' '.join(cell.inputs)}), one window each"]
    lines += state_lines(cell_walk, count)
    lines.append("")
    for index, pin in enumerate(cell.inputs):
        lines += pwl(cell.node(pin), cell_walk, index, count)
    lines.append("")
    for pin in cell.inputs:
        source = f"B{cell.level(pin)}"
        lines.append(f"{source:<18} {cell.level(pin):<16} 0  V = v({cell.node(pin)}) > {{vdd/2}}")
    lines += ["", cell.instance("vdd")]
    for pin, _ in cell.outputs:
        node = cell.node(pin)
        lines.append(f"{'C' + node:<18} {node:<16} 0  {{load}}")
    for pin, tree in cell.outputs:
        node = cell.node(pin)
        error = f"{node}_error"
        lines.append(f"{'B' + error:<18} {error:<16} 0  V = v(strobe) * abs(v({node}) / {{vdd}} - {expression(tree, cell)})")
    return lines, len(cell_walk)


def settle_deck(cells):
    body, windows = [], 0
    for cell in cells:
        lines, states = settle_cell(cell)
        body += lines + [""]
        windows = max(windows, states)
    figures = []
    for cell in cells:
        for pin, _ in cell.outputs:
            name = f"{cell.node(pin)}_settle_error"
            figures.append(f".meas tran {name:<26} max v({cell.node(pin)}_error)")

    return "\n".join([
        "Restore proof: settle of the CPL cells after every single-input transition",
        banner("settle.sp", "CPL outputs after every single-input transition"),
        "",
        NOTE,
        "",
        ruled("sequence"),
        "",
        "* Each cell has its own inputs and walks every directed edge of their",
        "* cube once, one edge a window, so every single-input transition from",
        "* every input state is seen. A cell whose walk is shorter than the",
        "* longest holds state 0 to the end of the run.",
        "*",
        "* A window is the settle time allowed after an edge, and the outputs are",
        "* judged in its last 30 ps. Input edges take 100 ps from rail to rail.",
        ".param window = 2n",
        ".param edge   = 100p",
        ".param load   = 10f",
        "",
        "* KLU gives the same solution as the default solver in about half the",
        "* time on the extracted RC networks.",
        ".option klu",
        "",
        ruled("supply and strobe"),
        "",
        "Vdd  vdd  0  {vdd}",
        "",
        "* The strobe is 1 for 20 ps ending 10 ps before each edge and at the end of",
        "* the run, so an error node is the distance from the expected rail there and",
        "* 0 elsewhere.",
        "Vstrobe strobe 0 pulse(0 1 {window-30p} 1p 1p 20p {window})",
        "",
        ruled("cells"),
        "",
        "* Each output carries about four etm_inv_1 inputs. Its error node is the",
        "* distance from the rail that the cell's function gives, as a share of VDD.",
        "",
        *body,
        ruled("figures"),
        "",
        f".tran 2p {{{windows}*window}} 0 20p",
        "",
        *figures,
        "",
        ".end",
        "",
    ])


# ---- DC deck ---------------------------------------------------------------

def dc_cell_netlist(cell):
    supply = f"vdd_{cell.prefix}"
    lines = [ruled(cell.name), "", f"{'V' + cell.prefix:<18} {supply:<16} 0  {{vdd}}"]
    for pin in cell.inputs:
        node = cell.node(pin)
        lines += [
            f"{'V' + cell.level(pin):<18} {cell.level(pin):<16} 0  0",
            f"{'R' + node + '_held':<18} {node:<16} {cell.level(pin):<16} {{short}}",
            f"{'R' + node + '_swept':<18} {node:<16} {'sweep':<16} {{open}}",
        ]
    lines += [cell.instance(supply), ""]
    return lines


def compose(name, numbers):
    return [f"compose {name:<20} values " + " ".join(str(number) for number in numbers)]


def dc_schedule(cell, states, slots):
    """Control lines that give each input its level in every state, and its level and swept flag in every sweep."""
    count = len(cell.inputs)
    cell_sweeps = sweeps(cell)
    lines = [f"* {cell.name}"]
    for index, pin in enumerate(cell.inputs):
        static = [bits(state, count)[index] if state < (1 << count) else 0 for state in range(states)]
        level, swept = [], []
        for slot in range(slots):
            if slot < len(cell_sweeps):
                moving, side = cell_sweeps[slot]
                level.append(0 if moving == pin else dict(side)[pin])
                swept.append(1 if moving == pin else 0)
            else:
                level.append(0)
                swept.append(0)
        lines += compose(f"{cell.node(pin)}_static", static)
        lines += compose(f"{cell.node(pin)}_level", level)
        lines += compose(f"{cell.node(pin)}_swept", swept)
    names = [curve_name(pin, side) for pin, side in cell_sweeps]
    lines.append(f"set {cell.prefix}_curves = ( " + " ".join(names) + " )")
    return lines


def dc_set_inputs(cell, table, with_sweep):
    lines = []
    for pin in cell.inputs:
        node = cell.node(pin)
        lines += [f"  let level = const.{node}_{table}[const.slot] * supply",
                  f"  alter v{cell.level(pin)} dc = $&level"]
        if with_sweep:
            lines += [f"  let swept = const.{node}_swept[const.slot]",
                      "  let ohms = swept * short + (1 - swept) * open",
                      f"  alter r{node}_swept = $&ohms",
                      "  let ohms = (1 - swept) * short + swept * open",
                      f"  alter r{node}_held = $&ohms"]
    return lines


def dc_deck(cells):
    states = max(1 << len(cell.inputs) for cell in cells)
    slots = max(len(sweeps(cell)) for cell in cells)
    netlist = []
    for cell in cells:
        netlist += dc_cell_netlist(cell)

    schedule = []
    for cell in cells:
        schedule += dc_schedule(cell, states, slots) + [""]

    static = [f"let {cell.prefix}_static = 0" for cell in cells]
    static += ["let slot = 0", f"repeat {states}"]
    for cell in cells:
        static += dc_set_inputs(cell, "static", False)
    static.append("  op")
    for cell in cells:
        static += [f"  let current = abs(i(v{cell.prefix}))",
                   f"  if current > const.{cell.prefix}_static",
                   f"    let const.{cell.prefix}_static = current",
                   "  end"]
    static += ["  destroy", "  let const.slot = const.slot + 1", "end"]

    swept = ["let down = -step", "let slot = 0", f"repeat {slots}"]
    for cell in cells:
        swept += dc_set_inputs(cell, "level", True)
    swept.append("  let index = const.slot + 1")
    for direction, command in (("up", "dc vsweep 0 $&supply $&step"), ("down", "dc vsweep $&supply 0 $&down")):
        swept.append(f"  {command}")
        for cell in cells:
            outputs = " ".join(f"v({cell.node(pin)})" for pin, _ in cell.outputs)
            swept += [f"  if const.slot < {len(sweeps(cell))}",
                      f"    wrdata curve_{cell.prefix}_{{${cell.prefix}_curves[$&index]}}_{direction}.txt {outputs}",
                      "  end"]
        swept.append("  destroy")
    swept += ["  let const.slot = const.slot + 1", "end"]

    figures = [f"let {cell.prefix}_static_per_device = {cell.prefix}_static / {len(cell.spec.devices)}" for cell in cells]
    figures += [f"print {cell.prefix}_static_per_device" for cell in cells]

    return "\n".join([
        "Restore proof: static current and transfer curves of the CPL cells",
        banner("dc.sp", "CPL static current and swept transfer curves"),
        "",
        NOTE,
        "",
        ruled("sweep"),
        "",
        "* Each input sits between its level source and the sweep on two resistors,",
        "* 1 ohm to the side it follows and 1 Tohm to the other, so it is within",
        "* 2 pV of that side. The control block moves the 1 ohm between sweeps, so",
        "* in each run of the sweep every cell sweeps one of its own inputs in one",
        "* state of its others, and the run takes as many sweeps as the cell with",
        "* the most. A cell with fewer holds state 0 after them. Every cell has its",
        "* own supply source, so that its current is read alone.",
        "Vsweep  sweep  0  0",
        "",
        ".csparam supply = {vdd}",
        ".csparam step   = 5m",
        ".param   short  = 1",
        ".param   open   = 1e12",
        ".csparam short  = {short}",
        ".csparam open   = {open}",
        "",
        "* KLU takes about half the time of the default solver on the extracted RC",
        "* networks. Note that ngspice 45 with KLU lands on wrong operating points",
        "* when controlled sources drive the inputs (etm_xor2_1 drew 28 nA in one",
        "* state), hence the resistors.",
        ".option klu",
        "",
        ruled("cells"),
        "",
        *netlist,
        ruled("runs"),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* level of each input in every state, its level and swept flag in every",
        "* sweep, and the curve names",
        "setplot const",
        *schedule,
        "* static current, one operating point in each input state",
        *static,
        "",
        "* transfer curves, each input swept up and down in every state of the others",
        "* Every point of a sweep starts from the solution before it, so a latch keeps",
        "* its state and the two directions part where it has hysteresis.",
        *swept,
        "",
        ruled("figures"),
        "",
        "* divided by the transistor count of each schematic",
        "setplot const",
        *figures,
        ".endc",
        "",
        ".end",
        "",
    ])


# ---- command line ----------------------------------------------------------

def decks(cells=CELLS):
    loaded = load_all(cells)
    return {"settle.sp": settle_deck(loaded), "dc.sp": dc_deck(loaded)}


def chosen(prefixes):
    """The entries of CELLS named by prefix, all of them when none is named."""
    known = dict(CELLS)
    for prefix in prefixes:
        if prefix not in known:
            raise BuildError(f"no restore cell with prefix '{prefix}' (prefixes: {', '.join(known)})")
    return tuple((prefix, name) for prefix, name in CELLS if not prefixes or prefix in prefixes)


def parse(arguments):
    """(check, folder, prefixes), or None for a command line that is not understood."""
    if arguments == ["--check"]:
        return True, FOLDER, []
    if not arguments:
        return False, FOLDER, []
    if len(arguments) < 2 or arguments[0] != "--out" or arguments[1].startswith("-"):
        return None
    rest = arguments[2:]
    if len(rest) % 2 or any(flag != "--cell" for flag in rest[::2]):
        return None
    return False, Path(arguments[1]), rest[1::2]


def main(arguments):
    parsed = parse(list(arguments))
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    check, folder, prefixes = parsed
    try:
        written = decks(chosen(prefixes))
    except BuildError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1

    stale = []
    for name, text in written.items():
        path = folder / name
        if check:
            if not path.is_file() or path.read_text() != text:
                stale.append(name)
        else:
            write_text(path, text)
            print(f"wrote {cellspec.shown(path)}")
    for name in stale:
        print(f"generate: {cellspec.shown(folder / name)} differs from the generator's output", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
