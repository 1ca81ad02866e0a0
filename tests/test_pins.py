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


def test_landing_across_two_abutting_rectangles_counts():
    tracks = template.met1_tracks()
    column = landing_column(0.24, tracks[2], tracks[3])
    lower = kdb.Box(column.left, column.bottom, column.right, nm(tracks[2]))
    upper = kdb.Box(column.left, nm(tracks[2]), column.right, column.top)
    assert len(pins.landings([lower, upper], 1.44, DBU)) == 2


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
    """The landings table of the row template document, against the cells."""
    text = (ROOT / "doc" / "template.rst").read_text()
    table = text[text.index("cell        pin   track"):]
    documented = {}
    for line in table.splitlines()[2:]:
        if line.startswith("="):
            break
        cell, pin, track, count = line.split()
        documented[cell, pin] = (float(track), int(count))

    found = {}
    for name, pin in signal_pins(built):
        cell, _, geometry, ports = built[name]
        points = pins.landings([box for layer, boxes in ports[pin] if layer == "li1" for box in boxes],
                               cell.sites * template.SITE_WIDTH, geometry.dbu)
        tracks = {x for x, _ in points}
        assert len(tracks) == 1, (name, pin, tracks)
        found[name, pin] = (round(tracks.pop(), 3), len(points))
    assert found == documented


@pytest.mark.parametrize("dx", [-GRID, GRID])
def test_every_signal_pin_one_grid_off_its_track_fails(built, dx):
    """Each pin cut down to its landing column, then moved one grid off the track."""
    half = nm(tech.load().rule("ct.1").relaxed) // 2
    for name, pin in signal_pins(built):
        cell, _, geometry, ports = built[name]
        width = cell.sites * template.SITE_WIDTH
        region = kdb.Region()
        for layer, rectangles in ports[pin]:
            if layer == "li1":
                for box in rectangles:
                    region.insert(box)
        x = pins.landings(list(region.each()), width, geometry.dbu)[0][0]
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
