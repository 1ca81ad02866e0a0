# ----------------------------------------------------------------------------
# test_mutants.py: layout mutants of the first random draw
# ----------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys

import klayout.db as db
import pytest

from etchmargin import ROOT, layout, tech, template
from etchmargin.errors import BuildError

CASES  = ROOT / "tests" / "cases" / "mutants"
FAULTY = CASES / "faulty"
SCRIPT = CASES / "mutate.py"

NAMES = (
    "nmos_diff_down",
    "pmos_diff_right",
    "welltap_down",
    "inv_areaid_gone",
    "tap_areaid_gone",
    "tap_rail_strip_gone",
    "inv_nsdm_over_split",
    "tap_nsdm_below_rail",
    "inv_areaid_short",
    "tap_areaid_long",
)

REACH = 1.0     # um searched past an edge by the end cap and enclosure measures


def load_script():
    module_spec = importlib.util.spec_from_file_location("etm_mutate", SCRIPT)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


mutate = load_script()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {cell: layout.build(cell, folder / f"{cell}.gds") for cell in ("etm_inv_1", "etm_tap_1")}


# ---- measures --------------------------------------------------------------


class MeasureError(Exception):
    pass


class Mask:
    """The flat shapes of one cell, by kit layer name."""

    def __init__(self, gds, cell):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise MeasureError(f"no cell {cell} in {gds}")
        self.dbu = self.layout.dbu

    def box(self, window):
        return db.Box(*(round(value / self.dbu) for value in window))

    def polygons(self, layer, window=None):
        index = self.layout.find_layer(*tech.load().layer(layer))
        if index is None:
            return []
        found = [shape.polygon for shape in self.cell.shapes(index).each(db.Shapes.SRegions)]
        if window is None:
            return found
        box = self.box(window)
        return [polygon for polygon in found if box.contains(polygon.bbox().p1) and box.contains(polygon.bbox().p2)]

    def region(self, layer, window=None):
        polygons = self.polygons(layer, window)
        if not polygons:
            raise MeasureError(f"no {layer} shape" + (f" in window {window}" if window else ""))
        return db.Region(polygons)


def end_cap(mask, layer, over, window, edge):
    """Least length of LAYER past the EDGE side of each crossing of OVER."""
    poly = mask.region(layer)
    gates = poly & mask.region(over, window)
    outside = poly - gates
    reach = round(REACH / mask.dbu)
    caps = []
    for gate in gates.each():
        box = gate.bbox()
        if edge == "bottom":
            column = db.Box(box.left, box.bottom - reach, box.right, box.bottom)
        else:
            column = db.Box(box.left, box.top, box.right, box.top + reach)
        for piece in (outside & db.Region(column)).each():
            if piece.bbox().top == box.bottom or piece.bbox().bottom == box.top:
                caps.append(piece.bbox().height())
    if not caps:
        raise MeasureError(f"no {layer} end cap past the {edge} of {over}")
    return min(caps) * mask.dbu


def enclosure(mask, outer, inner, window):
    """Least enclosure of INNER shapes by the OUTER shapes around them."""
    surround = mask.region(outer, window)
    enclosed = mask.region(inner, window).inside(surround)
    if enclosed.is_empty():
        raise MeasureError(f"no {inner} inside {outer}")
    pairs = list(surround.enclosing_check(enclosed, round(REACH / mask.dbu)).each())
    if not pairs:
        raise MeasureError(f"{outer} encloses {inner} by more than {REACH} um")
    return min(pair.distance() for pair in pairs) * mask.dbu


def extent(mask, layer, edge, window=None):
    box = mask.region(layer, window).bbox()
    return getattr(box, edge) * mask.dbu


def count(mask, layer):
    return len(mask.polygons(layer))


def area(mask, layer, window):
    found = db.Region(mask.polygons(layer)) & db.Region(mask.box(window))
    return found.area() * mask.dbu ** 2


MEASURES = {"end_cap": end_cap, "enclosure": enclosure, "extent": extent, "count": count, "area": area}
GRID_MEASURES = ("end_cap", "enclosure", "extent")


def measured(case, gds):
    effect = {key: value for key, value in case.effect.items() if key not in ("measure", "original", "mutant")}
    return MEASURES[case.effect["measure"]](Mask(gds, case.cell), **effect)


def layer_shapes(gds, cell):
    found = db.Layout()
    found.read(str(gds))
    top = found.cell(cell)
    return {(found.get_info(index).layer, found.get_info(index).datatype): db.Region(top.shapes(index))
            for index in found.layer_indexes()}


# ---- cases -----------------------------------------------------------------


def test_every_case_folder_is_listed():
    assert sorted(path.parent.name for path in CASES.glob("*/case.toml")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_mutant_has_its_effect(name, built, tmp_path):
    case = mutate.load_case(CASES / name)
    original_gds = built[case.cell]
    mutant_gds = mutate.mutate(case, original_gds, tmp_path / f"{name}.gds")

    original = measured(case, original_gds)
    mutant = measured(case, mutant_gds)
    assert original == pytest.approx(case.effect["original"], abs=1e-9)
    assert mutant == pytest.approx(case.effect["mutant"], abs=1e-9)
    if case.effect["measure"] in GRID_MEASURES:
        assert abs(mutant - original) == pytest.approx(template.GRID, abs=1e-9)


@pytest.mark.parametrize("name", [name for name in NAMES if mutate.load_case(CASES / name).check == "relaxed_drc"])
def test_drc_mutant_is_one_grid_inside_its_rule(name, built, tmp_path):
    case = mutate.load_case(CASES / name)
    relaxed = tech.load().rule(case.rule).relaxed
    mutant_gds = mutate.mutate(case, built[case.cell], tmp_path / f"{name}.gds")
    assert measured(case, built[case.cell]) >= relaxed - 1e-9
    assert measured(case, mutant_gds) == pytest.approx(relaxed - template.GRID, abs=1e-9)


@pytest.mark.parametrize("name", NAMES)
def test_mutant_changes_only_its_layer(name, built, tmp_path):
    case = mutate.load_case(CASES / name)
    mutant_gds = mutate.mutate(case, built[case.cell], tmp_path / f"{name}.gds")
    edited = {tech.load().layer(edit.layer) for edit in case.edits}
    before = layer_shapes(built[case.cell], case.cell)
    after = layer_shapes(mutant_gds, case.cell)
    for number in set(before) | set(after):
        changed = not (before.get(number, db.Region()) ^ after.get(number, db.Region())).is_empty()
        assert changed == (number in edited), number


# ---- measures on drawn shapes ----------------------------------------------

def draw(path, shapes, name="etm_inv_1"):
    drawn = db.Layout()
    drawn.dbu = 0.001
    cell = drawn.create_cell(name)
    for layer, boxes in shapes.items():
        index = drawn.layer(*tech.load().layer(layer))
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    drawn.write(str(path))
    return Mask(path, name)


@pytest.mark.parametrize("diffusion, least", [((490, 0, 1240, 500), 0.055), ((480, 0, 1230, 500), 0.055)])
def test_enclosure_takes_least_side(tmp_path, diffusion, least):
    mask = draw(tmp_path / "cell.gds", {"diff.drawing": [diffusion],
                                        "licon1.drawing": [(545, 100, 715, 270), (1005, 100, 1175, 270)]})
    assert enclosure(mask, "diff.drawing", "licon1.drawing", (0, 0, 1.44, 1.0)) == pytest.approx(least, abs=1e-9)


@pytest.mark.parametrize("bottoms, least", [((530, 535), 0.145), ((535, 530), 0.145)])
def test_end_cap_takes_shorter_gate(tmp_path, bottoms, least):
    gates = [(300, bottoms[0], 450, 1500), (800, bottoms[1], 950, 1500)]
    mask = draw(tmp_path / "cell.gds", {"poly.drawing": gates, "diff.drawing": [(100, 680, 1200, 1100)]})
    assert end_cap(mask, "poly.drawing", "diff.drawing", (0, 0, 1.44, 1.64), "bottom") == pytest.approx(least, abs=1e-9)


def test_end_cap_without_crossing_fails(tmp_path):
    mask = draw(tmp_path / "cell.gds", {"poly.drawing": [(300, 0, 450, 500)], "diff.drawing": [(100, 680, 1200, 1100)]})
    with pytest.raises(MeasureError, match="no poly.drawing end cap"):
        end_cap(mask, "poly.drawing", "diff.drawing", (0, 0, 1.44, 1.64), "bottom")


def test_enclosure_of_missing_layer_fails(tmp_path):
    mask = draw(tmp_path / "cell.gds", {"diff.drawing": [(100, 680, 1200, 1100)]})
    with pytest.raises(MeasureError, match="no licon1.drawing shape"):
        enclosure(mask, "diff.drawing", "licon1.drawing", (0, 0, 1.44, 1.64))


# ---- faulty cases ----------------------------------------------------------

FAULTS = [
    ("no_match",          "diff.drawing in window [1.3, 3.1, 1.44, 3.33] matches no shape"),
    ("too_many",          "matches 9 shapes, the case says 8"),
    ("too_few",           "matches 9 shapes, the case says 10"),
    ("unknown_layer",     "cannot map layer diff.nokit"),
    ("absent_layer",      "layer met2.drawing (69/20) is not in the GDS of etm_inv_1"),
    ("missing_cell",      "no cell etm_gone_1 in the GDS"),
    ("syntax",            "not a case file"),
    ("unknown_key",       "edit 1: unknown key dy for delete"),
    ("missing_key",       "edit 1: dy is missing"),
    ("no_edit",           "no [[edit]] table"),
    ("no_rule",           "a relaxed_drc case must name its rule"),
    ("unknown_check",     "case.check 'drc' is not one of relaxed_drc, template"),
    ("short_window",      "edit 1: window must be four numbers"),
    ("unknown_operation", "edit 1: operation 'rotate' is not one of move, delete, grow"),
    ("unknown_edge",      "edit 1: edge 'middle' is not one of left, bottom, right, top"),
    ("off_grid",          "dy -0.0005 um is not on the 0.001 um database grid"),
    ("no_change",         "edit 1: a move by 0, 0 changes nothing"),
    ("polygon_grow",      "is not a box, so it cannot grow one edge"),
    ("vanish",            "vanishes when its left edge grows by -1.44 um"),
]


def test_every_faulty_case_is_listed():
    assert sorted(path.stem for path in FAULTY.glob("*.toml")) == sorted(name for name, _ in FAULTS)


def nothing_written(folder):
    return not folder.exists() or not any(folder.iterdir())


@pytest.mark.parametrize("name, fragment", FAULTS)
def test_faulty_case_fails_and_writes_nothing(name, fragment, built, tmp_path):
    target = tmp_path / "out" / "mutant.gds"
    with pytest.raises(BuildError, match=re.escape(fragment)):
        mutate.mutate(FAULTY / f"{name}.toml", built["etm_inv_1"], target)
    assert nothing_written(target.parent)


def test_missing_gds_fails(tmp_path):
    target = tmp_path / "out" / "mutant.gds"
    with pytest.raises(BuildError, match="no GDS for etm_inv_1"):
        mutate.mutate(CASES / "nmos_diff_down", tmp_path / "etm_inv_1.gds", target)
    assert nothing_written(target.parent)


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "etm_inv_1.gds"
    garbled.write_bytes(b"not a stream file\n")
    with pytest.raises(BuildError, match="cannot read GDS"):
        mutate.mutate(CASES / "nmos_diff_down", garbled, tmp_path / "out" / "mutant.gds")
    assert nothing_written(tmp_path / "out")


def test_missing_case_fails(tmp_path):
    with pytest.raises(BuildError, match="no case file"):
        mutate.mutate(CASES / "absent_case", tmp_path / "etm_inv_1.gds", tmp_path / "out" / "mutant.gds")


def test_cell_with_instances_fails(built, tmp_path):
    nested = db.Layout()
    nested.read(str(built["etm_inv_1"]))
    child = nested.create_cell("etm_child")
    nested.cell("etm_inv_1").insert(db.CellInstArray(child.cell_index(), db.Trans()))
    nested.write(str(tmp_path / "nested.gds"))
    with pytest.raises(BuildError, match="cell etm_inv_1 is not flat"):
        mutate.mutate(CASES / "nmos_diff_down", tmp_path / "nested.gds", tmp_path / "out" / "mutant.gds")


def test_failure_keeps_earlier_mutant(built, tmp_path):
    target = tmp_path / "mutant.gds"
    target.write_bytes(b"earlier")
    with pytest.raises(BuildError):
        mutate.mutate(FAULTY / "too_many.toml", built["etm_inv_1"], target)
    assert target.read_bytes() == b"earlier"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mutant.gds"]


# ---- command line ----------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_command_writes_mutant(built, tmp_path):
    target = tmp_path / "nmos_diff_down.gds"
    result = run_script(CASES / "nmos_diff_down", "--gds", built["etm_inv_1"], "--output", target)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(target)
    assert target.is_file()


def test_command_fails_with_message(built, tmp_path):
    target = tmp_path / "out" / "mutant.gds"
    result = run_script(FAULTY / "no_match.toml", "--gds", built["etm_inv_1"], "--output", target)
    assert result.returncode == 1
    assert result.stderr.startswith("mutate: ") and "matches no shape" in result.stderr
    assert nothing_written(target.parent)


def test_command_refuses_output_for_several_cases(tmp_path):
    result = run_script(CASES / "nmos_diff_down", CASES / "welltap_down", "--output", tmp_path / "mutant.gds")
    assert result.returncode == 2 and "one case only" in result.stderr
    assert nothing_written(tmp_path)
