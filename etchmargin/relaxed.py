# ----------------------------------------------------------------------------
# relaxed.py: DRC deck at the relaxed rule values, and its runner
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from etchmargin import ROOT, gds, spec as cellspec, tech, template
from etchmargin.errors import BuildError
from etchmargin.output import replace_from, temporary_beside, write_text

NAME     = "relaxed"
COMMAND  = "python -m etchmargin.relaxed"
REPORTS  = ROOT / "build" / "checks" / NAME
BUILT    = ROOT / "build" / "gds"
KLAYOUT  = "klayout"
BOUNDARY = "areaid.standardc"

# ---- layers ----------------------------------------------------------------

# deck name, kit layer
DRAWN = {
    "diff":  "diff.drawing",
    "tap":   "tap.drawing",
    "poly":  "poly.drawing",
    "licon": "licon1.drawing",
    "li":    "li1.drawing",
    "mcon":  "mcon.drawing",
    "met1":  "met1.drawing",
    "via":   "via.drawing",
    "met2":  "met2.drawing",
    "nwell": "nwell.drawing",
    "npc":   "npc.drawing",
    "nsdm":  "nsdm.drawing",
    "psdm":  "psdm.drawing",
}

# Operations between two layers that a derived layer may use. The selecting
# ones keep whole cuts, so that an enclosure is measured on the full cut.
OPERATIONS = ("and", "or", "not", "overlapping", "not_inside")

# name, operation, first layer, second layer
DERIVED = (
    ("difftap",       "or",          "diff",      "tap"),
    ("gate",          "and",         "poly",      "diff"),
    ("field_poly",    "not",         "poly",      "gate"),
    ("pdiff",         "and",         "diff",      "psdm"),
    ("ndiff",         "and",         "diff",      "nsdm"),
    ("ptap",          "and",         "tap",       "psdm"),
    ("ntap",          "and",         "tap",       "nsdm"),
    ("diff_licon",    "overlapping", "licon",     "diff"),
    ("tap_licon",     "overlapping", "licon",     "tap"),
    ("difftap_licon", "overlapping", "licon",     "difftap"),
    ("poly_cut",      "overlapping", "licon",     "poly"),
    ("poly_licon",    "not_inside",  "poly_cut",  "difftap"),
)

# ---- rules -----------------------------------------------------------------


@dataclass(frozen=True)
class Check:
    kind:   str
    layers: tuple
    metric: str = "euclidian"
    exempt: str | None = None


# Layers are given in the order the kind takes them (see KINDS).
RULES = {
    "difftap.1":  Check("width",          ("difftap",)),
    "difftap.3":  Check("space",          ("difftap",)),
    "difftap.8":  Check("enclosure",      ("nwell", "pdiff")),
    "difftap.9":  Check("separation",     ("ndiff", "nwell")),
    "difftap.10": Check("enclosure",      ("nwell", "ntap")),
    "difftap.11": Check("separation",     ("ptap", "nwell")),
    "poly.1a":    Check("width",          ("poly",)),
    "poly.2":     Check("space",          ("poly",)),
    "poly.4":     Check("separation",     ("field_poly", "diff"), "projection", exempt="gate"),
    "poly.5":     Check("separation",     ("field_poly", "tap")),
    "poly.7":     Check("extension",      ("diff", "poly")),
    "poly.8":     Check("extension",      ("poly", "diff")),
    "licon.1":    Check("cut",            ("licon",)),
    "licon.2":    Check("space",          ("licon",)),
    "licon.5":    Check("enclosure",      ("diff", "diff_licon")),
    "licon.7":    Check("pair_enclosure", ("tap", "tap_licon")),
    "licon.8":    Check("enclosure",      ("poly", "poly_licon")),
    "licon.8a":   Check("pair_enclosure", ("poly", "poly_licon")),
    "licon.9":    Check("separation",     ("poly_licon", "pdiff")),
    "licon.11":   Check("separation",     ("difftap_licon", "gate")),
    "licon.13":   Check("separation",     ("difftap_licon", "npc")),
    "licon.14":   Check("separation",     ("poly_licon", "difftap")),
    "licon.15":   Check("enclosure",      ("npc", "poly_licon")),
    "npc.1":      Check("width",          ("npc",)),
    "npc.2":      Check("space",          ("npc",)),
    "npc.4":      Check("separation",     ("npc", "gate")),
    "li.1":       Check("width",          ("li",)),
    "li.3":       Check("space",          ("li",)),
    "li.5":       Check("pair_enclosure", ("li", "licon")),
    "li.6":       Check("area",           ("li",)),
    "ct.1":       Check("cut",            ("mcon",)),
    "ct.2":       Check("space",          ("mcon",)),
    "m1.1":       Check("width",          ("met1",)),
    "m1.2":       Check("space",          ("met1",)),
    "m1.4":       Check("enclosure",      ("met1", "mcon")),
    "m1.5":       Check("pair_enclosure", ("met1", "mcon")),
    "m1.6":       Check("area",           ("met1",)),
    "via.1a":     Check("cut",            ("via",)),
    "via.2":      Check("space",          ("via",)),
    "via.4a":     Check("enclosure",      ("met1", "via")),
    "via.5a":     Check("pair_enclosure", ("met1", "via")),
    "m2.1":       Check("width",          ("met2",)),
    "m2.2":       Check("space",          ("met2",)),
    "m2.4":       Check("enclosure",      ("met2", "via")),
    "m2.5":       Check("pair_enclosure", ("met2", "via")),
    "nwell.1":    Check("width",          ("nwell",)),
    "nwell.2a":   Check("space",          ("nwell",)),
    "n/psdm.5a":  Check("implant",        ("diff", "tap", "nsdm", "psdm")),
    "n/psdm.5b":  Check("implant",        ("tap", "diff", "nsdm", "psdm")),
}

METRICS = ("euclidian", "projection")

# ---- check kinds -----------------------------------------------------------


def number(value):
    """A Ruby float literal, because the deck reads a bare integer as database units."""
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def width(check, value):
    (shape,) = check.layers
    return [f"{shape}.width({value}, {check.metric})"], f"{shape} width below {value} um"


def space(check, value):
    (shape,) = check.layers
    return [f"{shape}.space({value}, {check.metric})"], f"{shape} space below {value} um"


def area(check, value):
    (shape,) = check.layers
    return [f"{shape}.with_area(nil, {value})"], f"{shape} area below {value} um2"


def cut(check, value):
    (shape,) = check.layers
    return ([f"{shape}.non_squares", f"{shape}.squares.without_bbox_width({value})"],
            f"{shape} other than a {value} um square")


# Overlap and touching count as a separation of zero. Edges of the first
# layer that it shares with the exempt layer are left out, because field
# poly meets the diffusion edge at every gate end.
def separation(check, value):
    first, second = check.layers
    if check.exempt:
        measured = f"{first}.edges.not({check.exempt}.edges).separation({second}.edges, {value}, {check.metric})"
    else:
        measured = f"{first}.separation({second}, {value}, {check.metric})"
    return [measured, f"{first}.and({second})"], f"{first} to {second} below {value} um"


# Any part of the inner layer outside the outer one is flagged as well,
# because the enclosing check does not see an inner edge that crosses or
# lies outside the outer layer.
def enclosure(check, value):
    outer, inner = check.layers
    return ([f"{outer}.enclosing({inner}, {value}, {check.metric})", f"{inner}.not({outer})"],
            f"{outer} enclosure of {inner} below {value} um")


# A cut passes when the outer layer covers it grown by the value on both
# sides along x, or on both sides along y.
def pair_enclosure(check, value):
    outer, inner = check.layers
    test = (f"{inner}.drc(if_all(primary.sized({value}, 0) - {outer}, "
            f"primary.sized(0, {value}) - {outer}))")
    return [test], f"{outer} enclosure of {inner} below {value} um on a side along x and on a side along y"


# Where the first layer crosses an edge of the second, it must carry on past
# that edge by the value. An edge flush with both layers counts as crossed.
def extension(check, value):
    shape, crossed = check.layers
    return ([f"{shape}.and({crossed}).edges.and({crossed}.edges).extended_out({value}).not({shape})"],
            f"{shape} extension past {crossed} below {value} um")


# Each diffusion is held to its own implant, and the edge it shares with a
# butting diffusion of the other kind is exempt.
def implant(check, value):
    inner, butting, *implants = check.layers
    tests = []
    for layer in implants:
        tests.append(f"{layer}.enclosing({inner}.overlapping({layer}), {value}, {check.metric})"
                     f".second_edges.not({inner}.edges.and({butting}.edges))")
        tests.append(f"{inner}.overlapping({layer}).not({layer})")
    tests.append(f"{inner}.not({implants[0]}.or({implants[1]}))")
    return tests, f"{' or '.join(implants)} enclosure of {inner} below {value} um"


# kind: (builder, number of layers, unit)
KINDS = {
    "width":          (width,          1, "um"),
    "space":          (space,          1, "um"),
    "area":           (area,           1, "um2"),
    "cut":            (cut,            1, "um"),
    "separation":     (separation,     2, "um"),
    "enclosure":      (enclosure,      2, "um"),
    "pair_enclosure": (pair_enclosure, 2, "um"),
    "extension":      (extension,      2, "um"),
    "implant":        (implant,        4, "um"),
}

# ---- deck ------------------------------------------------------------------

RULE_NAME = re.compile(r"[A-Za-z0-9_./-]+\Z")

DECK_HEADER = f"""\
# relaxed.drc: generated by {COMMAND} from the relaxed rule table
# Edit rules/relaxed_rules.csv or etchmargin/relaxed.py, never this file.
#
#   klayout -b -r relaxed.drc -rd input=GDS -rd report=LYRDB -rd topcell=CELL
#   klayout -b -r relaxed.drc -rd jobs=LIST
#
# A LIST holds one job per line: GDS, CELL and LYRDB separated by tabs.
"""

DECK_RUN = """\
# ---- run -------------------------------------------------------------------

# KLayout reads a relative report path from the folder of the GDS.
def relaxed_job(gds, cell, database)
  source(File.expand_path(gds), cell)
  report("relaxed rule DRC of #{cell}", File.expand_path(database))
  relaxed_checks
end

threads(1)
verbose(false)

if $jobs
  jobs = File.readlines($jobs, chomp: true).reject(&:empty?)
  raise "no job in #{$jobs}" if jobs.empty?
  jobs.each do |line|
    fields = line.split("\\t")
    raise "job line is not GDS, CELL and LYRDB: #{line}" if fields.size != 3
    relaxed_job(*fields)
  end
else
  raise "give -rd input, -rd topcell and -rd report, or -rd jobs" unless $input && $topcell && $report
  relaxed_job($input, $topcell, $report)
end
"""


def section(title, indent=0):
    return " " * indent + f"# ---- {title} " + "-" * max(4, 72 - indent - len(title))


def layer_numbers(kit=None):
    """(layer, datatype) of every drawn deck layer, from the kit's layer map."""
    kit = kit or tech.load()
    return {name: kit.layer(layer) for name, layer in DRAWN.items()}


def rule_lines(rule, check):
    """The deck lines of one rule."""
    if check.kind not in KINDS:
        raise BuildError(f"rule {rule.name}: unknown check kind {check.kind}")
    builder, count, unit = KINDS[check.kind]
    if len(check.layers) != count:
        raise BuildError(f"rule {rule.name}: a {check.kind} check takes {count} layers, "
                         f"{len(check.layers)} given")
    if rule.unit != unit:
        raise BuildError(f"rule {rule.name}: a {check.kind} check is in {unit}, the table value in {rule.unit}")
    if check.metric not in METRICS:
        raise BuildError(f"rule {rule.name}: unknown metric {check.metric}")
    tests, text = builder(check, number(rule.relaxed))
    label = f'"{rule.name}"'
    description = f'"{rule.name}: {text} (relaxed, kit {number(rule.kit)})"'
    lines = [f"  # {rule.name}"]
    lines += [f"  {test}.output({label}, {description})" for test in tests]
    return lines


def deck_text(kit=None):
    """The whole deck, with one check for every row of the rule table."""
    kit = kit or tech.load()

    known = set(DRAWN)
    for name, operation, first, second in DERIVED:
        if operation not in OPERATIONS or first not in known or second not in known:
            raise BuildError(f"derived layer {name}: {operation} of {first} and {second} cannot be formed")
        known.add(name)

    lines = [DECK_HEADER, "def relaxed_checks", "", section("drawn layers", 2)]
    width_name = max(len(name) for name in DRAWN)
    for name, (layer, datatype) in layer_numbers(kit).items():
        lines.append(f"  {name:<{width_name}} = input({layer}, {datatype})")

    lines += ["", section("derived layers", 2)]
    width_name = max(len(name) for name, *_ in DERIVED)
    for name, operation, first, second in DERIVED:
        lines.append(f"  {name:<{width_name}} = {first}.{operation}({second})")

    lines += ["", section("rules", 2)]
    for rule in kit.rules.values():
        if not RULE_NAME.match(rule.name):
            raise BuildError(f"rule {rule.name}: name cannot label a report section", kit.table, rule.line)
        check = RULES.get(rule.name)
        if check is None:
            raise BuildError(f"rule {rule.name}: the deck has no check for this rule", kit.table, rule.line)
        missing = [layer for layer in (*check.layers, check.exempt) if layer and layer not in known]
        if missing:
            raise BuildError(f"rule {rule.name}: layer {missing[0]} is not a deck layer", kit.table, rule.line)
        try:
            lines += [""] + rule_lines(rule, check)
        except BuildError as error:
            raise BuildError(str(error), kit.table, rule.line) from None

    lines += ["", "end", "", DECK_RUN]
    return "\n".join(lines)


def write_deck(target=None, kit=None):
    target = Path(target) if target is not None else REPORTS / "relaxed.drc"
    write_text(target, deck_text(kit))
    return target


# ---- inputs ----------------------------------------------------------------


@dataclass
class Job:
    name:       str
    gds:        Path
    cell:       str
    database:   Path
    report:     Path
    violations: list | None = None
    placements: tuple = ()
    origin:     tuple | None = None


def read_layout(path, kit=None):
    """(layout, top cell) of a GDS that holds shapes on the deck's layers."""
    path = Path(path)
    layout, tops, where = gds.read(path)
    if not tops:
        raise BuildError("empty GDS: no top cell", where)
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        top = named[0]
    elif len(tops) == 1:
        top = tops[0]
    else:
        raise BuildError(f"{len(tops)} top cells and none is named {path.stem}", where)

    for layer, datatype in layer_numbers(kit).values():
        index = layout.find_layer(layer, datatype)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            return layout, top
    raise BuildError(f"empty GDS: cell {top.name} holds no shape on a checked layer", where)


def cell_job(path, folder, kit=None):
    path = Path(path)
    layout, top = read_layout(path, kit)
    return Job(path.stem, path, top.name, folder / f"{path.stem}.lyrdb", folder / f"{path.stem}.rpt")


# ---- abutted pairs ---------------------------------------------------------


@dataclass
class Outline:
    name:     str
    layout:   kdb.Layout
    cell:     kdb.Cell
    boundary: kdb.Box


def outline(path, kit=None):
    """A cell and its boundary, read from its areaid.standardc shape."""
    kit = kit or tech.load()
    layout, top = read_layout(path, kit)
    index = layout.find_layer(*kit.layer(BOUNDARY))
    region = kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()
    if region.is_empty():
        raise BuildError(f"cell {top.name} has no {BOUNDARY} shape, so its edges are unknown",
                         cellspec.shown(path))
    return Outline(Path(path).stem, layout, top, region.bbox())


def copy_flat(source, trans, layout, top):
    """Every shape of a cell, transformed, into one flat top cell."""
    for index in source.layout.layer_indexes():
        target_index = layout.layer(source.layout.get_info(index))
        shapes = source.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            top.shapes(target_index).insert(shapes.shape(), kdb.ICplxTrans(trans) * shapes.trans())
            shapes.next()


def write_layout(layout, target):
    temporary = temporary_beside(target, ".gds")
    try:
        layout.write(str(temporary))
        replace_from(temporary, target)
    finally:
        temporary.unlink(missing_ok=True)


MIRROR = kdb.Trans(kdb.Trans.M90)

# Left mirrored, right mirrored. Mirroring both is the mirror image of the
# pair taken the other way round, so it is left out.
ORIENTATIONS = ((False, False), (False, True), (True, False))


def pair_name(left, right, left_mirrored, right_mirrored):
    return (left.name + ("_mirrored" if left_mirrored else "") + "__"
            + right.name + ("_mirrored" if right_mirrored else ""))


def abut(left, right, left_mirrored, right_mirrored, target):
    """Write two cells side by side, boundary on boundary, flat in one top cell."""
    if left.layout.dbu != right.layout.dbu:
        raise BuildError(f"{left.name} and {right.name} differ in database unit")
    if left.boundary.height() != right.boundary.height():
        raise BuildError(f"{left.name} and {right.name} differ in height, so they do not share a row")

    left_trans = MIRROR if left_mirrored else kdb.Trans()
    left_box = left.boundary.transformed(left_trans)
    left_trans = kdb.Trans(left.boundary.left - left_box.left, 0) * left_trans
    left_box = left.boundary.transformed(left_trans)

    right_trans = MIRROR if right_mirrored else kdb.Trans()
    right_box = right.boundary.transformed(right_trans)
    right_trans = kdb.Trans(left_box.right - right_box.left, left_box.bottom - right_box.bottom) * right_trans

    name = pair_name(left, right, left_mirrored, right_mirrored)
    layout = kdb.Layout()
    layout.dbu = left.layout.dbu
    top = layout.create_cell(name)
    copy_flat(left, left_trans, layout, top)
    copy_flat(right, right_trans, layout, top)
    write_layout(layout, target)
    return name


def pair_jobs(outlines, folder):
    """One job for every ordered pair of cells in every orientation."""
    jobs = []
    for left in outlines:
        for right in outlines:
            for left_mirrored, right_mirrored in ORIENTATIONS:
                name = pair_name(left, right, left_mirrored, right_mirrored)
                gds = Path(folder) / f"{name}.gds"
                abut(left, right, left_mirrored, right_mirrored, gds)
                jobs.append(Job(name, gds, name, gds.with_suffix(".lyrdb"), gds.with_suffix(".rpt")))
    return jobs


# ---- stacked pairs ---------------------------------------------------------


FLIP = kdb.Trans(kdb.Trans.M0)

# shared rail: (lower cell flipped about x, upper cell flipped about x)
RAILS = {
    "vpwr": (False, True),
    "vgnd": (True,  False),
}


@dataclass(frozen=True)
class Placement:
    name:   str
    origin: tuple
    left:   float
    right:  float


def placed_at(side, flipped, x, y):
    """Transformation that puts a cell's boundary, flipped about x or not, with its lower left corner at x, y."""
    trans = FLIP if flipped else kdb.Trans()
    box = side.boundary.transformed(trans)
    return kdb.Trans(x - box.left, y - box.bottom) * trans


# Near a shared rail a cell holds its rails, the rail mcon on the site pitch,
# and well and implant bands along its whole width. A device shape nearer
# the rail than half its spacing meets its own mirror image when the cell is
# stacked on itself with the edges aligned. A sideways offset changes where
# the side edges fall, past which nwell and implants reach, so the cells are
# placed with left edges together, with right edges together, and with each
# left edge over the other cell by half the narrower cell. Cells that would
# meet at a corner only are not placed, because a filled row puts a third
# cell on the rail beside them. A pair reflected about the shared rail is
# the same pair with lower and upper swapped and the offset negated, so each
# unordered pair is stacked once.
def offsets(lower, upper, site):
    """Offsets in database units of the upper cell's left edge from the lower cell's."""
    lower_width, upper_width = lower.boundary.width(), upper.boundary.width()
    shift = max(1, min(lower_width, upper_width) // site // 2) * site
    chosen = []
    for offset in (0, lower_width - upper_width, shift, -shift):
        shared = min(lower_width, offset + upper_width) - max(0, offset)
        if shared > 0 and offset not in chosen:
            chosen.append(offset)
    return chosen


def stack(lower, upper, target, gap):
    """Write every placement of a stacked pair in one flat top cell, GAP database units apart."""
    if lower.layout.dbu != upper.layout.dbu:
        raise BuildError(f"{lower.name} and {upper.name} differ in database unit")
    if lower.boundary.height() != upper.boundary.height():
        raise BuildError(f"{lower.name} and {upper.name} differ in height, so they do not share a rail")
    dbu = lower.layout.dbu
    height = lower.boundary.height()
    site = round(template.SITE_WIDTH / dbu)

    name = f"{lower.name}__{upper.name}"
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    placements = []
    start = 0
    for rail, (lower_flipped, upper_flipped) in RAILS.items():
        for offset in offsets(lower, upper, site):
            lower_trans = placed_at(lower, lower_flipped, 0, 0)
            upper_trans = placed_at(upper, upper_flipped, offset, height)
            extent = lower.cell.bbox().transformed(lower_trans) + upper.cell.bbox().transformed(upper_trans)
            shift = kdb.Trans(start - extent.left, 0)
            copy_flat(lower, shift * lower_trans, layout, top)
            copy_flat(upper, shift * upper_trans, layout, top)
            placements.append(Placement(f"{name}__{rail}_{um(offset * dbu)}", (round(shift.disp.x * dbu, 4), 0.0),
                                        round(start * dbu, 4), round((start + extent.width()) * dbu, 4)))
            start += extent.width() + gap

    write_layout(layout, target)
    return name, tuple(placements)


# Placements stand apart by twice the longest length rule of the table, so
# that no check reaches from one to the next.
def stacked_jobs(outlines, folder, kit=None):
    """One job for every unordered pair of cells, holding each stacked placement of it."""
    kit = kit or tech.load()
    reach = max(rule.relaxed for rule in kit.rules.values() if rule.unit == "um")
    jobs = []
    for index, lower in enumerate(outlines):
        for upper in outlines[index:]:
            gds = Path(folder) / f"{lower.name}__{upper.name}.gds"
            name, placements = stack(lower, upper, gds, round(2 * reach / lower.layout.dbu))
            jobs.append(Job(name, gds, name, gds.with_suffix(".lyrdb"), gds.with_suffix(".rpt"),
                            placements=placements))
    return jobs


def unstack(job):
    """One job for each placement of a checked pair, its places taken from the lower cell's corner."""
    found = {placement.name: [] for placement in job.placements}
    for violation in job.violations:
        middle = (violation.x0 + violation.x1) / 2
        placement = next((placement for placement in job.placements
                          if placement.left <= middle <= placement.right), None)
        if placement is None:
            raise BuildError(f"{violation.rule} at x {um(middle)} um lies in no placement",
                             cellspec.shown(job.database))
        x, y = placement.origin
        found[placement.name].append(Violation(violation.rule,
                                               round(violation.x0 - x, 4), round(violation.y0 - y, 4),
                                               round(violation.x1 - x, 4), round(violation.y1 - y, 4)))
    return [Job(placement.name, job.gds, job.cell, job.database, job.report.with_name(f"{placement.name}.rpt"),
                found[placement.name], origin=placement.origin)
            for placement in job.placements]


# ---- running ---------------------------------------------------------------

OUTPUT = re.compile(r'\.output\("([^"]+)"')


def deck_rules(deck):
    """Rule names in the order the deck checks them."""
    deck = Path(deck)
    try:
        text = deck.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise BuildError("deck not found", cellspec.shown(deck)) from None
    names = []
    for line in text.splitlines():
        match = OUTPUT.search(line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    if not names:
        raise BuildError("deck checks no rule", cellspec.shown(deck))
    return names


def run(jobs, deck):
    """Run the deck once over every job and read back each report."""
    if not jobs:
        return jobs
    deck = Path(deck)
    rules = deck_rules(deck)
    for job in jobs:
        if "\t" in f"{job.gds}{job.cell}{job.database}":
            raise BuildError(f"job {job.name}: a path or cell name holds a tab")
        job.database.parent.mkdir(parents=True, exist_ok=True)
        job.database.unlink(missing_ok=True)

    listing = temporary_beside(deck.parent / "jobs.txt")
    try:
        listing.write_text("".join(f"{job.gds.resolve()}\t{job.cell}\t{job.database.resolve()}\n"
                                   for job in jobs))
        command = [KLAYOUT, "-b", "-r", str(deck.resolve()), "-rd", f"jobs={listing.resolve()}"]
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise BuildError(f"cannot start {KLAYOUT}: {error}") from None
    finally:
        listing.unlink(missing_ok=True)

    if done.returncode != 0:
        output = (done.stderr + done.stdout).splitlines()
        errors = [line for line in output if line.startswith("ERROR")]
        detail = errors[0] if errors else (output or ["no message"])[-1]
        raise BuildError(f"{KLAYOUT} failed with status {done.returncode}: {detail}", cellspec.shown(deck))

    for job in jobs:
        job.violations = read_database(job.database, job.cell, rules)
    return jobs


# ---- report database -------------------------------------------------------


@dataclass(frozen=True)
class Violation:
    rule: str
    x0:   float
    y0:   float
    x1:   float
    y1:   float


SHAPES    = ("polygon", "edge-pair", "edge", "box")
NUMBER    = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT     = re.compile(rf"({NUMBER}),({NUMBER})")
SEPARATOR = re.compile(r"[\s();/|]*")


def report_title(cell):
    return f"relaxed rule DRC of {cell}"


def category_name(text):
    """A category reference as KLayout writes it, quoted when the name holds a dot."""
    text = (text or "").strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return re.sub(r"\\(.)", r"\1", text[1:-1])
    return text


def place(text, where):
    """Bounding box in um of one report value."""
    kind, _, body = (text or "").partition(":")
    points = [(float(x), float(y)) for x, y in POINT.findall(body)]
    if kind.strip() not in SHAPES or not points or not SEPARATOR.fullmatch(POINT.sub("", body)):
        raise BuildError(f"unparsed report value {text!r}", where)
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def read_database(path, cell, rules):
    """Every violation in one KLayout report database, which must hold every rule."""
    path = Path(path)
    where = cellspec.shown(path)
    if not path.is_file():
        raise BuildError(f"{KLAYOUT} wrote no report for {cell}", where)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BuildError(f"report is not a report database ({error})", where) from None
    if root.tag != "report-database":
        raise BuildError(f"report is not a report database (root {root.tag})", where)

    # KLayout keeps the first job's cell name in every later report of one
    # run, so a report is matched to its job by the title the deck gives it.
    title = (root.findtext("description") or "").strip()
    if title != report_title(cell):
        raise BuildError(f"report is titled {title!r}, not {report_title(cell)!r}", where)

    names = [category_name(node.findtext("name")) for node in root.findall("categories/category")]
    missing = [rule for rule in rules if rule not in names]
    if missing:
        raise BuildError(f"report has no section for {missing[0]}", where)
    unknown = [name for name in names if name not in rules]
    if unknown:
        raise BuildError(f"report section {unknown[0]} is no rule of the deck", where)

    found = []
    for item in root.findall("items/item"):
        rule = category_name(item.findtext("category"))
        if rule not in rules:
            raise BuildError(f"report item in unknown section {rule!r}", where)
        boxes = [place(value.text, where) for value in item.findall("values/value")]
        if not boxes:
            raise BuildError(f"report item of {rule} has no shape", where)
        found.append(Violation(rule, min(box[0] for box in boxes), min(box[1] for box in boxes),
                               max(box[2] for box in boxes), max(box[3] for box in boxes)))
    order = {rule: index for index, rule in enumerate(rules)}
    return sorted(found, key=lambda violation: (order[violation.rule], violation.y0, violation.x0))


# ---- reports ---------------------------------------------------------------


def um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def report_text(job, deck, rule_count):
    lines = [report_title(job.name), "",
             f"gds         {cellspec.shown(job.gds)}",
             f"cell        {job.cell}",
             *([f"origin      {um(job.origin[0])}, {um(job.origin[1])} µm (lower cell corner, places are from here)"]
               if job.origin is not None else []),
             f"deck        {cellspec.shown(deck)}",
             f"rules       {rule_count}",
             f"violations  {len(job.violations)}"]
    if not job.violations:
        return "\n".join(lines) + "\n"

    counts = {}
    for violation in job.violations:
        counts[violation.rule] = counts.get(violation.rule, 0) + 1
    width_rule = max(len("rule"), *(len(rule) for rule in counts))
    lines += ["", f"{'rule':<{width_rule}}  count"]
    lines += [f"{rule:<{width_rule}}  {count:>5}" for rule, count in counts.items()]

    lines += ["", f"{'rule':<{width_rule}}  " + "  ".join(f"{title:>8}" for title in ("x0 µm", "y0 µm", "x1 µm", "y1 µm"))]
    for violation in job.violations:
        values = (violation.x0, violation.y0, violation.x1, violation.y1)
        lines.append(f"{violation.rule:<{width_rule}}  " + "  ".join(f"{um(value):>8}" for value in values))
    return "\n".join(lines) + "\n"


def error_text(name, error):
    return f"{report_title(name)}\n\nnot checked: {error}\n"


# ---- command ---------------------------------------------------------------


def default_inputs():
    return [BUILT / f"{cell}.gds" for cell in cellspec.all_cells()]


def not_checked(name, error, report):
    print(f"{NAME}: {error}", file=sys.stderr)
    write_text(report, error_text(name, error))
    print(f"{name}: not checked")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Check cell layouts at the relaxed rule values.")
    parser.add_argument("gds", nargs="*", type=Path, help="cell GDS (default build/gds/CELL.gds of every cell)")
    pairs = parser.add_mutually_exclusive_group()
    pairs.add_argument("--abutted", action="store_true",
                       help="check every ordered pair of the cells abutted side by side instead of each cell")
    pairs.add_argument("--stacked", action="store_true",
                       help="check every pair of the cells stacked in rows that share a rail instead of each cell")
    parser.add_argument("--reports", type=Path, default=REPORTS, help="report folder (default build/checks/relaxed)")
    parser.add_argument("--table", type=Path, help="relaxed rule table (default rules/relaxed_rules.csv)")
    options = parser.parse_args(arguments)

    inputs = options.gds or default_inputs()
    labels = [path.stem for path in inputs]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        parser.error(f"two inputs share the report name {repeated[0]}")

    try:
        kit = tech.load(table=options.table) if options.table else tech.load()
        deck = write_deck(options.reports / "relaxed.drc", kit)
        rules = deck_rules(deck)
    except BuildError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        print(f"{NAME.upper()} FAIL")
        return 1

    if options.abutted:
        folder = options.reports / "abutted"
    elif options.stacked:
        folder = options.reports / "stacked"
    else:
        folder = options.reports
    paired = options.abutted or options.stacked
    passed = True
    loaded = []
    for path, label in zip(inputs, labels):
        try:
            loaded.append(outline(path, kit) if paired else cell_job(path, folder, kit))
        except BuildError as error:
            not_checked(label, error, folder / f"{label}.rpt")
            passed = False

    try:
        if options.abutted:
            jobs = pair_jobs(loaded, folder)
        elif options.stacked:
            jobs = stacked_jobs(loaded, folder, kit)
        else:
            jobs = loaded
    except BuildError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        print(f"{NAME.upper()} FAIL")
        return 1

    try:
        run(jobs, deck)
    except BuildError as error:
        for job in jobs:
            not_checked(job.name, error, job.report)
        print(f"{NAME.upper()} FAIL")
        return 1

    if options.stacked:
        try:
            jobs = [placement for job in jobs for placement in unstack(job)]
        except BuildError as error:
            print(f"{NAME}: {error}", file=sys.stderr)
            print(f"{NAME.upper()} FAIL")
            return 1

    for job in jobs:
        write_text(job.report, report_text(job, deck, len(rules)))
        print(f"{job.name}: {plural(len(job.violations), 'violation')}")
        passed = passed and not job.violations

    print(f"{NAME.upper()} {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
