# ----------------------------------------------------------------------------
# test_relaxed.py: DRC deck at the relaxed rule values
# ----------------------------------------------------------------------------

import importlib.util
import subprocess

import klayout.db as kdb
import pytest

from etchmargin import ROOT, layout, relaxed, tech, template
from etchmargin.errors import BuildError

CASES   = ROOT / "tests" / "cases" / "relaxed"
MUTANTS = ROOT / "tests" / "cases" / "mutants"
GRID    = template.GRID
PITCH   = 8.0
CELLS   = ("etm_inv_1", "etm_tap_1")


def relaxed_value(rule):
    return tech.load().rule(rule).relaxed


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---- drawing ---------------------------------------------------------------


class Tile:
    """Boxes in um on deck layers, drawn about a local origin."""

    def __init__(self):
        self.boxes = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, x0, y0, x1, y1))

    def grown(self, layer, x0, y0, x1, y1, by):
        self.box(layer, x0 - by, y0 - by, x1 + by, y1 + by)

    def ndiff(self, x0, y0, x1, y1):
        self.box("diff", x0, y0, x1, y1)
        self.grown("nsdm", x0, y0, x1, y1, 0.3)

    def pdiff(self, x0, y0, x1, y1):
        self.box("diff", x0, y0, x1, y1)
        self.grown("psdm", x0, y0, x1, y1, 0.3)
        self.grown("nwell", x0, y0, x1, y1, 0.5)

    def ptap(self, x0, y0, x1, y1):
        self.box("tap", x0, y0, x1, y1)
        self.grown("psdm", x0, y0, x1, y1, 0.3)

    def licon(self, x, y):
        self.box("licon", x, y, x + 0.17, y + 0.17)
        self.grown("li", x, y, x + 0.17, y + 0.17, 0.08)

    def gate_contact(self, x, y):
        self.licon(x, y)
        self.grown("poly", x, y, x + 0.17, y + 0.17, 0.08)
        self.grown("npc", x, y, x + 0.17, y + 0.17, 0.15)

    def via(self, x, y, met1=0.085, met2=0.085):
        if met1:
            self.grown("met1", x, y, x + 0.15, y + 0.15, met1)
        if met2:
            self.grown("met2", x, y, x + 0.15, y + 0.15, met2)
        self.box("via", x, y, x + 0.15, y + 0.15)

    def transistor(self, left=0.3, right=0.3, endcap=0.2):
        """An NMOS of w 0.5 and l 0.15, gate from x = left."""
        self.ndiff(0, 0, left + 0.15 + right, 0.5)
        self.box("poly", left, -endcap, left + 0.15, 0.5 + 0.2)


def origin_of(index):
    return index % 12 * PITCH, index // 12 * PITCH


def write_tiles(tiles, path, name="TILES"):
    """One flat cell with every tile on its own pitch."""
    kit = tech.load()
    out = kdb.Layout()
    out.dbu = 0.001
    cell = out.create_cell(name)
    for index, tile in enumerate(tiles):
        origin = origin_of(index)
        for layer, x0, y0, x1, y1 in tile.boxes:
            target = out.layer(*kit.layer(relaxed.DRAWN.get(layer, layer)))
            cell.shapes(target).insert(kdb.DBox(x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]))
    out.write(str(path))
    return path


def tile_of(violation):
    x = (violation.x0 + violation.x1) / 2
    y = (violation.y0 + violation.y1) / 2
    return int(round(y / PITCH)) * 12 + int(round(x / PITCH))


# ---- one case a rule -------------------------------------------------------

# Each case draws its rule at distance d (or, for an area, the length that
# gives it) and keeps every other rule of the table met by a margin.


def width_case(layer, length=1.0):
    def draw(tile, d):
        if layer == "difftap":
            tile.ndiff(0, 0, d, length)
        else:
            tile.box(layer, 0, 0, d, length)
    return draw


def strips(layer, wide, length=1.0):
    def draw(tile, d):
        tile.box(layer, 0, 0, wide, length)
        tile.box(layer, wide + d, 0, 2 * wide + d, length)
    return draw


def diffusion_space(tile, d):
    tile.ndiff(0, 0, 0.5, 0.5)
    tile.ndiff(0.5 + d, 0, 1.0 + d, 0.5)


def licon_space(tile, d):
    tile.box("licon", 0, 0, 0.17, 0.17)
    tile.box("licon", 0.17 + d, 0, 0.34 + d, 0.17)
    tile.box("li", -0.08, -0.08, 0.42 + d, 0.25)


def mcon_space(tile, d):
    tile.box("mcon", 0, 0, 0.17, 0.17)
    tile.box("mcon", 0.17 + d, 0, 0.34 + d, 0.17)
    tile.box("met1", -0.06, -0.06, 0.4 + d, 0.23)


def via_space(tile, d):
    tile.box("via", 0, 0, 0.15, 0.15)
    tile.box("via", 0.15 + d, 0, 0.3 + d, 0.15)
    tile.box("met1", -0.085, -0.085, 0.385 + d, 0.235)
    tile.box("met2", -0.085, -0.085, 0.385 + d, 0.235)


def ndiff_to_nwell(tile, d):
    tile.ndiff(0, 0, 0.5, 0.5)
    tile.box("nwell", 0.5 + d, -0.5, 1.5 + d, 1.0)


def ptap_to_nwell(tile, d):
    tile.ptap(0, 0, 0.5, 0.5)
    tile.box("nwell", 0.5 + d, -0.5, 1.5 + d, 1.0)


def field_poly_to_diff(tile, d):
    tile.ndiff(0, 0, 0.5, 0.5)
    tile.box("poly", 0.5 + d, -0.2, 0.65 + d, 0.7)


def field_poly_to_tap(tile, d):
    tile.ptap(0, 0, 0.5, 0.5)
    tile.box("poly", 0.5 + d, -0.2, 0.65 + d, 0.7)


def gate_contact_to_pdiff(tile, d):
    tile.pdiff(0, 0, 0.5, 0.5)
    tile.gate_contact(0.5 + d, 0.1)


def diff_contact_to_gate(tile, d):
    tile.transistor(right=0.55)
    tile.licon(0.45 + d, 0.165)


def diff_contact_to_npc(tile, d):
    tile.ndiff(0, 0, 0.6, 0.5)
    tile.licon(0.1, 0.165)
    tile.box("npc", 0.27 + d, -0.2, 0.57 + d, 0.7)


def gate_contact_to_diff(tile, d):
    tile.ndiff(0, 0, 0.5, 0.5)
    tile.gate_contact(0.5 + d, 0.165)


def npc_to_gate(tile, d):
    tile.transistor(right=0.55)
    tile.box("npc", 0.45 + d, -0.2, 0.75 + d, 0.7)


def nwell_over_pdiff(tile, d):
    tile.box("diff", 0, 0, 0.5, 0.5)
    tile.grown("psdm", 0, 0, 0.5, 0.5, 0.3)
    tile.box("nwell", -d, -0.5, 1.0, 1.0)


def nwell_over_ntap(tile, d):
    tile.box("tap", 0, 0, 0.5, 0.5)
    tile.grown("nsdm", 0, 0, 0.5, 0.5, 0.3)
    tile.box("nwell", -d, -0.5, 1.0, 1.0)


def diff_over_licon(tile, d):
    tile.ndiff(0, 0, 0.6, 0.5)
    tile.licon(d, 0.165)


def poly_over_licon(tile, d):
    tile.licon(0, 0)
    tile.box("poly", -d, -0.08, 0.27, 0.25)
    tile.grown("npc", 0, 0, 0.17, 0.17, 0.15)


def npc_over_licon(tile, d):
    tile.licon(0, 0)
    tile.grown("poly", 0, 0, 0.17, 0.17, 0.08)
    tile.box("npc", -d, -0.15, 0.32, 0.32)


def met1_over_mcon(tile, d):
    tile.box("mcon", 0, 0, 0.17, 0.17)
    tile.box("met1", -d, -0.06, 0.47, 0.23)


def met1_over_via(tile, d):
    tile.via(0, 0, met1=0)
    tile.box("met1", -d, -0.085, 0.45, 0.235)


def met2_over_via(tile, d):
    tile.via(0, 0, met2=0)
    tile.box("met2", -d, -0.085, 0.45, 0.235)


# Pair cases hold the cut short of the value along y and at d on its left,
# so only the pair along x can pass.
def tap_pair(tile, d):
    tile.box("tap", -d, -0.06, 0.47, 0.23)
    tile.grown("psdm", -d, -0.06, 0.47, 0.23, 0.3)
    tile.licon(0, 0)


def poly_pair(tile, d):
    tile.box("poly", -d, -0.06, 0.47, 0.23)
    tile.licon(0, 0)
    tile.grown("npc", 0, 0, 0.17, 0.17, 0.15)


def li_pair(tile, d):
    tile.box("licon", 0, 0, 0.17, 0.17)
    tile.box("li", -d, -0.03, 0.47, 0.2)


def met1_mcon_pair(tile, d):
    tile.box("mcon", 0, 0, 0.17, 0.17)
    tile.box("met1", -d, -0.03, 0.47, 0.2)


def met1_via_pair(tile, d):
    tile.via(0, 0, met1=0)
    tile.box("met1", -d, -0.055, 0.45, 0.205)


def met2_via_pair(tile, d):
    tile.via(0, 0, met2=0)
    tile.box("met2", -d, -0.055, 0.45, 0.205)


def source_drain(tile, d):
    tile.transistor(left=d)


def endcap(tile, d):
    tile.transistor(endcap=d)


def implant_over_diff(tile, d):
    tile.box("diff", 0, 0, 0.5, 0.5)
    tile.box("nsdm", -d, -0.3, 0.8, 0.8)


def implant_over_tap(tile, d):
    tile.box("tap", 0, 0, 0.5, 0.5)
    tile.box("psdm", -d, -0.3, 0.8, 0.8)


def area_case(layer, wide):
    def draw(tile, length):
        tile.box(layer, 0, 0, wide, length)
    return draw


def cut_case(layer):
    def draw(tile, size):
        if layer == "licon":
            tile.box("licon", 0, 0, size, size)
            tile.grown("li", 0, 0, size, size, 0.08)
        elif layer == "mcon":
            tile.box("mcon", 0, 0, size, size)
            tile.grown("met1", 0, 0, size, size, 0.1)
        else:
            tile.box("via", 0, 0, size, size)
            tile.grown("met1", 0, 0, size, size, 0.085)
            tile.grown("met2", 0, 0, size, size, 0.085)
    return draw


RULE_CASES = {
    "difftap.1":  width_case("difftap"),
    "difftap.3":  diffusion_space,
    "difftap.8":  nwell_over_pdiff,
    "difftap.9":  ndiff_to_nwell,
    "difftap.10": nwell_over_ntap,
    "difftap.11": ptap_to_nwell,
    "poly.1a":    width_case("poly"),
    "poly.2":     strips("poly", 0.15),
    "poly.4":     field_poly_to_diff,
    "poly.5":     field_poly_to_tap,
    "poly.7":     source_drain,
    "poly.8":     endcap,
    "licon.1":    cut_case("licon"),
    "licon.2":    licon_space,
    "licon.5":    diff_over_licon,
    "licon.7":    tap_pair,
    "licon.8":    poly_over_licon,
    "licon.8a":   poly_pair,
    "licon.9":    gate_contact_to_pdiff,
    "licon.11":   diff_contact_to_gate,
    "licon.13":   diff_contact_to_npc,
    "licon.14":   gate_contact_to_diff,
    "licon.15":   npc_over_licon,
    "npc.1":      width_case("npc"),
    "npc.2":      strips("npc", 0.3),
    "npc.4":      npc_to_gate,
    "li.1":       width_case("li"),
    "li.3":       strips("li", 0.17),
    "li.5":       li_pair,
    "li.6":       area_case("li", 0.17),
    "ct.1":       cut_case("mcon"),
    "ct.2":       mcon_space,
    "m1.1":       width_case("met1"),
    "m1.2":       strips("met1", 0.14),
    "m1.4":       met1_over_mcon,
    "m1.5":       met1_mcon_pair,
    "m1.6":       area_case("met1", 0.2),
    "via.1a":     cut_case("via"),
    "via.2":      via_space,
    "via.4a":     met1_over_via,
    "via.5a":     met1_via_pair,
    "m2.1":       width_case("met2"),
    "m2.2":       strips("met2", 0.14),
    "m2.4":       met2_over_via,
    "m2.5":       met2_via_pair,
    "nwell.1":    width_case("nwell", 3.0),
    "nwell.2a":   strips("nwell", 1.0, 3.0),
    "n/psdm.5a":  implant_over_diff,
    "n/psdm.5b":  implant_over_tap,
}

AREA_WIDTH = {"li.6": 0.17, "m1.6": 0.2}


def limits(rule):
    """(at the limit, one grid past it) of the drawn value of a rule."""
    value = relaxed_value(rule)
    if rule in AREA_WIDTH:
        length = snap(value / AREA_WIDTH[rule])
        assert abs(length * AREA_WIDTH[rule] - value) < 1e-9
        return length, round(length - GRID, 4)
    return value, round(value - GRID, 4)


# ---- further cases ---------------------------------------------------------


def three_strips(first, second):
    def draw(tile):
        tile.box("li", 0, 0, 0.17, 1.0)
        tile.box("li", 0.17 + first, 0, 0.34 + first, 1.0)
        tile.box("li", 0.34 + first + second, 0, 0.51 + first + second, 1.0)
    return draw


def two_sided_licon(left, right):
    def draw(tile):
        tile.ndiff(0, 0, left + 0.17 + right, 0.5)
        tile.licon(left, 0.165)
    return draw


def licon_on_gate(tile):
    tile.transistor(right=0.55)
    tile.licon(0.35, 0.165)


def licon_touching_gate(tile):
    tile.transistor(right=0.55)
    tile.licon(0.45, 0.165)


def bare_mcon(tile):
    tile.box("mcon", 0, 0, 0.17, 0.17)


def long_licon(tile):
    tile.box("licon", 0, 0, 0.17, 0.34)
    tile.grown("li", 0, 0, 0.17, 0.34, 0.08)


def nsdm_short_of_psdm(tile):
    # Both implants together enclose the diffusion by far, but nsdm alone
    # stops one grid short.
    tile.box("diff", 0, 0, 0.5, 0.5)
    tile.box("nsdm", -0.3, -0.3, 0.645, 0.8)
    tile.box("psdm", 0.645, -0.3, 1.5, 0.8)


def butted_tap(tile):
    tile.box("diff", 0, 0, 0.5, 0.5)
    tile.box("nsdm", -0.3, -0.3, 0.5, 0.8)
    tile.box("tap", 0.5, 0, 1.0, 0.5)
    tile.box("psdm", 0.5, -0.3, 1.3, 0.8)


def flush_endcap(tile):
    tile.ndiff(0, 0, 0.75, 0.5)
    tile.box("poly", 0.3, 0, 0.45, 0.7)


def poly_along_diffusion(tile):
    tile.ndiff(0, 0, 0.5, 0.5)
    tile.box("poly", 0.5, -0.2, 0.65, 0.7)


def undoped_diff(tile):
    tile.box("diff", 0, 0, 0.5, 0.5)


# name: (drawing, the rules it must fail and no others)
EXTRA_CASES = {
    "li space 0.19 then 0.185":        (three_strips(0.19, 0.185), {"li.3"}),
    "li space 0.185 then 0.19":        (three_strips(0.185, 0.19), {"li.3"}),
    "licon in diff 0.06 left 0.055 right": (two_sided_licon(0.06, 0.055), {"licon.5"}),
    "licon in diff 0.055 left 0.06 right": (two_sided_licon(0.055, 0.06), {"licon.5"}),
    "licon over the gate":             (licon_on_gate, {"licon.11"}),
    "licon touching the gate":         (licon_touching_gate, {"licon.11"}),
    "mcon with no met1":               (bare_mcon, {"m1.4", "m1.5"}),
    "licon 0.17 by 0.34":              (long_licon, {"licon.1"}),
    "nsdm short where psdm takes over": (nsdm_short_of_psdm, {"n/psdm.5a"}),
    "diffusion butting a tap":         (butted_tap, set()),
    "poly end flush with diffusion":   (flush_endcap, {"poly.8", "poly.7"}),
    "field poly along the diffusion":  (poly_along_diffusion, {"poly.4"}),
    "diffusion with no implant":       (undoped_diff, {"n/psdm.5a"}),
}


# ---- running the cases -----------------------------------------------------


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return relaxed.write_deck(tmp_path_factory.mktemp("deck") / "relaxed.drc")


@pytest.fixture(scope="module")
def rule_results(deck, tmp_path_factory):
    """Every rule case and extra case in one GDS, checked in one run."""
    folder = tmp_path_factory.mktemp("rule_cases")
    names, tiles = [], []
    for rule, draw in RULE_CASES.items():
        at, past = limits(rule)
        values = [("at", at), ("past", past)]
        if relaxed.RULES[rule].kind == "cut":
            values.append(("over", round(at + GRID, 4)))
        for label, value in values:
            tile = Tile()
            draw(tile, value)
            names.append((rule, label))
            tiles.append(tile)
    for name, (draw, _) in EXTRA_CASES.items():
        tile = Tile()
        draw(tile)
        names.append((name, "extra"))
        tiles.append(tile)

    gds = folder / "TILES.gds"
    write_tiles(tiles, gds)
    job = relaxed.Job("TILES", gds, "TILES", folder / "TILES.lyrdb", folder / "TILES.rpt")
    relaxed.run([job], deck)
    found = {name: [] for name in names}
    for violation in job.violations:
        index = tile_of(violation)
        origin = origin_of(index)
        found[names[index]].append(relaxed.Violation(violation.rule,
                                                     round(violation.x0 - origin[0], 4),
                                                     round(violation.y0 - origin[1], 4),
                                                     round(violation.x1 - origin[0], 4),
                                                     round(violation.y1 - origin[1], 4)))
    return found


def rules_of(violations):
    return {violation.rule for violation in violations}


def test_every_table_rule_has_a_case():
    assert set(RULE_CASES) == set(tech.load().rules)


@pytest.mark.parametrize("rule", list(RULE_CASES))
def test_rule_at_limit_passes(rule_results, rule):
    assert rule_results[(rule, "at")] == []


@pytest.mark.parametrize("rule", list(RULE_CASES))
def test_rule_one_grid_past_fails_at_that_rule_only(rule_results, rule):
    assert rules_of(rule_results[(rule, "past")]) == {rule}
    if relaxed.RULES[rule].kind == "cut":
        assert rules_of(rule_results[(rule, "over")]) == {rule}


@pytest.mark.parametrize("name", list(EXTRA_CASES))
def test_extra_case(rule_results, name):
    assert rules_of(rule_results[(name, "extra")]) == EXTRA_CASES[name][1]


@pytest.mark.parametrize("name, x0", [("li space 0.19 then 0.185", 0.53), ("li space 0.185 then 0.19", 0.17)])
def test_least_space_is_found_in_both_orders(rule_results, name, x0):
    (violation,) = rule_results[(name, "extra")]
    assert (violation.x0, violation.x1) == (x0, round(x0 + 0.185, 4))


@pytest.mark.parametrize("name, x0", [("licon in diff 0.06 left 0.055 right", 0.23),
                                      ("licon in diff 0.055 left 0.06 right", 0.0)])
def test_least_enclosure_is_found_in_both_orders(rule_results, name, x0):
    (violation,) = rule_results[(name, "extra")]
    assert (violation.x0, violation.x1) == (x0, round(x0 + 0.055, 4))


# ---- deck ------------------------------------------------------------------


def test_deck_says_it_is_generated(deck):
    first = deck.read_text().splitlines()[0]
    assert "generated by python -m etchmargin.relaxed" in first


def test_deck_checks_every_table_row_in_order(deck):
    assert relaxed.deck_rules(deck) == list(tech.load().rules)


def test_deck_holds_relaxed_values(deck):
    text = deck.read_text()
    assert 'li.space(0.19, euclidian).output("li.3"' in text
    assert "li.with_area(nil, 0.0561)" in text
    assert "nwell.width(0.84, euclidian)" in text


def test_number_keeps_a_decimal_point():
    assert relaxed.number(3.0) == "3.0"
    assert relaxed.number(0.0561) == "0.0561"
    assert relaxed.number(0.17) == "0.17"


def test_row_without_check_fails_with_its_line():
    kit = tech.load(table=CASES / "no_check.csv")
    with pytest.raises(BuildError, match=r"no_check\.csv:3: rule m3\.1: the deck has no check"):
        relaxed.deck_text(kit)


def test_garbled_row_fails_with_its_line(tmp_path, capsys):
    status = relaxed.main(["--table", str(CASES / "garbled_row.csv"), "--reports", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert "garbled_row.csv:3: rule li.3: relaxed_um '0.19O' is not a number" in captured.err
    assert captured.out.splitlines()[-1] == "RELAXED FAIL"
    assert not (tmp_path / "relaxed.drc").exists()


def test_layer_missing_from_layer_map_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(relaxed.DRAWN, "li", "li9.drawing")
    with pytest.raises(BuildError, match="layer li9.drawing is not in the layer map"):
        relaxed.deck_text()
    assert relaxed.main(["--reports", str(tmp_path)]) == 1
    assert "li9.drawing" in capsys.readouterr().err


def test_kind_in_the_wrong_unit_fails(monkeypatch):
    monkeypatch.setitem(relaxed.RULES, "li.6", relaxed.Check("width", ("li",)))
    with pytest.raises(BuildError, match=r"relaxed_rules\.csv:\d+: rule li\.6: a width check is in um"):
        relaxed.deck_text()


def test_unknown_deck_layer_fails(monkeypatch):
    monkeypatch.setitem(relaxed.RULES, "li.1", relaxed.Check("width", ("li9",)))
    with pytest.raises(BuildError, match="rule li.1: layer li9 is not a deck layer"):
        relaxed.deck_text()


# ---- report database -------------------------------------------------------


DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>relaxed rule DRC of etm_inv_1</description>
 <top-cell>etm_inv_1</top-cell>
 <categories>
  <category><name>li.3</name></category>
  <category><name>n/psdm.5a</name></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def item(category, *values):
    texts = "".join(f"<value>{value}</value>" for value in values)
    return f"  <item><category>{category}</category><cell>etm_inv_1</cell><values>{texts}</values></item>"


def database(tmp_path, text):
    path = tmp_path / "cell.lyrdb"
    path.write_text(text)
    return path


@pytest.mark.parametrize("value", ["edge-pair: (0.1,0.5;0.1,0.2)|(0.3,0.2;0.3,0.5)",
                                   "edge-pair: (0.3,0.2;0.3,0.5)|(0.1,0.5;0.1,0.2)"])
def test_place_takes_least_and_greatest_in_either_order(value):
    assert relaxed.place(value, "here") == (0.1, 0.2, 0.3, 0.5)


def test_database_items_are_read(tmp_path):
    items = "\n".join([item("'n/psdm.5a'", "edge: (0.49,2.16;0.49,1.94)"),
                       item("'li.3'", "polygon: (1,0;1,1;1.185,1;1.185,0)")])
    found = relaxed.read_database(database(tmp_path, DATABASE.format(items=items)), "etm_inv_1",
                                  ["li.3", "n/psdm.5a"])
    assert found == [relaxed.Violation("li.3", 1.0, 0.0, 1.185, 1.0),
                     relaxed.Violation("n/psdm.5a", 0.49, 1.94, 0.49, 2.16)]


@pytest.mark.parametrize("text, rules, words", [
    ("not xml at all", ["li.3"], "not a report database"),
    ("<other/>", ["li.3"], "root other"),
    (DATABASE.format(items=""), ["li.3", "n/psdm.5a", "li.5"], "no section for li.5"),
    (DATABASE.format(items=""), ["li.3"], "section n/psdm.5a is no rule"),
    (DATABASE.format(items=item("'li.3'", "text: 'A'")), ["li.3", "n/psdm.5a"], "unparsed report value"),
    (DATABASE.format(items=item("'li.3'", "polygon: (1,0;1,x)")), ["li.3", "n/psdm.5a"], "unparsed report value"),
    (DATABASE.format(items=item("'li.3'")), ["li.3", "n/psdm.5a"], "has no shape"),
    (DATABASE.format(items=item("'li.9'", "box: (0,0;1,1)")), ["li.3", "n/psdm.5a"], "unknown section"),
    (DATABASE.format(items="").replace("etm_inv_1</description>", "etm_tap_1</description>"),
     ["li.3", "n/psdm.5a"], "not 'relaxed rule DRC of etm_inv_1'"),
])
def test_garbled_database_fails(tmp_path, text, rules, words):
    with pytest.raises(BuildError, match=words):
        relaxed.read_database(database(tmp_path, text), "etm_inv_1", rules)


def test_missing_database_fails(tmp_path):
    with pytest.raises(BuildError, match="wrote no report for etm_inv_1"):
        relaxed.read_database(tmp_path / "none.lyrdb", "etm_inv_1", ["li.3"])


# ---- inputs and tool -------------------------------------------------------


def garbled_gds(path):
    path.write_bytes(b"not a stream file")
    return path


def empty_gds(path, cell=None):
    out = kdb.Layout()
    if cell:
        out.create_cell(cell)
    out.write(str(path))
    return path


@pytest.mark.parametrize("make, words", [
    (lambda path: path, "GDS not found"),
    (lambda path: garbled_gds(path), "cannot read GDS"),
    (lambda path: empty_gds(path), "empty GDS: no top cell"),
    (lambda path: empty_gds(path, "etm_inv_1"), "empty GDS: cell etm_inv_1 holds no shape"),
])
def test_bad_input_is_not_checked(tmp_path, capsys, make, words):
    gds = make(tmp_path / "etm_inv_1.gds")
    with pytest.raises(BuildError, match=words):
        relaxed.read_layout(gds)
    status = relaxed.main([str(gds), "--reports", str(tmp_path / "reports")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.splitlines() == ["etm_inv_1: not checked", "RELAXED FAIL"]
    assert words in captured.err
    assert "not checked" in (tmp_path / "reports" / "etm_inv_1.rpt").read_text()


def test_single_job_mode(deck, tmp_path):
    gds = tmp_path / "TILE.gds"
    tile = Tile()
    strips("li", 0.17)(tile, relaxed_value("li.3") - GRID)
    write_tiles([tile], gds, "TILE")
    database = tmp_path / "TILE.lyrdb"
    done = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}",
                           "-rd", f"report={database}", "-rd", "topcell=TILE"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = relaxed.read_database(database, "TILE", relaxed.deck_rules(deck))
    assert [violation.rule for violation in found] == ["li.3"]


def test_tool_missing_or_failing_fails(monkeypatch, deck, tmp_path):
    gds = tmp_path / "TILE.gds"
    tile = Tile()
    tile.box("li", 0, 0, 0.17, 1.0)
    write_tiles([tile], gds, "TILE")
    job = relaxed.Job("TILE", gds, "TILE", tmp_path / "TILE.lyrdb", tmp_path / "TILE.rpt")
    monkeypatch.setattr(relaxed, "KLAYOUT", "nokit")
    with pytest.raises(BuildError, match="cannot start nokit"):
        relaxed.run([job], deck)
    monkeypatch.setattr(relaxed, "KLAYOUT", "false")
    with pytest.raises(BuildError, match="false failed with status 1"):
        relaxed.run([job], deck)


# ---- built cells, mutants and abutted pairs --------------------------------


def load_mutate():
    module_spec = importlib.util.spec_from_file_location("etm_relaxed_mutate", MUTANTS / "mutate.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


MUTANT_NAMES = ("nmos_diff_down", "pmos_diff_right", "welltap_down")


PLAIN_CELL_WIDTH = template.SITE_WIDTH * 2


def plain_cell(path, name, li1_boxes):
    """A two-site cell holding only its boundary and the given li1 boxes."""
    kit = tech.load()
    out = kdb.Layout()
    out.dbu = 0.001
    top = out.create_cell(name)
    top.shapes(out.layer(*kit.layer("areaid.standardc"))).insert(
        kdb.DBox(0, 0, PLAIN_CELL_WIDTH, template.ROW_HEIGHT))
    li1 = out.layer(*kit.layer("li1.drawing"))
    for box in li1_boxes:
        top.shapes(li1).insert(box)
    out.write(str(path))
    return path


def edge_cell(path, name, gap):
    """A two-site cell whose li1 piece keeps GAP to its right edge."""
    width = PLAIN_CELL_WIDTH
    return plain_cell(path, name, [kdb.DBox(width - gap - 0.17, 1.0, width - gap, 2.0)])


@pytest.fixture(scope="module")
def built(deck, tmp_path_factory):
    """The built cells, their mutants and their abutted pairs, in one run."""
    folder = tmp_path_factory.mktemp("built")
    cells = {cell: layout.build(cell, folder / f"{cell}.gds") for cell in CELLS}
    mutate = load_mutate()
    jobs = {}
    for cell, gds in cells.items():
        jobs[cell] = relaxed.cell_job(gds, folder / "reports")
    for name in MUTANT_NAMES:
        case = mutate.load_case(name)
        gds = mutate.mutate(case, cells[case.cell], folder / "mutants" / f"{name}.gds")
        jobs[name] = relaxed.cell_job(gds, folder / "reports")

    outlines = [relaxed.outline(gds) for gds in cells.values()]
    pairs = relaxed.pair_jobs(outlines, folder / "abutted")
    jobs.update((job.name, job) for job in pairs)

    half = relaxed_value("li.3") / 2
    edges = [relaxed.outline(edge_cell(folder / f"{name}.gds", name, gap))
             for name, gap in (("etm_edge_half", half), ("etm_edge_inside", half - GRID))]
    for outline in edges:
        for job in relaxed.pair_jobs([outline], folder / "edges"):
            jobs[job.name] = job
    relaxed.run(list(jobs.values()), deck)
    return jobs, [job.name for job in pairs]


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(built, cell):
    jobs, _ = built
    assert jobs[cell].violations == []


@pytest.mark.parametrize("name", MUTANT_NAMES)
def test_mutant_fails_at_its_rule(built, name):
    jobs, _ = built
    rule = load_mutate().load_case(name).rule
    assert {violation.rule for violation in jobs[name].violations} == {rule}


def test_every_pair_and_orientation_is_made(built):
    _, pairs = built
    assert len(set(pairs)) == len(CELLS) ** 2 * 3
    for name in ("etm_inv_1__etm_tap_1", "etm_inv_1__etm_tap_1_mirrored", "etm_inv_1_mirrored__etm_tap_1",
                 "etm_tap_1__etm_tap_1_mirrored"):
        assert name in pairs


def test_real_pairs_pass(built):
    jobs, pairs = built
    assert {name: jobs[name].violations for name in pairs if jobs[name].violations} == {}


def test_abutted_half_spacing_passes(built):
    jobs, _ = built
    assert jobs["etm_edge_half__etm_edge_half_mirrored"].violations == []


def test_abutted_one_grid_inside_half_spacing_fails(built):
    jobs, _ = built
    # With its left edge against the neighbour the piece keeps its distance.
    assert jobs["etm_edge_inside__etm_edge_inside"].violations == []
    rules = {violation.rule for violation in jobs["etm_edge_inside__etm_edge_inside_mirrored"].violations}
    assert rules == {"li.3"}


def test_pair_is_placed_edge_on_edge(built):
    jobs, _ = built
    job = jobs["etm_inv_1__etm_tap_1_mirrored"]
    out = kdb.Layout()
    out.read(str(job.gds))
    top = out.cell(job.name)
    index = out.find_layer(*tech.load().layer("areaid.standardc"))
    boxes = sorted(polygon.bbox() for polygon in kdb.Region(top.begin_shapes_rec(index)).each())
    assert [(box.left, box.right) for box in boxes] == [(0, 1440), (1440, 1920)]


def test_pair_of_cells_without_boundary_fails(tmp_path):
    tile = Tile()
    tile.box("li", 0, 0, 0.17, 1.0)
    gds = write_tiles([tile], tmp_path / "etm_bare_1.gds", "etm_bare_1")
    with pytest.raises(BuildError, match="no areaid.standardc shape"):
        relaxed.outline(gds)


# ---- stacked pairs ---------------------------------------------------------


def rail_cell(path, name, gap):
    """A two-site cell whose li1 pieces keep GAP to its top and bottom edges."""
    height = template.ROW_HEIGHT
    return plain_cell(path, name, [kdb.DBox(0.1, gap, 0.27, gap + 0.5),
                                  kdb.DBox(0.1, height - gap - 0.5, 0.27, height - gap)])


@pytest.fixture(scope="module")
def stacked(built, deck, tmp_path_factory):
    """Every placement of the built cells and of the rail cells stacked, in one run."""
    jobs, _ = built
    folder = tmp_path_factory.mktemp("stacked")
    outlines = [relaxed.outline(jobs[cell].gds) for cell in CELLS]
    half = relaxed_value("li.3") / 2
    rails = [relaxed.outline(rail_cell(folder / f"{name}.gds", name, gap))
             for name, gap in (("etm_rail_half", half), ("etm_rail_inside", half - GRID))]
    pairs = relaxed.stacked_jobs(outlines, folder / "cells") + relaxed.stacked_jobs(rails, folder / "rails")
    relaxed.run(pairs, deck)
    return {placement.name: placement for job in pairs for placement in relaxed.unstack(job)}


def test_every_stacked_placement_is_made(stacked):
    cells = [name for name in stacked if not name.startswith("etm_rail")]
    assert len(cells) == 14
    for name in ("etm_inv_1__etm_inv_1__vpwr_-0.48", "etm_inv_1__etm_tap_1__vgnd_0.96",
                 "etm_inv_1__etm_tap_1__vpwr_0.48", "etm_tap_1__etm_tap_1__vgnd_0"):
        assert name in cells
    # A tap one site left of the inverter would meet it at a corner only.
    assert "etm_inv_1__etm_tap_1__vpwr_-0.48" not in cells


def test_real_stacked_pairs_pass(stacked):
    assert {name: job.violations for name, job in stacked.items()
            if not name.startswith("etm_rail") and job.violations} == {}


def test_stacked_half_spacing_passes(stacked):
    assert {name: job.violations for name, job in stacked.items()
            if name.startswith("etm_rail_half__etm_rail_half") and job.violations} == {}


def test_stacked_one_grid_past_spacing_fails_across_the_rail(stacked):
    failed = {name: job.violations for name, job in stacked.items()
              if name.startswith("etm_rail_half__etm_rail_inside") and job.violations}
    assert sorted(failed) == ["etm_rail_half__etm_rail_inside__vgnd_0", "etm_rail_half__etm_rail_inside__vpwr_0"]
    for violations in failed.values():
        (violation,) = violations
        assert violation.rule == "li.3"
        assert violation.y0 < template.ROW_HEIGHT < violation.y1
        assert round(violation.y1 - violation.y0, 4) == round(relaxed_value("li.3") - GRID, 4)


def test_stacked_cells_share_the_rail(stacked):
    kit = tech.load()
    for rail, nwells in (("vpwr", [(1.64, 5.02)]), ("vgnd", [(-0.19, 1.69), (4.97, 6.85)])):
        job = stacked[f"etm_inv_1__etm_tap_1__{rail}_0.48"]
        out = kdb.Layout()
        out.read(str(job.gds))
        top = out.cell(job.cell)
        x, y = job.origin
        window = kdb.Region(kdb.DBox(x - 1, y - 1, x + 2.5, y + 8).to_itype(out.dbu))

        def boxes(layer, merged):
            region = kdb.Region(top.begin_shapes_rec(out.find_layer(*kit.layer(layer))))
            found = (region.merged() if merged else region) & window
            return sorted(tuple(round(value - shift, 4) for value, shift in
                                zip((box.left, box.bottom, box.right, box.top), (x, y, x, y)))
                          for box in (polygon.bbox().to_dtype(out.dbu) for polygon in found.each()))

        assert boxes("areaid.standardc", merged=False) == [(0, 0, 1.44, 3.33), (0.48, 3.33, 0.96, 6.66)]
        assert [(bottom, top_edge) for _, bottom, _, top_edge in boxes("nwell.drawing", merged=True)] == nwells


def test_stacked_command_writes_a_report_per_placement(tmp_path, capsys):
    half = relaxed_value("li.3") / 2
    inputs = [str(rail_cell(tmp_path / f"{name}.gds", name, gap))
              for name, gap in (("etm_rail_half", half), ("etm_rail_inside", half - GRID))]
    status = relaxed.main(["--stacked", *inputs, "--reports", str(tmp_path / "reports")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert len(lines) == 3 * 6 + 1
    assert [line for line in lines if not line.endswith(": 0 violations")] == [
        "etm_rail_half__etm_rail_inside__vpwr_0: 1 violation",
        "etm_rail_half__etm_rail_inside__vgnd_0: 1 violation",
        "etm_rail_inside__etm_rail_inside__vpwr_0: 1 violation",
        "etm_rail_inside__etm_rail_inside__vgnd_0: 1 violation",
        "RELAXED FAIL"]
    report = (tmp_path / "reports" / "stacked" / "etm_rail_half__etm_rail_inside__vpwr_0.rpt").read_text()
    assert "cell        etm_rail_half__etm_rail_inside" in report
    assert "lower cell corner" in report
    assert [line.split() for line in report.splitlines() if line.startswith("li.3")] == [
        ["li.3", "1"], ["li.3", "0.1", "3.235", "0.27", "3.42"]]


@pytest.mark.parametrize("make, words", [
    (lambda path: path, "GDS not found"),
    (lambda path: garbled_gds(path), "cannot read GDS"),
])
def test_stacked_bad_input_is_not_checked(tmp_path, capsys, make, words):
    gds = make(tmp_path / "etm_inv_1.gds")
    status = relaxed.main(["--stacked", str(gds), "--reports", str(tmp_path / "reports")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.splitlines() == ["etm_inv_1: not checked", "RELAXED FAIL"]
    assert words in captured.err
    assert "not checked" in (tmp_path / "reports" / "stacked" / "etm_inv_1.rpt").read_text()


def test_abutted_and_stacked_are_not_taken_together(capsys):
    with pytest.raises(SystemExit):
        relaxed.main(["--abutted", "--stacked"])
    assert "not allowed with" in capsys.readouterr().err


# ---- command ---------------------------------------------------------------


def test_command_writes_a_report_per_cell(built, tmp_path, capsys):
    jobs, _ = built
    inputs = [str(jobs[cell].gds) for cell in CELLS] + [str(jobs["nmos_diff_down"].gds)]
    status = relaxed.main([*inputs, "--reports", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines == ["etm_inv_1: 0 violations", "etm_tap_1: 0 violations",
                     "nmos_diff_down: 1 violation", "RELAXED FAIL"]
    report = (tmp_path / "nmos_diff_down.rpt").read_text()
    assert "violations  1" in report
    assert [line.split() for line in report.splitlines() if line.startswith("poly.8")] == [
        ["poly.8", "1"], ["poly.8", "0.785", "0.525", "0.935", "0.53"]]
    assert (tmp_path / "etm_inv_1.rpt").read_text().splitlines()[-1] == "violations  0"
