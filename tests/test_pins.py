# ----------------------------------------------------------------------------
# test_pins.py: track landings on signal pins, and antenna areas
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from etchmargin import ROOT, layout, lef, pins, spec, tech, template
from etchmargin.errors import BuildError

DBU  = 0.001
GRID = round(template.GRID / DBU)


def nm(value):
    return int(round(value / DBU))


def landing_column(x, y_low, y_high):
    """A box one mcon wide centred on x, spanning two met1 track crossings exactly."""
    half = nm(tech.load().rule("ct.1").relaxed) // 2
    return kdb.Box(nm(x) - half, nm(y_low) - half, nm(x) + half, nm(y_high) + half)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every cell of the library, built once into a temporary folder."""
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name in spec.all_cells():
        cell = spec.load(spec.spec_path(name))
        gds = layout.build(name, folder / f"{name}.gds")
        geometry = lef.Geometry(cell, gds)
        ports, _ = lef.pin_shapes(cell, geometry, lef.boundary(geometry, cell))
        cells[name] = (cell, gds, geometry, ports)
    return cells


def signal_pins(built):
    return [(name, pin.name) for name, (cell, *_) in sorted(built.items())
            for pin in cell.pins if pin.use == "signal"]


# ---- landings at the limit --------------------------------------------------


def test_column_on_track_holds_two_landings():
    tracks = template.met1_tracks()
    column = landing_column(0.24, tracks[2], tracks[3])
    assert pins.landings([column], 1.44, DBU) == [(0.24, tracks[2]), (0.24, tracks[3])]
    assert pins.crossings([column], 1.44, DBU)[1] == []


@pytest.mark.parametrize("dx", [-GRID, GRID])
def test_column_one_grid_off_track_holds_none(dx):
    tracks = template.met1_tracks()
    column = landing_column(0.72, tracks[2], tracks[3]).moved(dx, 0)
    assert pins.landings([column], 1.44, DBU) == []


@pytest.mark.parametrize("dy", [-GRID, GRID])
def test_column_one_grid_off_crossing_holds_one(dy):
    tracks = template.met1_tracks()
    column = landing_column(0.24, tracks[2], tracks[3])
    column = kdb.Box(column.left, column.bottom + max(dy, 0), column.right, column.top + min(dy, 0))
    assert len(pins.landings([column], 1.44, DBU)) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_landing_across_two_abutting_rectangles_counts(order):
    tracks = template.met1_tracks()
    column = landing_column(0.24, tracks[2], tracks[3])
    lower = kdb.Box(column.left, column.bottom, column.right, nm(tracks[2]))
    upper = kdb.Box(column.left, nm(tracks[2]), column.right, column.top)
    assert pins.crossings([lower, upper][::order], 1.44, DBU) == ([(0.24, tracks[2]), (0.24, tracks[3])], [])


@pytest.mark.parametrize("layer, top, words", [
    ("li1",  2, r": A \(1\)$"),
    ("met1", 4, r": A \(0\)$"),
])
def test_pin_short_of_landings_fails_the_cell(layer, top, words):
    cell = spec.load(spec.spec_path("etm_inv_1"))
    tracks = template.met1_tracks()
    ports = {"A": [(layer, [landing_column(0.24, tracks[2], tracks[top])])],
             "Y": [("li1", [landing_column(1.20, tracks[2], tracks[4])])]}
    with pytest.raises(BuildError, match=r"fewer than 2 mcon landings .*" + words):
        pins.check(cell, ports, DBU)


# ---- cuts partly on a pin --------------------------------------------------


@pytest.mark.parametrize("side, whole, partial", [
    ("left",   [],     [2, 3]),
    ("right",  [],     [2, 3]),
    ("bottom", [3],    [2]),
    ("top",    [2],    [3]),
])
def test_leg_one_grid_inside_a_cut_is_partly_on(side, whole, partial):
    tracks = template.met1_tracks()
    column = landing_column(0.72, tracks[2], tracks[3])
    left, bottom, right, top = column.left, column.bottom, column.right, column.top
    column = kdb.Box(left + GRID * (side == "left"), bottom + GRID * (side == "bottom"),
                     right - GRID * (side == "right"), top - GRID * (side == "top"))
    assert pins.crossings([column], 1.44, DBU) == ([(0.72, tracks[i]) for i in whole],
                                                   [(0.72, tracks[i]) for i in partial])


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("gap, partial", [(0, True), (GRID, False)])
def test_leg_touching_a_cut_is_partly_on_and_one_grid_away_is_clear(side, gap, partial):
    """A leg beside the 0.72 track, its edge on the cut's edge or one grid away."""
    tracks = template.met1_tracks()
    cut = nm(tech.load().rule("ct.1").relaxed)
    leg = landing_column(0.72, tracks[2], tracks[3]).moved(side * (cut + gap), 0)
    assert pins.crossings([leg], 1.44, DBU) == ([], [(0.72, tracks[2]), (0.72, tracks[3])] if partial else [])


@pytest.mark.parametrize("order", [1, -1])
def test_earlier_cout_of_the_half_adder_is_partly_on_in_either_order(order):
    """The COUT pin that the routed csd_mult reached with cuts 0.05 and 0.07 um outside."""
    legs = [kdb.Box(nm(8.265), nm(0.725), nm(8.435), nm(1.300)), kdb.Box(nm(8.265), nm(1.300), nm(8.725), nm(1.630)),
            kdb.Box(nm(8.725), nm(1.300), nm(8.895), nm(2.935)), kdb.Box(nm(8.315), nm(1.885), nm(8.725), nm(2.935))]
    whole, partial = pins.crossings(legs[::order], 10.56, DBU)
    assert whole == [(8.4, 2.035), (8.4, 2.405), (8.4, 2.775)]
    assert partial == [(8.4, 0.925), (8.4, 1.295), (8.4, 1.665),
                       (8.88, 1.295), (8.88, 1.665), (8.88, 2.035), (8.88, 2.405), (8.88, 2.775)]


@pytest.mark.parametrize("order", [1, -1])
def test_pin_with_a_cut_partly_on_fails_the_cell(order):
    cell = spec.load(spec.spec_path("etm_inv_1"))
    tracks = template.met1_tracks()
    pieces = [landing_column(1.20, tracks[2], tracks[4]), landing_column(0.72, tracks[2], tracks[3]).moved(GRID, 0)]
    ports = {"A": [("li1", [landing_column(0.24, tracks[2], tracks[4])])], "Y": [("li1", pieces[::order])]}
    with pytest.raises(BuildError, match=r"touches without lying wholly inside: Y at \(0\.720, 0\.925\), "
                                         r"\(0\.720, 1\.295\)$"):
        pins.check(cell, ports, DBU)


@pytest.mark.parametrize("side", [-1, 1])
def test_pin_with_a_leg_just_clear_of_a_cut_passes(side):
    cell = spec.load(spec.spec_path("etm_inv_1"))
    tracks = template.met1_tracks()
    cut = nm(tech.load().rule("ct.1").relaxed)
    leg = landing_column(0.72, tracks[2], tracks[3]).moved(side * (cut + GRID), 0)
    ports = {"A": [("li1", [landing_column(0.24, tracks[2], tracks[4])])],
             "Y": [("li1", [landing_column(1.20, tracks[2], tracks[4]), leg])]}
    pins.check(cell, ports, DBU)


def test_short_pin_and_partly_on_pin_are_both_reported():
    cell = spec.load(spec.spec_path("etm_inv_1"))
    tracks = template.met1_tracks()
    ports = {"A": [("li1", [landing_column(0.24, tracks[2], tracks[2])])],
             "Y": [("li1", [landing_column(1.20, tracks[2], tracks[4]).moved(0, GRID)])]}
    with pytest.raises(BuildError, match=r": A \(1\)\. .*: Y at \(1\.200, 0\.925\)$"):
        pins.check(cell, ports, DBU)


# ---- inputs -----------------------------------------------------------------


def test_pin_missing_from_the_ports_fails():
    cell = spec.load(spec.spec_path("etm_inv_1"))
    tracks = template.met1_tracks()
    with pytest.raises(BuildError, match=r"fewer than 2 mcon landings .*: Y \(0\)$"):
        pins.check(cell, {"A": [("li1", [landing_column(0.24, tracks[2], tracks[4])])]}, DBU)


@pytest.mark.parametrize("shape, dbu, words", [
    ((0, 0, 170, 170),        DBU, "neither a box nor a polygon"),
    ("RECT 0 0 0.17 0.17 ;",  DBU, "neither a box nor a polygon"),
    (kdb.Box(0, 0, 170, 170), 0,   "database unit 0 is not positive"),
])
def test_garbled_pin_input_fails(shape, dbu, words):
    with pytest.raises(BuildError, match=words):
        pins.crossings([shape], 1.44, dbu)


# ---- every cell -------------------------------------------------------------


def test_every_cell_writes_its_lef(built):
    for name, (cell, gds, *_) in built.items():
        assert f"MACRO {name}" in lef.text(cell, gds)


def test_every_signal_pin_holds_two_landings(built):
    assert signal_pins(built)
    for name, pin in signal_pins(built):
        cell, _, geometry, ports = built[name]
        boxes = [box for layer, rectangles in ports[pin] if layer == "li1" for box in rectangles]
        assert len(pins.landings(boxes, cell.sites * template.SITE_WIDTH, geometry.dbu)) >= 2, (name, pin)


def test_landings_table(built):
    """The landings table of the row template document, one row a track, against the cells."""
    text = (ROOT / "doc" / "template.rst").read_text()
    table = text[text.index("cell        pin   track"):]
    documented = {}
    for line in table.splitlines()[2:]:
        if line.startswith("="):
            break
        cell, pin, track, count = line.split()
        documented[cell, pin, float(track)] = int(count)

    found = {}
    for name, pin in signal_pins(built):
        cell, _, geometry, ports = built[name]
        points = pins.landings([box for layer, boxes in ports[pin] if layer == "li1" for box in boxes],
                               cell.sites * template.SITE_WIDTH, geometry.dbu)
        for x, _ in points:
            key = (name, pin, round(x, 3))
            found[key] = found.get(key, 0) + 1
    assert found == documented


@pytest.mark.parametrize("dx", [-GRID, GRID])
def test_every_signal_pin_one_grid_off_its_track_fails(built, dx):
    """Each pin cut down to the column of its most landings, then moved one grid off the track."""
    half = nm(tech.load().rule("ct.1").relaxed) // 2
    for name, pin in signal_pins(built):
        cell, _, geometry, ports = built[name]
        width = cell.sites * template.SITE_WIDTH
        region = kdb.Region()
        for layer, rectangles in ports[pin]:
            if layer == "li1":
                for box in rectangles:
                    region.insert(box)
        points = pins.landings(list(region.each()), width, geometry.dbu)
        x = max(sorted({x for x, _ in points}), key=lambda track: sum(point[0] == track for point in points))
        column = region & kdb.Region(kdb.Box(nm(x) - half, -nm(10), nm(x) + half, nm(10)))
        column = [polygon.bbox() for polygon in column.merged().each()]
        assert len(pins.landings(column, width, geometry.dbu)) >= 2, (name, pin)

        moved = dict(ports)
        moved[pin] = [("li1", [box.moved(dx, 0) for box in column])]
        with pytest.raises(BuildError, match=rf"{pin} \(0\)"):
            pins.check(cell, moved, geometry.dbu)


# ---- antenna areas ----------------------------------------------------------


def test_inverter_areas_match_hand_calculation(built):
    """Gate: (0.42 + 1.12) x 0.15. Drain: (0.42 + 1.12) x 0.30, the drain
    diffusion being licon.11 + licon.1 + licon.5 = 0.07 + 0.17 + 0.06 long."""
    cell, gds, *_ = built["etm_inv_1"]
    text = lef.text(cell, gds)
    assert "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.231000 ;\n" in text
    assert "  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.462000 ;\n" in text


def test_supply_pins_carry_no_antenna_data(built):
    for name, (cell, gds, *_) in built.items():
        text = lef.text(cell, gds)
        for pin in cell.pins:
            if pin.use != "signal":
                body = text[text.index(f"  PIN {pin.name}\n"): text.index(f"  END {pin.name}\n")]
                assert "ANTENNA" not in body, (name, pin.name)
