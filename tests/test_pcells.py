# ----------------------------------------------------------------------------
# test_pcells.py: PCell geometry and the layout stage
# ----------------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from etchmargin import ROOT, layout, pcells, template, tech
from etchmargin.errors import BuildError

CASES = ROOT / "tests" / "cases" / "layout"


def relaxed(name):
    return tech.load().rule(name).relaxed


def two_cut_width():
    return relaxed("licon.5") * 2 + relaxed("licon.1") * 2 + relaxed("licon.2")


# ---- mos --------------------------------------------------------------------

def test_two_cuts_fit_exactly_at_limit():
    width = pcells.snap(two_cut_width())
    shape = pcells.mos_geometry("nfet_01v8", width, 0.15)
    assert [len(terminal.cuts) for terminal in shape.terminals] == [2, 2]


def test_one_grid_short_of_two_cuts_takes_one():
    width = pcells.snap(two_cut_width() - template.GRID)
    shape = pcells.mos_geometry("nfet_01v8", width, 0.15)
    assert [len(terminal.cuts) for terminal in shape.terminals] == [1, 1]


def test_two_cuts_asked_where_one_fits_fails():
    width = pcells.snap(two_cut_width() - template.GRID)
    with pytest.raises(BuildError, match="2 cuts asked for, 1 fit"):
        pcells.mos_geometry("nfet_01v8", width, 0.15, cuts=2)


def test_unknown_device_fails():
    with pytest.raises(BuildError, match="unknown device nfet_nokit"):
        pcells.mos_geometry("nfet_nokit", 0.42, 0.15)


def test_width_below_difftap_fails():
    with pytest.raises(BuildError, match="difftap.1"):
        pcells.mos_geometry("nfet_01v8", relaxed("difftap.1") - template.GRID, 0.15)


def test_terminals_keep_relaxed_gate_spacing():
    shape = pcells.mos_geometry("pfet_01v8", 1.0, 0.15, fingers=3)
    assert len(shape.gates) == 3 and len(shape.terminals) == 4
    for index, (gate_x0, gate_x1) in enumerate(shape.gates):
        assert gate_x0 - shape.terminals[index].x1 >= relaxed("licon.11") - 1e-9
        assert shape.terminals[index + 1].x0 - gate_x1 >= relaxed("licon.11") - 1e-9
    assert shape.gates[0][0] >= relaxed("poly.7") - 1e-9
    assert shape.width - shape.gates[-1][1] >= relaxed("poly.7") - 1e-9


def test_every_value_on_grid():
    shape = pcells.mos_geometry("nfet_01v8", 0.55, 0.15, fingers=2)
    values = [shape.width, *[x for gate in shape.gates for x in gate]]
    values += [value for terminal in shape.terminals for value in (terminal.x0, terminal.x1, terminal.y0, terminal.y1, *terminal.cuts)]
    for value in values:
        assert abs(value / template.GRID - round(value / template.GRID)) < 1e-6


# ---- tap and row ------------------------------------------------------------

def test_tap_too_short_for_a_cut_fails():
    length = relaxed("licon.1") + 2 * relaxed("licon.7") - template.GRID
    with pytest.raises(BuildError, match="holds no contact"):
        pcells.tap_geometry(length)


def test_tapless_cell_at_width_limit_passes():
    sites = int(template.TAPLESS_WIDTH_MAX // template.SITE_WIDTH)
    pcells.row("etm_limit_1", sites, "logic")


def test_tapless_cell_one_site_past_limit_fails():
    sites = int(template.TAPLESS_WIDTH_MAX // template.SITE_WIDTH) + 1
    with pytest.raises(BuildError, match="wider than a tapless cell"):
        pcells.row("etm_limit_2", sites, "logic")


# ---- layout stage -----------------------------------------------------------

def copy_case(tmp_path, name):
    cells = tmp_path / "cells"
    shutil.copytree(CASES / name, cells / name)
    shutil.copy(ROOT / "cells" / "etm_inv_1" / "layout.py", cells / name / "layout.py")
    return cells


def test_device_wider_than_band_names_spec_line(tmp_path):
    cells = copy_case(tmp_path, "etm_wide_1")
    target = tmp_path / "build" / "etm_wide_1.gds"
    with pytest.raises(BuildError) as error:
        layout.build("etm_wide_1", target, cells)
    assert "spec.toml:" in str(error.value) and "MN0" in str(error.value)
    assert error.value.line == 53
    assert not target.parent.exists() or not any(target.parent.iterdir())


def test_cut_count_not_fitting_names_spec_line(tmp_path):
    cells = copy_case(tmp_path, "etm_nocut_1")
    target = tmp_path / "build" / "etm_nocut_1.gds"
    with pytest.raises(BuildError, match="2 cuts asked for"):
        layout.build("etm_nocut_1", target, cells)
    assert not target.exists()


@pytest.mark.parametrize("name, sites", [("etm_inv_1", 3), ("etm_tap_1", 1)])
def test_cells_build_to_their_box(tmp_path, name, sites):
    target = tmp_path / f"{name}.gds"
    layout.build(name, target)
    found = db.Layout()
    found.read(str(target))
    top = found.top_cell()
    area = found.layer(*tech.load().layer("areaid.standardc"))
    box = top.bbox_per_layer(area)
    assert (box.width() * found.dbu, box.height() * found.dbu) == pytest.approx((sites * template.SITE_WIDTH, template.ROW_HEIGHT))


def test_cell_builds_twice_in_one_process(tmp_path):
    first = layout.build("etm_inv_1", tmp_path / "first.gds")
    second = layout.build("etm_inv_1", tmp_path / "second.gds")
    assert first.read_bytes() == second.read_bytes()
