# ----------------------------------------------------------------------------
# platform.py: LEFs and mapped-cell check of the etm ORFS platform
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from etchmargin import rules
from etchmargin.errors import BuildError
from etchmargin.output import write_text

# ---- sources ---------------------------------------------------------------

KIT_TLEF = Path("platforms") / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef"

# LEF layer and the relaxed rule that sets its spacing
RELAXED_SPACING = {
    "mcon": "ct.2",
    "met1": "m1.2",
    "via":  "via.2",
}

WELLS = ("LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\n\n"
         "LAYER pwell\n  TYPE MASTERSLICE ;\nEND pwell\n\n")

USAGE = ("usage: python -m etchmargin.platform OUTPUT [KIT_TLEF]\n"
         "       python -m etchmargin.platform --merge OUTPUT LEF ...\n"
         "       python -m etchmargin.platform --cells NETLIST")

# Cells a mapped block may hold: the library has no single-output AND, OR or
# NAND, so logic is built from adders, inverters, XORs, buffers and ties.
MAPPED_CELLS = ("etm_buf_2", "etm_conb_1", "etm_fa_1", "etm_ha_1", "etm_inv_1", "etm_xor2_1")

HEADER = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")


def kit_tlef():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / KIT_TLEF


def read_kit(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BuildError("kit technology LEF not found", path) from None
    except OSError as error:
        raise BuildError(f"cannot read the kit technology LEF: {error.strerror}", path) from None


# ---- edits -----------------------------------------------------------------

def add_wells(text, where):
    """Put the well layers ahead of li1 so that VPB and VNB pins resolve."""
    if re.search(r"^LAYER (nwell|pwell)\s*$", text, re.M):
        raise BuildError("already holds a well layer", where)
    text, count = re.subn(r"^LAYER li1\s*$", WELLS + "LAYER li1", text, flags=re.M)
    if count != 1:
        raise BuildError(f"expected one 'LAYER li1', found {count}", where)
    return text


def layer_block(text, layer, where):
    pattern = re.compile(rf"^LAYER {re.escape(layer)}\s*$.*?^END {re.escape(layer)}\s*$", re.M | re.S)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise BuildError(f"expected one LAYER {layer} block, found {len(found)}", where)
    return found[0]


def widen(text, layer, spacing, where):
    """Raise the least spacing of one layer to the relaxed value.

    A routing layer carries it as the first WIDTH 0 row of its SPACINGTABLE
    and a cut layer as a plain SPACING statement; comments are left alone.
    """
    block = layer_block(text, layer, where)
    body = block.group(0)
    lines = body.split("\n")
    statements = [index for index, line in enumerate(lines)
                  if re.match(r"^\s*(SPACING\s+[\d.]+\s*;|WIDTH\s+0\s+[\d.]+)", line)]
    if len(statements) != 1:
        raise BuildError(f"LAYER {layer}: expected one least spacing, found {len(statements)}", where)

    line = lines[statements[0]]
    value = re.search(r"(SPACING|WIDTH\s+0)\s+([\d.]+)", line)
    kit = float(value.group(2))
    if spacing < kit:
        raise BuildError(f"LAYER {layer}: spacing {spacing:g} is below the kit's {kit:g}", where)
    lines[statements[0]] = line[:value.start(2)] + f"{spacing:.3f}" + line[value.end(2):]
    return text[:block.start()] + "\n".join(lines) + text[block.end():]


def technology(text, spacings, where):
    text = add_wells(text, where)
    for layer, spacing in sorted(spacings.items()):
        text = widen(text, layer, spacing, where)
    return text


def relaxed_spacings(table=None, pdk_root=None):
    resolved = rules.load(table, pdk_root)
    missing = [rule for rule in RELAXED_SPACING.values() if rule not in resolved]
    if missing:
        raise BuildError(f"relaxed table has no row for {', '.join(missing)}", table or rules.TABLE)
    return {layer: resolved[rule].relaxed for layer, rule in RELAXED_SPACING.items()}


# ---- cell LEF ----------------------------------------------------------------

def lef_body(path):
    """The SITE and MACRO statements of one LEF, without header or END LIBRARY."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BuildError("LEF not found", path) from None
    lines = text.split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip() == "END LIBRARY"]
    if len(ends) != 1:
        raise BuildError(f"expected one 'END LIBRARY', found {len(ends)}", path)
    body = [line for line in lines[:ends[0]]
            if not line.startswith("#") and not line.split(" ")[0] in HEADER]
    if not re.search(r"^(SITE|MACRO) \S+", "\n".join(body), re.M):
        raise BuildError("holds no SITE or MACRO", path)
    return "\n".join(body).strip("\n")


def merged_lef(paths):
    """One LEF of the site and every cell, the site first as OpenROAD needs."""
    if not paths:
        raise BuildError("no LEF to merge")
    bodies = [lef_body(path) for path in paths]
    names = re.findall(r"^(?:SITE|MACRO) (\S+)", "\n".join(bodies), re.M)
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BuildError(f"defined more than once: {', '.join(twice)}")
    bodies.sort(key=lambda body: not body.startswith("SITE"))
    return "\n".join(["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
                     + [body + "\n" for body in bodies] + ["END LIBRARY", ""])


# ---- mapped netlist -----------------------------------------------------------

INSTANCE = re.compile(r"^\s*(\\?[A-Za-z_$][\w$]*)\s+(\\?\S+)\s*\($")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "reg"}


def netlist_cells(path):
    """Instance count of every cell type in a Yosys-written Verilog netlist."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BuildError("netlist not found", path) from None
    lines = text.split("\n")
    modules = [index for index, line in enumerate(lines) if re.match(r"^\s*module\s", line)]
    ends = [index for index, line in enumerate(lines) if line.strip() == "endmodule"]
    if len(modules) != 1 or len(ends) != 1 or ends[0] < modules[0]:
        raise BuildError(f"expected one module, found {len(modules)} module and {len(ends)} endmodule lines",
                         path)
    counts = {}
    for number, line in enumerate(lines[modules[0] + 1:ends[0]], modules[0] + 2):
        found = INSTANCE.match(line)
        if found and found.group(1) not in KEYWORDS:
            counts[found.group(1)] = counts.get(found.group(1), 0) + 1
    if not counts:
        raise BuildError("holds no cell instance", path)
    return counts


def check_cells(path, allowed=MAPPED_CELLS):
    """Report lines and a verdict: every instance must be an allowed cell."""
    counts = netlist_cells(path)
    lines = [f"{name:<12} {count:5d}{'' if name in allowed else '   not allowed'}"
             for name, count in sorted(counts.items())]
    others = sorted(name for name in counts if name not in allowed)
    if others:
        lines.append(f"CELLS FAIL: {', '.join(others)} left in the netlist")
    else:
        lines.append(f"CELLS PASS: {sum(counts.values())} instances of {len(counts)} cells")
    return not others, lines


# ---- command line ----------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["--cells"]:
        if len(arguments) != 2:
            raise BuildError(USAGE)
        passed, lines = check_cells(arguments[1])
        print("\n".join(lines))
        return 0 if passed else 1
    if arguments[:1] == ["--merge"]:
        if len(arguments) < 3:
            raise BuildError(USAGE)
        write_text(arguments[1], merged_lef(arguments[2:]))
        return 0
    if len(arguments) not in (1, 2):
        raise BuildError(USAGE)
    source = Path(arguments[1]) if len(arguments) == 2 else kit_tlef()
    text = technology(read_kit(source), relaxed_spacings(), source)
    write_text(arguments[0], text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BuildError as error:
        sys.exit(f"platform: {error}")
