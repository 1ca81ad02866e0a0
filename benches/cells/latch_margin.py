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
LATCH   = re.compile(r"^(XMPL\d\s.*\sw=)([\d.]+)(\s.*)$")
STEP_NS = 5.0

# every single-input transition of every state of a two-input cell
SEQUENCE = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]

# cell: instance nets in port order, and the restored output judged
CELLS = {
    "etm_xor2_1": ("a b 0 0 vpwr vpwr x", "x"),
    "etm_ha_1":   ("a b 0 0 vpwr vpwr cout sum", "sum"),
}


def subcircuit(cell, scale_name="scale"):
    """The schematic CDL with the latch widths scaled by a parameter."""
    lines = []
    for line in (ROOT / "build" / "cdl" / f"{cell}.cdl").read_text().splitlines():
        match = LATCH.match(line)
        lines.append(f"{match.group(1)}{{{float(match.group(2))}*{scale_name}}}{match.group(3)}" if match else line)
    return "\n".join(lines)


def deck(cell, nets, output, corner):
    vdd, temp = CORNERS[corner]
    library = rules.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    step = STEP_NS * 1e-9
    edge = 20e-12

    def source(name, values):
        points = [f"0 {values[0] * vdd:g}"]
        for index in range(1, len(values)):
            start = index * step
            points += [f"{start:.4e} {values[index - 1] * vdd:g}", f"{start + edge:.4e} {values[index] * vdd:g}"]
        return f"v{name} {name} 0 pwl({' '.join(points)})"

    lines = [f"* {cell} latch margin at {corner}", f'.lib "{library}" {corner}', f".temp {temp}",
             ".param scale=1", subcircuit(cell),
             source("a", [a for a, _ in SEQUENCE]), source("b", [b for _, b in SEQUENCE]),
             f"vpwr vpwr 0 {vdd}", f"xdut {nets} {cell}",
             f"c{output} {output} 0 8f", ".control", "set num_threads=1"]
    for scale in SCALES:
        lines += [f"alterparam scale={scale}", "reset", f"tran 5p {len(SEQUENCE) * step:.4e} 0 5p"]
        for index, state in enumerate(SEQUENCE[1:], 1):
            moved = "a" if state[0] != SEQUENCE[index - 1][0] else "b"
            start = index * step
            lines += [f"meas tran level{index} find v({output}) at={(index + 1) * step - 10e-12:.4e}",
                      f"meas tran delay{index} trig v({moved}) val={vdd / 2:g} td={start:.4e} cross=1 "
                      f"targ v({output}) val={vdd / 2:g} td={start:.4e} cross=1"]
        fields = " ".join(f"$&level{index}" for index in range(1, len(SEQUENCE)))
        delays = " ".join(f"$&delay{index}" for index in range(1, len(SEQUENCE)))
        lines.append(f'echo "LATCH {scale} {fields}"')
        lines.append(f'echo "DELAY {scale} {delays}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(cell, nets, output, function, corner):
    vdd = CORNERS[corner][0]
    expected = [function(a, b) * vdd for a, b in SEQUENCE[1:]]
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text((rules.kit_dir() / "libs.tech" / "combined" / "spinit").read_text())
        Path(folder, "deck.sp").write_text(deck(cell, nets, output, corner))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise SystemExit(f"{cell} at {corner}: ngspice failed\n{result.stdout[-2000:]}")
    return parse(result.stdout, expected, vdd, f"{cell} at {corner}")


def parse(text, expected, vdd, site):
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
            delays[float(words[1])] = max(values) if len(values) == len(expected) else float("inf")
    if set(found) != set(SCALES) or set(delays) != set(SCALES):
        raise SystemExit(f"{site}: missing latch scales")
    return found, delays


def main(cells):
    for cell in cells or CELLS:
        nets, output = CELLS[cell]
        print(f"{cell} {output.upper()}: worst distance from the rail 10 ps before each next edge, "
              "share of VDD; worst delay, ps")
        print(f"{'corner':<7}" + "".join(f"  {'x' + format(scale, 'g'):>13}" for scale in SCALES))
        for corner in CORNERS:
            errors, delays = run(cell, nets, output, lambda a, b: a ^ b, corner)
            print(f"{corner:<7}" + "".join(f"  {errors[scale]:5.3f} {delays[scale] * 1e12:7.0f}"
                                           for scale in SCALES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
