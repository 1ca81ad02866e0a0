# ----------------------------------------------------------------------------
# test_characterise.py: decks, steps, state choice and failed runs
# ----------------------------------------------------------------------------

import re

import pytest

from etchmargin import ROOT, arcs, characterise, spec, timing
from etchmargin.errors import BuildError

INVERTER = spec.load(spec.spec_path("etm_inv_1"))
INVERTER_ARCS = arcs.arcs(INVERTER)
ADDER    = spec.load(ROOT / "tests" / "cases" / "arcs" / "etm_fa_1" / "spec.toml")
ADDER_ARCS = arcs.arcs(ADDER)
TT       = timing.corner("tt")
PINS     = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
ADDER_PINS = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
NETLIST  = """* etm_inv_1, extracted by Magic
.subckt etm_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.336 pd=2.84 as=0.336 ps=2.84 w=1.12 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
.ends etm_inv_1
"""
POINT_LINE = re.compile(r"^\* point (\d+): (\w+) to (\w+), state (\d+), output (\w+), slew (\S+) ns, load (\S+) pF$")


def good_values(**changes):
    """One point's measures: an output that rose and settled at VDD."""
    values = {"delay": 30e-12, "slope": 40e-12, "charge": -2e-14, "pin": -5e-15, "level": 1.8, "last": 0.2e-9,
              "stop": 1.5e-9, "runs": 1}
    values.update(changes)
    return values


def line(index, values, kind="point"):
    return f"ETM {kind} {index} " + " ".join(f"{name}={value}" for name, value in values.items())


def point(state=0, edge="rise", slew=0, load=0, arc=0):
    return characterise.Point(arc, state, edge, slew, load)


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """Netlists, runs and libraries in a temporary folder."""
    for name, folder in (("EXTRACTED", "extracted"), ("RUNS", "runs"), ("LIBRARIES", "lib")):
        monkeypatch.setattr(characterise, name, tmp_path / folder)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "lib").mkdir()
    monkeypatch.setattr(characterise, "lef_area", lambda cell: 4.7952)
    return tmp_path


# ---- window and deck ---------------------------------------------------------

def test_ramp_is_slew_over_sixty_percent():
    ramp, first = characterise.window(0.1)
    assert ramp == pytest.approx(0.1e-9 / 0.6)
    assert first == characterise.START


@pytest.mark.parametrize("reach, settle", [(0.2e-9, 0.5e-9), (0.3e-9, 0.6e-9), (1.5e-9, 3e-9)])
def test_window_is_two_neighbour_reaches_at_least(reach, settle):
    assert characterise.settle_after(reach) == pytest.approx(settle)


def test_window_follows_the_neighbour_and_grows_with_the_load():
    points = [point(0, "rise", 0, 0), point(0, "rise", 0, 1), point(0, "rise", 0, 4)]
    deck = characterise.cell_deck("etm_inv_1", INVERTER, INVERTER_ARCS, TT, "net.spice", PINS, points)
    first, second, third = (deck[deck.index(f"* point {index}:"):] for index in (0, 1, 2))
    assert "let settle = 1.0e-09\nset runs = 1\nlet stop = 6.666667e-11 + settle + 1.500000e-11" in first
    assert "let settle = $settle0\nset runs = 1\nlet stop = 6.666667e-11 + settle + 6.000000e-11" in second
    assert "let settle = 1.0e-09\nset runs = 1\nlet stop = 6.666667e-11 + settle + 3.000000e-09" in third
    assert "tran 2.0e-12 $tstop 0 $step0" in second
    assert "meas tran last when v(y)=0.9 cross=last" in first
    assert "let settle = (last - 6.666667e-11 + slope) * 2" in first


def test_a_point_short_of_its_rail_runs_again_with_twice_the_time():
    deck = characterise.cell_deck("etm_inv_1", INVERTER, INVERTER_ARCS, TT, "net.spice", PINS, [point()])
    assert deck.count("tran 2.0e-12 $tstop 0 ") == characterise.SETTLE_TRIES
    assert deck.count("if short\n  destroy all\n  let settle = 2 * $tsettle\n") == characterise.SETTLE_TRIES - 1
    assert "let short = abs(level - 1.8) gt 0.18" in deck


def test_ngspice_runs_a_settled_point_once(tmp_path):
    netlist = tmp_path / "etm_inv_1.spice"
    netlist.write_text(NETLIST)
    deck = characterise.cell_deck("etm_inv_1", INVERTER, INVERTER_ARCS, TT, netlist, PINS, [point(0, "rise", 0, 0)])
    lines = characterise.run(deck, tmp_path / "run", "etm_inv_1 at tt")
    values = characterise.records(lines, {"point": (1, characterise.MEASURES)}, "site")[("point", 0)]
    assert values["runs"] == 1 and values["level"] > 1.79


def test_ngspice_runs_a_short_window_again(tmp_path, monkeypatch):
    # No time for the load and a neighbour of no delay: the first window
    # ends before a 0.1 pF load has swung, and the retries must reach the rail.
    monkeypatch.setattr(characterise, "SETTLE_PER_F", 0.0)
    netlist = tmp_path / "etm_inv_1.spice"
    netlist.write_text(NETLIST)
    known = characterise.known_of({point(0, "rise", 0, 3): {"slew": 1e-12, "reach": 1e-12}})
    deck = characterise.cell_deck("etm_inv_1", INVERTER, INVERTER_ARCS, TT, netlist, PINS, [point(0, "rise", 0, 4)],
                                  (), known)
    lines = characterise.run(deck, tmp_path / "run", "etm_inv_1 at tt")
    values = characterise.records(lines, {"point": (1, characterise.MEASURES)}, "site")[("point", 0)]
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == [".spiceinit", "deck.sp", "ngspice.out"]
    assert values["runs"] >= 2
    assert values["level"] > 1.62
    assert values["stop"] == pytest.approx(characterise.START + 0.01e-9 / 0.6 + 0.5e-9 * 2 ** (values["runs"] - 1),
                                           rel=1e-4)


def test_deck_runs_every_point_once_then_every_state():
    points = [point(0, edge, slew, load) for edge in characterise.EDGES for slew in range(5) for load in range(5)]
    states = arcs.states_of(INVERTER)
    deck = characterise.cell_deck("etm_inv_1", INVERTER, INVERTER_ARCS, TT, "net.spice", PINS, points, states)
    assert deck.count('echo "ETM point ') == 50
    assert deck.count("\ntran ") == 50
    assert deck.count("\nop\n") == 2
    assert "xdut a vgnd vgnd vpwr vpwr y etm_inv_1" in deck
    assert ".temp 25\n" in deck and deck.splitlines()[1].endswith(" tt")
    # The first point is an inverter's output rise: the input falls, and the
    # output is timed from 20% to 80% of VDD.
    first = deck[deck.index("* point 0:"):deck.index("* point 1:")]
    assert "alter @va[pwl] = [ 0 1.8 5.000000e-11 1.8 6.666667e-11 0 ]" in first
    assert "trig v(a) val=0.9 td=5.000000e-11 fall=1 targ v(y) val=0.9 td=5.000000e-11 rise=1" in first
    assert "trig v(y) val=0.36 td=5.000000e-11 rise=1 targ v(y) val=1.44" in first
    assert "alter @cload_y[capacitance] = 5.000000e-16" in first


def test_side_inputs_hold_their_state_and_other_outputs_carry_no_load():
    arc = next(item for item in ADDER_ARCS if (item.related, item.pin) == ("A", "SUM"))
    number = ADDER_ARCS.index(arc)
    state = next(index for index, item in enumerate(arc.states) if dict(item.side) == {"B": 1, "CIN": 0})
    deck = characterise.cell_deck("etm_fa_1", ADDER, ADDER_ARCS, TT, "net.spice", ADDER_PINS,
                                  [characterise.Point(number, state, "fall", 2, 4)])
    assert "alter @vb[pwl] = [ 0 1.8 1 1.8 ]" in deck
    assert "alter @vcin[pwl] = [ 0 0 1 0 ]" in deck
    assert "alter @cload_sum[capacitance] = 1.000000e-13" in deck
    assert "alter @cload_cout[capacitance] = 1.000000e-18" in deck
    # B = 1 makes SUM the complement of A, so SUM falls as A rises
    assert "trig v(a) val=0.9 td=5.000000e-11 rise=1 targ v(sum)" in deck


# ---- steps -------------------------------------------------------------------

def test_step_follows_the_smaller_load_then_the_smaller_slew():
    points = [point(0, "rise", slew, load) for slew in range(2) for load in range(3)]
    assert characterise.chain(points) == [None, 0, 1, 0, 3, 4]


def test_step_follows_another_state_where_its_own_has_not_run():
    points = [point(0, "rise", 2, 2), point(1, "rise", 2, 2), point(1, "fall", 2, 2)]
    assert characterise.chain(points) == [None, 0, None]


def test_step_takes_a_measured_slew_from_an_earlier_deck():
    known = characterise.known_of({point(0, "rise", 3, 2): {"slew": 200e-12, "reach": 250e-12}})
    found = characterise.chain([point(0, "rise", 3, 3), point(1, "rise", 3, 3)], known)
    assert found == [(0, 0, "rise", 3, 2), 0]
    deck = characterise.cell_deck("etm_fa_1", ADDER, ADDER_ARCS, TT, "net.spice", ADDER_PINS,
                                  [point(0, "rise", 3, 3)], (), known)
    assert "tran 2.0e-12 $tstop 0 4.000e-11" in deck
    assert "let settle = 5.000e-10\nset runs = 1\nlet stop = 7.166667e-10 + settle + 9.000000e-10" in deck


@pytest.mark.parametrize("slew, step", [(5e-12, 2e-12), (30e-12, 6e-12), (1e-9, 50e-12)])
def test_step_is_a_fifth_of_the_edge_within_its_bounds(slew, step):
    assert characterise.step_after(slew) == pytest.approx(step)


# ---- parsing ---------------------------------------------------------------

COUNTS = {"point": (2, characterise.MEASURES), "leakage": (1, ("current",))}


def good_lines():
    return [line(0, good_values()), line(1, good_values()), line(0, {"current": -1e-10}, "leakage")]


def test_records_read_every_point_and_state():
    found = characterise.records(good_lines(), COUNTS, "etm_inv_1 at tt")
    assert found[("point", 1)]["delay"] == 30e-12
    assert found[("leakage", 0)]["current"] == -1e-10


@pytest.mark.parametrize("lines, words", [
    (good_lines()[1:],                                         "no result for point 0"),
    (good_lines() + good_lines()[:1],                          "point 0 printed twice"),
    ([line(0, good_values(slope=""))] + good_lines()[1:],       "measure 'slope' has no value"),
    ([line(0, good_values(slope="1.2E-O9"))] + good_lines()[1:], "measure 'slope' has no value"),
    (["ETM zero zero"] + good_lines(),                         "unparsed result line"),
    (good_lines() + [line(2, good_values())],                  "unparsed result line"),
    (good_lines() + [line(0, {"current": 1}, "when")],          "unparsed result line"),
])
def test_garbled_records_fail(lines, words):
    with pytest.raises(BuildError, match=f"etm_inv_1 at tt: .*{words}"):
        characterise.records(lines, COUNTS, "etm_inv_1 at tt")


def test_missing_measure_fails():
    values = good_values()
    del values["slope"]
    with pytest.raises(BuildError, match=r"measures \['slope'\] missing"):
        characterise.records([line(0, values)], {"point": (1, characterise.MEASURES)}, "site")


# ---- figures ---------------------------------------------------------------

def test_energy_hand_calculation():
    """Supply energy, less the static current over the window, less C VDD V on a rise."""
    first, stop = characterise.START, 1.5e-9
    rise = characterise.figures(good_values(level=1.75), point(0, "rise", 2, 2), TT, -1e-12, "site")
    fall = characterise.figures(good_values(charge=1e-16, level=0.02), point(0, "fall", 2, 2), TT, -3e-10,
                                "site")
    assert rise["energy"] == pytest.approx(2e-14 * 1.8 - 1e-12 * 1.8 * (stop - first) - 0.008e-12 * 1.8 * 1.75)
    assert fall["energy"] == pytest.approx(-1e-16 * 1.8 - 3e-10 * 1.8 * (stop - first))
    assert (rise["delay"], rise["slew"]) == (30e-12, 40e-12)
    assert rise["reach"] == pytest.approx(0.2e-9 - first - 0.1e-9 / 0.6 + 40e-12)
    assert rise["pin"] == pytest.approx(5e-15 / 1.8)


@pytest.mark.parametrize("edge, level", [("rise", 1.61), ("fall", 0.19)])
def test_output_short_of_its_rail_fails(edge, level):
    with pytest.raises(BuildError, match="not within 10%"):
        characterise.figures(good_values(level=level), point(0, edge), TT, 0.0, "site")


@pytest.mark.parametrize("edge, level", [("rise", 1.63), ("fall", 0.17)])
def test_output_just_inside_its_rail_passes(edge, level):
    characterise.figures(good_values(level=level), point(0, edge), TT, 0.0, "site")


def test_final_state_counts_inputs_in_spec_order():
    arc = next(item for item in ADDER_ARCS if (item.related, item.pin) == ("CIN", "SUM"))
    number = ADDER_ARCS.index(arc)
    state = next(index for index, item in enumerate(arc.states) if dict(item.side) == {"A": 1, "B": 0})
    # A = 1, B = 0: SUM is the complement of CIN, so a rising SUM ends with CIN = 0
    rising = characterise.final_state(ADDER, arc, characterise.Point(number, state, "rise", 0, 0))
    falling = characterise.final_state(ADDER, arc, characterise.Point(number, state, "fall", 0, 0))
    assert (rising, falling) == (0b100, 0b101)


# ---- side states -----------------------------------------------------------

def screen_of(arc_number, values, points=characterise.SCREEN_POINTS):
    """Screen results of one arc and edge at the screen points: values[state] = (delay, slew)."""
    return {characterise.Point(arc_number, state, "rise", slew, load): {"delay": delay, "slew": edge}
            for state, (delay, edge) in enumerate(values) for slew, load in points}


def full_screen(number, screened):
    """The screen of every arc of the adder, with every state alike where screened gives nothing."""
    for index, arc in enumerate(ADDER_ARCS):
        for edge in characterise.EDGES:
            for slew, load in characterise.SCREEN_POINTS:
                for state in range(len(arc.states)):
                    value = {"delay": 1e-11 * (state + 1), "slew": 1e-11 * (state + 1)} if index == number else {
                        "delay": 1e-11, "slew": 1e-11}
                    screened.setdefault(characterise.Point(index, state, edge, slew, load), value)
    return screened


def sum_arc(related="A"):
    return next(index for index, item in enumerate(ADDER_ARCS) if (item.related, item.pin) == (related, "SUM"))


@pytest.mark.parametrize("values, picked", [
    ([(1e-11, 5e-11), (4e-11, 2e-11), (2e-11, 3e-11), (3e-11, 1e-11)], (0, 1)),
    ([(4e-11, 2e-11), (1e-11, 5e-11), (3e-11, 1e-11), (2e-11, 3e-11)], (0, 1)),
    ([(1e-11, 1e-11), (2e-11, 2e-11), (4e-11, 5e-11), (3e-11, 3e-11)], (2,)),
    ([(4e-11, 5e-11), (3e-11, 3e-11), (1e-11, 1e-11), (2e-11, 2e-11)], (0,)),
])
def test_rows_take_the_slowest_delay_and_the_slowest_edge(values, picked):
    number = sum_arc()
    chosen = characterise.choose(ADDER_ARCS, full_screen(number, screen_of(number, values)))
    assert all(chosen[(number, "rise", slew)] == picked for slew in range(5))
    assert all(chosen[(number, "fall", slew)] == (3,) for slew in range(5))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_state_slowest_at_the_middle_point_alone_runs_on_every_row(order):
    number = sum_arc("B")
    slow, fast = (4e-11, 2e-11) if order == (0, 1) else (2e-11, 4e-11)
    corner = [(1e-11, 1e-11), (2e-11, 2e-11), (3e-11, 3e-11), (fast, fast)]
    middle = [(1e-11, 1e-11), (slow, slow), (3e-11, 3e-11), (2.5e-11, 2.5e-11)]
    screened = screen_of(number, corner, [point for point in characterise.SCREEN_POINTS
                                          if point != characterise.MIDDLE_POINT])
    screened.update(screen_of(number, middle, [characterise.MIDDLE_POINT]))
    chosen = characterise.choose(ADDER_ARCS, full_screen(number, screened))
    first = 3 if fast > 3e-11 else 2
    second = 1 if slow > 3e-11 else 2
    assert all(chosen[(number, "rise", slew)] == tuple(sorted({first, second})) for slew in range(5))


def test_rows_between_screened_slews_take_both_neighbours():
    number = sum_arc("CIN")
    screened = {}
    for slew, load in characterise.SCREEN_POINTS:
        slowest = {0: 0, 2: 1, 4: 2}[slew] if load == characterise.SCREEN_LOAD else 1
        for state in range(4):
            value = 3e-11 if state == slowest else 1e-11 * (state + 1) / 4
            screened[characterise.Point(number, state, "rise", slew, load)] = {"delay": value, "slew": value}
    chosen = characterise.choose(ADDER_ARCS, full_screen(number, screened))
    rows = [chosen[(number, "rise", slew)] for slew in range(5)]
    assert rows == [(0, 1), (0, 1), (1,), (1, 2), (1, 2)]


def test_a_state_missing_at_a_screen_point_fails_the_choice():
    number = sum_arc()
    screened = full_screen(number, {})
    del screened[characterise.Point(number, 2, "fall", *characterise.MIDDLE_POINT)]
    with pytest.raises(BuildError, match="fall: 3 of 4 side states screened at slew 0.1 ns, load 0.008 pF"):
        characterise.choose(ADDER_ARCS, screened)


def test_screen_points_are_every_state_at_each_screen_point():
    points = characterise.screen_points(ADDER_ARCS)
    screened_arcs = [arc for arc in ADDER_ARCS if len(arc.states) > characterise.SCREENED_ABOVE]
    assert len(points) == len(set(points)) == sum(2 * len(arc.states) * 4 for arc in screened_arcs)
    assert {(point.slew, point.load) for point in points} == {(0, 0), (2, 0), (4, 0), (2, 2)}
    assert characterise.PIN_POINT in characterise.SCREEN_POINTS


def test_an_arc_of_one_state_is_not_screened():
    assert characterise.screen_points(INVERTER_ARCS) == []
    chosen = characterise.choose(INVERTER_ARCS, {})
    assert set(chosen.values()) == {(0,)} and len(chosen) == 10


def test_a_failed_screen_measure_fails_the_choice():
    number = sum_arc()
    screened = screen_of(number, [(1e-11, 1e-11), (float("nan"), 1e-11), (1e-11, 1e-11), (1e-11, 1e-11)])
    with pytest.raises(BuildError, match="measure is nan"):
        characterise.choose(ADDER_ARCS, full_screen(number, screened))


def fake_run(delays, decks):
    """A stand-in for ngspice: every point settles, its delay set by its state and grid point."""
    def run(deck, folder, site):
        decks[folder.name] = []
        lines = []
        for text in deck.splitlines():
            match = POINT_LINE.match(text)
            if match:
                index, related, pin, state, edge, slew, load = match.groups()
                slew_index = characterise.GRID.slews.index(float(slew))
                load_index = characterise.GRID.loads.index(float(load))
                decks[folder.name].append((related, pin, int(state), edge, slew_index, load_index))
                delay = delays(related, pin, int(state), slew_index, load_index)
                level = 1.8 if edge == "rise" else 0.0
                lines.append(line(index, good_values(delay=delay, slope=delay, level=level)))
            elif text.startswith('echo "ETM leakage '):
                decks.setdefault(f"{folder.name} leakage", []).append(text)
                lines.append(line(int(text.split()[3]), {"current": -1e-10}, "leakage"))
        return lines
    return run


def test_grid_rows_run_only_the_chosen_states(monkeypatch, tmp_path):
    # State 2 is slowest on the first three rows and at the middle point,
    # state 0 on the last two rows.
    def delays(related, pin, state, slew, load):
        order = {2: 3, 0: 2, 1: 1, 3: 0} if slew < 3 else {0: 3, 2: 2, 1: 1, 3: 0}
        return 1e-11 * (1 + order.get(state, 0)) * (1 + slew + load)

    decks = {}
    monkeypatch.setattr(characterise, "run", fake_run(delays, decks))
    monkeypatch.setattr(characterise, "lef_area", lambda cell: 18.0)
    result, transients, loads = characterise.characterise_cell("etm_fa_1", ADDER, TT, "net.spice", ADDER_PINS,
                                                               tmp_path)
    assert list(decks) == ["screen", "screen leakage", "grid"] and loads == 2
    assert len(decks["screen leakage"]) == 8
    assert transients == len(decks["screen"]) + len(decks["grid"])
    sum_a = [entry for entry in decks["grid"] if entry[:2] == ("A", "SUM")]
    assert {entry[2] for entry in sum_a if entry[4] < 3} == {2}
    assert {entry[2] for entry in sum_a if entry[4] >= 3} == {0, 2}
    assert all(tuple(entry[4:]) not in characterise.SCREEN_POINTS for entry in sum_a)
    assert {tuple(entry[4:]) for entry in decks["screen"]} == set(characterise.SCREEN_POINTS)
    table = next(arc for arc in result.arcs if (arc.related, arc.pin) == ("A", "SUM")).cell_rise
    assert table.at(0, 0) == pytest.approx(4e-11 / timing.TIME_UNIT)
    assert table.at(4, 4) == pytest.approx(4e-11 * 9 / timing.TIME_UNIT)
    assert result.leakage[0] == ("!A&!B&!CIN", pytest.approx(1e-10 * 1.8 / timing.LEAKAGE_UNIT))
    assert set(result.capacitance) == {"A", "B", "CIN"}


# ---- failed runs -----------------------------------------------------------

def stale_libraries(folder):
    for corner in timing.corners():
        (folder / "lib" / f"{corner.library}.lib").write_text("stale\n")


def assert_no_library(folder):
    assert not list((folder / "lib").glob("*.lib"))


@pytest.mark.parametrize("netlist, words", [
    (None,                                                  "no extracted netlist"),
    ("* nothing here\n",                                    "no .subckt line"),
    (NETLIST.replace(".subckt etm_inv_1", ".subckt nokit_inv_1"), "holds subcircuit nokit_inv_1"),
    (NETLIST.replace(" VPWR Y\n", " VPWR Z\n"),             "extracted port Z is no pin"),
])
def test_missing_or_garbled_netlist_fails(scratch, netlist, words):
    if netlist is not None:
        (scratch / "extracted" / "etm_inv_1.spice").write_text(netlist)
    stale_libraries(scratch)
    with pytest.raises(BuildError, match=rf"etm_inv_1 at tt: .*{words}"):
        characterise.libraries(["etm_inv_1"], workers=2, report=lambda text: None)
    assert_no_library(scratch)


@pytest.mark.parametrize("first", [True, False])
def test_a_netlist_of_several_cells_is_searched_only_when_asked(tmp_path, first):
    other = NETLIST.replace("etm_inv_1", "nokit_inv_1")
    path = tmp_path / "cells.spice"
    path.write_text(other + NETLIST)
    if first:
        with pytest.raises(BuildError, match="holds subcircuit nokit_inv_1"):
            characterise.ports("etm_inv_1", INVERTER, path, "etm_inv_1 at tt", first=first)
    else:
        assert characterise.ports("etm_inv_1", INVERTER, path, "etm_inv_1 at tt", first=first) == PINS
        path.write_text(other)
        with pytest.raises(BuildError, match="holds no subcircuit etm_inv_1"):
            characterise.ports("etm_inv_1", INVERTER, path, "etm_inv_1 at tt", first=first)


def test_unparsed_measure_fails(scratch, monkeypatch):
    (scratch / "extracted" / "etm_inv_1.spice").write_text(NETLIST)
    stale_libraries(scratch)

    def run(deck, folder, site):
        return [text.replace('echo "', "").replace("=$&", "=").rstrip('"')
                for text in deck.splitlines() if text.startswith('echo "ETM ')]

    monkeypatch.setattr(characterise, "run", run)
    with pytest.raises(BuildError, match=r"etm_inv_1 at tt: measure '\w+' has no value"):
        characterise.libraries(["etm_inv_1"], report=lambda text: None)
    assert_no_library(scratch)


def test_failed_ngspice_run_fails(scratch):
    (scratch / "extracted" / "etm_inv_1.spice").write_text(NETLIST.replace("pfet_01v8", "pfet_nokit"))
    stale_libraries(scratch)
    with pytest.raises(BuildError, match=r"etm_inv_1 at tt: ngspice failed \(exit 1\)"):
        characterise.libraries(["etm_inv_1"], workers=2, report=lambda text: None)
    assert_no_library(scratch)


def test_jobs_put_the_cells_of_most_states_first():
    specs = {"etm_inv_1": INVERTER, "etm_fa_1": ADDER}
    jobs = characterise.jobs_for(specs, timing.corners())
    assert [(cell, corner.name) for cell, _, corner in jobs] == [
        ("etm_fa_1", "tt"), ("etm_fa_1", "ss"), ("etm_inv_1", "tt"), ("etm_inv_1", "ss")]
