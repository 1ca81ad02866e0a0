#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mutate.py: layout mutants made from a built cell GDS
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from etchmargin import ROOT, output, tech
from etchmargin.errors import BuildError

CASES   = Path(__file__).resolve().parent
BUILT   = ROOT / "build" / "gds"
MUTANTS = ROOT / "build" / "mutants"

CHECKS     = ("relaxed_drc", "template")
EDGES      = ("left", "bottom", "right", "top")
OPERATIONS = {"move": ("dx", "dy"), "delete": (), "grow": ("edge", "by")}

SECTIONS   = {"case", "edit", "effect"}
CASE_KEYS  = ("cell", "summary", "departs", "check")
RULE_KEY   = "rule"
EDIT_KEYS  = {"layer", "window", "count", "operation"}


# ---- case file -------------------------------------------------------------


@dataclass(frozen=True)
class Edit:
    layer:     str
    window:    tuple
    count:     int
    operation: str
    values:    dict


@dataclass(frozen=True)
class Case:
    name:    str
    path:    Path
    cell:    str
    summary: str
    departs: str
    check:   str
    rule:    str | None
    edits:   tuple
    effect:  dict


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def case_file(case):
    """case.toml of a case given by name, folder or file."""
    path = Path(case)
    if path.is_dir():
        path = path / "case.toml"
    elif not path.suffix and not path.exists():
        path = CASES / case / "case.toml"
    if not path.is_file():
        raise BuildError("no case file", path)
    return path


def load_case(case):
    path = case_file(case)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BuildError(f"not a case file ({error})", path) from None

    unknown = sorted(set(data) - SECTIONS)
    if unknown:
        raise BuildError(f"unknown section {unknown[0]}", path)
    if not isinstance(data.get("case"), dict):
        raise BuildError("no [case] table", path)
    head = data["case"]
    unknown = sorted(set(head) - {*CASE_KEYS, RULE_KEY})
    if unknown:
        raise BuildError(f"unknown key case.{unknown[0]}", path)
    missing = [key for key in CASE_KEYS if key not in head]
    if missing:
        raise BuildError(f"case.{missing[0]} is missing", path)
    for key, value in head.items():
        if not isinstance(value, str) or not value.strip():
            raise BuildError(f"case.{key} must be a non-empty string", path)
    if head["check"] not in CHECKS:
        raise BuildError(f"case.check {head['check']!r} is not one of {', '.join(CHECKS)}", path)
    if head["check"] == "relaxed_drc" and RULE_KEY not in head:
        raise BuildError("a relaxed_drc case must name its rule", path)

    edits = data.get("edit")
    if not isinstance(edits, list) or not edits:
        raise BuildError("no [[edit]] table", path)
    effect = data.get("effect", {})
    if not isinstance(effect, dict):
        raise BuildError("effect must be a table", path)

    return Case(name=path.parent.name, path=path, cell=head["cell"], summary=head["summary"],
                departs=head["departs"], check=head["check"], rule=head.get(RULE_KEY),
                edits=tuple(read_edit(edit, number, path) for number, edit in enumerate(edits, 1)),
                effect=effect)


def read_edit(edit, number, path):
    where = f"edit {number}"
    if not isinstance(edit, dict):
        raise BuildError(f"{where} is not a table", path)
    operation = edit.get("operation")
    if operation not in OPERATIONS:
        raise BuildError(f"{where}: operation {operation!r} is not one of {', '.join(OPERATIONS)}", path)
    allowed = EDIT_KEYS | set(OPERATIONS[operation])
    unknown, missing = sorted(set(edit) - allowed), sorted(allowed - set(edit))
    if unknown:
        raise BuildError(f"{where}: unknown key {unknown[0]} for {operation}", path)
    if missing:
        raise BuildError(f"{where}: {missing[0]} is missing", path)

    if not isinstance(edit["layer"], str):
        raise BuildError(f"{where}: layer must be a layer name", path)
    window = edit["window"]
    if not (isinstance(window, list) and len(window) == 4 and all(map(is_number, window))):
        raise BuildError(f"{where}: window must be four numbers, x0 y0 x1 y1 in um", path)
    if window[0] >= window[2] or window[1] >= window[3]:
        raise BuildError(f"{where}: window {window} is empty", path)
    count = edit["count"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise BuildError(f"{where}: count must be a whole number of at least 1", path)

    values = {key: edit[key] for key in OPERATIONS[operation]}
    if operation == "move":
        if not all(map(is_number, values.values())):
            raise BuildError(f"{where}: dx and dy must be numbers in um", path)
        if values["dx"] == 0 and values["dy"] == 0:
            raise BuildError(f"{where}: a move by 0, 0 changes nothing", path)
    if operation == "grow":
        if values["edge"] not in EDGES:
            raise BuildError(f"{where}: edge {values['edge']!r} is not one of {', '.join(EDGES)}", path)
        if not is_number(values["by"]):
            raise BuildError(f"{where}: by must be a number in um", path)
        if values["by"] == 0:
            raise BuildError(f"{where}: a grow by 0 changes nothing", path)
    return Edit(layer=edit["layer"], window=tuple(window), count=count, operation=operation, values=values)


# ---- geometry --------------------------------------------------------------


def units(value, dbu, what, path):
    """um to database units, failing off the database grid."""
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise BuildError(f"{what} {value} um is not on the {dbu} um database grid", path)
    return int(round(steps))


def read_cell(case, gds):
    gds = Path(gds)
    if not gds.is_file():
        raise BuildError(f"no GDS for {case.cell}", gds)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BuildError(f"cannot read GDS: {error}", gds) from None
    cell = layout.cell(case.cell)
    if cell is None:
        raise BuildError(f"no cell {case.cell} in the GDS", gds)

    # Only the cell's own shapes are selected, so a shape in a child cell
    # would escape every window. Refuse such a cell instead.
    if cell.child_instances():
        raise BuildError(f"cell {case.cell} is not flat", gds)
    return layout, cell


def select(layout, cell, edit, case):
    try:
        number = tech.load().layer(edit.layer)
    except BuildError as error:
        raise BuildError(f"cannot map layer {edit.layer} ({error})", case.path) from None
    index = layout.find_layer(*number)
    if index is None:
        raise BuildError(f"layer {edit.layer} ({number[0]}/{number[1]}) is not in the GDS of {case.cell}", case.path)

    dbu = layout.dbu
    x0, y0, x1, y1 = (units(value, dbu, "window edge", case.path) for value in edit.window)
    window = db.Box(x0, y0, x1, y1)
    chosen = [shape for shape in cell.shapes(index).each(db.Shapes.SRegions)
              if window.contains(shape.bbox().p1) and window.contains(shape.bbox().p2)]
    if not chosen:
        raise BuildError(f"{edit.layer} in window {list(edit.window)} matches no shape", case.path)
    if len(chosen) != edit.count:
        raise BuildError(f"{edit.layer} in window {list(edit.window)} matches {len(chosen)} shapes, "
                         f"the case says {edit.count}", case.path)
    return index, chosen


def grown(box, edge, by):
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if edge == "left":
        left -= by
    elif edge == "right":
        right += by
    elif edge == "bottom":
        bottom -= by
    else:
        top += by
    return db.Box(left, bottom, right, top) if left < right and bottom < top else None


def apply(layout, cell, edit, case):
    index, chosen = select(layout, cell, edit, case)
    shapes = cell.shapes(index)
    dbu = layout.dbu

    if edit.operation == "delete":
        for shape in chosen:
            shapes.erase(shape)

    elif edit.operation == "move":
        shift = db.Trans(units(edit.values["dx"], dbu, "dx", case.path),
                         units(edit.values["dy"], dbu, "dy", case.path))
        for shape in chosen:
            shapes.transform(shape, shift)

    else:
        by = units(edit.values["by"], dbu, "by", case.path)
        boxes = []
        for shape in chosen:
            polygon = shape.polygon
            if not polygon.is_box():
                raise BuildError(f"{edit.layer} shape {polygon} is not a box, so it cannot grow one edge",
                                 case.path)
            box = grown(polygon.bbox(), edit.values["edge"], by)
            if box is None:
                raise BuildError(f"{edit.layer} shape {polygon} vanishes when its {edit.values['edge']} "
                                 f"edge grows by {edit.values['by']} um", case.path)
            boxes.append(box)
        for shape, box in zip(chosen, boxes):
            shapes.erase(shape)
            shapes.insert(box)


def mutate(case, gds=None, target=None):
    """Write the mutant GDS of a case whole, or fail and write nothing."""
    if not isinstance(case, Case):
        case = load_case(case)
    gds = Path(gds) if gds is not None else BUILT / f"{case.cell}.gds"
    target = Path(target) if target is not None else MUTANTS / f"{case.name}.gds"

    layout, cell = read_cell(case, gds)
    for edit in case.edits:
        apply(layout, cell, edit, case)

    temporary = output.temporary_beside(target, ".gds")
    try:
        layout.write(str(temporary))
        output.replace_from(temporary, target)
    finally:
        temporary.unlink(missing_ok=True)
    return target


# ---- command line ----------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make layout mutants from built cell GDS.")
    parser.add_argument("cases", nargs="+", metavar="CASE", help="case name, folder or case.toml")
    parser.add_argument("--gds", type=Path, help="GDS to mutate (default build/gds/CELL.gds)")
    parser.add_argument("--output", type=Path, help="mutant GDS (default build/mutants/CASE.gds)")
    arguments = parser.parse_args(argv)
    if len(arguments.cases) > 1 and (arguments.gds or arguments.output):
        parser.error("--gds and --output take one case only")

    for name in arguments.cases:
        try:
            target = mutate(name, arguments.gds, arguments.output)
        except BuildError as error:
            print(f"mutate: {error}", file=sys.stderr)
            return 1
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
