# ----------------------------------------------------------------------------
# test_templatecheck.py: cell layouts against the row template
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import tomllib
import types

import klayout.db as kdb
import pytest

from etchmargin import ROOT, layout, spec, tech, templatecheck
from etchmargin.errors import BuildError

CASES   = ROOT / "tests" / "cases" / "templatecheck"
MUTANTS = ROOT / "tests" / "cases" / "mutants"
CELLS   = ("etm_inv_1", "etm_tap_1")

# lengths in nm, the database unit of the built cells
GRID     = 5
INVERTER = 1440
TAP      = 480
FAR      = 100000


def load_mutate():
    module_spec = importlib.util.spec_from_file_location("etm_mutate", MUTANTS / "mutate.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


mutate = load_mutate()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {cell: layout.build(cell, folder / f"{cell}.gds") for cell in CELLS}


@pytest.fixture(scope="module")
def specs():
    return {cell: spec.load(spec.spec_path(cell)) for cell in CELLS}


def failing(result):
    return {finding.item for finding in result.violations}


def finding(result, item):
    return next(entry for entry in result.findings if entry.item == item)


# ---- drawing test cells ----------------------------------------------------


def edited(source, target, changes):
    """A copy of a GDS with boxes cut from and then added to layers, (layer, add, cut) in nm."""
    kit = tech.load()
    gds = kdb.Layout()
    gds.read(str(source))
    cell = gds.top_cell()
    for layer, add, cut in changes:
        index = gds.layer(*kit.layer(layer))
        region = kdb.Region(cell.shapes(index))
        for box in cut:
            region -= kdb.Region(kdb.Box(*box))
        for box in add:
            region.insert(kdb.Box(*box))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.merged())
    gds.write(str(target))
    return target


def replaced(layer, boxes):
    return (layer, boxes, [(-FAR, -FAR, FAR, FAR)])


def relabelled(source, target, layer, name, point):
    """A copy with the label of a pin moved, or removed when point is None."""
    kit = tech.load()
    gds = kdb.Layout()
    gds.read(str(source))
    shapes = gds.top_cell().shapes(gds.layer(*kit.layer(layer)))
    for shape in list(shapes.each(kdb.Shapes.STexts)):
        if shape.text.string == name:
            shapes.erase(shape)
    if point is not None:
        shapes.insert(kdb.Text(name, kdb.Trans(kdb.Point(*point))))
    gds.write(str(target))
    return target


def implants(width, welltap):
    if welltap:
        return {"nsdm.drawing": [(0, -190, width, 190), (0, 2040, width, 3140)],
                "psdm.drawing": [(0, 190, width, 1240), (0, 3140, width, 3520)]}
    return {"nsdm.drawing": [(0, -190, width, 1640)],
            "psdm.drawing": [(0, 1640, width, 3520)]}


def row_cell(path, width, welltap=False, name="etm_tap_1", dbu=0.001):
    """Rails, well, implants and areaid of an empty cell, typed here from the template table."""
    shapes = {
        "areaid.standardc": [(0, 0, width, 3330)],
        "met1.drawing":     [(0, -240, width, 240), (0, 3090, width, 3570)],
        "li1.drawing":      [(0, -85, width, 85), (0, 3245, width, 3415)],
        "nwell.drawing":    [(-190, 1640, width + 190, 3520)],
        **implants(width, welltap),
    }
    kit = tech.load()
    gds = kdb.Layout()
    gds.dbu = dbu
    cell = gds.create_cell(name)
    scale = 0.001 / dbu
    for layer, boxes in shapes.items():
        index = gds.layer(*kit.layer(layer))
        for box in boxes:
            cell.shapes(index).insert(kdb.Box(*(round(value * scale) for value in box)))
    gds.write(str(path))
    return path


def empty_cell(specs, sites, lef_class="CORE"):
    """The tap spec with another class and width, for cells without devices or signal pins."""
    return dataclasses.replace(specs["etm_tap_1"], lef_class=lef_class, sites=sites)


# ---- built cells -----------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(built, cell):
    result = templatecheck.check(built[cell])
    assert result.violations == []
    items = {entry.item for entry in result.findings}
    assert {"areaid.standardc", "width", "met1 rail VGND", "met1 rail VPWR", "li1 rail VGND",
            "li1 rail VPWR", "nwell", "nsdm", "psdm", "devices"} <= items


def test_inverter_checks_its_signal_pins_and_tapless_width(built):
    items = {entry.item for entry in templatecheck.check(built["etm_inv_1"]).findings}
    assert {"pin A", "pin Y", "tapless width"} <= items


def test_tap_has_no_tapless_limit(built):
    items = {entry.item for entry in templatecheck.check(built["etm_tap_1"]).findings}
    assert "tapless width" not in items


# ---- met1 rails ------------------------------------------------------------


MET1_CASES = {
    "vpwr_top_up":       ("met1 rail VPWR", [(0, 3570, INVERTER, 3575)], []),
    "vpwr_top_down":     ("met1 rail VPWR", [], [(0, 3565, INVERTER, 3570)]),
    "vpwr_bottom_down":  ("met1 rail VPWR", [(0, 3085, INVERTER, 3090)], []),
    "vgnd_bottom_down":  ("met1 rail VGND", [(0, -245, INVERTER, -240)], []),
    "vgnd_top_down":     ("met1 rail VGND", [], [(0, 235, INVERTER, 240)]),
    "vgnd_past_right":   ("met1 rail VGND", [(INVERTER, -240, INVERTER + GRID, 240)], []),
    "vgnd_short_left":   ("met1 rail VGND", [], [(0, -240, GRID, 240)]),
    "vgnd_notch":        ("met1 rail VGND", [], [(700, 235, 900, 240)]),
    "vgnd_stub":         ("met1 rail VGND", [(600, 240, 800, 400)], []),
    "vpwr_past_left":    ("met1 rail VPWR", [(-GRID, 3090, 0, 3570)], []),
}


@pytest.mark.parametrize("case", sorted(MET1_CASES))
def test_met1_rail_one_grid_off_fails(built, tmp_path, case):
    item, add, cut = MET1_CASES[case]
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds", [("met1.drawing", add, cut)])
    assert failing(templatecheck.check(gds)) == {item}


def test_met1_rail_failure_names_expected_and_found(built, tmp_path):
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds", [("met1.drawing", [(0, 3570, INVERTER, 3575)], [])])
    rail = finding(templatecheck.check(gds), "met1 rail VPWR")
    assert rail.expected == "x 0 to 1.44, y 3.09 to 3.57"
    assert rail.found.startswith("x 0 to 1.44, y 3.09 to 3.575")
    assert "extra x 0 to 1.44, y 3.57 to 3.575" in rail.found


def test_met1_rail_drawn_in_two_abutting_pieces_passes(built, tmp_path):
    pieces = [(0, -240, 700, 240), (700, -240, INVERTER, 240), (0, 3090, INVERTER, 3570)]
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds", [replaced("met1.drawing", pieces)])
    assert templatecheck.check(gds).violations == []


def test_met1_rail_gone_fails(built, tmp_path):
    gds = edited(built["etm_tap_1"], tmp_path / "cell.gds", [("met1.drawing", [], [(0, 3000, TAP, 3600)])])
    result = templatecheck.check(gds)
    assert failing(result) == {"met1 rail VPWR"}
    assert finding(result, "met1 rail VPWR").found.startswith("none")


# ---- li1 rails -------------------------------------------------------------


LI1_CASES = {
    "vgnd_top_up":      ("li1 rail VGND", [(0, 85, INVERTER, 90)], []),
    "vgnd_top_down":    ("li1 rail VGND", [], [(0, 80, INVERTER, 85)]),
    "vgnd_bottom_down": ("li1 rail VGND", [(0, -90, INVERTER, -85)], []),
    "vgnd_past_right":  ("li1 rail VGND", [(INVERTER, -85, INVERTER + GRID, 85)], []),
    "vgnd_gap":         ("li1 rail VGND", [], [(900, -85, 905, 85)]),
    "vgnd_edge_strap":  ("li1 rail VGND", [(0, 85, 100, 300)], []),
    "vpwr_top_up":      ("li1 rail VPWR", [(0, 3415, INVERTER, 3420)], []),
    "vpwr_bottom_up":   ("li1 rail VPWR", [], [(0, 3245, INVERTER, 3250)]),
    "vpwr_bottom_down": ("li1 rail VPWR", [(0, 3240, INVERTER, 3245)], []),
    "vpwr_short_right": ("li1 rail VPWR", [], [(INVERTER - GRID, 3245, INVERTER, 3415)]),
}


@pytest.mark.parametrize("case", sorted(LI1_CASES))
def test_li1_rail_one_grid_off_fails(built, tmp_path, case):
    item, add, cut = LI1_CASES[case]
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds", [("li1.drawing", add, cut)])
    assert failing(templatecheck.check(gds)) == {item}


def test_li1_strap_inside_the_cell_passes(built, tmp_path):
    gds = edited(built["etm_tap_1"], tmp_path / "cell.gds", [("li1.drawing", [(100, 3000, 380, 3245)], [])])
    assert templatecheck.check(gds).violations == []


def test_li1_rail_grown_along_its_length_names_both_edges(built, tmp_path):
    gds = edited(built["etm_tap_1"], tmp_path / "cell.gds", [("li1.drawing", [(0, 85, TAP, 90)], [])])
    rail = finding(templatecheck.check(gds), "li1 rail VGND")
    assert not rail.ok
    assert "y -0.085 to 0.09 at the left edge" in rail.found
    assert "y -0.085 to 0.09 at the right edge" in rail.found


# ---- nwell -----------------------------------------------------------------


NWELL_CASES = {
    "bottom_up":    ([], [(-190, 1640, INVERTER + 190, 1645)]),
    "bottom_down":  ([(-190, 1635, INVERTER + 190, 1640)], []),
    "top_up":       ([(-190, 3520, INVERTER + 190, 3525)], []),
    "top_down":     ([], [(-190, 3515, INVERTER + 190, 3520)]),
    "left_out":     ([(-195, 1640, -190, 3520)], []),
    "left_in":      ([], [(-190, 1640, -185, 3520)]),
    "right_out":    ([(INVERTER + 190, 1640, INVERTER + 195, 3520)], []),
    "right_in":     ([], [(INVERTER + 185, 1640, INVERTER + 190, 3520)]),
    "hole":         ([], [(700, 2500, 705, 2505)]),
}


@pytest.mark.parametrize("case", sorted(NWELL_CASES))
def test_nwell_one_grid_off_fails(built, tmp_path, case):
    add, cut = NWELL_CASES[case]
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds", [("nwell.drawing", add, cut)])
    assert failing(templatecheck.check(gds)) == {"nwell"}


# ---- implants --------------------------------------------------------------


LOGIC_IMPLANT_CASES = {
    "nsdm_over_split":  ("nsdm", "nsdm.drawing", [(0, 1640, INVERTER, 1645)], []),
    "nsdm_under_split": ("nsdm", "nsdm.drawing", [], [(0, 1635, INVERTER, 1640)]),
    "nsdm_below":       ("nsdm", "nsdm.drawing", [(0, -195, INVERTER, -190)], []),
    "nsdm_short":       ("nsdm", "nsdm.drawing", [], [(INVERTER - GRID, -190, INVERTER, 1640)]),
    "psdm_below_split": ("psdm", "psdm.drawing", [(0, 1635, INVERTER, 1640)], []),
    "psdm_above_split": ("psdm", "psdm.drawing", [], [(0, 1640, INVERTER, 1645)]),
    "psdm_above":       ("psdm", "psdm.drawing", [(0, 3520, INVERTER, 3525)], []),
    "psdm_past_left":   ("psdm", "psdm.drawing", [(-GRID, 1640, 0, 3520)], []),
}


@pytest.mark.parametrize("case", sorted(LOGIC_IMPLANT_CASES))
def test_logic_implant_one_grid_off_fails(built, tmp_path, case):
    item, layer, add, cut = LOGIC_IMPLANT_CASES[case]
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds", [(layer, add, cut)])
    assert failing(templatecheck.check(gds)) == {item}


TAP_IMPLANT_CASES = {
    "nsdm_strip_up":     ("nsdm", "nsdm.drawing", [(0, 190, TAP, 195)], []),
    "nsdm_strip_below":  ("nsdm", "nsdm.drawing", [(0, -195, TAP, -190)], []),
    "nsdm_base_down":    ("nsdm", "nsdm.drawing", [(0, 2035, TAP, 2040)], []),
    "nsdm_base_up":      ("nsdm", "nsdm.drawing", [], [(0, 2040, TAP, 2045)]),
    "psdm_top_up":       ("psdm", "psdm.drawing", [(0, 1240, TAP, 1245)], []),
    "psdm_top_down":     ("psdm", "psdm.drawing", [], [(0, 1235, TAP, 1240)]),
    "psdm_strip_down":   ("psdm", "psdm.drawing", [(0, 3135, TAP, 3140)], []),
    "psdm_strip_above":  ("psdm", "psdm.drawing", [(0, 3520, TAP, 3525)], []),
    "psdm_strip_gone":   ("psdm", "psdm.drawing", [], [(0, 3140, TAP, 3520)]),
}


@pytest.mark.parametrize("case", sorted(TAP_IMPLANT_CASES))
def test_tap_implant_one_grid_off_fails(built, tmp_path, case):
    item, layer, add, cut = TAP_IMPLANT_CASES[case]
    gds = edited(built["etm_tap_1"], tmp_path / "cell.gds", [(layer, add, cut)])
    assert failing(templatecheck.check(gds)) == {item}


def test_tap_drawn_with_logic_implants_fails(built, tmp_path):
    logic = implants(TAP, welltap=False)
    gds = edited(built["etm_tap_1"], tmp_path / "cell.gds",
                 [replaced(layer, boxes) for layer, boxes in logic.items()])
    result = templatecheck.check(gds)
    assert failing(result) == {"nsdm", "psdm"}
    assert finding(result, "nsdm").expected == "x 0 to 0.48, y -0.19 to 0.19; x 0 to 0.48, y 2.04 to 3.14"


def test_logic_cell_drawn_with_tap_implants_fails(built, tmp_path):
    swapped = implants(INVERTER, welltap=True)
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds",
                 [replaced(layer, boxes) for layer, boxes in swapped.items()])
    result = templatecheck.check(gds)
    assert failing(result) == {"nsdm", "psdm"}
    assert finding(result, "psdm").expected == "x 0 to 1.44, y 1.64 to 3.52"


def test_implant_layout_follows_the_spec_class(built, tmp_path, specs):
    welltap = dataclasses.replace(specs["etm_inv_1"], lef_class="CORE WELLTAP")
    assert failing(templatecheck.check(built["etm_inv_1"], welltap)) == {"nsdm", "psdm"}
    logic = dataclasses.replace(specs["etm_tap_1"], lef_class="CORE")
    assert failing(templatecheck.check(built["etm_tap_1"], logic)) == {"nsdm", "psdm"}


# ---- areaid ----------------------------------------------------------------


AREAID_CASES = {
    "inv_gone":        ("etm_inv_1", [], [(0, 0, INVERTER, 3330)], {"areaid.standardc", "width"}),
    "inv_short_left":  ("etm_inv_1", [], [(0, 0, GRID, 3330)], {"areaid.standardc", "width"}),
    "inv_long_right":  ("etm_inv_1", [(INVERTER, 0, INVERTER + GRID, 3330)], [], {"areaid.standardc", "width"}),
    "inv_long_top":    ("etm_inv_1", [(0, 3330, INVERTER, 3335)], [], {"areaid.standardc"}),
    "tap_long_bottom": ("etm_tap_1", [(0, -GRID, TAP, 0)], [], {"areaid.standardc"}),
    "tap_short_top":   ("etm_tap_1", [], [(0, 3325, TAP, 3330)], {"areaid.standardc"}),
    "tap_hole":        ("etm_tap_1", [], [(200, 1000, 205, 1005)], {"areaid.standardc"}),
}


@pytest.mark.parametrize("case", sorted(AREAID_CASES))
def test_areaid_one_grid_off_fails(built, tmp_path, case):
    cell, add, cut, items = AREAID_CASES[case]
    gds = edited(built[cell], tmp_path / "cell.gds", [("areaid.standardc", add, cut)])
    assert failing(templatecheck.check(gds)) == items


def test_areaid_in_two_abutting_rectangles_fails(built, tmp_path):
    gds = tmp_path / "cell.gds"
    edited(built["etm_tap_1"], gds, [("areaid.standardc", [], [(-FAR, -FAR, FAR, FAR)])])
    source = kdb.Layout()
    source.read(str(gds))
    shapes = source.top_cell().shapes(source.layer(*tech.load().layer("areaid.standardc")))
    shapes.insert(kdb.Box(0, 0, TAP, 1665))
    shapes.insert(kdb.Box(0, 1665, TAP, 3330))
    source.write(str(gds))
    result = templatecheck.check(gds)
    assert failing(result) == {"areaid.standardc", "width"}
    assert finding(result, "areaid.standardc").found.startswith("2 shapes")


# ---- width -----------------------------------------------------------------


def test_widest_whole_site_tapless_cell_passes(tmp_path, specs):
    gds = row_cell(tmp_path / "cell.gds", 59 * 480)
    result = templatecheck.check(gds, empty_cell(specs, 59))
    assert result.violations == []
    assert finding(result, "tapless width").found == "28.32 um"


def test_tapless_cell_one_site_wider_fails(tmp_path, specs):
    gds = row_cell(tmp_path / "cell.gds", 60 * 480)
    result = templatecheck.check(gds, empty_cell(specs, 60))
    assert failing(result) == {"tapless width"}
    assert finding(result, "tapless width").found == "28.8 um"


def test_tap_cell_wider_than_the_tapless_limit_passes(tmp_path, specs):
    gds = row_cell(tmp_path / "cell.gds", 60 * 480, welltap=True)
    assert templatecheck.check(gds, empty_cell(specs, 60, "CORE WELLTAP")).violations == []


def test_tapless_limit_falls_back_to_the_spec_without_areaid(tmp_path, specs):
    gds = row_cell(tmp_path / "cell.gds", 60 * 480)
    gds = edited(gds, tmp_path / "bare.gds", [("areaid.standardc", [], [(-FAR, -FAR, FAR, FAR)])])
    result = templatecheck.check(gds, empty_cell(specs, 60))
    assert failing(result) == {"areaid.standardc", "width", "tapless width"}
    assert finding(result, "tapless width").found == "28.8 um from the spec"


@pytest.mark.parametrize("width, ok", [(28500, True), (28505, False), (28980, False)])
def test_tapless_limit_at_and_past(tmp_path, specs, width, ok):
    gds = row_cell(tmp_path / "cell.gds", width)
    result = templatecheck.check(gds, empty_cell(specs, 59))
    assert finding(result, "tapless width").ok is ok

    # none of these is a whole number of sites
    assert "not a whole number" in finding(result, "width").found


@pytest.mark.parametrize("width", [1440 - GRID, 1440 + GRID])
def test_width_off_whole_sites_fails(tmp_path, specs, width):
    gds = row_cell(tmp_path / "cell.gds", width)
    result = templatecheck.check(gds, empty_cell(specs, 3))
    width_finding = finding(result, "width")
    assert not width_finding.ok
    assert width_finding.expected == "3 sites of 0.48 um, 1.44 um"
    assert "not a whole number" in width_finding.found


@pytest.mark.parametrize("drawn, sites", [(2, 3), (3, 2)])
def test_width_other_than_the_spec_sites_fails(tmp_path, specs, drawn, sites):
    gds = row_cell(tmp_path / "cell.gds", drawn * 480)
    result = templatecheck.check(gds, empty_cell(specs, sites))
    width_finding = finding(result, "width")
    assert not width_finding.ok
    assert width_finding.found == f"{drawn} sites, {drawn * 0.48:g} um"


def test_row_cell_at_the_template_passes(tmp_path, specs):
    gds = row_cell(tmp_path / "cell.gds", 3 * 480)
    assert templatecheck.check(gds, empty_cell(specs, 3)).violations == []


# ---- signal pins -----------------------------------------------------------


# Pin A lies on track x = 0.24 with its label at y = 1.48, pin Y on track
# x = 1.20 with its label at y = 1.83. Each cut leaves a span that holds
# whole landings at two met1 crossings, or one grid less.
PIN_CASES = {
    "a_two":   ("pin A", [(155, 740, 355, 1210), (155, 1750, 355, 2220)], True),
    "a_one":   ("pin A", [(155, 740, 355, 1210), (155, 1745, 355, 2220)], False),
    "a_low":   ("pin A", [(155, 740, 355, 1215), (155, 1750, 355, 2220)], False),
    "y_two":   ("pin Y", [(1005, 725, 1285, 1580), (1005, 2120, 1285, 2935)], True),
    "y_one":   ("pin Y", [(1005, 725, 1285, 1580), (1005, 2115, 1285, 2935)], False),
}


@pytest.mark.parametrize("case", sorted(PIN_CASES))
def test_pin_landings_at_and_under_the_minimum(built, tmp_path, case):
    item, cut, ok = PIN_CASES[case]
    gds = edited(built["etm_inv_1"], tmp_path / "cell.gds", [("li1.drawing", [], cut)])
    result = templatecheck.check(gds)
    assert failing(result) == (set() if ok else {item})
    assert finding(result, item).found.startswith("2 landings" if ok else "1 landing")


def test_pin_without_label_fails(built, tmp_path):
    gds = relabelled(built["etm_inv_1"], tmp_path / "cell.gds", "li1.label", "Y", None)
    result = templatecheck.check(gds)
    assert failing(result) == {"pin Y"}
    assert finding(result, "pin Y").found == "no label on li1.label"


def test_pin_label_off_li1_fails(built, tmp_path):
    gds = relabelled(built["etm_inv_1"], tmp_path / "cell.gds", "li1.label", "A", (700, 1500))
    result = templatecheck.check(gds)
    assert failing(result) == {"pin A"}
    assert finding(result, "pin A").found == "label on no li1.drawing shape"


# ---- devices ---------------------------------------------------------------


def test_m_lines_and_continuation_pass(built):
    result = templatecheck.check(built["etm_inv_1"], cdl=CASES / "m_lines.cdl")
    assert result.violations == []
    assert finding(result, "devices").found == "2 devices of those models"


@pytest.mark.parametrize("case, device, model", [
    ("nokit_first", "device XMN0", "sky130_fd_pr__nfet_nokit (line 4)"),
    ("nokit_second", "device XMP0", "sky130_fd_pr__pfet_nokit (line 5)"),
    ("resistor", "device R0", "R element (line 6)"),
])
def test_device_of_another_kind_fails(built, case, device, model):
    result = templatecheck.check(built["etm_inv_1"], cdl=CASES / f"{case}.cdl")
    assert failing(result) == {device}
    assert finding(result, device).found == model


@pytest.mark.parametrize("case, words", [
    ("three_nodes", "three_nodes.cdl:4: MMN0 needs four nodes and a model"),
    ("empty_value", "empty_value.cdl:4: cannot parse parameter 'l='"),
    ("trailing_word", "trailing_word.cdl:4: cannot parse parameter 'm'"),
    ("no_model", "no_model.cdl:4: XMN0 needs nodes and a subcircuit name"),
    ("stray_line", "stray_line.cdl:5: cannot parse line: 0.42 0.15"),
    ("no_ends", "no_ends.cdl: .SUBCKT etm_inv_1 has no .ENDS"),
    ("other_cell", "other_cell.cdl: no .SUBCKT etm_inv_1"),
    ("outside", "outside.cdl:3: cannot parse line outside a subcircuit"),
])
def test_garbled_cdl_fails(built, case, words):
    with pytest.raises(BuildError) as caught:
        templatecheck.check(built["etm_inv_1"], cdl=CASES / f"{case}.cdl")
    assert words in str(caught.value)


def test_missing_cdl_fails(built, tmp_path):
    with pytest.raises(BuildError, match="CDL not found"):
        templatecheck.check(built["etm_inv_1"], netlists=tmp_path)


def test_undecodable_cdl_fails(built, tmp_path):
    cdl = tmp_path / "etm_inv_1.cdl"
    cdl.write_bytes(b"\xff\xfe.SUBCKT etm_inv_1\n")
    with pytest.raises(BuildError, match="cannot read CDL"):
        templatecheck.check(built["etm_inv_1"], cdl=cdl)


# ---- unreadable inputs -----------------------------------------------------


def test_missing_gds_fails(tmp_path):
    with pytest.raises(BuildError, match="GDS not found"):
        templatecheck.check(tmp_path / "etm_inv_1.gds")


def test_zero_byte_gds_fails(tmp_path):
    gds = tmp_path / "etm_inv_1.gds"
    gds.write_bytes(b"")
    with pytest.raises(BuildError, match="GDS is empty"):
        templatecheck.check(gds)


def test_gds_without_cells_fails(tmp_path):
    gds = tmp_path / "etm_inv_1.gds"
    kdb.Layout().write(str(gds))
    with pytest.raises(BuildError, match="no cell in the GDS"):
        templatecheck.check(gds)


def test_cell_without_shapes_fails(tmp_path):
    gds = tmp_path / "etm_inv_1.gds"
    empty = kdb.Layout()
    empty.create_cell("etm_inv_1")
    empty.write(str(gds))
    with pytest.raises(BuildError, match="cell etm_inv_1 has no shapes"):
        templatecheck.check(gds)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "etm_inv_1.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(BuildError, match="cannot read GDS"):
        templatecheck.check(gds)


def test_two_top_cells_fail(built, tmp_path):
    gds = tmp_path / "cell.gds"
    source = kdb.Layout()
    source.read(str(built["etm_tap_1"]))
    source.create_cell("etm_nokit_1")
    source.write(str(gds))
    with pytest.raises(BuildError, match="2 top cells"):
        templatecheck.check(gds)


def test_cell_without_spec_fails(built, tmp_path):
    gds = tmp_path / "cell.gds"
    source = kdb.Layout()
    source.read(str(built["etm_tap_1"]))
    source.top_cell().name = "etm_nokit_1"
    source.write(str(gds))
    with pytest.raises(BuildError, match="no spec for cell etm_nokit_1"):
        templatecheck.check(gds)


def test_spec_of_another_cell_fails(built, specs):
    with pytest.raises(BuildError, match="cell etm_tap_1 in the GDS, spec of etm_inv_1"):
        templatecheck.check(built["etm_tap_1"], specs["etm_inv_1"])


@pytest.mark.parametrize("layer", templatecheck.LAYERS)
def test_layer_absent_from_the_layer_map_fails(built, layer):
    kit = tech.load()
    layers = {name: number for name, number in kit.layers.items() if name != layer}
    without = dataclasses.replace(kit, layers=types.MappingProxyType(layers))
    with pytest.raises(BuildError, match=f"layer {layer} is not in the layer map"):
        templatecheck.check(built["etm_tap_1"], kit=without)


def test_database_unit_off_the_template_grid_fails(tmp_path, specs):
    gds = row_cell(tmp_path / "cell.gds", 1440, dbu=0.01)
    with pytest.raises(BuildError, match="off the 0.01 um database grid"):
        templatecheck.check(gds, empty_cell(specs, 3))


def test_finer_database_unit_passes(tmp_path, specs):
    gds = row_cell(tmp_path / "cell.gds", 1440, dbu=0.0005)
    assert templatecheck.check(gds, empty_cell(specs, 3)).violations == []


# ---- command line ----------------------------------------------------------


def test_command_line_passes_both_built_cells(built, tmp_path, capsys):
    status = templatecheck.main([str(built[cell]) for cell in CELLS] + ["--reports", str(tmp_path)])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert printed == ["etm_inv_1: 0 violations", "etm_tap_1: 0 violations", "TEMPLATE PASS"]
    for cell in CELLS:
        assert (tmp_path / f"{cell}.rpt").read_text().rstrip().endswith(f"{cell}: 0 violations")


def test_command_line_fails_on_one_violation(built, tmp_path, capsys):
    gds = edited(built["etm_inv_1"], tmp_path / "etm_inv_1.gds", [("nsdm.drawing", [(0, 1640, INVERTER, 1645)], [])])
    status = templatecheck.main([str(gds), str(built["etm_tap_1"]), "--reports", str(tmp_path / "reports")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 1
    assert printed == ["etm_inv_1: 1 violation", "etm_tap_1: 0 violations", "TEMPLATE FAIL"]
    text = (tmp_path / "reports" / "etm_inv_1.rpt").read_text()
    assert "FAIL  nsdm" in text
    assert "extra x 0 to 1.44, y 1.64 to 1.645" in text


def test_command_line_fails_on_a_missing_gds(built, tmp_path, capsys):
    missing = tmp_path / "etm_fa_1.gds"
    status = templatecheck.main([str(built["etm_tap_1"]), str(missing), "--reports", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.splitlines() == ["etm_tap_1: 0 violations", "etm_fa_1: not checked", "TEMPLATE FAIL"]
    assert "GDS not found" in captured.err
    assert "not checked" in (tmp_path / "etm_fa_1.rpt").read_text()


def test_command_line_fails_on_a_missing_cdl(built, tmp_path, capsys):
    status = templatecheck.main([str(built["etm_tap_1"]), "--cdl", str(tmp_path), "--reports", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert "CDL not found" in captured.err
    assert captured.out.splitlines()[-1] == "TEMPLATE FAIL"


def test_command_line_refuses_two_inputs_of_one_name(built, tmp_path):
    copy = tmp_path / "etm_tap_1.gds"
    copy.write_bytes(built["etm_tap_1"].read_bytes())
    with pytest.raises(SystemExit) as caught:
        templatecheck.main([str(built["etm_tap_1"]), str(copy), "--reports", str(tmp_path)])
    assert caught.value.code == 2


# ---- mutants of the first random draw --------------------------------------


MUTANT_ITEMS = {
    "inv_areaid_gone":     "areaid.standardc",
    "tap_areaid_gone":     "areaid.standardc",
    "tap_rail_strip_gone": "psdm",
    "inv_nsdm_over_split": "nsdm",
    "tap_nsdm_below_rail": "nsdm",
    "inv_areaid_short":    "areaid.standardc",
    "tap_areaid_long":     "areaid.standardc",
}


def test_every_template_mutant_is_listed():
    named = set()
    for path in MUTANTS.glob("*/case.toml"):
        if tomllib.loads(path.read_text())["case"]["check"] == "template":
            named.add(path.parent.name)
    assert named == set(MUTANT_ITEMS)


@pytest.mark.parametrize("name", sorted(MUTANT_ITEMS))
def test_mutant_fails_the_template_check(built, tmp_path, name):
    case = mutate.load_case(name)
    gds = mutate.mutate(case, built[case.cell], tmp_path / f"{name}.gds")
    result = templatecheck.check(gds)
    assert MUTANT_ITEMS[name] in failing(result)
