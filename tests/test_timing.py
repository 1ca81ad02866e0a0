# ----------------------------------------------------------------------------
# test_timing.py: corners, table lookup and nearest grid point
# ----------------------------------------------------------------------------

import pytest

from etchmargin import timing
from etchmargin.errors import BuildError

GRID  = timing.Grid(slews=(0.01, 0.1, 1.0), loads=(0.001, 0.01, 0.1))
TABLE = timing.Table(GRID, [[1.0, 2.0, 4.0],
                            [3.0, 5.0, 9.0],
                            [7.0, 11.0, 19.0]])


# ---- corners ---------------------------------------------------------------

def test_locked_corners_and_library_names():
    found = timing.corners()
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found] == [
        ("tt", "tt", 1.80, 25.0), ("ss", "ss", 1.60, 100.0)]
    assert [corner.library for corner in found] == ["etm_tt_025C_1v80", "etm_ss_100C_1v60"]


def test_cold_corner_name():
    assert timing.Corner("ff", "ff", 1.95, -40).library == "etm_ff_n40C_1v95"


@pytest.mark.parametrize("text, words", [
    (None,                                               "limits file not found"),
    ("[[corner]\nname = 'tt'",                           "cannot read limits"),
    ("kind = 'cells'\n",                                 "no [[corner]]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\n", "corner 1 is incomplete"),
])
def test_missing_or_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BuildError, match=words.replace("[", r"\[").replace("]", r"\]")):
        timing.corners(path)


def test_unknown_corner_fails():
    with pytest.raises(BuildError, match="no corner 'nokit'"):
        timing.corner("nokit")


# ---- lookup ----------------------------------------------------------------

def test_lookup_on_grid_points():
    for row, slew in enumerate(GRID.slews):
        for column, load in enumerate(GRID.loads):
            assert TABLE.lookup(slew, load) == pytest.approx(TABLE.at(row, column))


def test_lookup_between_points_is_bilinear():
    # halfway in both: mean of 5, 9, 11 and 19
    assert TABLE.lookup(0.55, 0.055) == pytest.approx(11.0)
    # a quarter along slew from 0.01 at the first load: 1 + 0.25 * (3 - 1)
    assert TABLE.lookup(0.01 + 0.25 * 0.09, 0.001) == pytest.approx(1.5)


@pytest.mark.parametrize("slew, load", [(0.01, 0.001), (1.0, 0.1), (1.0 - 1e-9, 0.1 - 1e-9)])
def test_lookup_just_inside_grid(slew, load):
    assert 1.0 <= TABLE.lookup(slew, load) <= 19.0


@pytest.mark.parametrize("slew, load, words", [
    (0.01 - 1e-6, 0.001,        "slew"),
    (1.0 + 1e-6,  0.1,          "slew"),
    (0.01,        0.001 - 1e-6, "load"),
    (1.0,         0.1 + 1e-6,   "load"),
])
def test_lookup_just_past_grid_fails(slew, load, words):
    with pytest.raises(BuildError, match=f"{words} .* is outside the grid"):
        TABLE.lookup(slew, load)


@pytest.mark.parametrize("value, index", [
    (0.0,    0), (0.0054, 0), (0.0056, 1), (0.01, 1), (0.07, 2), (5.0, 2),
])
def test_nearest_grid_point(value, index):
    assert timing.nearest(GRID.loads, value) == index


def test_nearest_tie_takes_lower_point():
    assert timing.nearest((1.0, 3.0), 2.0) == 0
    assert timing.nearest((3.0, 1.0), 2.0) == 0
