# ----------------------------------------------------------------------------
# test_datasheet.py: datasheet pages from small synthetic views
# ----------------------------------------------------------------------------

import shutil

import klayout.db as kdb
import pytest

from etchmargin import ROOT, datasheet, timing
from etchmargin.datasheet import Kit, KitFile, Sources
from etchmargin.errors import BuildError

CASES = ROOT / "tests" / "cases" / "datasheet"
TT    = "etm_tt_025C_1v80.lib"
SS    = "etm_ss_100C_1v60.lib"
HD    = "sky130_fd_sc_hd"
HS    = "sky130_fd_sc_hs"

# ---- expected figures ------------------------------------------------------

# The nominal point lies a third of the way along the slew axis (0.05 to
# 0.2 ns) and a quarter of the way along the load axis (0.004 to 0.02 pF),
# so the four corner entries [slew][load] weigh 1/2, 1/4, 1/6 and 1/12.
def weighted(low_low, low_high, high_low, high_high):
    return low_low / 2 + high_low / 4 + low_high / 6 + high_high / 12


INVERTER = {
    "tt": {
        "rise":            weighted(0.02, 0.05, 0.08, 0.14),
        "fall":            weighted(0.03, 0.06, 0.09, 0.18),
        "rise_transition": weighted(0.01, 0.04, 0.05, 0.10),
        "fall_transition": weighted(0.02, 0.05, 0.06, 0.12),
        "energy":          weighted(0.010, 0.012, 0.014, 0.020) + weighted(-0.002, -0.001, 0.001, 0.004),
    },
    "ss": {
        "rise":            weighted(0.03, 0.07, 0.11, 0.19),
        "fall":            weighted(0.04, 0.08, 0.12, 0.24),
        "rise_transition": weighted(0.015, 0.055, 0.07, 0.14),
        "fall_transition": weighted(0.03, 0.07, 0.08, 0.16),
        "energy":          weighted(0.009, 0.011, 0.013, 0.018) + weighted(-0.001, 0.0, 0.002, 0.003),
    },
}
COLUMNS = ("rise", "fall", "rise_transition", "fall_transition", "energy")


# ---- helpers ---------------------------------------------------------------

def kit_file(name, path=None):
    return KitFile(path or CASES / "kit" / name, f"kit/{name}")


def hs_kit(spice=True, liberty=None):
    """The hs kit: a tt Liberty in ps and fF, and none at ss, as in the ORFS platform."""
    return Kit(HS, kit_file(f"{HS}.lef"), {"tt": kit_file(f"{HS}__tt_025C_1v80.lib", liberty)},
               kit_file(f"{HS}.spice") if spice else None, {"ss": f"the tests give no {HS} Liberty at ss"})


def hd_kit(tt=None, ss=None):
    return Kit(HD, kit_file(f"{HD}.lef"), {"tt": kit_file(f"{HD}__tt_025C_1v80.lib", tt),
                                           "ss": kit_file(f"{HD}__ss_100C_1v60.lib", ss)}, kit_file(f"{HD}.spice"))


def sources(hd=None, hs=None, **changes):
    settings = dict(cells=CASES / "cells", lib=CASES / "lib", lef=CASES / "lef", cdl=CASES / "cdl",
                    config=CASES / "signoff" / "etchmargin.toml", values=CASES / "signoff" / "values.csv")
    settings.update(changes)
    return Sources(kits=[hd or hd_kit(), hs or hs_kit()], **settings)


def libraries(tmp_path, tt=None, ss=None):
    """A copy of the case libraries, either text replaced."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for name, text in ((TT, tt), (SS, ss)):
        (folder / name).write_text(text if text is not None else (CASES / "lib" / name).read_text())
    return folder


def case_text(name):
    return (CASES / "lib" / name).read_text()


def section(text, title):
    start = text.index(title)
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def table_rows(text):
    """Markdown table rows as lists of stripped cells, header and rule left out."""
    rows = [line.strip("|").split("|") for line in text.splitlines() if line.startswith("|")]
    return [[cell.strip() for cell in row] for row in rows[2:]]


def row_of(text, *keys):
    found = [row for row in table_rows(text) if row[:len(keys)] == list(keys)]
    assert len(found) == 1, f"{keys} in {text}"
    return found[0]


def draw(path, name="etm_inv_1"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(81, 4)).insert(kdb.Box(0, 0, 1440, 3330))
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, -240, 1440, 240))
    cell.shapes(layout.layer(66, 20)).insert(kdb.Box(560, 400, 710, 2900))
    layout.write(str(path))
    return path


# ---- figures at their places -----------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_arc_figures_are_interpolated(corner):
    text = section(datasheet.page("etm_inv_1", sources()), "## 4. Timing and energy")
    row = row_of(text, "A to Y", "negative unate", corner)
    for column, value in zip(COLUMNS, row[3:]):
        assert float(value) == pytest.approx(INVERTER[corner][column], rel=1e-3), column


def test_rise_and_fall_differ_by_more_than_rounding():
    for corner in INVERTER.values():
        assert abs(corner["rise"] - corner["fall"]) > 0.01 * corner["rise"]
        assert abs(corner["rise_transition"] - corner["fall_transition"]) > 0.01 * corner["rise_transition"]


def test_nominal_point_is_stated():
    text = datasheet.page("etm_inv_1", sources())
    assert "input slew of 0.1 ns and a load of 0.008 pF, which is 3.2 inputs of etm_inv_1 at tt" in text


COLD = ("The ss library bounds delay at 100 C only. At 1.60 V the kit's devices can be slower when cold, "
        "and no cold slow corner is characterised.")


def test_slow_corner_bound_is_stated_once():
    text = datasheet.page("etm_inv_1", sources())
    assert section(text, "## 4. Timing and energy").count(COLD) == 1
    assert text.count(COLD) == 1


def test_no_slow_corner_bound_without_arcs():
    assert COLD not in datasheet.page("etm_tap_1", sources())


def test_no_slow_corner_bound_without_a_slow_corner(monkeypatch):
    typical = [corner for corner in timing.corners() if corner.process != "ss"]
    monkeypatch.setattr(datasheet.timing, "corners", lambda path=None: typical)
    text = datasheet.page("etm_inv_1", sources())
    assert "bounds delay at" not in text


def test_pin_capacitance_at_each_corner():
    text = section(datasheet.page("etm_xor2_1", sources()), "## 2. Pins")
    assert row_of(text, "A") == ["A", "input", "signal", "0.004000", "0.004000"]
    assert row_of(text, "B")[3:] == ["0.004500", "0.004500"]
    assert row_of(text, "X") == ["X", "output", "signal", "", ""]
    assert row_of(text, "VGND")[1:3] == ["inout", "ground"]


# The worst state is last at tt and first at ss for the inverter, and
# second of four at tt for etm_xor2_1.
@pytest.mark.parametrize("cell, corner, mean, state, worst", [
    ("etm_inv_1",  "tt", 0.6,  "A",     0.9),
    ("etm_inv_1",  "ss", 1.55, "!A",    2.0),
    ("etm_xor2_1", "tt", 0.55, "!A&B",  0.7),
    ("etm_xor2_1", "ss", 2.25, "!A&!B", 3.0),
])
def test_leakage_mean_and_worst_state(cell, corner, mean, state, worst):
    row = row_of(section(datasheet.page(cell, sources()), "## 5. Leakage"), corner)
    assert float(row[1]) == pytest.approx(mean, rel=1e-3)
    assert row[2] == state
    assert float(row[3]) == pytest.approx(worst, rel=1e-3)


def test_function_and_truth_table():
    text = section(datasheet.page("etm_xor2_1", sources()), "## 1. Function")
    assert row_of(text, "X") == ["X", "A ^ B"]
    rows = table_rows(text[text.index("| A |"):])
    assert rows == [["0", "0", "0"], ["0", "1", "1"], ["1", "0", "1"], ["1", "1", "0"]]


def test_every_figure_names_its_run():
    text = datasheet.page("etm_inv_1", sources())
    for title in ("## 2. Pins", "## 4. Timing and energy", "## 5. Leakage"):
        assert "made by python -m etchmargin characterise" in section(text, title)
    size = section(text, "## 3. Size")
    assert "LEF tests/cases/datasheet/lef/etm_inv_1.lef, made by python -m etchmargin abstract" in size
    assert "netlist tests/cases/datasheet/cdl/etm_inv_1.cdl, made by python -m etchmargin netlist" in size
    assert "made by python -m etchmargin layout" in section(text, "## 7. Layout")
    assert text.splitlines()[0].startswith("<!-- etm_inv_1: generated by python -m etchmargin.datasheet")


def test_tap_has_no_timing_arcs():
    text = datasheet.page("etm_tap_1", sources())
    assert "etm_tap_1 has no timing arcs." in section(text, "## 4. Timing and energy")
    assert "| A to" not in text
    assert row_of(section(text, "## 5. Leakage"), "tt") == ["tt", "0", "any", "0"]
    assert [row[0] for row in table_rows(section(text, "## 2. Pins"))] == ["VGND", "VPWR"]


def without_arc(text, related, group="timing"):
    start = text.index(f'            {group} () {{\n                related_pin : "{related}";')
    end = text.index("\n            }\n", start) + len("\n            }\n")
    return text[:start] + text[end:]


def test_arcs_must_match_across_corners(tmp_path):
    ss = without_arc(case_text(SS), "B")
    with pytest.raises(BuildError, match="etm_xor2_1 has other timing arcs at ss than at tt"):
        datasheet.page("etm_xor2_1", sources(lib=libraries(tmp_path, ss=ss)))


@pytest.mark.parametrize("text, message", [
    (case_text(TT).replace('related_pin : "B";', 'related_pin : "C";'), "C is no input of etm_xor2_1"),
    (case_text(TT).replace('related_pin : "B";', 'related_pin : "A";', 1), "more than one timing group"),
    (without_arc(case_text(TT), "B", "internal_power"), "B to X has no internal_power group"),
    (case_text(TT).replace('internal_power () {\n                related_pin : "B";',
                           'internal_power () {\n                related_pin : "A";'),
     "internal_power needs one group for each related_pin"),
])
def test_arc_faults(tmp_path, text, message):
    with pytest.raises(BuildError, match=message):
        datasheet.page("etm_xor2_1", sources(lib=libraries(tmp_path, tt=text)))


# ---- size and kit twins ----------------------------------------------------

def test_size_beside_both_kit_twins():
    text = section(datasheet.page("etm_inv_1", sources()), "## 3. Size")
    assert table_rows(text) == [
        ["Width (µm)", "1.440", "1.380", "1.440"],
        ["Height (µm)", "3.330", "2.720", "3.330"],
        ["Area (µm²)", "4.7952", "3.7536", "4.7952"],
        ["Transistors", "2", "2", "2"],
    ]
    assert "| etm_inv_1 | sky130_fd_sc_hd__inv_1 | sky130_fd_sc_hs__inv_1 |" in text
    assert "The cell is placed beside the kit's sky130_fd_sc_hd and sky130_fd_sc_hs cells" in text
    assert "The sky130_fd_sc_hd transistor count is from the SPICE netlist kit/sky130_fd_sc_hd.spice." in text


def test_tap_twin_ties_its_wells():
    text = section(datasheet.page("etm_tap_1", sources()), "## 3. Size")
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in text
    assert "sky130_fd_sc_hs__tapvpwrvgnd_1" in text
    assert row_of(text, "Transistors") == ["Transistors", "0", "0", "0"]
    assert row_of(text, "Width (µm)") == ["Width (µm)", "0.480", "0.460", "0.480"]


def test_twin_missing_from_one_kit():
    text = datasheet.page("etm_xor2_1", sources())
    size = section(text, "## 3. Size")
    assert "The cell is placed beside the kit's sky130_fd_sc_hd cell of the same function." in size
    assert "The kit has no sky130_fd_sc_hs cell of the same function" in size
    assert "sky130_fd_sc_hs__xor2_1 is not in the kit's LEF" in size
    assert table_rows(size) == [
        ["Width (µm)", "5.760", "3.220"],
        ["Height (µm)", "3.330", "2.720"],
        ["Area (µm²)", "19.1808", "8.7584"],
        ["Transistors", "4", "10"],
    ]
    assert "sky130_fd_sc_hs" not in section(text, "## 4. Timing and energy")


def test_cell_without_any_kit_twin(tmp_path):
    lef = tmp_path / f"{HD}.lef"
    text = (CASES / "kit" / f"{HD}.lef").read_text()
    lef.write_text(text[:text.index(f"MACRO {HD}__xor2_1")] + "END LIBRARY\n")
    hd = Kit(HD, kit_file(f"{HD}.lef", lef), {"tt": kit_file(f"{HD}__tt_025C_1v80.lib")})
    text = datasheet.page("etm_xor2_1", sources(hd=hd))
    size = section(text, "## 3. Size")
    assert "sky130_fd_sc_hd__xor2_1 is not in the kit's LEF" in size
    assert "sky130_fd_sc_hs__xor2_1 is not in the kit's LEF), so the table gives etm_xor2_1 alone." in size
    assert len(table_rows(size)[0]) == 2
    assert "etm_xor2_1 has no kit twin, so its arcs are given alone." in section(text, "## 4. Timing and energy")


def test_kit_cell_of_another_function_is_no_twin(tmp_path):
    liberty = tmp_path / "kit.lib"
    liberty.write_text((CASES / "kit" / "sky130_fd_sc_hs__tt_025C_1v80.lib").read_text()
                       .replace('function : "(!A)"', 'function : "(A)"'))
    text = section(datasheet.page("etm_inv_1", sources(hs=hs_kit(liberty=liberty))), "## 3. Size")
    assert "sky130_fd_sc_hs__inv_1 has the function Y = (A)" in text
    assert len(table_rows(text)[0]) == 3
    assert "| sky130_fd_sc_hs__inv_1" not in text


def test_kit_without_spice_says_so():
    text = section(datasheet.page("etm_inv_1", sources(hs=hs_kit(spice=False))), "## 3. Size")
    assert row_of(text, "Transistors") == ["Transistors", "2", "2", "not available"]
    assert ("The kit's sky130_fd_sc_hs SPICE netlist is not installed, "
            "so the sky130_fd_sc_hs transistor count is not available.") in text


def test_kit_without_liberty_has_no_twin(tmp_path):
    hd = Kit(HD, kit_file(f"{HD}.lef"), {"tt": kit_file(f"{HD}__tt_025C_1v80.lib", tmp_path / "none.lib")},
             kit_file(f"{HD}.spice"))
    text = section(datasheet.page("etm_inv_1", sources(hd=hd)), "## 3. Size")
    assert ("no sky130_fd_sc_hd Liberty is installed, so the function of sky130_fd_sc_hd__inv_1 "
            "cannot be checked") in text
    assert "| sky130_fd_sc_hd__inv_1" not in text


def test_kit_search(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(BuildError, match="sky130_fd_sc_hs lef is not installed"):
        Kit.find(HS)

    platform = tmp_path / "flow" / "platforms" / "sky130hs"
    (platform / "lef").mkdir(parents=True)
    (platform / "lib").mkdir()
    shutil.copy(CASES / "kit" / "sky130_fd_sc_hs.lef", platform / "lef" / "sky130_fd_sc_hs_merged.lef")
    found = Kit.find(HS)
    assert found.libraries == {}
    assert found.missing["tt"] == ("no sky130_fd_sc_hs Liberty is installed (looked in "
                                   "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hs/lib and "
                                   "$FLOW_HOME/platforms/sky130hs/lib)")

    shutil.copy(CASES / "kit" / "sky130_fd_sc_hs__tt_025C_1v80.lib", platform / "lib")
    shutil.copy(CASES / "kit" / "sky130_fd_sc_hs__tt_025C_1v80.lib", platform / "lib" / f"{HS}__tt_100C_1v80.lib")
    found = Kit.find(HS)
    assert found.lef.label == "$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"
    assert found.libraries["tt"].label == "$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
    assert found.missing == {"ss": "$FLOW_HOME/platforms/sky130hs/lib holds no sky130_fd_sc_hs Liberty of process ss"}
    assert found.spice is None

    reference = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hs"
    (reference / "spice").mkdir(parents=True)
    shutil.copy(CASES / "kit" / "sky130_fd_sc_hs.spice", reference / "spice")
    assert Kit.find(HS).spice.label == "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hs/spice/sky130_fd_sc_hs.spice"


def test_kit_search_takes_each_corner_liberty(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    reference = tmp_path / "pdk" / "sky130A" / "libs.ref" / HD
    for folder in ("lef", "lib"):
        (reference / folder).mkdir(parents=True)
    shutil.copy(CASES / "kit" / f"{HD}.lef", reference / "lef")
    for name in (f"{HD}__tt_025C_1v80.lib", f"{HD}__ss_100C_1v60.lib", f"{HD}__ss_100C_1v40.lib",
                 f"{HD}__ff_100C_1v60.lib", f"{HD}__ss_100C_1v60_ccsnoise.lib"):
        (reference / "lib" / name).write_text("library (kit) {\n}\n")
    found = Kit.find(HD)
    assert {corner: liberty.name for corner, liberty in found.libraries.items()} == {
        "tt": f"{HD}__tt_025C_1v80.lib", "ss": f"{HD}__ss_100C_1v60.lib"}
    assert found.spice is None


def test_kit_functions_from_one_cell_block():
    assert hs_kit().functions("sky130_fd_sc_hs__inv_1") == {"Y": "(!A)"}
    assert hs_kit().functions("sky130_fd_sc_hs__buf_1") == {"X": "(A)"}
    assert hs_kit().functions("sky130_fd_sc_hs__nand2_1") is None


# ---- kit timing and energy -------------------------------------------------

def comparison(cell="etm_inv_1", **settings):
    text = section(datasheet.page(cell, sources(**settings)), "## 4. Timing and energy")
    return text[text.index("### 4.1"):]


# Hand calculations. The hs case is in ps and fF: the point is 100 ps and
# 8 fF, a third of the way along 50 to 200 ps and a quarter of the way along
# 4 to 20 fF, so the weights are those of weighted(). Its energy unit is
# fF times V squared, which is fJ. The hd tt case is in ns and pF on its
# own grid: 0.1 ns is a quarter of the way along 0.05 to 0.25 ns and
# 0.008 pF half way along 0 to 0.016 pF. The hd ss case indexes its tables
# by load, then slew: 0.008 pF is 0.04 of the way along 0 to 0.2 pF and
# 0.1 ns half way along 0 to 0.2 ns.
KIT_INVERTER = {
    # 48.33 ps, 66.67 ps and 14.58 fJ
    ("tt", "sky130_fd_sc_hs__inv_1"): (0.04833, 0.06667, 0.01458, "sky130_fd_sc_hs__tt_025C_1v80.lib"),
    # 0.375 and 0.125 of each slew row at the low load, the same at the high load
    ("tt", "sky130_fd_sc_hd__inv_1"): (0.0575, 0.04, 0.0085 - 0.0025, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    # 0.48 of each entry at the low load and 0.02 of each at the high load
    ("ss", "sky130_fd_sc_hd__inv_1"): (0.110, 0.0928, 0.00644 + 0.00016, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
}


@pytest.mark.parametrize("corner, name", list(KIT_INVERTER))
def test_kit_figures_by_hand(corner, name):
    rise, fall, energy, liberty = KIT_INVERTER[corner, name]
    row = row_of(comparison(), "A to Y", corner, name)
    assert float(row[3]) == pytest.approx(rise, rel=1e-3)
    assert float(row[4]) == pytest.approx(fall, rel=1e-3)
    assert float(row[5]) == pytest.approx(energy, rel=1e-3)
    assert row[6] == liberty


def test_kit_rise_and_fall_are_not_swapped():
    rises_later = [rise > fall for rise, fall, _, _ in KIT_INVERTER.values()]
    assert True in rises_later and False in rises_later
    for rise, fall, _, _ in KIT_INVERTER.values():
        assert abs(rise - fall) > 0.1 * min(rise, fall)


def test_etm_rows_beside_the_kit_rows():
    text = comparison()
    assert row_of(text, "A to Y", "tt", "etm_inv_1")[3:] == ["0.05000", "0.06250", "0.01158", TT]
    assert row_of(text, "A to Y", "ss", "etm_inv_1")[6] == SS
    cells = [row[2] for row in table_rows(text[text.index("| Arc"):])]
    assert cells == ["etm_inv_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hs__inv_1"] * 2


def test_figures_are_not_made_the_same_way():
    text = comparison()
    assert "the kit figures come from the kit's own Liberty, which the kit characterised on its own netlists" in text
    assert "the etm figures are characterised on the netlist that signoff extract writes" in text


# For A the positive unate group has the greater rise delay and the
# negative unate group the greater fall delay, and the state B has the
# greater rise energy, !B the greater fall energy. B is the other way round.
@pytest.mark.parametrize("arc, rise, fall, energy", [
    ("A to X", 0.30, 0.35, 0.020 + 0.008),
    ("B to X", 0.45, 0.50, 0.035 + 0.009),
])
def test_greatest_of_each_sense_and_state(arc, rise, fall, energy):
    row = row_of(comparison("etm_xor2_1"), arc, "tt", "sky130_fd_sc_hd__xor2_1")
    assert [float(value) for value in row[3:6]] == pytest.approx([rise, fall, energy], rel=1e-3)


def test_kit_corner_without_liberty_gives_a_statement():
    text = comparison()
    assert row_of(text, "A to Y", "ss", "sky130_fd_sc_hs__inv_1")[3:] == ["not available"] * 3 + ["none"]
    assert row_of(text, "sky130_fd_sc_hs", "ss") == ["sky130_fd_sc_hs", "ss", "not available", "", "", ""]
    assert ("The sky130_fd_sc_hs twin has no figures at ss, because the tests give no sky130_fd_sc_hs Liberty "
            "at ss.") in text


def test_missing_kit_liberty_file_gives_a_statement(tmp_path):
    text = comparison(hd=hd_kit(ss=tmp_path / f"{HD}__ss_100C_1v60.lib"))
    assert row_of(text, "A to Y", "ss", "sky130_fd_sc_hd__inv_1")[3:] == ["not available"] * 3 + ["none"]
    assert ("The sky130_fd_sc_hd twin has no figures at ss, because kit/sky130_fd_sc_hd__ss_100C_1v60.lib "
            "is not installed.") in text
    assert row_of(text, "A to Y", "tt", "sky130_fd_sc_hd__inv_1")[6] == f"{HD}__tt_025C_1v80.lib"


def test_cell_missing_from_one_kit_corner():
    text = comparison("etm_xor2_1")
    assert row_of(text, "B to X", "ss", "sky130_fd_sc_hd__xor2_1")[3:] == ["not available"] * 3 + ["none"]
    assert "because sky130_fd_sc_hd__xor2_1 is not in sky130_fd_sc_hd__ss_100C_1v60.lib." in text


def test_every_kit_liberty_at_its_corner():
    text = comparison()
    assert row_of(text, "sky130_fd_sc_hd", "ss") == [
        "sky130_fd_sc_hd", "ss", f"kit/{HD}__ss_100C_1v60.lib", "ss", "1.60", "100"]
    assert "itself" not in text


def test_nearest_kit_liberty_is_named(tmp_path):
    liberty = tmp_path / f"{HD}__ss_n40C_1v60.lib"
    shutil.copy(CASES / "kit" / f"{HD}__ss_100C_1v60.lib", liberty)
    text = comparison(hd=hd_kit(ss=liberty))
    assert row_of(text, "sky130_fd_sc_hd", "ss")[3:] == ["ss", "1.60", "-40"]
    assert ("No sky130_fd_sc_hd Liberty is at the ss corner itself, so sky130_fd_sc_hd__ss_n40C_1v60.lib, the "
            "nearest of process ss in supply and then in temperature, is used. Its figures are at 1.60 V and "
            "-40 °C, not at the corner's 1.60 V and 100 °C.") in text
    assert row_of(text, "A to Y", "ss", "sky130_fd_sc_hd__inv_1")[6] == liberty.name


# Each pair holds the nearer file first in one case and last in the other.
@pytest.mark.parametrize("names, nearest", [
    (["ss_100C_1v40", "ss_100C_1v65"], "ss_100C_1v65"),
    (["ss_100C_1v55", "ss_100C_1v80"], "ss_100C_1v55"),
    (["ss_025C_1v60", "ss_n40C_1v60"], "ss_025C_1v60"),
    (["ss_025C_1v60", "ss_150C_1v60"], "ss_150C_1v60"),
    (["ss_100C_1v40", "ss_n40C_1v60"], "ss_n40C_1v60"),
    (["ss_n40C_1v60", "ss_100C_1v60_ccsnoise"], "ss_n40C_1v60"),
    (["tt_100C_1v60", "ff_100C_1v60"], None),
])
def test_nearest_liberty(tmp_path, names, nearest):
    for name in names:
        (tmp_path / f"{HD}__{name}.lib").write_text("")
    corner = timing.Corner("ss", "ss", 1.60, 100)
    found = datasheet.nearest_liberty(tmp_path, HD, corner)
    assert (found and found.name) == (nearest and f"{HD}__{nearest}.lib")


@pytest.mark.parametrize("text, scales, value", [
    ("1ps",     datasheet.TIME_SCALES,        1e-3),
    ("100ps",   datasheet.TIME_SCALES,        0.1),
    ("1ns",     datasheet.TIME_SCALES,        1.0),
    ("1.0pf",   datasheet.CAPACITANCE_SCALES, 1.0),
    ("1ff",     datasheet.CAPACITANCE_SCALES, 1e-3),
    ("1V",      datasheet.VOLTAGE_SCALES,     1.0),
    ("1mV",     datasheet.VOLTAGE_SCALES,     1e-3),
])
def test_unit_scales(text, scales, value):
    assert datasheet.unit_scale(text, scales, "unit", "kit") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, scales", [
    ("1us", datasheet.TIME_SCALES),
    ("1nf", datasheet.CAPACITANCE_SCALES),
    ("1kV", datasheet.VOLTAGE_SCALES),
    ("ns", datasheet.TIME_SCALES),
    (None, datasheet.TIME_SCALES),
])
def test_unknown_units_fail(text, scales):
    with pytest.raises(BuildError, match="which the datasheet does not convert"):
        datasheet.unit_scale(text, scales, "unit", "kit")


def kit_text(name):
    return (CASES / "kit" / name).read_text()


HD_TT = kit_text(f"{HD}__tt_025C_1v80.lib")


def without_group(text, start_text, end_text="\n            }\n"):
    start = text.index(start_text)
    end = text.index(end_text, start) + len(end_text)
    return text[:start] + text[end:]


@pytest.mark.parametrize("text, message", [
    (HD_TT.replace('time_unit : "1ns";', 'time_unit : "1us";'), "time_unit is 1us, which the datasheet does not"),
    (HD_TT.replace('(1.0000000000, "pf")', '(1.0000000000, "nf")'), "capacitive_load_unit is 1.0nf"),
    (HD_TT.replace('voltage_unit : "1V";', ""), "voltage_unit is None"),
    (HD_TT.replace("slew_lower_threshold_pct_rise : 20.000000000", "slew_lower_threshold_pct_rise : 10"),
     "slew_lower_threshold_pct_rise is 10; the datasheet compares figures taken at 20"),
    (HD_TT.replace("slew_upper_threshold_pct_fall : 80.000000000", "slew_upper_threshold_pct_fall : 80.5"),
     "slew_upper_threshold_pct_fall is 80.5"),
    (HD_TT.replace("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.6"),
     "slew_derate_from_library is 0.6"),
    (HD_TT.replace('variable_1 : "input_transition_time";', 'variable_1 : "output_pin_transition";'),
     "indexed by output_pin_transition and total_output_net_capacitance, not by input slew and load"),
    (HD_TT.replace('cell_rise ("del_1_2_2")', 'cell_rise ("del_9")', 1), "no table template 'del_9'"),
    (HD_TT.replace('values ("0.03, 0.07", "0.05, 0.11")', 'values ("0.03, x", "0.05, 0.11")'), "no readable values"),
    (HD_TT[:HD_TT.index('cell_rise ("del_1_2_2")')], "cell sky130_fd_sc_hd__inv_1 is not closed"),
    (HD_TT.replace('timing_type : "combinational";', 'timing_type : "setup_rising";'),
     "timing_type setup_rising is not read"),
    (without_group(HD_TT, "            internal_power () {\n                fall_power"),
     "sky130_fd_sc_hd__inv_1 A to Y has no internal_power group"),
    (HD_TT.replace('rise_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); '
                   'values ("0.006, 0.010"', 'power ("power_outputs_1") { index_1 ("0.05, 0.25"); '
                   'index_2 ("0.0, 0.016"); values ("0.006, 0.010"'), "has 0 rise_power tables, not one"),
    (HD_TT.replace('                related_pin : "A";\n                timing_sense : "negative_unate";', ""),
     "has a timing group with no related_pin"),
])
def test_garbled_kit_liberty_fails(tmp_path, text, message):
    path = tmp_path / f"{HD}__tt_025C_1v80.lib"
    path.write_text(text)
    with pytest.raises(BuildError, match=message):
        datasheet.page("etm_inv_1", sources(hd=hd_kit(tt=path)))


def test_kit_twin_without_an_arc_fails(tmp_path):
    text = HD_TT
    for sense in ("positive_unate", "negative_unate"):
        text = without_group(text, f'            timing () {{\n                related_pin : "B";\n'
                                   f'                timing_sense : "{sense}";')
    path = tmp_path / f"{HD}__tt_025C_1v80.lib"
    path.write_text(text)
    with pytest.raises(BuildError, match="sky130_fd_sc_hd__xor2_1 has no timing group from B to X"):
        datasheet.page("etm_xor2_1", sources(hd=hd_kit(tt=path)))


# The point is 8 fF in the units of the hs case, so a grid that ends just
# short of it fails and one that ends on it is read.
@pytest.mark.parametrize("upper, fails", [("7.9", True), ("8", False)])
def test_kit_load_just_past_the_grid(tmp_path, upper, fails):
    path = tmp_path / f"{HS}__tt_025C_1v80.lib"
    path.write_text(kit_text(f"{HS}__tt_025C_1v80.lib").replace('index_2 ("4, 20")', f'index_2 ("4, {upper}")'))
    run = lambda: comparison(hs=hs_kit(liberty=path))
    if fails:
        with pytest.raises(BuildError, match="load 8 is outside the grid 4 to 7.9 in the library's units"):
            run()
    else:
        assert row_of(run(), "A to Y", "tt", "sky130_fd_sc_hs__inv_1")[6] == f"{HS}__tt_025C_1v80.lib"


# ---- transistor counts and LEF ---------------------------------------------

def test_transistor_count_joins_lines_and_multiplies():
    assert datasheet.transistors(CASES / "cdl" / "etm_xor2_1.cdl", "etm_xor2_1") == 4


def test_resistors_are_no_transistors(tmp_path):
    path = tmp_path / "conb.spice"
    path.write_text(".subckt conb VGND VNB VPB VPWR HI LO\n"
                    "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u\n"
                    "XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u\n"
                    "XM0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert datasheet.transistors(path, "conb") == 1


@pytest.mark.parametrize("text, message", [
    (".SUBCKT other A\n.ENDS\n", "no .subckt etm_inv_1"),
    (".SUBCKT etm_inv_1 A Y\nXMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42\n", "has no .ends"),
    (".SUBCKT etm_inv_1 A Y\nX1 A Y etm_buf_2\n.ENDS\n", "hierarchical"),
    (".SUBCKT etm_inv_1 A Y\nXMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=two\n.ENDS\n", "cannot read 'm=two'"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "etm_inv_1.cdl"
    path.write_text(text)
    with pytest.raises(BuildError, match=message):
        datasheet.transistors(path, "etm_inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match="netlist not found"):
        datasheet.page("etm_inv_1", sources(cdl=tmp_path))


@pytest.mark.parametrize("size, message", [
    ("  SIZE 1.440 3.330 ;", "cannot read 'SIZE 1.440 3.330 ;'"),
    ("  SIZE wide BY 3.330 ;", "cannot read"),
    ("", "has no SIZE"),
])
def test_garbled_lef_fails(tmp_path, size, message):
    text = (CASES / "lef" / "etm_inv_1.lef").read_text().replace("  SIZE 1.440 BY 3.330 ;", size)
    (tmp_path / "etm_inv_1.lef").write_text(text)
    with pytest.raises(BuildError, match=message):
        datasheet.page("etm_inv_1", sources(lef=tmp_path))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(BuildError, match="LEF file not found"):
        datasheet.page("etm_inv_1", sources(lef=tmp_path))


# ---- sign-off rows ---------------------------------------------------------

def test_missing_values_gives_plain_statement(tmp_path):
    text = section(datasheet.page("etm_xor2_1", sources(values=tmp_path / "values.csv")), "## 6. Sign-off rows")
    assert "The figures of its sign-off rows are not available." in text
    assert "|" not in text


# Samples at tt put the least in the middle and the greatest last, those at
# ss the greatest first and the least last.
def test_restore_rows_of_the_cell():
    text = section(datasheet.page("etm_xor2_1", sources()), "## 6. Sign-off rows")
    assert table_rows(text) == [
        ["xor2_settle", "at most 0.5 ns", "tt", "1", "0.21", "0.21", "ns", "layout"],
        ["xor2_settle", "at most 0.5 ns", "ss", "1", "0.34", "0.34", "ns", "layout"],
        ["xor2_flip", "at least 50 mV", "tt", "3", "95", "140", "mV", "layout"],
        ["xor2_flip", "at least 50 mV", "ss", "3", "60", "80", "mV", "layout"],
        ["xor2_area", "at most 6 um2", "layout", "1", "5.5296", "5.5296", "um2", "layout"],
    ]
    assert "ha_settle" not in text
    assert "signoff run tests/cases/datasheet/signoff/etchmargin.toml, spec/values.csv" in text


def test_values_without_a_row_of_the_cell():
    text = section(datasheet.page("etm_inv_1", sources()), "## 6. Sign-off rows")
    assert "holds no row about etm_inv_1" in text


@pytest.mark.parametrize("text, message", [
    ("", "header is None"),
    ("row,value\n", "header is"),
    ("row,where,value,unit,netlist\nxor2_settle,tt,fast,ns,layout\n", "value 'fast' is not a number"),
    ("row,where,value,unit,netlist\nxor2_settle,tt,nan,ns,layout\n", "value is nan"),
    ("row,where,value,unit,netlist\nxor2_settle,tt,0.2,ns\n", "4 fields"),
    ("row,where,value,unit,netlist\nold_row,tt,0.2,ns,layout\n", "row 'old_row' is not in"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(BuildError, match=message):
        datasheet.page("etm_xor2_1", sources(values=path))


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "etchmargin.toml"
    config.write_text((CASES / "signoff" / "etchmargin.toml").read_text().replace("max    = 0.5", 'max    = "0.5"', 1))
    with pytest.raises(BuildError, match="row 'xor2_settle' has the limit '0.5', which is no number"):
        datasheet.page("etm_xor2_1", sources(config=config))
    config.write_text("[[spec]\n")
    with pytest.raises(BuildError, match="cannot read configuration"):
        datasheet.page("etm_xor2_1", sources(config=config))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(BuildError, match="signoff configuration not found"):
        datasheet.page("etm_xor2_1", sources(config=tmp_path / "etchmargin.toml"))


# ---- Liberty faults write no page ------------------------------------------

def assert_no_page(tmp_path, settings, message):
    folder = tmp_path / "datasheets"
    folder.mkdir()
    (folder / "etm_inv_1.md").write_text("stale page\n")
    gds = tmp_path / "gds"
    gds.mkdir()
    draw(gds / "etm_inv_1.gds")
    with pytest.raises(BuildError, match=message):
        datasheet.write("etm_inv_1", sources(gds=gds, **settings), folder)
    assert list(folder.iterdir()) == []


def test_missing_liberty_writes_no_page(tmp_path):
    assert_no_page(tmp_path, {"lib": tmp_path}, "Liberty file not found")


def test_garbled_liberty_writes_no_page(tmp_path):
    text = case_text(TT)
    assert_no_page(tmp_path, {"lib": libraries(tmp_path, tt=text[:len(text) // 2])}, "cannot read Liberty")


def test_cell_missing_from_liberty_writes_no_page(tmp_path):
    ss = case_text(SS).replace('cell ("etm_inv_1")', 'cell ("etm_inv_2")')
    assert_no_page(tmp_path, {"lib": libraries(tmp_path, ss=ss)}, "no cell 'etm_inv_1' in the Liberty")


@pytest.mark.parametrize("text, message", [
    (case_text(TT).replace("capacitance : 0.0025;", ""), "etm_inv_1 pin A has no capacitance"),
    (case_text(TT).replace('values ("0.02, 0.05", "0.08, 0.14")', 'values ("0.02, 0.05")'), "not 2 by 2"),
    (case_text(TT).replace('values ("0.02, 0.05", "0.08, 0.14")', 'values ("0.02, x", "0.08, 0.14")'),
     "no readable values"),
    (case_text(TT).replace('time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit is 1ps"),
    (case_text(TT).replace('leakage_power () { when : "!A"; value : 0.3; }', "")
                  .replace('leakage_power () { when : "A"; value : 0.9; }', ""), "etm_inv_1 has no leakage_power"),
    (case_text(TT).replace("value : 0.9;", "value : high;"), "value 'high' is not a number"),
    (case_text(TT).replace('function : "!A";', ""), "etm_inv_1 output Y has no function"),
])
def test_garbled_liberty_entries(tmp_path, text, message):
    with pytest.raises(BuildError, match=message):
        datasheet.page("etm_inv_1", sources(lib=libraries(tmp_path, tt=text)))


@pytest.mark.parametrize("upper, fails", [("0.0999", True), ("0.1", False)])
def test_nominal_slew_just_past_the_grid(tmp_path, upper, fails):
    tt = case_text(TT).replace('index_1 ("0.05, 0.2")', f'index_1 ("0.05, {upper}")')
    run = lambda: datasheet.page("etm_inv_1", sources(lib=libraries(tmp_path, tt=tt)))
    if fails:
        with pytest.raises(BuildError, match="slew 0.1 is outside the grid"):
            run()
    else:
        assert "| A to Y" in run()


@pytest.mark.parametrize("upper, fails", [("0.0079", True), ("0.008", False)])
def test_nominal_load_just_past_the_grid(tmp_path, upper, fails):
    ss = case_text(SS).replace('index_2 ("0.004, 0.02")', f'index_2 ("0.004, {upper}")')
    run = lambda: datasheet.page("etm_inv_1", sources(lib=libraries(tmp_path, ss=ss)))
    if fails:
        with pytest.raises(BuildError, match="load 0.008 is outside the grid"):
            run()
    else:
        assert "| A to Y" in run()


# ---- picture and writing ---------------------------------------------------

def test_render_writes_a_picture(tmp_path):
    # A missing klayout.lay must fail this test, so it is imported, not skipped.
    import klayout.lay  # noqa: F401

    png = datasheet.render("etm_inv_1", draw(tmp_path / "etm_inv_1.gds"), tmp_path / "out" / "etm_inv_1.png")
    assert png.stat().st_size > 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_render_faults(tmp_path):
    with pytest.raises(BuildError, match="GDS not found"):
        datasheet.render("etm_inv_1", tmp_path / "none.gds", tmp_path / "etm_inv_1.png")
    with pytest.raises(BuildError, match="no cell 'etm_inv_1' in the GDS"):
        datasheet.render("etm_inv_1", draw(tmp_path / "other.gds", "etm_inv_2"), tmp_path / "etm_inv_1.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS file")
    with pytest.raises(BuildError, match="cannot read GDS"):
        datasheet.render("etm_inv_1", garbled, tmp_path / "etm_inv_1.png")
    assert not (tmp_path / "etm_inv_1.png").exists()


def test_write_and_commit(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    draw(gds / "etm_inv_1.gds")
    built = tmp_path / "build"
    page_path, png_path = datasheet.write("etm_inv_1", sources(gds=gds), built)
    assert png_path.stat().st_size > 0
    text = page_path.read_text()
    assert "![etm_inv_1 layout](../../build/datasheets/etm_inv_1.png)" in text

    doc = tmp_path / "doc"
    assert datasheet.commit(["etm_inv_1"], built, doc) == [doc / "etm_inv_1.md"]
    assert (doc / "etm_inv_1.md").read_text() == text
    assert not (doc / "etm_inv_1.png").exists()


def test_commit_faults(tmp_path):
    with pytest.raises(BuildError, match="not built yet"):
        datasheet.commit(["etm_inv_1"], tmp_path, tmp_path / "doc")
    (tmp_path / "etm_inv_1.md").write_text("# etm_inv_1\n")
    with pytest.raises(BuildError, match="first line does not say"):
        datasheet.commit(["etm_inv_1"], tmp_path, tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


def test_default_cells_wait_for_their_liberty(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "cells", cells)
    (cells / "etm_ha_1").mkdir()
    shutil.copy(CASES / "cells" / "etm_xor2_1" / "spec.toml", cells / "etm_ha_1" / "spec.toml")
    assert datasheet.default_cells(sources(cells=cells)) == (["etm_inv_1", "etm_tap_1", "etm_xor2_1"], ["etm_ha_1"])


def test_numbers():
    assert datasheet.figure(0.0893206) == "0.08932"
    assert datasheet.figure(0.133) == "0.1330"
    assert datasheet.figure(2.833) == "2.833"
    assert datasheet.figure(-0.000583) == "-0.0005830"
    assert datasheet.figure(0) == "0"


# ---- tie cells -------------------------------------------------------------

def test_tie_cell_page_without_arcs(tmp_path):
    """A cell whose outputs are constants has outputs and no arcs, from the committed views."""
    found = sources(cells=ROOT / "cells", lib=ROOT / "lib", lef=ROOT / "lef", cdl=ROOT / "cdl",
                    config=ROOT / "signoff" / "etchmargin.toml", values=tmp_path / "absent.csv")
    text = datasheet.page("etm_conb_1", found)
    function = section(text, "## 1. Function")
    assert "| HI     | 1        |" in function and "| LO     | 0        |" in function
