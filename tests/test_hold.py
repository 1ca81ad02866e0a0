# ----------------------------------------------------------------------------
# test_hold.py: hold bench deck and its held-output script
# ----------------------------------------------------------------------------

import importlib.util
import itertools
import math
import os
import re
import shutil
import subprocess

import numpy
import pytest

from etchmargin import ROOT, arcs, decks, hold
from etchmargin.errors import BuildError

loader = importlib.util.spec_from_file_location("hold_generate", ROOT / "benches" / "hold" / "generate.py")
generate = importlib.util.module_from_spec(loader)
loader.loader.exec_module(generate)

CASES   = ROOT / "tests" / "cases" / "hold"
LIBRARY = CASES / "etm_case.lib"
DECK    = ROOT / "benches" / "hold" / "hold.sp"
VDD     = 1.8

# ---- synthetic waveforms ---------------------------------------------------

# One copy walks the cube of its inputs in 1 ns windows, sampled every 1 ps.
# Each input edge is a 50 ps ramp from the window start, so it crosses VDD/2
# 25 ps in and its 20% to 80% slew is 30 ps. A switching output moves 100 ps
# after the input with a 40 ps ramp. A pulse on a held output leaves its rail
# 2 ps after the input crossing, stays at its peak from 6 ps on and falls
# back over 10 ps, crossing VDD/2 at the back time given.
WINDOW  = 1e-9
STEP    = 1e-12
RAMP    = 50e-12
CROSS   = 25e-12
FALL    = 10e-12
SLEW_NS = 0.03
NAMES   = {"ha": "etm_ha_1", "fa": "etm_fa_1"}

# windows of the 2-input walk (00 01 00 10 11 01 11 10 00) in which COUT
# holds: B rises from 00, B falls to 00, A rises from 00, A falls to 00
B_RISE, B_FALL, A_RISE, A_FALL = 1, 2, 3, 8

# window of the 3-input walk in which CIN rises from 110 and COUT holds high
CIN_RISE_HIGH = 11

CASE_DECK = """hold case deck
.param window = 1n
Xha_2f  ha_2f_a ha_2f_b 0 0 vdd vdd ha_2f_cout ha_2f_sum  etm_ha_1
Cha_2f_cout  ha_2f_cout  0  2f
Cha_2f_sum   ha_2f_sum   0  2f
.control
wrdata hold_ha_2f.txt v(ha_2f_a) v(ha_2f_b) v(ha_2f_cout) v(ha_2f_sum)
.endc
.end
"""

FA_DECK = """hold case deck
.param window = 1n
Xfa_2f  fa_2f_a fa_2f_b fa_2f_cin 0 0 vdd vdd fa_2f_cout fa_2f_sum  etm_fa_1
Cfa_2f_cout  fa_2f_cout  0  2f
Cfa_2f_sum   fa_2f_sum   0  2f
.control
wrdata hold_fa_2f.txt v(fa_2f_a) v(fa_2f_b) v(fa_2f_cin) v(fa_2f_cout) v(fa_2f_sum)
.endc
.end
"""


def input_trace(time, states, index, count):
    levels = [decks.bits(state, count)[index] for state in states]
    points = [(0.0, levels[0] * VDD)]
    for window, (old, new) in enumerate(zip(levels, levels[1:]), start=1):
        if old != new:
            points += [(window * WINDOW, old * VDD), (window * WINDOW + RAMP, new * VDD)]
    points.append((len(states) * WINDOW, levels[-1] * VDD))
    return numpy.interp(time, *zip(*points))


def output_trace(time, states, inputs, tree, pulses):
    """The function's level in each window, with pulses {window: (peak, back in s)} where it holds."""
    points = []
    for window, state in enumerate(states):
        value = arcs.evaluate(tree, dict(zip(inputs, decks.bits(state, len(inputs))))) * VDD
        if not points:
            points.append((0.0, value))
            continue
        before = points[-1][1]
        at = window * WINDOW + CROSS
        if window in pulses:
            peak, back = pulses[window]
            top = before + (1 if before == 0 else -1) * peak * VDD
            end = at + back + FALL * 0.5 / peak if peak > 0.5 else at + 300e-12
            points += [(at + 2e-12, before), (at + 6e-12, top), (end - FALL, top), (end, before)]
        elif before != value:
            points += [(at + 100e-12, before), (at + 140e-12, value)]
    points.append((len(states) * WINDOW, points[-1][1]))
    return numpy.interp(time, *zip(*points))


def write_waves(path, columns, rows=slice(None)):
    names = list(columns)
    table = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table[rows]]
    path.write_text("\n".join(lines) + "\n")


def synthetic(folder, pulses=None, prefix="ha", states=None):
    """The waveform file of one copy at 2 fF, with pulses {output: {window: (peak, back)}}."""
    cell = decks.load(prefix, NAMES[prefix])
    count = len(cell.inputs)
    states = states or decks.walk(count)
    time = numpy.arange(round(len(states) * WINDOW / STEP) + 1) * STEP
    columns = {"time": time}
    for index, pin in enumerate(cell.inputs):
        columns[f"v({prefix}_2f_{pin.lower()})"] = input_trace(time, states, index, count)
    for pin, tree in cell.outputs:
        pulse = (pulses or {}).get(pin, {})
        columns[f"v({prefix}_2f_{pin.lower()})"] = output_trace(time, states, cell.inputs, tree, pulse)
    write_waves(folder / f"hold_{prefix}_2f.txt", columns)
    return columns


def constant_library(folder, delay):
    """The case Liberty with every COUT delay set to delay (ns)."""
    text = LIBRARY.read_text()
    head, cout, tail = re.split(r'(?s)(pin \("COUT"\).*?)(?=pin \("SUM"\))', text, maxsplit=1)
    cout = re.sub(r'values \((.*?)\);', lambda match: 'values ("' + '", "'.join(
        [", ".join([f"{delay:g}"] * 3)] * 3) + '");', cout, flags=re.S)
    path = folder / "constant.lib"
    path.write_text(head + cout + tail)
    return path


def run(folder, deck_text=CASE_DECK, library=LIBRARY, corner="tt", extra=()):
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": corner}
    return hold.main([str(deck), "--lib", f"tt={library}", *extra], environment)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ---- held outputs ----------------------------------------------------------


def test_held_output_that_never_crosses_gives_ratio_zero(tmp_path, capsys):
    synthetic(tmp_path, {"COUT": {B_RISE: (0.3, 0.0)}})
    assert run(tmp_path) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ha_cout_hold_ratio"] == 0
    assert figures["ha_cout_hold_peak"] == pytest.approx(0.3, abs=1e-9)
    assert figures["ha_sum_hold_ratio"] == figures["ha_sum_hold_peak"] == 0
    details = (tmp_path / hold.DETAILS).read_text().splitlines()
    assert details[0] == hold.DETAILS_HEADER
    assert len(details) == 1 + 4


# The 5% branch holds above 40 ps and the 2 ps branch below it.
@pytest.mark.parametrize("delay, bound", [(0.2, 0.21), (0.02, 0.022)])
@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_back_either_side_of_the_bound(tmp_path, capsys, delay, bound, share, passes):
    synthetic(tmp_path, {"COUT": {A_RISE: (0.8, share * bound * 1e-9)}})
    assert run(tmp_path, library=constant_library(tmp_path, delay)) == 0
    ratio = printed(capsys.readouterr().out)["ha_cout_hold_ratio"]
    assert ratio == pytest.approx(share, abs=1e-6)
    assert (ratio <= 1) == passes


@pytest.mark.parametrize("first, second", [((0.9, 0.15e-9), (0.8, 0.18e-9)), ((0.8, 0.18e-9), (0.9, 0.15e-9))])
def test_largest_of_two_events_in_either_order(tmp_path, capsys, first, second):
    synthetic(tmp_path, {"COUT": {B_RISE: first, A_FALL: second}})
    assert run(tmp_path, library=constant_library(tmp_path, 0.2)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ha_cout_hold_ratio"] == pytest.approx(0.18 / 0.21, abs=1e-6)
    assert figures["ha_cout_hold_peak"] == pytest.approx(0.9, abs=1e-9)


def event(ratio_back, peak, output="COUT"):
    return hold.Event("ha_2f", "etm_ha_1", 2e-15, (("A", 0), ("B", 0)), "B", True, output, 1e-9, 3e-11,
                      "A to COUT cell_fall", 0.2, peak, ratio_back)


@pytest.mark.parametrize("reverse", [False, True])
def test_figures_take_the_largest_in_either_order(reverse):
    events = [event(0.19, 0.7), event(0.15, 0.95), event(None, 0.2), event(0.5, 0.99, "SUM")]
    if reverse:
        events.reverse()
    ratio, peak = hold.figures(events, "COUT")
    assert ratio == pytest.approx(0.19 / 0.21)
    assert peak == 0.95


def test_crossing_before_the_input_counts_as_back_in_time():
    assert hold.figures([event(-0.05, 0.6)], "COUT") == (0.0, 0.6)


def test_held_high_output_that_dips(tmp_path, capsys):
    synthetic(tmp_path, {"COUT": {CIN_RISE_HIGH: (0.7, 0.1e-9)}}, prefix="fa")
    assert run(tmp_path, FA_DECK) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["fa_cout_hold_ratio"] == pytest.approx(0.1 / 0.21, abs=1e-6)
    assert figures["fa_cout_hold_peak"] == pytest.approx(0.7, abs=1e-9)
    assert figures["fa_sum_hold_ratio"] == 0
    rows = [row.split(",") for row in (tmp_path / hold.DETAILS).read_text().splitlines()[1:]]
    dips = [row for row in rows if row[11]]
    assert [row[2:6] for row in dips] == [["A=1 B=1 CIN=0", "CIN", "rise", "COUT"]]
    assert len(rows) == 12


# ---- Liberty ---------------------------------------------------------------


def test_bound_takes_the_larger_allowance():
    assert hold.bound(0.2) == pytest.approx(0.21)
    assert hold.bound(0.02) == pytest.approx(0.022)
    assert hold.bound(0.04) == pytest.approx(0.042)


def test_interpolation_at_a_grid_point():
    library = hold.Library(LIBRARY)
    tables = dict(library.tables("etm_ha_1", "COUT"))
    assert tables["A to COUT cell_fall"].lookup(0.03, 0.008) == pytest.approx(0.25)
    assert library.largest("etm_ha_1", "COUT", 0.03, 0.008) == ("A to COUT cell_fall", pytest.approx(0.25))


def test_interpolation_between_grid_points():
    # slew 0.05 ns lies 2/7 of the way from 0.03 to 0.1, load 0.001 pF 1/3 of
    # the way from 0.0005 to 0.002:
    # 5/7*2/3*0.10 + 2/7*2/3*0.14 + 5/7*1/3*0.15 + 2/7*1/3*0.19 = 0.1280952
    tables = dict(hold.Library(LIBRARY).tables("etm_ha_1", "COUT"))
    assert tables["A to COUT cell_fall"].lookup(0.05, 0.001) == pytest.approx(0.1280952, abs=1e-7)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_arc_in_either_order(reverse):
    tables = [item for item in hold.Library(LIBRARY).tables("etm_ha_1", "COUT")
              if item[0] in ("A to COUT cell_fall", "B to COUT cell_rise")]
    if reverse:
        tables.reverse()
    # at 0.02 ns and 0.005 pF, halfway on both axes
    assert hold.largest(tables, 0.02, 0.005) == ("A to COUT cell_fall", pytest.approx(0.1875))
    assert hold.largest(tables, 0.1, 0.008) == ("B to COUT cell_rise", pytest.approx(0.30))


def test_point_outside_the_grid_fails():
    with pytest.raises(BuildError, match="slew 0.005 is outside the grid"):
        hold.Library(LIBRARY).largest("etm_ha_1", "COUT", 0.005, 0.002)


@pytest.mark.parametrize("change, fragment", [
    (lambda text: text.replace('time_unit               : "1ns"', 'time_unit               : "1ps"'),
     "time_unit is 1ps"),
    (lambda text: text.replace("slew_derate_from_library      : 1.0", "slew_derate_from_library      : 0.5"),
     "slew_derate_from_library is 0.5"),
    (lambda text: text.replace("input_threshold_pct_rise      : 50", "input_threshold_pct_rise      : 30"),
     "input_threshold_pct_rise is 30"),
    (lambda text: text.replace("    slew_lower_threshold_pct_fall : 20;\n", ""),
     "no slew_lower_threshold_pct_fall"),
    (lambda text: text.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : fast"),
     "slew_upper_threshold_pct_rise 'fast' is not a number"),
    (lambda text: text.replace('cell ("etm_ha_1") {', 'cell ("etm_ha_1") {{', 1), "cannot read Liberty"),
])
def test_liberty_that_the_bench_cannot_read_fails(tmp_path, change, fragment):
    path = tmp_path / "case.lib"
    path.write_text(change(LIBRARY.read_text()))
    with pytest.raises(BuildError, match=re.escape(fragment)):
        hold.Library(path)


def test_missing_table_fails(tmp_path):
    text = LIBRARY.read_text()
    start = text.index('cell_fall ("delay_3x3")', text.index('related_pin   : "B"'))
    end = text.index("}", start) + 1
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(BuildError, match="arc B to COUT has 0 cell_fall tables"):
        hold.Library(path).tables("etm_ha_1", "COUT")


def test_missing_cell_or_arc_fails(tmp_path):
    library = hold.Library(LIBRARY)
    with pytest.raises(BuildError, match="0 cells named etm_xor2_1"):
        library.tables("etm_xor2_1", "X")
    with pytest.raises(BuildError, match="has 0 pins named CO"):
        library.tables("etm_ha_1", "CO")
    with pytest.raises(BuildError, match="no timing arc into A"):
        library.tables("etm_ha_1", "A")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BuildError, match="Liberty file not found"):
        hold.Library(tmp_path / "nokit.lib")


# ---- runs that must fail ---------------------------------------------------


def test_missing_waveform_file_fails(tmp_path, capsys):
    assert run(tmp_path) == 1
    err = capsys.readouterr().err
    assert "hold_ha_2f.txt: waveform file not found" in err


def test_missing_column_fails(tmp_path, capsys):
    columns = synthetic(tmp_path)
    del columns["v(ha_2f_sum)"]
    write_waves(tmp_path / "hold_ha_2f.txt", columns)
    assert run(tmp_path) == 1
    assert "no column 'v(ha_2f_sum)'" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, fragment", [
    (" 0.000000000000e+00\n", " 0.0000O0000000e+00\n", "not a number"),
    (" 0.000000000000e+00\n", " nan\n", "value is not finite"),
    (" 0.000000000000e+00\n", "\n", "4 values where the header has 5"),
])
def test_garbled_waveform_file_fails(tmp_path, capsys, old, new, fragment):
    synthetic(tmp_path)
    path = tmp_path / "hold_ha_2f.txt"
    path.write_text(path.read_text().replace(old, new, 1))
    assert run(tmp_path) == 1
    assert fragment in capsys.readouterr().err


def test_waveform_file_without_header_fails(tmp_path, capsys):
    synthetic(tmp_path)
    path = tmp_path / "hold_ha_2f.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    assert run(tmp_path) == 1
    assert "first line is not 'time'" in capsys.readouterr().err


def test_time_that_steps_back_fails(tmp_path, capsys):
    columns = synthetic(tmp_path)
    columns["time"] = columns["time"].copy()
    columns["time"][500] = columns["time"][498]
    write_waves(tmp_path / "hold_ha_2f.txt", columns)
    assert run(tmp_path) == 1
    assert "does not follow" in capsys.readouterr().err


def test_corner_without_liberty_fails(tmp_path, capsys):
    synthetic(tmp_path)
    assert run(tmp_path, corner="ss") == 1
    assert "no Liberty for corner 'ss' (--lib gives tt)" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"])
def test_missing_environment_fails(tmp_path, capsys, name):
    deck = tmp_path / "deck.sp"
    deck.write_text(CASE_DECK)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt"}
    del environment[name]
    assert hold.main([str(deck), "--lib", f"tt={LIBRARY}"], environment) == 1
    assert f"{name} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [[], ["deck.sp"], ["deck.sp", "--lib"], ["deck.sp", "--lib", "tt"],
                                       ["deck.sp", "--lib", "=x.lib"], ["deck.sp", "--lib", "tt=a", "--lib", "tt=b"],
                                       ["deck.sp", "other.sp", "--lib", "tt=a"], ["--check"]])
def test_unknown_command_line_is_refused(capsys, arguments):
    assert hold.main(arguments, {}) == 2
    assert "usage" in capsys.readouterr().err


def test_missing_liberty_table_fails_the_run(tmp_path, capsys):
    synthetic(tmp_path)
    text = LIBRARY.read_text()
    start = text.index('cell_rise ("delay_3x3")', text.index('related_pin   : "A"'))
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[text.index("}", start) + 1:])
    assert run(tmp_path, library=path) == 1
    err = capsys.readouterr().err
    assert "arc A to COUT has 0 cell_rise tables" in err


def test_window_that_never_settles_fails(tmp_path, capsys):
    synthetic(tmp_path, {"COUT": {A_RISE: (0.8, 0.99e-9)}})
    assert run(tmp_path) == 1
    captured = capsys.readouterr()
    assert "window 3 (3 to 4 ns): output COUT runs from" in captured.err
    assert "not within 10% of a rail" in captured.err
    assert "ha_cout_hold_ratio" not in captured.out


def test_switching_output_on_the_wrong_rail_fails(tmp_path, capsys):
    columns = synthetic(tmp_path)
    columns["v(ha_2f_sum)"] = VDD - columns["v(ha_2f_sum)"]
    write_waves(tmp_path / "hold_ha_2f.txt", columns)
    assert run(tmp_path) == 1
    assert "window 0 (0 to 1 ns): output SUM ends at 1, where its function gives 0" in capsys.readouterr().err


def test_run_without_every_edge_fails(tmp_path, capsys):
    synthetic(tmp_path, states=[0b00, 0b01, 0b00, 0b10, 0b00, 0b00])
    assert run(tmp_path) == 1
    err = capsys.readouterr().err
    assert "ha_2f: 4 of 8 single-input edges are not in the run (A from A=0 B=1; B from A=1 B=0; A from A=1 B=1; B from A=1 B=1)" in err


@pytest.mark.parametrize("reverse", [False, True])
def test_missing_edges_are_listed(reverse):
    copy = hold.Copy("fa_2f", "fa", decks.load("fa", "etm_fa_1").spec, {}, {}, "hold_fa_2f.txt")
    every = [((("A", a), ("B", b), ("CIN", c)), pin) for a, b, c in itertools.product((0, 1), repeat=3)
             for pin in ("A", "B", "CIN")]
    seen = every[1:-1][::-1] if reverse else every[1:-1]
    with pytest.raises(BuildError, match=re.escape("2 of 24 single-input edges are not in the run "
                                                   "(A from A=0 B=0 CIN=0; CIN from A=1 B=1 CIN=1)")):
        hold.check_edges(copy, ["A", "B", "CIN"], seen)
    hold.check_edges(copy, ["A", "B", "CIN"], every)


def test_two_inputs_moving_at_once_fails(tmp_path, capsys):
    columns = synthetic(tmp_path)
    # A follows B's first rise, so both move in window 1
    time = columns["time"]
    late = time >= 1e-9
    columns["v(ha_2f_a)"] = numpy.where(late & (time < 2.5e-9), columns["v(ha_2f_b)"], columns["v(ha_2f_a)"])
    write_waves(tmp_path / "hold_ha_2f.txt", columns)
    assert run(tmp_path) == 1
    assert "window 1 (1 to 2 ns): inputs A, B all move" in capsys.readouterr().err


def test_input_pulse_that_returns_fails(tmp_path, capsys):
    columns = synthetic(tmp_path)
    time = columns["time"]
    pulse = numpy.interp(time, [2.5e-9, 2.52e-9, 2.6e-9, 2.62e-9], [0, VDD, VDD, 0], left=0, right=0)
    columns["v(ha_2f_a)"] = columns["v(ha_2f_a)"] + pulse
    write_waves(tmp_path / "hold_ha_2f.txt", columns)
    assert run(tmp_path) == 1
    assert "window 2 (2 to 3 ns): input A crosses VDD/2 2 times and ends where it began" in capsys.readouterr().err


def test_run_cut_short_fails(tmp_path, capsys):
    columns = synthetic(tmp_path)
    write_waves(tmp_path / "hold_ha_2f.txt", columns, slice(0, -300))
    assert run(tmp_path) == 1
    assert "not after a whole number of 1 ns windows" in capsys.readouterr().err


# ---- deck reading ----------------------------------------------------------


def test_case_deck_reads():
    window, copies = hold.read_deck(CASES / "ha_standin.sp")
    assert window == pytest.approx(1e-9)
    (copy,) = copies
    assert (copy.name, copy.prefix, copy.cell.name, copy.data) == ("ha_8f", "ha", "etm_ha_1", "hold_ha_8f.txt")
    assert copy.loads == {"COUT": pytest.approx(8e-15), "SUM": pytest.approx(8e-15)}


@pytest.mark.parametrize("old, new, fragment", [
    (".param window = 1n\n", "", "sets .param window 0 times"),
    (".param window = 1n\n", ".param window = 1n\n.param window = 2n\n", "sets .param window 2 times"),
    (".param window = 1n", ".param window = {1n}", "'{1n}' is not a number"),
    ("Cha_2f_sum   ha_2f_sum   0  2f\n", "", "no capacitor on ha_2f_sum"),
    ("Cha_2f_sum   ha_2f_sum   0  2f", "Cha_2f_sum   ha_2f_sum   vdd  2f", "does not join ha_2f_sum to ground"),
    ("Cha_2f_sum   ha_2f_sum   0  2f", "Cha_2f_sum   ha_2f_sum   0  2f\nRleak ha_2f_sum 0 1meg",
     "Rleak is on ha_2f_sum, so the load of ha_2f is not known"),
    ("wrdata hold_ha_2f.txt", "wrdata curve_ha_2f.txt", "is not hold_PREFIX_COPY.txt"),
    ("wrdata hold_ha_2f.txt", "wrdata hold_ha_8f.txt", "Xha_8f, which the deck does not instantiate"),
    (" v(ha_2f_sum)\n", "\n", "does not hold SUM of Xha_2f"),
    (" v(ha_2f_sum)\n", " i(vdd)\n", "'i(vdd)' is not a node voltage"),
    ("wrdata hold_ha_2f.txt v(ha_2f_a) v(ha_2f_b) v(ha_2f_cout) v(ha_2f_sum)\n", "", "writes no waveform file"),
])
def test_deck_that_the_script_cannot_read_fails(tmp_path, old, new, fragment):
    deck = tmp_path / "deck.sp"
    assert old in CASE_DECK
    deck.write_text(CASE_DECK.replace(old, new))
    with pytest.raises(BuildError, match=re.escape(fragment)):
        hold.read_deck(deck)


def test_missing_deck_fails(tmp_path, capsys):
    assert hold.main([str(tmp_path / "hold.sp"), "--lib", f"tt={LIBRARY}"],
                     {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}) == 1
    assert "deck not found" in capsys.readouterr().err


@pytest.mark.parametrize("word, value", [("8f", 8e-15), ("0.5f", 0.5e-15), ("3n", 3e-9), ("1meg", 1e6),
                                         ("2e-15", 2e-15), ("10k", 1e4), ("1.5", 1.5), ("8fF", 8e-15)])
def test_spice_numbers(word, value):
    assert hold.spice_number(word) == pytest.approx(value)


def test_bench_deck_copies_and_loads():
    window, copies = hold.read_deck(DECK)
    assert window == pytest.approx(3e-9)
    loads = {(copy.prefix, round(copy.loads[pin] * 1e15, 3)) for copy in copies for pin in copy.loads}
    assert loads == {(prefix, load) for prefix in ("xor2", "ha", "fa") for load in (0.5, 2.0, 8.0)}
    assert len(copies) == 9


# ---- against a hand calculation --------------------------------------------

# The stand-in's COUT drive is at VDD from t1 to t2, through 10 kohm into
# 8 fF, so COUT reaches VDD (1 - exp(-(t2 - t1)/tau)) at t2 and is back at
# VDD/2 tau ln(2 (1 - exp(-(t2 - t1)/tau))) later. B crosses VDD/2 at tc. The
# Liberty delay at the 30 ps slew and 0.008 pF is the grid value 0.25 ns of
# A to COUT cell_fall, so the bound is 1.05 * 0.25 ns.
def test_stand_in_figures_match_hand_calculation(tmp_path, capsys):
    deck = shutil.copy(CASES / "ha_standin.sp", tmp_path / "ha_standin.sp")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt"}
    assert hold.main([str(deck), "--lib", f"tt={LIBRARY}"], environment) == 0
    figures = printed(capsys.readouterr().out)

    tau, t1, t2, tc = 80e-12, 1.125e-9, 1.325e-9, 1.025e-9
    top = 1 - math.exp(-(t2 - t1) / tau)
    back = (t2 - tc + tau * math.log(2 * top)) * 1e9
    assert back == pytest.approx(0.3486, abs=1e-4)
    assert figures["ha_cout_hold_ratio"] == pytest.approx(back / (1.05 * 0.25), rel=1e-3)
    assert figures["ha_cout_hold_peak"] == pytest.approx(top, abs=1e-3)

    rows = (tmp_path / hold.DETAILS).read_text().splitlines()
    first = dict(zip(hold.DETAILS_HEADER.split(","), rows[1].split(",")))
    assert (first["state"], first["input"], first["edge"], first["output"]) == ("A=0 B=0", "B", "rise", "COUT")
    assert float(first["slew_ns"]) == pytest.approx(SLEW_NS, abs=1e-4)
    assert float(first["back_ns"]) == pytest.approx(back, abs=1e-4)


# ---- generated deck --------------------------------------------------------


def test_committed_deck_equals_generator_output():
    assert DECK.read_text() == generate.hold_deck(decks.load_all(generate.CELLS))


def test_check_finds_a_stale_deck(tmp_path, monkeypatch, capsys):
    (tmp_path / "hold.sp").write_text(DECK.read_text())
    monkeypatch.setattr(generate, "FOLDER", tmp_path)
    assert generate.main(["--check"]) == 0
    (tmp_path / "hold.sp").write_text(DECK.read_text().replace(".param window = 3n", ".param window = 2n"))
    assert generate.main(["--check"]) == 1
    assert "hold.sp differs" in capsys.readouterr().err
    (tmp_path / "hold.sp").unlink()
    assert generate.main(["--check"]) == 1


def test_deck_goes_to_the_named_folder(tmp_path):
    assert generate.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "hold.sp").read_text() == DECK.read_text()


@pytest.mark.parametrize("arguments", [["--write"], ["--out"], ["--out", "-x"], ["--check", "--out", "x"]])
def test_generator_refuses_unknown_command_line(capsys, arguments):
    assert generate.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


def statements():
    text = DECK.read_text()
    return re.sub(r"\n\+", " ", text).splitlines()


def source_flips(lines, node):
    (line,) = [line for line in lines if line.startswith(f"V{node}_source ")]
    words = line[line.index("pwl(") + 4:].rstrip(")").split()
    flips = {}
    for index in range(2, len(words), 4):
        window = int(re.fullmatch(r"\{(\d+)\*window\}", words[index]).group(1))
        flips[window] = 1 if words[index + 3] == "{vdd}" else 0
    return flips


@pytest.mark.parametrize("prefix, load", list(itertools.product(["xor2", "ha", "fa"], generate.LOADS)))
def test_every_copy_walks_every_edge_through_its_own_drivers(prefix, load):
    lines = statements()
    cell = next(cell for cell in decks.load_all(generate.CELLS) if cell.prefix == prefix)
    copy = generate.copy_of(cell, load)
    count = len(cell.inputs)
    flips = [source_flips(lines, copy.node(pin)) for pin in cell.inputs]
    state, edges = [0] * count, []
    for window in range(1, max(max(pin) for pin in flips) + 1):
        before = tuple(state)
        for index, pin in enumerate(flips):
            if window in pin:
                state[index] = pin[window]
        assert sum(a != b for a, b in zip(before, state)) == 1
        edges.append((before, tuple(state)))
    every = {(tuple(decks.bits(s, count)), tuple(decks.bits(s ^ (1 << bit), count)))
             for s in range(2 ** count) for bit in range(count)}
    assert sorted(edges) == sorted(every)

    for pin in cell.inputs:
        node = copy.node(pin)
        assert f"X{node}_first  {node}_source 0 0 vdd vdd {node}_middle  etm_inv_1" in lines
        assert f"X{node}_second  {node}_middle 0 0 vdd vdd {node}  etm_inv_1" in lines
        assert sum(f" {node} " in f" {line} " for line in lines if not line.startswith("*")) == 2
    for pin, _ in cell.outputs:
        node = copy.node(pin)
        assert re.search(rf"(?m)^C{node}\s+{node}\s+0\s+{load:g}f$", DECK.read_text())


def test_run_lasts_the_longest_walk_and_writes_every_copy():
    text = DECK.read_text()
    assert ".csparam stop = {25*window}" in text
    assert re.search(r"(?m)^tran 2p \$&stop 0 10p$", text)
    assert not re.search(r"(?m)^\.(tran|meas)", text)
    written = re.findall(r"(?m)^wrdata hold_(\w+)\.txt", text)
    assert written == [f"{prefix}_{generate.label(load)}" for prefix in ("xor2", "ha", "fa")
                       for load in generate.LOADS]


def test_driver_must_invert(monkeypatch):
    monkeypatch.setattr(generate, "DRIVER", "etm_buf_2")
    with pytest.raises(BuildError, match="etm_buf_2 X does not invert A"):
        generate.driver()
    monkeypatch.setattr(generate, "DRIVER", "nokit_inv_1")
    with pytest.raises(BuildError, match="no cell 'nokit_inv_1'"):
        generate.driver()
