# ----------------------------------------------------------------------------
# test_sidestates.py: side-state bench against Liberty entries
# ----------------------------------------------------------------------------

import csv

import pytest

from etchmargin import ROOT, characterise, sidestates, spec, timing
from etchmargin.errors import BuildError
from etchmargin.hold import Library

LIBRARY = ROOT / "lib" / "etm_tt_025C_1v80.lib"
ADDER   = spec.load(spec.spec_path("etm_fa_1"))
GRID    = characterise.GRID


def environment(folder, **changes):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text(".subckt etm_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
    found = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
             "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt",
             "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def table_runner(library, slower=None):
    """A runner whose state 0 gives each Liberty entry and every other state 10% less.

    slower = (related, state, measure, edge, slew, load, share) makes one
    state's figure at one point that share above the entry.
    """
    def run(cell, spec_, arcs, number, corner, header, netlist, pins, folder):
        arc = arcs[number]
        figured = {}
        for kind, measure, edge in sidestates.TABLES:
            table = library.arc_table(cell, arc.pin, arc.related, kind)
            for point in sidestates.points_of(number, arc):
                if point.edge != edge:
                    continue
                value = table.at(point.slew, point.load) * (1.0 if point.state == 0 else 0.9)
                if slower and (arc.related, point.state, measure, edge, point.slew, point.load) == slower[:6]:
                    value = table.at(point.slew, point.load) * (1 + slower[6])
                figured.setdefault(point, {})[measure] = value
        return figured
    return run


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


# ---- comparison ------------------------------------------------------------------

@pytest.mark.parametrize("entry, largest, holds", [
    (0.95, 1.0, True), (0.9499, 1.0, False), (1.05, 1.0, True), (1.0501, 1.0, False),
    (0.018, 0.02, True), (0.0179, 0.02, False),
])
def test_entry_either_side_of_the_allowance(entry, largest, holds):
    assert (sidestates.ratio(entry, largest) <= 1 + 1e-9) == holds


def test_allowance_takes_the_larger_of_share_and_least():
    assert sidestates.allowance(1.0) == pytest.approx(0.05)
    assert sidestates.allowance(0.01) == pytest.approx(0.002)


def adder_arc(related="B"):
    _, chosen = sidestates.chosen_arcs(ADDER, ["SUM"])
    return next((number, arc) for number, arc in chosen if arc.related == related)


def flat_table(value):
    return timing.Table(GRID, [[value] * len(GRID.loads) for _ in GRID.slews])


@pytest.mark.parametrize("order", [(0.30, 0.20), (0.20, 0.30)])
def test_largest_state_in_either_order(order):
    number, arc = adder_arc()
    figured = {}
    for point in sidestates.points_of(number, arc):
        if point.edge == "rise":
            figured[point] = {0: order[0], 1: order[1]}.get(point.state, 0.1)
    worst, rows = sidestates.compare(arc, number, figured, flat_table(0.30), "rise_transition", "rise")
    assert worst == pytest.approx(0.0)
    slowest = 0 if order[0] > order[1] else 1
    assert {row[6] for row in rows} == {sidestates.label(arc.states[slowest])}


def test_entry_under_its_slowest_state_fails_by_its_ratio():
    number, arc = adder_arc()
    figured = {point: 0.28 for point in sidestates.points_of(number, arc) if point.edge == "rise"}
    figured[characterise.Point(number, 2, "rise", 3, 3)] = 0.31
    worst, rows = sidestates.compare(arc, number, figured, flat_table(0.28), "rise_transition", "rise")
    assert worst == pytest.approx(0.03 / (0.05 * 0.31))
    assert worst > 1
    assert len(rows) == len(GRID.slews) * len(GRID.loads)


def test_missing_state_fails():
    number, arc = adder_arc()
    figured = {point: 0.2 for point in sidestates.points_of(number, arc) if point.edge == "rise"}
    del figured[characterise.Point(number, 3, "rise", 4, 4)]
    with pytest.raises(BuildError, match="state 3 rise: no figure at slew 1.5 ns, load 0.1 pF"):
        sidestates.compare(arc, number, figured, flat_table(0.2), "cell_rise", "rise")


def test_table_on_another_grid_fails():
    number, arc = adder_arc()
    figured = {point: 0.2 for point in sidestates.points_of(number, arc) if point.edge == "rise"}
    other = timing.Table(timing.Grid(GRID.slews, (0.001,) + GRID.loads[1:]), flat_table(0.2).values)
    with pytest.raises(BuildError, match="is not the characterisation grid"):
        sidestates.compare(arc, number, figured, other, "cell_rise", "rise")


# ---- arcs and points ---------------------------------------------------------------

def test_every_state_of_the_sum_arcs_at_every_grid_point():
    _, chosen = sidestates.chosen_arcs(ADDER, ["SUM"])
    assert [arc.related for _, arc in chosen] == ["A", "B", "CIN"]
    for number, arc in chosen:
        points = sidestates.points_of(number, arc)
        assert len(arc.states) == 4
        assert len(points) == len(set(points)) == 2 * 4 * len(GRID.slews) * len(GRID.loads)


def test_points_follow_a_neighbour_of_their_own_state():
    number, arc = adder_arc()
    points = sidestates.points_of(number, arc)
    before = characterise.chain(points)
    firsts = [point for point, found in zip(points, before) if found is None]
    assert firsts == [characterise.Point(number, 0, "rise", 0, 0), characterise.Point(number, 0, "fall", 0, 0)]


@pytest.mark.parametrize("outputs, fragment", [(["Y"], "no signal output Y"), (["VPWR"], "no signal output VPWR")])
def test_unknown_output_fails(outputs, fragment):
    with pytest.raises(BuildError, match=fragment):
        sidestates.chosen_arcs(ADDER, outputs)


def test_figure_names():
    number, arc = adder_arc("CIN")
    assert sidestates.figure_name("etm_fa_1", arc, "rise_transition") == "fa_sum_cin_rise_transition_ratio"
    with pytest.raises(BuildError, match="nokit_fa_1 is no CPL cell"):
        sidestates.figure_name("nokit_fa_1", arc, "rise_transition")


def test_deck_loads_signoffs_header_and_netlist():
    number, arc = adder_arc()
    corner = timing.Corner("tt", "tt", 1.8, 25.0)
    pins = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
    deck = characterise.cell_deck("etm_fa_1", ADDER, sidestates.chosen_arcs(ADDER, ["SUM"])[0], corner,
                                  "cells.spice", pins, sidestates.points_of(number, arc)[:2],
                                  head=sidestates.head(corner, "header.spice", "cells.spice"))
    assert '.include "header.spice"\n.include "cells.spice"\nvvpwr vpwr 0 1.8\n' in deck
    assert ".lib" not in deck


# ---- command line ----------------------------------------------------------------

def run_main(tmp_path, runner, library=LIBRARY, **changes):
    return sidestates.main(["etm_fa_1", "--output", "SUM", "--lib", f"tt={library}"],
                           environment(tmp_path, **changes), runner)


def test_tables_that_hold_print_every_figure(tmp_path, capsys):
    assert run_main(tmp_path, table_runner(Library(LIBRARY))) == 0
    figures = printed(capsys.readouterr().out)
    assert len(figures) == 12
    assert set(figures.values()) == {0.0}
    with open(tmp_path / sidestates.DETAILS) as stream:
        rows = list(csv.reader(stream))
    assert tuple(rows[0]) == sidestates.DETAILS_HEADER
    assert len(rows) == 1 + 12 * len(GRID.slews) * len(GRID.loads)


def test_one_slow_state_fails_its_own_table_alone(tmp_path, capsys):
    slower = ("B", 2, "slew", "rise", 3, 3, 0.08)
    assert run_main(tmp_path, table_runner(Library(LIBRARY), slower)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["fa_sum_b_rise_transition_ratio"] == pytest.approx(0.08 / 1.08 / 0.05, rel=1e-4)
    assert [name for name, value in figures.items() if value > 1] == ["fa_sum_b_rise_transition_ratio"]


def test_failed_run_prints_no_figure(tmp_path, capsys):
    def broken(*arguments):
        raise BuildError("etm_fa_1 A to SUM at tt: ngspice failed (exit 1)")
    assert run_main(tmp_path, broken) == 1
    out, err = capsys.readouterr()
    assert out == "" and "ngspice failed" in err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                  "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_environment_fails(tmp_path, capsys, name):
    assert run_main(tmp_path, table_runner(Library(LIBRARY)), **{name: None}) == 1
    assert f"{name} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("changes, fragment", [
    ({"SIGNOFF_VDD": "1v8"}, "not a number"), ({"SIGNOFF_VDD": "0"}, "not above 0 V"),
    ({"SIGNOFF_TEMP": ""}, "not a number"), ({"SIGNOFF_CORNER": "ss"}, "no Liberty for corner 'ss'"),
])
def test_garbled_environment_fails(tmp_path, capsys, changes, fragment):
    assert run_main(tmp_path, table_runner(Library(LIBRARY)), **changes) == 1
    assert fragment in capsys.readouterr().err


def test_missing_netlist_file_fails(tmp_path, capsys):
    assert run_main(tmp_path, table_runner(Library(LIBRARY)), SIGNOFF_NETLIST=str(tmp_path / "none.spice")) == 1
    assert "is no file" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    environment(tmp_path)
    (tmp_path / "other.spice").write_text(".subckt etm_ha_1 A B VGND VNB VPB VPWR COUT SUM\n.ends\n")
    assert run_main(tmp_path, table_runner(Library(LIBRARY)), SIGNOFF_NETLIST=str(tmp_path / "other.spice")) == 1
    assert "holds no subcircuit etm_fa_1" in capsys.readouterr().err


def cut_library(tmp_path, old, new):
    """The library with the first old after the SUM pin of etm_fa_1, or of its header for a threshold, made new."""
    text = LIBRARY.read_text()
    start = text.index('pin ("SUM")', text.index('cell ("etm_fa_1")')) if "threshold" not in old else 0
    at = text.index(old, start)
    path = tmp_path / "cut.lib"
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


@pytest.mark.parametrize("old, new, fragment", [
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90", "the bench measures"),
    ('related_pin   : "B";', 'related_pin   : "B";\n                when : "A";', "has a when"),
])
def test_liberty_the_bench_cannot_compare_fails(tmp_path, capsys, old, new, fragment):
    library = cut_library(tmp_path, old, new)
    assert run_main(tmp_path, table_runner(Library(LIBRARY)), library) == 1
    assert fragment in capsys.readouterr().err


def test_missing_table_fails(tmp_path, capsys):
    library = cut_library(tmp_path, "rise_transition (", "rise_transition_gone (")
    assert run_main(tmp_path, table_runner(Library(LIBRARY)), library) == 1
    assert "arc A to SUM has 0 rise_transition tables, not one" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    assert run_main(tmp_path, table_runner(Library(LIBRARY)), tmp_path / "none.lib") == 1
    assert "Liberty file not found" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    [], ["etm_fa_1"], ["etm_fa_1", "--output", "SUM"], ["etm_fa_1", "--lib", "tt=x.lib"],
    ["etm_fa_1", "--output", "SUM", "--output", "SUM", "--lib", "tt=x.lib"],
    ["etm_fa_1", "--output", "SUM", "--lib", "tt"], ["etm_fa_1", "--output", "SUM", "--lib", "tt=a", "--lib", "tt=b"],
    ["etm_fa_1", "--output", "SUM", "--lib", "tt=x.lib", "--jobs", "2"],
    ["etm_fa_1", "--output", "--lib", "tt=x.lib"], ["etm_fa_1", "etm_ha_1", "--output", "SUM", "--lib", "tt=x.lib"],
])
def test_unknown_command_line_is_refused(capsys, arguments):
    assert sidestates.main(arguments, {}) == 2
    assert "usage" in capsys.readouterr().err
