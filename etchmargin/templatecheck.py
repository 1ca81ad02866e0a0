# ----------------------------------------------------------------------------
# templatecheck.py: cell layouts against the row template
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from etchmargin import ROOT, gds as gdsfile, pins, spec as cellspec, tech, template
from etchmargin.errors import BuildError
from etchmargin.output import write_text

NAME     = "template"
REPORTS  = ROOT / "build" / "checks" / NAME
BUILT    = ROOT / "build" / "gds"
NETLISTS = ROOT / "cdl"

WELLTAP  = "CORE WELLTAP"
MODELS   = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
LAYERS   = ("areaid.standardc", "met1.drawing", "li1.drawing", "li1.label",
            "nwell.drawing", "nsdm.drawing", "psdm.drawing")

# far past any cell, in database units
FAR      = 10 ** 8


# ---- findings --------------------------------------------------------------


@dataclass(frozen=True)
class Finding:
    item:     str
    expected: str
    found:    str
    ok:       bool


@dataclass(frozen=True)
class Result:
    cell:     str
    gds:      str
    cdl:      str
    layout:   str
    width:    str
    findings: tuple

    @property
    def violations(self):
        return [finding for finding in self.findings if not finding.ok]


def um(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def units(value, dbu, what):
    """um to database units; a template value off the GDS grid cannot be compared."""
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise BuildError(f"{what} {um(value)} um is off the {um(dbu)} um database grid of the GDS")
    return int(round(steps))


def box_text(box, dbu):
    return (f"x {um(box.left * dbu)} to {um(box.right * dbu)}, "
            f"y {um(box.bottom * dbu)} to {um(box.top * dbu)}")


def region_text(region, dbu, empty="none"):
    polygons = list(region.each())
    if not polygons:
        return empty
    parts = []
    for polygon in sorted(polygons, key=lambda item: (item.bbox().bottom, item.bbox().left)):
        text = box_text(polygon.bbox(), dbu)
        parts.append(text if polygon.is_box() else f"{polygon.num_points()}-point polygon over {text}")
    return "; ".join(parts)


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# ---- reading the GDS -------------------------------------------------------


class Drawing:
    """The one top cell of a GDS, its shapes by kit layer name."""

    def __init__(self, gds, kit=None):
        path = Path(gds)
        if path.is_file() and path.stat().st_size == 0:
            raise BuildError("GDS is empty (0 bytes)", cellspec.shown(path))
        self.layout, self.cell, self.where = gdsfile.single_top(path)
        if self.cell.is_empty():
            raise BuildError(f"cell {self.cell.name} has no shapes", self.where)
        self.dbu = self.layout.dbu

        # Every layer is looked up before any is read, so that a name missing
        # from the kit's map fails even when the cell lacks that layer.
        kit = tech.load() if kit is None else kit
        self.indexes = {}
        for name in LAYERS:
            layer, datatype = kit.layer(name)
            self.indexes[name] = self.layout.find_layer(kdb.LayerInfo(layer, datatype))

    def region(self, name):
        index = self.indexes[name]
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).merged()

    def polygons(self, name):
        """Every shape of the layer as drawn, before merging."""
        index = self.indexes[name]
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        shapes.shape_flags = kdb.Shapes.SRegions
        while not shapes.at_end():
            found.append(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
        return found

    def labels(self, name):
        """(text, point) of every label in the top cell."""
        index = self.indexes[name]
        if index is None:
            return []
        return [(shape.text.string, shape.text.trans.disp)
                for shape in self.cell.shapes(index).each(kdb.Shapes.STexts)]


# ---- reading the CDL -------------------------------------------------------


@dataclass(frozen=True)
class Device:
    name:  str
    model: str
    line:  int


def logical_lines(text, where):
    """(line number, text) with continuation lines joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BuildError("continuation line with nothing to continue", where, number)
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def device_line(words, number, where):
    """The Device of one M or X line; anything that does not parse fails."""
    name = words[0]
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    for word in words[first_parameter:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value:
            raise BuildError(f"cannot parse parameter '{word}' of {name}", where, number)
    terminals = words[1:first_parameter]

    if name[0] in "Mm":
        if len(terminals) != 5:
            raise BuildError(f"{name} needs four nodes and a model, found {len(terminals)} words before "
                             f"its parameters", where, number)
    else:
        if len(terminals) >= 2 and terminals[-2] == "/":
            terminals = terminals[:-2] + terminals[-1:]
        if len(terminals) < 2 or "/" in terminals:
            raise BuildError(f"{name} needs nodes and a subcircuit name", where, number)
    return Device(name, terminals[-1], number)


def read_cdl(path, cell):
    """Every device line of the CDL and the elements that are no device of a model."""
    path = Path(path)
    where = cellspec.shown(path)
    if not path.is_file():
        raise BuildError("CDL not found", where)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BuildError(f"cannot read CDL: {error}", where) from None

    devices, others, subcircuits = [], [], []
    inside = None
    for number, line in logical_lines(text, where):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise BuildError(f".SUBCKT inside .SUBCKT {inside}", where, number)
            if len(words) < 2:
                raise BuildError(".SUBCKT without a name", where, number)
            inside = words[1]
            subcircuits.append(inside)
        elif keyword == ".ends":
            if inside is None:
                raise BuildError(".ENDS without .SUBCKT", where, number)
            if len(words) > 2 or (len(words) == 2 and words[1] != inside):
                raise BuildError(f".ENDS does not close {inside}", where, number)
            inside = None
        elif inside is None:
            raise BuildError(f"cannot parse line outside a subcircuit: {line}", where, number)
        elif keyword[0] in "mx":
            devices.append(device_line(words, number, where))
        elif keyword[0].isalpha():
            others.append(Device(words[0], f"{words[0][0].upper()} element", number))
        else:
            raise BuildError(f"cannot parse line: {line}", where, number)
    if inside is not None:
        raise BuildError(f".SUBCKT {inside} has no .ENDS", where)
    if cell not in subcircuits:
        raise BuildError(f"no .SUBCKT {cell}", where)
    return devices, others


# ---- items -----------------------------------------------------------------


def exact(item, found, expected, dbu):
    """A layer that must equal its template shapes to the database unit."""
    extra = found - expected
    missing = expected - found
    text = region_text(found, dbu)
    if not extra.is_empty():
        text += f" (extra {region_text(extra, dbu)})"
    if not missing.is_empty():
        text += f" (missing {region_text(missing, dbu)})"
    return Finding(item, region_text(expected, dbu), text, extra.is_empty() and missing.is_empty())


def boundary_items(drawing, width, height):
    dbu = drawing.dbu
    box = kdb.Box(0, 0, width, height)
    shapes = drawing.polygons("areaid.standardc")
    found = "; ".join(box_text(shape.bbox(), dbu) + ("" if shape.is_box() else " (not a rectangle)")
                      for shape in shapes) or "none"
    if len(shapes) > 1:
        found = f"{len(shapes)} shapes: {found}"
    ok = len(shapes) == 1 and shapes[0].is_box() and shapes[0].bbox() == box
    return [Finding("areaid.standardc", f"one rectangle {box_text(box, dbu)}", found, ok)]


def width_items(drawing, spec, site):
    """Sites and tapless limit of the width drawn by areaid.standardc."""
    dbu = drawing.dbu
    shapes = drawing.polygons("areaid.standardc")
    spec_width = spec.sites * site
    expected = f"{plural(spec.sites, 'site')} of {um(site * dbu)} um, {um(spec_width * dbu)} um"
    findings = []

    # The spec width stands in for the tapless limit when nothing was drawn.
    if len(shapes) != 1:
        findings.append(Finding("width", expected, "not measured, needs exactly one areaid.standardc shape", False))
        drawn, source = spec_width, " from the spec"
    else:
        source = ""
        drawn = shapes[0].bbox().width()
        sites, rest = divmod(drawn, site)
        if rest:
            found = f"{um(drawn * dbu)} um, {drawn / site:.3f} sites (not a whole number)"
        else:
            found = f"{plural(sites, 'site')}, {um(drawn * dbu)} um"
        findings.append(Finding("width", expected, found, rest == 0 and sites == spec.sites))

    if spec.lef_class != WELLTAP:
        limit = units(template.TAPLESS_WIDTH_MAX, dbu, "tapless width limit")
        findings.append(Finding("tapless width", f"at most {um(limit * dbu)} um ({spec.lef_class})",
                                f"{um(drawn * dbu)} um{source}", drawn <= limit))
    return findings


def met1_rail(drawing, item, box):
    """Every met1 joined to the rail, which must be exactly the rail."""
    band = kdb.Region(box)
    joined = drawing.region("met1.drawing").interacting(band)
    return exact(item, joined, band, drawing.dbu)


def li1_rail(drawing, item, box, width, below):
    """The li1 rail, its band covered and its ends exact, with straps allowed inside the cell.

    Source straps merge with the rail, so the rail cannot be compared as one
    shape. It must cover its band, reach no further out than the band, and
    be exactly the band in a one-unit column at each side edge. Every other
    shape keeps half its spacing from the side edges ("Row template of the
    etm_ cells", section 4.1), so a rail grown along its length shows there.
    """
    dbu = drawing.dbu
    band = kdb.Region(box)
    li1 = drawing.region("li1.drawing")
    joined = li1.interacting(band)
    inside = kdb.Box(0, box.bottom, width, FAR) if below else kdb.Box(0, -FAR, width, box.top)

    departures = []
    missing = band - li1
    if not missing.is_empty():
        departures.append(f"band not covered at {region_text(missing, dbu)}")
    outside = joined - kdb.Region(inside)
    if not outside.is_empty():
        departures.append(f"reaches out to {region_text(outside, dbu)}")
    for side, x in (("left", 0), ("right", width - 1)):
        column = kdb.Region(kdb.Box(x, -FAR, x + 1, FAR))
        profile = joined & column
        if not (profile ^ (band & column)).is_empty():
            spans = "; ".join(f"y {um(polygon.bbox().bottom * dbu)} to {um(polygon.bbox().top * dbu)}"
                              for polygon in profile.each()) or "none"
            departures.append(f"{spans} at the {side} edge")
    found = "; ".join(departures) if departures else box_text(box, dbu)
    return Finding(item, f"{box_text(box, dbu)}, full width", found, not departures)


def well_items(drawing, width, dbu):
    side = units(template.NWELL_SIDE, dbu, "nwell side")
    bottom, top = (units(value, dbu, "nwell edge") for value in template.NWELL_Y)
    expected = kdb.Region(kdb.Box(-side, bottom, width + side, top))
    return [exact("nwell", drawing.region("nwell.drawing"), expected, dbu)]


def implant_boxes(welltap, width, height, dbu):
    """{layer: [boxes]} of the implant layout of the cell's class."""
    low, high = (units(value, dbu, "implant edge") for value in template.IMPLANT_Y)
    if not welltap:
        split = units(template.IMPLANT_SPLIT, dbu, "implant split")
        return {"nsdm.drawing": [kdb.Box(0, low, width, split)],
                "psdm.drawing": [kdb.Box(0, split, width, high)]}
    strip = units(template.WELLTAP_EDGE_STRIP, dbu, "welltap strip")
    psdm_top = units(template.WELLTAP_PSDM_TOP, dbu, "welltap psdm top")
    nsdm_base = units(template.WELLTAP_NSDM_BASE, dbu, "welltap nsdm base")
    return {"nsdm.drawing": [kdb.Box(0, low, width, strip), kdb.Box(0, nsdm_base, width, height - strip)],
            "psdm.drawing": [kdb.Box(0, strip, width, psdm_top), kdb.Box(0, height - strip, width, high)]}


def implant_items(drawing, welltap, width, height):
    findings = []
    for layer, boxes in implant_boxes(welltap, width, height, drawing.dbu).items():
        expected = kdb.Region()
        for box in boxes:
            expected.insert(box)
        findings.append(exact(layer.split(".")[0], drawing.region(layer), expected, drawing.dbu))
    return findings


def pin_items(drawing, spec, width_um):
    dbu = drawing.dbu
    li1 = list(drawing.region("li1.drawing").each())
    labels = drawing.labels("li1.label")
    expected = f"at least {template.PIN_LANDINGS_MIN} mcon landings on track crossings"
    findings = []
    for pin in spec.pins:
        if pin.use != "signal":
            continue
        item = f"pin {pin.name}"
        points = [point for text, point in labels if text == pin.name]
        if not points:
            findings.append(Finding(item, expected, "no label on li1.label", False))
            continue
        shapes = [polygon for polygon in li1 if any(polygon.inside(point) for point in points)]
        if not shapes:
            findings.append(Finding(item, expected, "label on no li1.drawing shape", False))
            continue
        found = pins.landings(shapes, width_um, dbu)
        crossings = ", ".join(f"({um(x)}, {um(y)})" for x, y in found)
        text = plural(len(found), "landing") + (f" at {crossings}" if found else "")
        findings.append(Finding(item, expected, text, len(found) >= template.PIN_LANDINGS_MIN))
    return findings


def device_items(cdl, cell):
    devices, others = read_cdl(cdl, cell)
    expected = " or ".join(MODELS)
    findings = []
    for device in devices + others:
        if device.model.lower() not in MODELS:
            findings.append(Finding(f"device {device.name}", expected, f"{device.model} (line {device.line})", False))
    if not findings:
        found = plural(len(devices), "device") + " of those models" if devices else "no devices"
        findings.append(Finding("devices", expected, found, True))
    return findings


# ---- one cell --------------------------------------------------------------


def check(gds, spec=None, cdl=None, kit=None, netlists=NETLISTS):
    """Every template item of one cell GDS, as a Result."""
    drawing = Drawing(gds, kit)
    if spec is None:
        path = cellspec.spec_path(drawing.cell.name)
        if not path.is_file():
            raise BuildError(f"no spec for cell {drawing.cell.name} ({cellspec.shown(path)})", drawing.where)
        spec = cellspec.load(path)
    if drawing.cell.name != spec.name:
        raise BuildError(f"cell {drawing.cell.name} in the GDS, spec of {spec.name}", drawing.where)
    cdl = Path(cdl) if cdl is not None else Path(netlists) / f"{spec.name}.cdl"

    dbu = drawing.dbu
    site = units(template.SITE_WIDTH, dbu, "site width")
    height = units(template.ROW_HEIGHT, dbu, "row height")
    width = spec.sites * site
    welltap = spec.lef_class == WELLTAP
    metal = units(template.RAIL_MET1_HALF, dbu, "met1 rail half width")
    strip = units(template.RAIL_LI1_HALF, dbu, "li1 rail half width")

    # boundary
    findings = boundary_items(drawing, width, height)
    findings += width_items(drawing, spec, site)

    # rails
    for rail, y in (("VGND", 0), ("VPWR", height)):
        findings.append(met1_rail(drawing, f"met1 rail {rail}", kdb.Box(0, y - metal, width, y + metal)))
    for rail, y in (("VGND", 0), ("VPWR", height)):
        findings.append(li1_rail(drawing, f"li1 rail {rail}", kdb.Box(0, y - strip, width, y + strip),
                                 width, rail == "VGND"))

    # wells and implants
    findings += well_items(drawing, width, dbu)
    findings += implant_items(drawing, welltap, width, height)

    # pins and devices
    findings += pin_items(drawing, spec, spec.sites * template.SITE_WIDTH)
    findings += device_items(cdl, spec.name)

    layout = "tap implants" if welltap else "logic implants"
    return Result(cell=spec.name, gds=drawing.where, cdl=cellspec.shown(cdl),
                  layout=f"{spec.lef_class}, {layout}", width=f"{um(width * dbu)} um, {plural(spec.sites, 'site')}",
                  findings=tuple(findings))


# ---- report ----------------------------------------------------------------


def report(result):
    lines = [
        f"template check of {result.cell}",
        "",
        f"gds        {result.gds}",
        f"cdl        {result.cdl}",
        f"class      {result.layout}",
        f"width      {result.width}",
        "comparison exact at the database unit of the GDS",
        "",
    ]
    item_width = max(len(finding.item) for finding in result.findings)
    for finding in result.findings:
        state = "ok  " if finding.ok else "FAIL"
        lines.append(f"{state}  {finding.item:<{item_width}}  expected {finding.expected}")
        lines.append(f"      {'':<{item_width}}  found    {finding.found}")
    lines += ["", f"{result.cell}: {plural(len(result.violations), 'violation')}", ""]
    return "\n".join(lines)


def error_report(label, error):
    return f"template check of {label}\n\nnot checked: {error}\n"


# ---- command line ----------------------------------------------------------


def default_inputs():
    cells = cellspec.all_cells()
    if not cells:
        raise BuildError("no cells with a spec.toml under cells/")
    return [BUILT / f"{cell}.gds" for cell in cells]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m etchmargin.templatecheck",
                                     description="Check cell layouts against the row template.")
    parser.add_argument("gds", nargs="*", type=Path, help="cell GDS (default build/gds/CELL.gds of every cell)")
    parser.add_argument("--cdl", type=Path, default=NETLISTS, help="folder of CELL.cdl (default cdl/)")
    parser.add_argument("--reports", type=Path, default=REPORTS, help="report folder (default build/checks/template)")
    options = parser.parse_args(arguments)

    try:
        inputs = options.gds or default_inputs()
    except BuildError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        print(f"{NAME.upper()} FAIL")
        return 1
    labels = [path.stem for path in inputs]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        parser.error(f"two inputs share the report name {repeated[0]}")

    passed = True
    for path, label in zip(inputs, labels):
        target = options.reports / f"{label}.rpt"
        try:
            result = check(path, netlists=options.cdl)
        except BuildError as error:
            print(f"{NAME}: {error}", file=sys.stderr)
            write_text(target, error_report(label, error))
            print(f"{label}: not checked")
            passed = False
            continue
        write_text(target, report(result))
        print(f"{label}: {plural(len(result.violations), 'violation')}")
        passed = passed and not result.violations

    print(f"{NAME.upper()} {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
