# ----------------------------------------------------------------------------
# test_compare_tables.py: largest change between two Liberty files
# ----------------------------------------------------------------------------

import importlib.util

import pytest

from etchmargin import ROOT

CASES  = ROOT / "tests" / "cases" / "compare_tables"
loader = importlib.util.spec_from_file_location("compare_tables", ROOT / "benches" / "characterise" / "compare_tables.py")
tables = importlib.util.module_from_spec(loader)
loader.loader.exec_module(tables)

SMALL = (CASES / "small.lib").read_text()


def changed(old, new):
    return SMALL.replace(old, new, 1)


def test_every_entry_is_read():
    found = tables.entries(SMALL, "small.lib")
    assert found[("etm_inv_1", "Y", "A", "cell_rise", 3)] == 0.2
    assert found[("etm_inv_1", "A", "", "fall_capacitance", 0)] == 0.0024
    assert found[("etm_inv_1", "", "!A", "leakage", 1)] == 1.0
    assert len(found) == 2 + 2 + 4 + 4 + 4


def test_equal_files_change_nothing():
    found = tables.entries(SMALL, "small.lib")
    worst = tables.compare(found, found)
    assert all(relative == 0 and absolute == 0 for relative, _, absolute, _ in worst.values())


@pytest.mark.parametrize("first, second, relative, absolute", [
    (0.220, 0.110, (1, 1.2), (1, 0.12)),
    (0.105, 0.300, (3, 0.5), (3, 0.10)),
    (0.160, 0.100, (1, 0.6), (3, -0.10)),
    (0.100, 0.390, (3, 0.95), (3, 0.19)),
])
def test_the_largest_change_of_a_kind_is_kept(first, second, relative, absolute):
    old = tables.entries(SMALL, "old")
    new = tables.entries(changed('values ("0.010, 0.100"', f'values ("0.010, {first}"').replace(
        '"0.020, 0.200"', f'"0.020, {second}"'), "new")
    found = tables.compare(old, new)["cell_rise"]
    assert (found[1][4], found[0]) == (relative[0], pytest.approx(relative[1]))
    assert (found[3][4], found[2]) == (absolute[0], pytest.approx(absolute[1]))


def test_a_fall_is_reported_with_its_sign():
    old = tables.entries(SMALL, "old")
    new = tables.entries(changed("fall_capacitance : 0.0024", "fall_capacitance : 0.0012"), "new")
    relative, _, change, _ = tables.compare(old, new)["fall_capacitance"]
    assert relative == pytest.approx(0.5) and change == pytest.approx(-0.0012)


def test_an_entry_in_one_file_only_fails():
    old = tables.entries(SMALL, "old")
    new = tables.entries(changed('      when : "A";\n      value : 0.5;\n', '      when : "!A&!A";\n      value : 0.5;\n'),
                         "new")
    with pytest.raises(tables.Garbled, match="in one file only"):
        tables.compare(old, new)


@pytest.mark.parametrize("text", ["library (broken) {\n  cell (x) {\n", "library (empty) {\n}\n"])
def test_garbled_or_empty_liberty_fails(text):
    with pytest.raises(tables.Garbled):
        tables.entries(text, "bad.lib")


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert tables.main([str(CASES / "small.lib"), str(tmp_path / "none.lib")]) == 1
    assert "compare_tables:" in capsys.readouterr().err
    assert tables.main([str(CASES / "small.lib")]) == 2


def test_command_prints_each_kind(capsys):
    assert tables.main([str(CASES / "small.lib"), str(CASES / "small.lib")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].split()[:3] == ["kind", "relative", "entry"]
    assert {line.split()[0] for line in out[1:]} == {"cell_rise", "cell_fall", "rise_power", "rise_capacitance",
                                                     "fall_capacitance", "leakage"}
