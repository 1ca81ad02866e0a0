# ----------------------------------------------------------------------------
# latch_margin.py: pass path against wider latches, every corner
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from etchmargin import ROOT, rules

CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100), "sf": (1.80, 25), "fs": (1.80, 25)}
SCALES  = (1.0, 2.0, 4.0, 8.0, 16.0, 24.0, 32.0)
LATCH   = re.compile(r"^(XMP[LXSK]\d\s.*\sw=)([\d.]+)(\s.*)$")
STEP_NS = 5.0
CDL     = ROOT / "build" / "cdl"

# Every single-input transition of every state: a walk over the directed
# edges of the square (two inputs) or the cube (three inputs).
SEQUENCES = {
    2: ["00", "10", "11", "01", "00", "01", "11", "10", "00"],
    3: ["000", "001", "000", "010", "011", "010", "000", "100", "101", "100", "110", "111", "101",
        "111", "011", "001", "101", "001", "011", "111", "110", "010", "110", "100", "000"],
}

def majority(a, b, c):
    return int(a + b + c >= 2)


# cell: input nets, instance nets in port order, and each restored output
# judged with its function
CELLS = {
    "etm_xor2_1": ("a b", "a b 0 0 vpwr vpwr x", [("x", lambda a, b: a ^ b)]),
    "etm_ha_1":   ("a b", "a b 0 0 vpwr vpwr cout sum", [("sum", lambda a, b: a ^ b)]),
    "etm_fa_1":   ("a b c", "a b c 0 0 vpwr vpwr cout sum",
                   [("sum", lambda a, b, c: a ^ b ^ c), ("cout", majority)]),
}


def subcircuit(cell, scale_name="scale", folder=CDL):
    """The schematic CDL with the latch widths scaled by a parameter."""
    lines = []
    for line in (Path(folder) / f"{cell}.cdl").read_text().splitlines():
        match = LATCH.match(line)
        lines.append(f"{match.group(1)}{{{float(match.group(2))}*{scale_name}}}{match.group(3)}" if match else line)
    return "\n".join(lines)


def sequence(inputs):
    return [tuple(int(bit) for bit in state) for state in SEQUENCES[len(inputs)]]


def deck(cell, inputs, nets, output, function, corner):
    vdd, temp = CORNERS[corner]
    library = rules.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    step = STEP_NS * 1e-9
    edge = 20e-12
    states = sequence(inputs)

    def source(name, values):
        points = [f"0 {values[0] * vdd:g}"]
        for index in range(1, len(values)):
            start = index * step
            points += [f"{start:.4e} {values[index - 1] * vdd:g}", f"{start + edge:.4e} {values[index] * vdd:g}"]
        return f"v{name} {name} 0 pwl({' '.join(points)})"

    lines = [f"* {cell} latch margin at {corner}", f'.lib "{library}" {corner}', f".temp {temp}",
             ".param scale=1", subcircuit(cell),
             *(source(name, [state[index] for state in states]) for index, name in enumerate(inputs)),
             f"vpwr vpwr 0 {vdd}", f"xdut {nets} {cell}",
             f"c{output} {output} 0 8f", ".control", "set num_threads=1"]
    for scale in SCALES:
        lines += [f"alterparam scale={scale}", "reset", f"tran 5p {len(states) * step:.4e} 0 5p"]
        switching = []
        for index, state in enumerate(states[1:], 1):
            moved = next(name for position, name in enumerate(inputs) if state[position] != states[index - 1][position])
            start = index * step
            lines.append(f"meas tran level{index} find v({output}) at={(index + 1) * step - 10e-12:.4e}")
            if function(*state) != function(*states[index - 1]):
                switching.append(index)
                lines.append(f"meas tran delay{index} trig v({moved}) val={vdd / 2:g} td={start:.4e} cross=1 "
                             f"targ v({output}) val={vdd / 2:g} td={start:.4e} cross=1")
        fields = " ".join(f"$&level{index}" for index in range(1, len(states)))
        delays = " ".join(f"$&delay{index}" for index in switching)
        lines.append(f'echo "LATCH {scale} {fields}"')
        lines.append(f'echo "DELAY {scale} {delays}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(cell, output, function, corner):
    names, nets, _ = CELLS[cell]
    inputs = names.split()
    vdd = CORNERS[corner][0]
    states = sequence(inputs)
    expected = [function(*state) * vdd for state in states[1:]]
    switching = sum(function(*state) != function(*before) for before, state in zip(states, states[1:]))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text((rules.kit_dir() / "libs.tech" / "combined" / "spinit").read_text())
        Path(folder, "deck.sp").write_text(deck(cell, inputs, nets, output, function, corner))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise SystemExit(f"{cell} at {corner}: ngspice failed\n{result.stdout[-2000:]}")
    return parse(result.stdout, expected, switching, vdd, f"{cell} {output.upper()} at {corner}")


def parse(text, expected, switching, vdd, site):
    """Worst rail error and worst delay for every latch scale."""
    found, delays = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LATCH"]:
            levels = [float(word) for word in words[2:]]
            if len(levels) != len(expected):
                raise SystemExit(f"{site}: unparsed line '{line}'")
            found[float(words[1])] = max(abs(level - want) for level, want in zip(levels, expected)) / vdd
        elif words[:1] == ["DELAY"]:
            # a delay that could not be measured means the output never crossed
            values = [float(word) for word in words[2:]]
            delays[float(words[1])] = max(values) if len(values) == switching else float("inf")
    if set(found) != set(SCALES) or set(delays) != set(SCALES):
        raise SystemExit(f"{site}: missing latch scales")
    return found, delays


def main(cells):
    for cell in cells or CELLS:
        for output, function in CELLS[cell][2]:
            print(f"{cell} {output.upper()}: worst distance from the rail 10 ps before each next edge, "
                  "share of VDD; worst delay, ps")
            print(f"{'corner':<7}" + "".join(f"  {'x' + format(scale, 'g'):>13}" for scale in SCALES))
            for corner in CORNERS:
                errors, delays = run(cell, output, function, corner)
                print(f"{corner:<7}" + "".join(f"  {errors[scale]:5.3f} {delays[scale] * 1e12:7.0f}"
                                               for scale in SCALES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
