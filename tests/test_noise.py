# ----------------------------------------------------------------------------
# test_noise.py: noise margins from swept transfer curves
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from etchmargin import ROOT, noise
from etchmargin.errors import BuildError

CASES   = ROOT / "tests" / "cases" / "noise"
DC_DECK = ROOT / "benches" / "restore" / "dc.sp"
VDD     = 1.8
STEP    = 0.005

# ---- curves ----------------------------------------------------------------


def sweep(step=STEP, low=0.0, high=VDD):
    count = round((high - low) / step)
    return [low + index * step for index in range(count + 1)]


def tanh_curve(gain, inputs, inverting=True, swing=VDD, middle=VDD / 2):
    """An output centred on VDD/2 whose steepest slope is swing * gain / 2."""
    sign = -1 if inverting else 1
    return [VDD / 2 + sign * swing / 2 * math.tanh(gain * (x - middle)) for x in inputs]


def hand_points(gain):
    """Where |d/dx (VDD/2) tanh(g (x - VDD/2))| = 1: sech^2 = 2 / (VDD g)."""
    offset = math.acosh(math.sqrt(VDD * gain / 2)) / gain
    return VDD / 2 - offset, VDD / 2 + offset


def write_curve(path, inputs, columns):
    names = ["v-sweep", *columns]
    rows = [" ".join(f"{value:.10e}" for value in (x, *(values[index] for values in columns.values())))
            for index, x in enumerate(inputs)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


# ---- unit-slope points -----------------------------------------------------


def test_tanh_unit_slope_points_match_hand_solution():
    inputs = sweep()
    vil, vih = noise.unit_slope_points(inputs, tanh_curve(10, inputs))
    expected_vil, expected_vih = hand_points(10)
    assert expected_vil == pytest.approx(0.72373, abs=1e-5)
    assert vil == pytest.approx(expected_vil, abs=2e-4)
    assert vih == pytest.approx(expected_vih, abs=2e-4)


@pytest.mark.parametrize("inverting", [True, False])
def test_curve_swept_down_gives_the_points_of_the_sweep_up(inverting):
    inputs = sweep()
    outputs = tanh_curve(10, inputs, inverting)
    up = noise.margins(inputs, outputs, VDD)
    down = noise.margins(inputs[::-1], outputs[::-1], VDD)
    assert down == up
    assert (up.vil, up.vih) == pytest.approx(hand_points(10), abs=2e-4)


def test_margins_of_tanh_curve():
    inputs = sweep()
    outputs = tanh_curve(10, inputs)
    result = noise.margins(inputs, outputs, VDD)
    vil, vih = hand_points(10)
    assert result.vol == pytest.approx(outputs[-1])
    assert result.voh == pytest.approx(outputs[0])
    assert result.nm_low == pytest.approx(vil - outputs[-1], abs=2e-4)
    assert result.nm_high == pytest.approx(outputs[0] - vih, abs=2e-4)


def test_gentle_ramp_has_no_unit_slope_point():
    inputs = sweep()
    with pytest.raises(BuildError, match="no point of unit slope"):
        noise.margins(inputs, [VDD - 0.5 * x for x in inputs], VDD)


@pytest.mark.parametrize("peak, passes", [(0.95, False), (1.05, True)])
def test_peak_gain_either_side_of_one(peak, passes):
    inputs = sweep()
    outputs = tanh_curve(5, inputs, swing=2 * peak / 5)
    if passes:
        vil, vih = noise.unit_slope_points(inputs, outputs)
        assert vil < VDD / 2 < vih
    else:
        with pytest.raises(BuildError, match="no point of unit slope"):
            noise.unit_slope_points(inputs, outputs)


@pytest.mark.parametrize("middle", [0.0, VDD])
def test_steep_end_of_sweep_fails(middle):
    inputs = sweep()
    with pytest.raises(BuildError, match="gain is 1 or more at the end"):
        noise.unit_slope_points(inputs, tanh_curve(10, inputs, middle=middle))


@pytest.mark.parametrize("share, passes", [(0.49, False), (0.51, True)])
def test_output_swing_either_side_of_half_vdd(share, passes):
    inputs = sweep()
    outputs = tanh_curve(20, inputs, swing=share * VDD)
    if passes:
        assert noise.margins(inputs, outputs, VDD).voh > VDD / 2
    else:
        with pytest.raises(BuildError, match="less than half of VDD"):
            noise.margins(inputs, outputs, VDD)


@pytest.mark.parametrize("shortfall, passes", [(1.1e-3, False), (0.9e-3, True)])
def test_sweep_end_either_side_of_rail_tolerance(shortfall, passes):
    inputs = sweep()
    inputs[-1] = VDD * (1 - shortfall)
    outputs = tanh_curve(10, inputs)
    if passes:
        noise.margins(inputs, outputs, VDD)
    else:
        with pytest.raises(BuildError, match="not from 0 to 1.8 V"):
            noise.margins(inputs, outputs, VDD)


@pytest.mark.parametrize("count, passes", [(9, False), (10, True)])
def test_point_count_either_side_of_least(count, passes):
    inputs = [VDD * index / (count - 1) for index in range(count)]
    outputs = tanh_curve(3, inputs)
    if passes:
        noise.unit_slope_points(inputs, outputs)
    else:
        with pytest.raises(BuildError, match="fewer than 10"):
            noise.unit_slope_points(inputs, outputs)


def test_input_swept_twice_fails():
    inputs = sweep()
    inputs[5] = inputs[4]
    with pytest.raises(BuildError, match="swept twice"):
        noise.unit_slope_points(inputs, tanh_curve(10, inputs))


def test_point_not_finite_fails():
    inputs = sweep()
    outputs = tanh_curve(10, inputs)
    outputs[7] = math.nan
    with pytest.raises(BuildError, match="not finite"):
        noise.unit_slope_points(inputs, outputs)


# ---- worst of several curves -----------------------------------------------


def margins_with(nm_low, nm_high):
    return noise.Margins(0.8, 1.0, 0.0, VDD, nm_low, nm_high)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_least_of_each_margin_in_either_order(reverse):
    results = [("first", margins_with(0.70, 0.60)), ("second", margins_with(0.65, 0.75))]
    if reverse:
        results.reverse()
    (low_label, low), (high_label, high) = noise.worst(results)
    assert (low_label, low.nm_low) == ("second", 0.65)
    assert (high_label, high.nm_high) == ("first", 0.60)


def test_worst_of_no_curve_fails():
    with pytest.raises(BuildError, match="no curve"):
        noise.worst([])


# ---- curve files -----------------------------------------------------------


def test_case_curve_reads():
    curve = noise.read_curve(CASES / "good.txt")
    assert len(curve.inputs) == 19
    assert list(curve.columns) == ["v(y)"]
    result = noise.margins(curve.inputs, curve.output("v(y)"), VDD)
    assert result.vil < VDD / 2 < result.vih


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(BuildError, match="curve file not found"):
        noise.read_curve(tmp_path / "curve_inv_a_up.txt")


@pytest.mark.parametrize(
    "case, fragment",
    [
        ("empty.txt",        "empty curve file"),
        ("no_header.txt",    "not a header"),
        ("short_row.txt",    ":9: 1 values where the header has 2"),
        ("not_a_number.txt", ":9: not a number"),
        ("not_finite.txt",   ":9: value is not finite"),
        ("few_points.txt",   "5 points, fewer than 10"),
        ("unsorted.txt",     "neither rises nor falls"),
        ("twice_named.txt",  "names a vector twice"),
    ],
)
def test_garbled_curve_file_fails(case, fragment):
    with pytest.raises(BuildError, match=re.escape(fragment)):
        noise.read_curve(CASES / case)


def test_absent_column_fails():
    curve = noise.read_curve(CASES / "good.txt")
    with pytest.raises(BuildError, match=re.escape("no column 'v(x)'")):
        curve.output("v(x)")


# ---- post script -----------------------------------------------------------

# etm_xor2_1 on its own nodes, with X on xor2_x. Each sweep follows the
# function: X rises with A when B is low and falls when B is high.
XOR_DECK = "xor2 case deck\nXxor2 xor2_a xor2_b 0 0 vdd vdd xor2_x etm_xor2_1\n.end\n"


def xor_curves(folder, slow=None):
    """Every sweep of a and b; slow names one curve whose output is centred 0.1 V higher."""
    inputs = sweep()
    for swept, side in (("a", "b"), ("b", "a")):
        for level in (0, 1):
            for direction in ("up", "down"):
                name = f"curve_xor2_{swept}_{side}{level}_{direction}.txt"
                middle = VDD / 2 + (0.1 if name == slow else 0.0)
                outputs = tanh_curve(10, inputs, inverting=bool(level), middle=middle)
                ordered = (inputs, outputs) if direction == "up" else (inputs[::-1], outputs[::-1])
                write_curve(folder / name, ordered[0], {"v(xor2_x)": ordered[1]})
    return folder


def run_post(tmp_path, deck_text=XOR_DECK, vdd=str(VDD)):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": vdd}
    return noise.main([str(deck)], environment)


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_post_prints_worst_margins_as_share_of_vdd(tmp_path, capsys):
    xor_curves(tmp_path, slow="curve_xor2_b_a1_down.txt")
    assert run_post(tmp_path) == 0
    figures = printed_figures(capsys.readouterr().out)
    vil, vih = hand_points(10)
    assert figures["xor2_x_nm_low"] == pytest.approx(vil / VDD, abs=3e-4)
    assert figures["xor2_x_nm_high"] == pytest.approx((VDD - vih - 0.1) / VDD, abs=3e-4)
    details = (tmp_path / noise.DETAILS).read_text().splitlines()
    assert len(details) == 1 + 8


def test_post_without_a_down_sweep_fails(tmp_path, capsys):
    xor_curves(tmp_path)
    (tmp_path / "curve_xor2_a_b1_down.txt").unlink()
    assert run_post(tmp_path) == 1
    assert "no down sweep of A with B=1" in capsys.readouterr().err


def test_post_with_garbled_curve_fails(tmp_path, capsys):
    xor_curves(tmp_path)
    shutil.copy(CASES / "not_a_number.txt", tmp_path / "curve_xor2_b_a0_up.txt")
    assert run_post(tmp_path) == 1
    assert "not a number" in capsys.readouterr().err


def test_post_with_misnamed_curve_fails(tmp_path, capsys):
    xor_curves(tmp_path)
    shutil.copy(CASES / "good.txt", tmp_path / "curve_xor2_a_b2_up.txt")
    assert run_post(tmp_path) == 1
    assert "curve file name" in capsys.readouterr().err


def test_curve_names_with_digits_in_prefix_and_pins():
    match = noise.CURVE_NAME.match("curve_cmpr42_x1_x20_x31_x41_cin0_down.txt")
    assert match
    side = dict(noise.SIDE_PART.findall(match.group(3)))
    assert (match.group(1), match.group(2), match.group(4)) == ("cmpr42", "x1", "down")
    assert side == {"x2": "0", "x3": "1", "x4": "1", "cin": "0"}


def test_curve_of_one_input_cell_has_no_side(tmp_path):
    shutil.copy(CASES / "good.txt", tmp_path / "curve_inv_a_up.txt")
    (sweep,) = noise.sweeps(tmp_path)
    assert (sweep.prefix, sweep.input, sweep.side, sweep.direction) == ("inv", "a", {}, "up")


@pytest.mark.parametrize(
    "name, fragment",
    [
        ("curve_xnor2_a_b0_up.txt",   "'xnor2', which is no instance"),
        ("curve_xor2_c_a0_up.txt",    "'c' is no input of etm_xor2_1"),
        ("curve_xor2_a_up.txt",       "side inputs none, where etm_xor2_1 has b"),
        ("curve_xor2_a_b0_c1_up.txt", "side inputs b, c, where etm_xor2_1 has b"),
        ("curve_xor2_a_a0_up.txt",    "side inputs a, where etm_xor2_1 has b"),
    ],
)
def test_post_with_stray_curve_fails(tmp_path, capsys, name, fragment):
    xor_curves(tmp_path)
    shutil.copy(CASES / "good.txt", tmp_path / name)
    assert run_post(tmp_path) == 1
    assert fragment in capsys.readouterr().err


def test_post_with_unknown_cell_fails(tmp_path, capsys):
    xor_curves(tmp_path)
    assert run_post(tmp_path, XOR_DECK.replace("etm_xor2_1", "nokit_xor2_1")) == 1
    assert "no cell of the library" in capsys.readouterr().err


def test_post_with_wrong_node_count_fails(tmp_path, capsys):
    xor_curves(tmp_path)
    assert run_post(tmp_path, XOR_DECK.replace(" xor2_x ", " ")) == 1
    assert "6 nodes for the 7 pins" in capsys.readouterr().err


def test_post_with_cell_without_logic_fails(tmp_path, capsys):
    xor_curves(tmp_path)
    assert run_post(tmp_path, XOR_DECK.replace(".end", "Xtap 0 vdd etm_tap_1\n.end")) == 1
    assert "etm_tap_1 has no output with a function" in capsys.readouterr().err


@pytest.mark.parametrize("vdd, fragment", [(None, "SIGNOFF_VDD is not set"), ("1v8", "not a number")])
def test_post_without_supply_fails(tmp_path, capsys, vdd, fragment):
    xor_curves(tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text(XOR_DECK)
    environment = {"SIGNOFF_DIR": str(tmp_path)} | ({} if vdd is None else {"SIGNOFF_VDD": vdd})
    assert noise.main([str(deck)], environment) == 1
    assert fragment in capsys.readouterr().err


def test_post_without_curves_fails(tmp_path, capsys):
    assert run_post(tmp_path) == 1
    assert "no curve files" in capsys.readouterr().err


# ---- etm_inv_1 against ngspice ---------------------------------------------

# ngspice differentiates a sweep ten times finer than the bench's and finds
# gain -1 itself. The script reads the bench-step curves of the same deck.
def test_inverter_margins_match_ngspice_derivative(tmp_path, capsys):
    deck = shutil.copy(CASES / "inv_transfer_tt.sp", tmp_path / "inv_transfer_tt.sp")
    shutil.copy(ROOT / "cdl" / "etm_inv_1.cdl", tmp_path / "etm_inv_1.cdl")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "sky130A" / "libs.tech" / "combined" / "spinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    reference = {name: float(value) for name, value in re.findall(r"(?m)^(ref_\w+)\s*=\s*(\S+)", result.stdout)}
    assert set(reference) == {"ref_vil", "ref_vih", "ref_vol", "ref_voh"}

    for direction in ("up", "down"):
        curve = noise.read_curve(tmp_path / f"curve_inv_a_{direction}.txt")
        measured = noise.margins(curve.inputs, curve.output("v(y)"), VDD)
        assert measured.vil == pytest.approx(reference["ref_vil"], abs=0.002)
        assert measured.vih == pytest.approx(reference["ref_vih"], abs=0.002)

    assert noise.main([str(deck)], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}) == 0
    figures = printed_figures(capsys.readouterr().out)
    nm_low = (reference["ref_vil"] - reference["ref_vol"]) / VDD
    nm_high = (reference["ref_voh"] - reference["ref_vih"]) / VDD
    assert figures["inv_y_nm_low"] == pytest.approx(nm_low, abs=0.002)
    assert figures["inv_y_nm_high"] == pytest.approx(nm_high, abs=0.002)


# ---- restore decks ---------------------------------------------------------


def test_dc_deck_instances():
    found = {instance.prefix: instance for instance in noise.deck_instances(DC_DECK)}
    assert sorted(found) == ["fa", "ha", "xor2"]
    assert found["fa"].cell.name == "etm_fa_1"
    assert found["fa"].nodes["CIN"] == "fa_cin"
    assert found["ha"].cell.name == "etm_ha_1"
    assert found["ha"].nodes["SUM"] == "ha_sum"
    assert found["xor2"].nodes["A"] == "xor2_a"


def deck_curves(folder, deck_text):
    """Every curve file that the DC deck's control block names, with its output columns."""
    names = dict(re.findall(r"(?m)^set (\w+)_curves = \( (.*) \)$", deck_text))
    writes = re.findall(r"(?m)^\s*wrdata curve_(\w+)_\{\$\1_curves\[\$&index\]\}_(up|down)\.txt (.*)$", deck_text)
    assert names and writes
    inputs = sweep()
    written = []
    for prefix, direction, outputs in writes:
        for middle in names[prefix].split():
            path = folder / f"curve_{prefix}_{middle}_{direction}.txt"
            columns = {column: tanh_curve(10, inputs) for column in outputs.split()}
            write_curve(path, inputs, columns)
            written.append(path.name)
    return written


def test_post_reads_every_curve_the_dc_deck_writes(tmp_path, capsys):
    text = DC_DECK.read_text()
    written = deck_curves(tmp_path, text)
    assert len(written) == len(set(written)) == 2 * (4 + 4 + 12)
    deck = tmp_path / "dc.sp"
    deck.write_text(text)
    assert noise.main([str(deck)], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert sorted(figures) == sorted(f"{output}_nm_{side}" for output in
                                     ("xor2_x", "ha_sum", "ha_cout", "fa_sum", "fa_cout") for side in ("low", "high"))


def test_static_current_divides_by_each_cell_device_count():
    text = DC_DECK.read_text()
    counts = dict(re.findall(r"(?m)^let (\w+)_static_per_device\s*=\s*\1_static / (\d+)$", text))
    instances = {instance.prefix: instance.cell for instance in noise.deck_instances(DC_DECK)}
    assert sorted(counts) == sorted(instances)
    for prefix, cell in instances.items():
        assert int(counts[prefix]) == len(cell.devices)


def test_deck_without_cells_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nV1 a 0 1\n.control\nx = 1\n.endc\n.end\n")
    with pytest.raises(BuildError, match="instantiates no cell"):
        noise.deck_instances(deck)

