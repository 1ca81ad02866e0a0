# ----------------------------------------------------------------------------
# test_contacts.py: contact-policy check on drawn and built cells
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from etchmargin import ROOT, contacts, layout, rules, tech, template
from etchmargin.errors import BuildError

GARBLED = ROOT / "tests" / "cases" / "tech" / "garbled_number.csv"
GRID    = round(template.GRID * 1000)


def nm(name):
    return round(tech.load().rule(name).relaxed * 1000)


CUT, SPACE, ENCLOSURE, TAP_ENCLOSURE, TO_GATE = (nm(name) for name in
                                                  ("licon.1", "licon.2", "licon.5", "licon.7", "licon.11"))
MCON, MCON_SPACE, MET1_ENCLOSURE = nm("ct.1"), nm("ct.2"), nm("m1.4")

TWO_CUTS      = 2 * ENCLOSURE + 2 * CUT + SPACE
TWO_TAP_CUTS  = 2 * TAP_ENCLOSURE + 2 * CUT + SPACE
TWO_MCON      = 2 * MET1_ENCLOSURE + 2 * MCON + MCON_SPACE
ONE_CUT_SIDE  = ENCLOSURE + CUT + TO_GATE
TWO_CUTS_SIDE = ENCLOSURE + 2 * CUT + SPACE + TO_GATE
GATE          = 150


@pytest.fixture(autouse=True)
def reports(tmp_path, monkeypatch):
    folder = tmp_path / "reports"
    monkeypatch.setattr(contacts, "REPORTS", folder)
    return folder


# ---- drawing ---------------------------------------------------------------


def draw(path, shapes, name="contacts_case", turned=False):
    """Write boxes in nm as one cell; turned swaps x and y."""
    kit = tech.load()
    drawing = kdb.Layout()
    drawing.dbu = 0.001
    cell = drawing.create_cell(name)
    for layer, boxes in shapes.items():
        index = drawing.layer(*kit.layer(layer))
        for x0, y0, x1, y1 in boxes:
            if turned:
                x0, y0, x1, y1 = y0, x0, y1, x1
            cell.shapes(index).insert(kdb.Box(x0, y0, x1, y1))
    drawing.write(str(path))
    return path


def column(x, first_y, count, size=CUT, space=SPACE):
    return [(x, first_y + index * (size + space), x + size, first_y + index * (size + space) + size)
            for index in range(count)]


def device(width, left=ONE_CUT_SIDE, right=ONE_CUT_SIDE, left_cuts=1, right_cuts=1):
    """One gate across a diffusion of the given width, cuts next to the gate."""
    gate_x = left
    return {
        "diff.drawing":   [(0, 0, left + GATE + right, width)],
        "poly.drawing":   [(gate_x, -150, gate_x + GATE, width + 150)],
        "licon1.drawing": column(gate_x - TO_GATE - CUT, ENCLOSURE, left_cuts)
                          + column(gate_x + GATE + TO_GATE, ENCLOSURE, right_cuts),
    }


def tap(length, cuts):
    return {
        "tap.drawing":    [(0, 0, CUT, length)],
        "licon1.drawing": column(0, TAP_ENCLOSURE, cuts),
    }


def raised(met1_length, mcon_count):
    """A one-cut terminal whose li1 climbs to a pad under a met1 strip."""
    shapes = device(420, right_cuts=0)
    cut_x = ONE_CUT_SIDE - TO_GATE - CUT
    met1_y = 1100
    shapes["li1.drawing"] = [(cut_x, ENCLOSURE - 80, cut_x + CUT, 1000), (-200, 1000, 1200, 1500)]
    shapes["met1.drawing"] = [(0, met1_y, met1_length, met1_y + MCON + 2 * MET1_ENCLOSURE)]
    shapes["mcon.drawing"] = [(MET1_ENCLOSURE + index * (MCON + MCON_SPACE), met1_y + MET1_ENCLOSURE,
                               MET1_ENCLOSURE + index * (MCON + MCON_SPACE) + MCON,
                               met1_y + MET1_ENCLOSURE + MCON) for index in range(mcon_count)]
    return shapes


def counts(result):
    return [(terminal.licon, terminal.fits) for terminal in result.terminals]


def run(capsys, *paths):
    status = contacts.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


# ---- diffusion terminals ---------------------------------------------------


@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("width, cuts, fits, violations", [
    (TWO_CUTS,        1, 2, 1),
    (TWO_CUTS,        2, 2, 0),
    (TWO_CUTS - GRID, 1, 1, 0),
])
def test_diffusion_width_at_two_cuts(tmp_path, turned, width, cuts, fits, violations):
    gds = draw(tmp_path / "case.gds", device(width, left_cuts=cuts, right_cuts=cuts), turned=turned)
    result = contacts.judge(gds)
    assert counts(result) == [(cuts, fits), (cuts, fits)]
    assert result.violations() == 2 * violations


@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("left, fits, violations", [
    (TWO_CUTS_SIDE,        2, 1),
    (TWO_CUTS_SIDE - GRID, 1, 0),
])
def test_gate_edge_keeps_licon11(tmp_path, turned, left, fits, violations):
    gds = draw(tmp_path / "case.gds", device(420, left=left, right_cuts=0), turned=turned)
    result = contacts.judge(gds)
    assert counts(result)[0] == (1, fits)
    assert result.violations() == violations


@pytest.mark.parametrize("long_side", ["left", "right"])
def test_unequal_terminals_either_side(tmp_path, long_side):
    sides = {"left": ONE_CUT_SIDE, "right": ONE_CUT_SIDE, long_side: TWO_CUTS_SIDE}
    gds = draw(tmp_path / "case.gds", device(420, **sides))
    result = contacts.judge(gds)
    failing = [terminal for terminal in result.terminals if terminal.fails()]
    assert len(failing) == 1
    assert failing[0].box.width() == TWO_CUTS_SIDE
    assert sorted(counts(result)) == [(1, 1), (1, 2)]


def test_uncontacted_terminal_is_not_judged(tmp_path, capsys, reports):
    gds = draw(tmp_path / "case.gds", device(TWO_CUTS, left_cuts=2, right_cuts=0))
    result = contacts.judge(gds)
    assert counts(result) == [(2, 2), (0, 2)]
    assert result.violations() == 0
    assert run(capsys, gds)[0] == 0
    text = (reports / "contacts_case.rpt").read_text()
    assert "diff 2" in text.split("---- not judged")[1]
    assert contacts.NOT_CONTACTED in text


def test_report_names_the_failing_terminal(tmp_path, capsys, reports):
    gds = draw(tmp_path / "case.gds", device(TWO_CUTS, right_cuts=2))
    status, out, _ = run(capsys, gds)
    assert status == 1
    assert out == ["contacts_case: 1 violation", "CONTACTS FAIL"]
    failures = (reports / "contacts_case.rpt").read_text().split("---- violations")[1]
    assert "contacts_case diff 1 at (0.000, 0.000)-(0.300, 0.650): 1 licon, 2 fit" in failures
    assert "violations 1" in failures


# ---- tap terminals ---------------------------------------------------------


@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("length, cuts, fits, violations", [
    (TWO_TAP_CUTS,        1, 2, 1),
    (TWO_TAP_CUTS,        2, 2, 0),
    (TWO_TAP_CUTS - GRID, 1, 1, 0),
])
def test_tap_length_at_two_cuts(tmp_path, turned, length, cuts, fits, violations):
    result = contacts.judge(draw(tmp_path / "case.gds", tap(length, cuts), turned=turned))
    assert counts(result) == [(cuts, fits)]
    assert result.terminals[0].name == "tap 1"
    assert result.violations() == violations


# ---- mcon ------------------------------------------------------------------


@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("length, mcon, fits, violations, verdict", [
    (TWO_MCON,        1, 2, 1, "FAIL, two fit"),
    (TWO_MCON,        2, 2, 0, "pass"),
    (TWO_MCON - GRID, 1, 1, 0, "pass, only one fits"),
])
def test_mcon_on_terminal_li1(tmp_path, capsys, reports, turned, length, mcon, fits, violations, verdict):
    gds = draw(tmp_path / "case.gds", raised(length, mcon), turned=turned)
    result = contacts.judge(gds)
    assert [(landing.mcon, landing.fits, landing.terminals) for landing in result.landings] == \
        [(mcon, fits, ["diff 1"])]
    assert result.violations() == violations
    assert run(capsys, gds)[0] == (1 if violations else 0)
    rows = (reports / "contacts_case.rpt").read_text().split("---- mcon")[1].splitlines()
    assert rows[2].endswith(f"  {verdict}")


def test_li1_without_mcon_is_not_judged(tmp_path):
    shapes = raised(TWO_MCON, 0)
    result = contacts.judge(draw(tmp_path / "case.gds", shapes))
    assert result.landings == [] and result.violations() == 0
    assert contacts.NOT_RAISED in result.report()


# ---- built cells -----------------------------------------------------------


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    return {name: layout.build(name, folder / f"{name}.gds") for name in ("etm_inv_1", "etm_tap_1")}


def test_built_cells_pass(built, capsys):
    inverter = contacts.judge(built["etm_inv_1"])
    assert counts(inverter) == [(1, 1), (1, 1), (3, 3), (3, 3)]
    assert all(landing.mcon >= 2 and landing.fits >= 2 for landing in inverter.landings)
    assert len(inverter.landings) == 2

    tie = contacts.judge(built["etm_tap_1"])
    assert counts(tie) == [(1, 1), (2, 2)]
    assert [(landing.mcon, landing.fits) for landing in tie.landings] == [(1, 1), (1, 1)]

    status, out, _ = run(capsys, built["etm_inv_1"], built["etm_tap_1"])
    assert status == 0
    assert out == ["etm_inv_1: 0 violations", "etm_tap_1: 0 violations", "CONTACTS PASS"]


@pytest.mark.parametrize("removed, left, violations", [(1, 2, 0), (2, 1, 1)])
def test_inverter_pmos_licon_removed(built, tmp_path, removed, left, violations):
    drawing = kdb.Layout()
    drawing.read(str(built["etm_inv_1"]))
    cell = drawing.top_cell()
    index = drawing.find_layer(kdb.LayerInfo(*tech.load().layer("licon1.drawing")))
    band = round(template.PMOS_BAND[0] / drawing.dbu)
    pmos = [shape for shape in cell.shapes(index).each() if shape.bbox().bottom >= band]
    source_x = min(shape.bbox().left for shape in pmos)
    column_cuts = sorted((shape for shape in pmos if shape.bbox().left == source_x),
                         key=lambda shape: shape.bbox().bottom)
    assert len(column_cuts) == 3
    for shape in column_cuts[-removed:]:
        cell.shapes(index).erase(shape)
    gds = tmp_path / "etm_inv_1.gds"
    drawing.write(str(gds))

    result = contacts.judge(gds)
    assert counts(result) == [(1, 1), (1, 1), (left, 3), (3, 3)]
    assert result.violations() == violations


# ---- inputs that cannot be judged ------------------------------------------


def expect_failure(capsys, reports, path, words):
    status, out, err = run(capsys, path)
    assert status == 1
    assert out[-1] == "CONTACTS FAIL"
    assert words in err
    assert words in (reports / f"{path.stem}.rpt").read_text()


def test_missing_gds_fails(tmp_path, capsys, reports):
    expect_failure(capsys, reports, tmp_path / "absent.gds", "GDS not found")


def test_empty_gds_fails(tmp_path, capsys, reports):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    expect_failure(capsys, reports, path, "no cell in the GDS")


def test_zero_byte_gds_fails(tmp_path, capsys, reports):
    path = tmp_path / "blank.gds"
    path.write_bytes(b"")
    expect_failure(capsys, reports, path, "cannot read GDS")


def test_cell_without_diffusion_fails(tmp_path, capsys, reports):
    path = draw(tmp_path / "bare.gds", {"met1.drawing": [(0, 0, 480, 480)]})
    expect_failure(capsys, reports, path, "no diffusion or tap")


def test_two_top_cells_fail(tmp_path, capsys, reports):
    drawing = kdb.Layout()
    for name in ("first", "second"):
        drawing.create_cell(name)
    path = tmp_path / "two.gds"
    drawing.write(str(path))
    expect_failure(capsys, reports, path, "2 top cells")


def test_skewed_diffusion_fails(tmp_path):
    kit = tech.load()
    drawing = kdb.Layout()
    cell = drawing.create_cell("skewed")
    points = [kdb.Point(0, 0), kdb.Point(600, 0), kdb.Point(700, 420), kdb.Point(0, 420)]
    cell.shapes(drawing.layer(*kit.layer("diff.drawing"))).insert(kdb.Polygon(points))
    path = tmp_path / "skewed.gds"
    drawing.write(str(path))
    with pytest.raises(BuildError, match="not Manhattan"):
        contacts.judge(path)


def test_layer_absent_from_layer_map_fails(tmp_path, capsys, reports, monkeypatch):
    gds = draw(tmp_path / "case.gds", device(420))
    lookup = tech.Tech.layer
    monkeypatch.setattr(tech.Tech, "layer",
                        lambda kit, name: lookup(kit, "mcon.nokit" if name == "mcon.drawing" else name))
    expect_failure(capsys, reports, gds, "layer mcon.nokit is not in the layer map")


def test_rule_absent_from_table_fails(tmp_path, capsys, reports, monkeypatch):
    gds = draw(tmp_path / "case.gds", device(420))
    lookup = tech.Tech.rule
    monkeypatch.setattr(tech.Tech, "rule", lambda kit, name: lookup(kit, "m1.nokit" if name == "m1.4" else name))
    expect_failure(capsys, reports, gds, "rule m1.nokit is not in the relaxed rule table")


@pytest.fixture
def fresh_tech():
    tech._default.cache_clear()
    yield
    tech._default.cache_clear()


def test_garbled_rule_table_fails(tmp_path, capsys, reports, monkeypatch, fresh_tech):
    gds = draw(tmp_path / "case.gds", device(420))
    monkeypatch.setattr(rules, "TABLE", GARBLED)
    tech._default.cache_clear()
    expect_failure(capsys, reports, gds, "relaxed_um '0.2S0' is not a number")


def test_option_is_refused(capsys):
    assert contacts.main(["--all"]) == 2
    assert "usage" in capsys.readouterr().err


# ---- box fit ---------------------------------------------------------------


@pytest.mark.parametrize("room, fits", [(530, True), (529, False)])
def test_box_fit_is_exact_to_one_unit(room, fits):
    region = kdb.Region(kdb.Box(0, 0, room, 170))
    assert contacts.holds(region, 530, 170) is fits
    assert contacts.holds(region.transformed(kdb.Trans(1, False, 0, 0)), 170, 530) is fits


# ---- fill cells ------------------------------------------------------------

def test_fill_cell_without_diffusion_passes(tmp_path):
    gds = layout.build("etm_fill_1", tmp_path / "etm_fill_1.gds")
    result = contacts.judge(gds)
    assert result.terminals == [] and result.landings == []


def test_logic_cell_without_diffusion_fails(tmp_path):
    gds = layout.build("etm_fill_1", tmp_path / "etm_fill_1.gds")
    renamed = tmp_path / "etm_inv_1.gds"
    copy = kdb.Layout()
    copy.read(str(gds))
    copy.top_cell().name = "etm_inv_1"
    copy.write(str(renamed))
    with pytest.raises(BuildError, match="etm_inv_1 has no diffusion or tap"):
        contacts.judge(renamed)
