# ----------------------------------------------------------------------------
# test_characterise.py: decks, result parsing and failed runs
# ----------------------------------------------------------------------------

import pytest

from etchmargin import ROOT, arcs, characterise, spec, timing
from etchmargin.errors import BuildError

INVERTER = spec.load(spec.spec_path("etm_inv_1"))
ARC      = arcs.arcs(INVERTER)[0]
TT       = timing.corner("tt")
PINS     = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
NETLIST  = """* etm_inv_1, extracted by Magic
.subckt etm_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.336 pd=2.84 as=0.336 ps=2.84 w=1.12 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
.ends etm_inv_1
"""


def good_values(**changes):
    """One grid point's measures: output falls then rises, settled at both rails."""
    values = {"delay0": 30e-12, "slope0": 40e-12, "charge0": 1e-16, "pin0": -5e-15, "leak0": -3e-10,
              "level0": 1e-6, "delay1": 35e-12, "slope1": 45e-12, "charge1": -2e-14, "pin1": 4e-15,
              "leak1": -1e-12, "level1": 1.8}
    values.update(changes)
    return values


def line(key, values):
    return "ETM " + " ".join(str(part) for part in key) + " " + " ".join(
        f"{name}={value}" for name, value in values.items())


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """Netlists, runs and libraries in a temporary folder."""
    for name, folder in (("EXTRACTED", "extracted"), ("RUNS", "runs"), ("LIBRARIES", "lib")):
        monkeypatch.setattr(characterise, name, tmp_path / folder)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "lib").mkdir()
    monkeypatch.setattr(characterise, "lef_area", lambda cell: 4.7952)
    return tmp_path


# ---- ramp and windows ------------------------------------------------------

def test_ramp_is_slew_over_sixty_percent():
    ramp, first, second, stop = characterise.windows(0.1, 0.008)
    assert ramp == pytest.approx(0.1e-9 / 0.6)
    assert second - first == pytest.approx(stop - second)
    assert second - first >= ramp + characterise.SETTLE_FIXED


def test_arc_deck_runs_every_point_once():
    points = [characterise.Point(0, slew, load) for slew in range(5) for load in range(5)]
    deck = characterise.arc_deck("etm_inv_1", ARC, TT, "net.spice", PINS, points)
    assert deck.count('echo "ETM ') == 25
    assert deck.count("\ntran ") == 25
    assert "xdut a vgnd vgnd vpwr vpwr y etm_inv_1" in deck
    assert "val=0.9 td=" in deck and ".temp 25\n" in deck and " tt\n" in deck.splitlines()[1] + "\n"
    # input rise gives the output fall of an inverter, at 20% and 80% of VDD
    assert "trig v(y) val=1.44 td=5.000000e-11 fall=1 targ v(y) val=0.36" in deck


# ---- parsing ---------------------------------------------------------------

KEYS = [(0, 0, 0), (0, 0, 1)]


def test_records_read_every_point():
    lines = [line(key, good_values()) for key in KEYS]
    found = characterise.records(lines, KEYS, characterise.MEASURES, "etm_inv_1 A->Y at tt")
    assert found[(0, 0, 1)]["delay1"] == 35e-12


@pytest.mark.parametrize("lines, words", [
    ([line(KEYS[0], good_values())],                                     "no result for (0, 0, 1)"),
    ([line(KEYS[0], good_values())] * 2 + [line(KEYS[1], good_values())], "printed twice"),
    ([line(KEYS[0], good_values(leak1="")), line(KEYS[1], good_values())], "measure 'leak1' has no value"),
    ([line(KEYS[0], good_values(leak1="1.2E-O9")), line(KEYS[1], good_values())], "measure 'leak1' has no value"),
    (["ETM zero zero", line(KEYS[1], good_values())],                     "unparsed result line"),
    ([line((0, 0, 7), good_values())],                                    "unparsed result line"),
])
def test_garbled_records_fail(lines, words):
    with pytest.raises(BuildError, match=f"etm_inv_1 A->Y at tt: .*{words.replace('(', '.').replace(')', '.')}"):
        characterise.records(lines, KEYS, characterise.MEASURES, "etm_inv_1 A->Y at tt")


def test_missing_measure_fails():
    values = good_values()
    del values["slope0"]
    with pytest.raises(BuildError, match=r"measures \['slope0'\] missing"):
        characterise.records([line(KEYS[0], values)], KEYS[:1], characterise.MEASURES, "site")


# ---- figures ---------------------------------------------------------------

def test_energy_hand_calculation():
    """Rise: -charge x VDD, less leakage over the window, less C VDD^2."""
    point = characterise.Point(0, 2, 2)
    edges, pin = characterise.figures(good_values(), ARC.states[0], point, TT, "site")
    ramp, first, second, stop = characterise.windows(0.1, 0.008)
    rise = 2e-14 * 1.8 - 1e-12 * 1.8 * (stop - second) - 0.008e-12 * 1.8 ** 2
    fall = -1e-16 * 1.8 - 3e-10 * 1.8 * (second - first)
    assert edges["rise"]["energy"] == pytest.approx(rise)
    assert edges["fall"]["energy"] == pytest.approx(fall)
    assert (edges["fall"]["delay"], edges["rise"]["delay"]) == (30e-12, 35e-12)
    assert pin == pytest.approx({"rise": 5e-15 / 1.8, "fall": 4e-15 / 1.8})


@pytest.mark.parametrize("changes", [{"level0": 0.19}, {"level1": 1.61}])
def test_output_short_of_its_rail_fails(changes):
    with pytest.raises(BuildError, match="not within 10%"):
        characterise.figures(good_values(**changes), ARC.states[0], characterise.Point(0, 0, 0), TT, "site")


@pytest.mark.parametrize("changes", [{"level0": 0.17}, {"level1": 1.63}])
def test_output_just_inside_its_rail_passes(changes):
    characterise.figures(good_values(**changes), ARC.states[0], characterise.Point(0, 0, 0), TT, "site")


# ---- slowest side states ---------------------------------------------------

ADDER = spec.load(ROOT / "tests" / "cases" / "arcs" / "etm_fa_1" / "spec.toml")


@pytest.mark.parametrize("delays, chosen", [
    ([1e-11, 4e-11, 2e-11, 3e-11], [1, 3]),
    ([4e-11, 1e-11, 3e-11, 2e-11], [0, 2]),
])
def test_two_slowest_states_fill_the_grid(monkeypatch, tmp_path, delays, chosen):
    arc = next(item for item in arcs.arcs(ADDER) if item.pin == "SUM" and item.related == "A")
    assert len(arc.states) == 4
    decks = {}

    def run(deck, folder, site):
        lines = []
        for text in deck.splitlines():
            if text.startswith('echo "ETM '):
                key = tuple(int(word) for word in text.split()[2:5])
                delay = delays[key[0]] * (1 + key[1] + key[2])
                rising = arc.states[key[0]].rise_output == "rise"
                levels = {"level0": 1.8, "level1": 0.0} if rising else {}
                lines.append(line(key, good_values(delay0=delay, delay1=delay, **levels)))
        decks[folder.name] = {tuple(item.split()[1:2]) for item in lines}
        return lines

    monkeypatch.setattr(characterise, "run", run)
    result, _ = characterise.characterise_arc("etm_fa_1", arc, TT, "net.spice", PINS, tmp_path)
    assert list(decks) == ["screen", "grid"]
    assert decks["screen"] == {(str(state),) for state in range(4)}
    assert decks["grid"] == {(str(state),) for state in chosen}
    slowest = max(delays) / timing.TIME_UNIT
    for table in (result.cell_rise, result.cell_fall):
        assert table.at(0, 0) == pytest.approx(slowest)
        assert table.at(4, 4) == pytest.approx(slowest * 9)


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
    with pytest.raises(BuildError, match=rf"etm_inv_1 A->Y at tt: .*{words}"):
        characterise.libraries(["etm_inv_1"], workers=2, report=lambda text: None)
    assert_no_library(scratch)


def test_unparsed_measure_fails(scratch, monkeypatch):
    (scratch / "extracted" / "etm_inv_1.spice").write_text(NETLIST)
    stale_libraries(scratch)

    def run(deck, folder, site):
        return [text.replace('echo "', "").replace("=$&", "=").rstrip('"')
                for text in deck.splitlines() if text.startswith('echo "ETM ')]

    monkeypatch.setattr(characterise, "run", run)
    with pytest.raises(BuildError, match=r"etm_inv_1 A->Y at tt: measure '\w+' has no value"):
        characterise.libraries(["etm_inv_1"], report=lambda text: None)
    assert_no_library(scratch)


def test_failed_ngspice_run_fails(scratch):
    (scratch / "extracted" / "etm_inv_1.spice").write_text(NETLIST.replace("pfet_01v8", "pfet_nokit"))
    stale_libraries(scratch)
    with pytest.raises(BuildError, match=r"etm_inv_1 A->Y at tt: ngspice failed \(exit 1\)"):
        characterise.libraries(["etm_inv_1"], workers=2, report=lambda text: None)
    assert_no_library(scratch)
