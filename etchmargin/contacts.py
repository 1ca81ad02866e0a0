# ----------------------------------------------------------------------------
# contacts.py: licon and mcon counts against the contact policy
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from etchmargin import ROOT, gds, spec as cellspec, tech
from etchmargin.errors import BuildError
from etchmargin.output import write_text

REPORTS = ROOT / "build" / "checks" / "contacts"
GDS_DIR = ROOT / "build" / "gds"
USAGE   = "usage: python -m etchmargin.contacts [GDS ...]"

# ---- rules and layers ------------------------------------------------------

RULES = ("licon.1", "licon.2", "licon.5", "licon.7", "licon.11", "ct.1", "ct.2", "m1.4")

# short name, kit layer name
LAYERS = (
    ("diff",  "diff.drawing"),
    ("tap",   "tap.drawing"),
    ("poly",  "poly.drawing"),
    ("licon", "licon1.drawing"),
    ("li1",   "li1.drawing"),
    ("mcon",  "mcon.drawing"),
    ("met1",  "met1.drawing"),
)
MEASURED = ("diff", "tap", "poly", "li1", "met1")

NOT_CONTACTED = "no licon, taken as an internal node of series devices"
NOT_RAISED    = "its li1 has no mcon up to met1"


def relaxed_rules():
    """Relaxed value in um of every rule the check uses."""
    kit = tech.load()
    return {name: kit.rule(name).relaxed for name in RULES}


def in_dbu(values, dbu, where):
    sizes = {}
    for name, value in values.items():
        size = round(value / dbu)
        if abs(size * dbu - value) > 1e-9:
            raise BuildError(f"rule {name} = {value} um is off the {dbu} um database grid", where)
        sizes[name] = size
    return sizes


# ---- geometry --------------------------------------------------------------


def holds(region, width, height):
    """True when a width by height box fits inside the region."""
    # Erode on a doubled grid by one unit less than half the box, so that a
    # box that fits exactly leaves a sliver instead of nothing.
    doubled = region.transformed(kdb.ICplxTrans(2.0))
    return not doubled.sized(-(width - 1), -(height - 1), 2).is_empty()


def row_fit(along_x, along_y, cut, space):
    """Cuts that fit in one row, along x or along y, whichever holds more."""
    best = 0
    for region, vertical in ((along_x, False), (along_y, True)):
        count = 0
        while True:
            length = (count + 1) * cut + count * space
            width, height = (cut, length) if vertical else (length, cut)
            if not holds(region, width, height):
                break
            count += 1
        best = max(best, count)
    return best


def pieces(region):
    return sorted(region.merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


# ---- findings --------------------------------------------------------------


@dataclass
class Terminal:
    name:  str
    box:   kdb.Box
    licon: int
    fits:  int
    cuts:  kdb.Region = field(default_factory=kdb.Region, repr=False)

    def fails(self):
        return self.licon > 0 and self.fits >= 2 and self.licon < 2


@dataclass
class Landing:
    box:       kdb.Box
    mcon:      int
    fits:      int
    terminals: list

    def fails(self):
        return self.fits >= 2 and self.mcon < 2


def ruled(title):
    return f"---- {title} ".ljust(76, "-")


def verdict(found, fits):
    if fits >= 2 and found < 2:
        return "FAIL, two fit"
    if fits == 1:
        return "pass, only one fits"
    if fits < 1:
        return "pass, no cut fits"
    return "pass"


@dataclass
class Result:
    cell:      str
    where:     str
    dbu:       float
    rules:     dict
    terminals: list
    landings:  list

    def violations(self):
        return sum(item.fails() for item in self.terminals + self.landings)

    def place(self, box):
        return " ".join(f"{value * self.dbu:7.3f}" for value in (box.left, box.bottom, box.right, box.top))

    def spot(self, box):
        x0, y0, x1, y1 = (value * self.dbu for value in (box.left, box.bottom, box.right, box.top))
        return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"

    def failures(self):
        lines = []
        for terminal in self.terminals:
            if terminal.fails():
                lines.append(f"{self.cell} {terminal.name} at {self.spot(terminal.box)}: "
                             f"{terminal.licon} licon, {terminal.fits} fit")
        for landing in self.landings:
            if landing.fails():
                lines.append(f"{self.cell} li1 of {', '.join(landing.terminals)} to met1 at "
                             f"{self.spot(landing.box)}: {landing.mcon} mcon, {landing.fits} fit")
        return lines

    def report(self):
        place = f"{'x0':>7} {'y0':>7} {'x1':>7} {'y1':>7}"
        lines = [f"contacts: {self.cell} from {self.where}", "All places are in µm.", ""]

        lines.append(ruled("relaxed rules (µm)"))
        lines += [f"{name:<10} {value:.3f}" for name, value in self.rules.items()]
        lines.append("")

        lines.append(ruled("licon on diffusion and tap terminals"))
        lines.append(f"{'terminal':<10} {place} {'licon':>5} {'fits':>5}  result")
        for terminal in self.terminals:
            if terminal.licon:
                lines.append(f"{terminal.name:<10} {self.place(terminal.box)} {terminal.licon:>5} "
                             f"{terminal.fits:>5}  {verdict(terminal.licon, terminal.fits)}")
        lines.append("")

        lines.append(ruled("mcon from terminal li1 up to met1"))
        lines.append(f"{'li1 of':<20} {place} {'mcon':>5} {'fits':>5}  result")
        for landing in self.landings:
            lines.append(f"{', '.join(landing.terminals):<20} {self.place(landing.box)} {landing.mcon:>5} "
                         f"{landing.fits:>5}  {verdict(landing.mcon, landing.fits)}")
        lines.append("")

        lines.append(ruled("not judged"))
        for terminal in self.terminals:
            if not terminal.licon:
                lines.append(f"{terminal.name:<10} {self.place(terminal.box)}  {NOT_CONTACTED}")
            elif not any(terminal.name in landing.terminals for landing in self.landings):
                lines.append(f"{terminal.name:<10} {self.place(terminal.box)}  {NOT_RAISED}")
        lines.append("")

        lines.append(ruled("violations"))
        lines += self.failures()
        lines.append(f"violations {self.violations()}")
        return "\n".join(lines) + "\n"


# ---- reading the GDS -------------------------------------------------------


def read_cell(path):
    return gds.single_top(path)


def read_layers(layout, cell, where):
    kit = tech.load()
    regions = {}
    for name, kit_name in LAYERS:
        index = layout.find_layer(kdb.LayerInfo(*kit.layer(kit_name)))
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()

    for name in MEASURED:
        skewed = regions[name].non_rectilinear()
        if not skewed.is_empty():
            corner = skewed.bbox().p1 * layout.dbu
            raise BuildError(f"{name} holds a shape that is not Manhattan near ({corner.x:.3f}, {corner.y:.3f}), "
                             f"which the check cannot measure", where)
    # A fill cell has nothing to judge by design; any other cell without
    # diffusion is a fault of its drawing.
    if regions["diff"].is_empty() and regions["tap"].is_empty() and not spacer(cell.name):
        raise BuildError(f"cell {cell.name} has no diffusion or tap, so there is nothing to judge", where)
    return regions


def spacer(name):
    """Whether a cell of the library is a CORE SPACER cell."""
    path = cellspec.spec_path(name)
    return path.is_file() and cellspec.load(path).lef_class == "CORE SPACER"


# ---- judging ---------------------------------------------------------------


def terminals(regions, size):
    """Every diffusion and tap terminal with its licon count and the count that fits."""
    diff, tap, poly, licon = regions["diff"], regions["tap"], regions["poly"], regions["licon"]
    cut, space = size["licon.1"], size["licon.2"]

    # Enclosure applies at the two ends of the row only, and gate edges are
    # kept at licon.11 instead, because diffusion runs on under the gate.
    keep_out = (diff & poly).sized(size["licon.11"], size["licon.11"], 2)
    kinds = (
        ("diff", diff - poly,
         diff.sized(-size["licon.5"], 0, 2) - keep_out, diff.sized(0, -size["licon.5"], 2) - keep_out),
        ("tap", tap,
         tap.sized(-size["licon.7"], 0, 2), tap.sized(0, -size["licon.7"], 2)),
    )

    found = []
    for kind, area, along_x, along_y in kinds:
        for number, polygon in enumerate(pieces(area), start=1):
            piece = kdb.Region(polygon)
            fits = row_fit(along_x & piece, along_y & piece, cut, space)
            cuts = licon.overlapping(piece)
            found.append(Terminal(f"{kind} {number}", polygon.bbox(), cuts.count(), fits, cuts))
    return found


def landings(regions, size, found):
    """Each li1-and-met1 overlap that carries mcon, reached from a terminal's licon."""
    met1, mcon = regions["met1"], regions["mcon"]
    inner = met1.sized(-size["m1.4"], -size["m1.4"], 2)
    reached = []
    for polygon in pieces(regions["li1"]):
        strap = kdb.Region(polygon)
        names = []
        for terminal in found:
            if not (terminal.cuts & strap).is_empty():
                names.append(terminal.name)
        if not names:
            continue

        for overlap in pieces(strap & met1):
            area = kdb.Region(overlap)
            count = mcon.overlapping(area).count()
            if not count:
                continue
            room = area & inner
            fits = row_fit(room, room, size["ct.1"], size["ct.2"])
            reached.append(Landing(overlap.bbox(), count, fits, names))
    return reached


def judge(path):
    """Contact-policy findings of the one top cell of a GDS."""
    layout, cell, where = read_cell(path)
    values = relaxed_rules()
    size = in_dbu(values, layout.dbu, where)
    regions = read_layers(layout, cell, where)
    found = terminals(regions, size)
    return Result(cell.name, where, layout.dbu, values, found, landings(regions, size, found))


# ---- command ---------------------------------------------------------------


def default_inputs():
    cells = cellspec.all_cells()
    if not cells:
        raise BuildError("no cells under cells/")
    return [GDS_DIR / f"{cell}.gds" for cell in cells]


def main(arguments=()):
    arguments = list(arguments)
    if any(argument.startswith("-") for argument in arguments):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        paths = [Path(argument) for argument in arguments] or default_inputs()
    except BuildError as error:
        print(f"contacts: {error}", file=sys.stderr)
        print("CONTACTS FAIL")
        return 1

    failed = False
    for path in paths:
        try:
            result = judge(path)
        except BuildError as error:
            # Overwrite any earlier report so that a stale pass is not left behind.
            failed = True
            write_text(REPORTS / f"{path.stem}.rpt", f"contacts: {path.stem} not judged\n{error}\n")
            print(f"contacts: {error}", file=sys.stderr)
            print(f"{path.stem}: not judged")
            continue
        write_text(REPORTS / f"{result.cell}.rpt", result.report())
        count = result.violations()
        print(f"{result.cell}: {count} violation{'' if count == 1 else 's'}")
        failed = failed or count > 0

    print("CONTACTS FAIL" if failed else "CONTACTS PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
