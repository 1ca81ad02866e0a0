# ----------------------------------------------------------------------------
# transient_cost.py: seconds per arc transient on an extracted adder
# ----------------------------------------------------------------------------

import sys
import time

from etchmargin import arcs, characterise, timing
from etchmargin.spec import CellSpec, Pin

CELL = "sky130_fd_sc_hd__fa_1"


def adder():
    """The kit's full adder as a spec, for its pins and function only."""
    pins = [Pin("A", "input", "signal", None), Pin("B", "input", "signal", None),
            Pin("CIN", "input", "signal", None), Pin("VGND", "inout", "ground", None),
            Pin("VNB", "inout", "ground", None), Pin("VPB", "inout", "power", None),
            Pin("VPWR", "inout", "power", None),
            Pin("COUT", "output", "signal", "(A&B) | (A&CIN) | (B&CIN)"),
            Pin("SUM", "output", "signal", "A ^ B ^ CIN")]
    return CellSpec(CELL, "CORE", 0, tuple(pins), {}, (), characterise.EXTRACTED / f"{CELL}.spice")


def main():
    spec = adder()
    every = arcs.arcs(spec)
    number = next(index for index, item in enumerate(every) if item.related == "A" and item.pin == "SUM")
    netlist = characterise.EXTRACTED / f"{CELL}.spice"
    pins = characterise.ports(CELL, spec, netlist, CELL)
    corner = timing.corner("tt")
    seconds = {}

    # one point against the whole grid of one state and edge: the difference is 24 transients
    grid = [characterise.Point(number, 0, "rise", slew, load) for slew in range(5) for load in range(5)]
    for label, points in (("one", [characterise.Point(number, 0, "rise", 2, 2)]), ("grid", grid)):
        folder = characterise.RUNS / "cost" / label
        started = time.monotonic()
        characterise.run(characterise.cell_deck(CELL, spec, every, corner, netlist, pins, points), folder, CELL)
        seconds[label] = time.monotonic() - started

    per_transient = (seconds["grid"] - seconds["one"]) / 24
    print(f"{CELL} A->SUM at tt: one point {seconds['one']:.2f} s, 25 points {seconds['grid']:.2f} s, "
          f"{per_transient:.3f} s per transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
