# ----------------------------------------------------------------------------
# test_review_benches.py: figures read from the design review benches
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from etchmargin import ROOT

BENCHES  = ROOT / "benches" / "review"
CASES    = ROOT / "tests" / "cases" / "review"
LEAKAGE  = "per_um_w1p12"
RECORDED = 1.57912e-09

loader = importlib.util.spec_from_file_location("review_figures", BENCHES / "figures.py")
figures = importlib.util.module_from_spec(loader)
loader.loader.exec_module(figures)


def ngspice(deck, folder):
    """ngspice output of one deck run in batch mode from folder."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "sky130A" / "libs.tech" / "combined" / "spinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout + result.stderr


def leakage_deck():
    return (BENCHES / "risk_pfet_leakage.sp").read_text()


# ---- deck against a second simulation --------------------------------------

# The charge run measures the same leakage as C dV/dt on a capacitor, a
# different analysis from the deck's DC ammeter. A factor of 2 in either run,
# from a wrong width, corner, temperature or terminal, falls outside the band.
def test_pfet_leakage_matches_charge_run(tmp_path):
    deck = BENCHES / "risk_pfet_leakage.sp"
    charge = CASES / "pfet_leakage_charge.sp"
    measured = figures.read_figures(deck.read_text(), ngspice(deck, tmp_path), required=[LEAKAGE])[LEAKAGE]
    reference = figures.read_figures(charge.read_text(), ngspice(charge, tmp_path), required=[LEAKAGE])[LEAKAGE]
    assert reference > 0
    assert 0.8 < measured / reference < 1.25


# ---- corner pairs ----------------------------------------------------------

def below_corner_lines(path):
    return path.read_text().split("\n.param supply", 1)[1].split("\n", 1)[1]


@pytest.mark.parametrize("finding", ["r4_unrestored_high", "r10_weak_keeper"])
def test_corner_pair_shares_its_circuit(finding):
    typical = BENCHES / f"{finding}_tt.sp"
    slow = BENCHES / f"{finding}_ss.sp"
    assert below_corner_lines(typical) == below_corner_lines(slow)
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp  25\n.param supply = 1.80\n" in typical.read_text()
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp  100\n.param supply = 1.60\n" in slow.read_text()


# ---- reading the output ----------------------------------------------------

def test_recorded_output_reads():
    output = (CASES / "pfet_leakage.out").read_text()
    read = figures.read_figures(leakage_deck(), output, required=[LEAKAGE])
    assert read[LEAKAGE] == pytest.approx(RECORDED)
    assert len(read) == 8


@pytest.mark.parametrize(
    "case, fragment",
    [
        ("pfet_leakage_missing.out", "per_um_w1p12: no result"),
        ("pfet_leakage_failed.out",  "per_um_w1p12: result 'failed'"),
        ("pfet_leakage_garbled.out", "per_um_w1p12: result '1.57912e-O9'"),
        ("pfet_leakage_twice.out",   "2 results"),
    ],
)
def test_broken_output_fails(case, fragment):
    output = (CASES / case).read_text()
    with pytest.raises(figures.FigureError, match=fragment):
        figures.read_figures(leakage_deck(), output, required=[LEAKAGE])


def test_deck_without_measure_line_fails():
    deck = "\n".join(line for line in leakage_deck().splitlines() if LEAKAGE not in line)
    output = (CASES / "pfet_leakage.out").read_text()
    with pytest.raises(figures.FigureError, match="no .meas line for per_um_w1p12"):
        figures.read_figures(deck, output, required=[LEAKAGE])


def test_deck_with_no_measures_fails():
    deck = "\n".join(line for line in leakage_deck().splitlines() if not line.startswith(".meas"))
    with pytest.raises(figures.FigureError, match="no .meas line"):
        figures.read_figures(deck, (CASES / "pfet_leakage.out").read_text())


def test_main_prints_every_figure(capsys):
    status = figures.main(["figures.py", str(BENCHES / "risk_pfet_leakage.sp"), str(CASES / "pfet_leakage.out")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert len(printed) == 8
    assert printed[6].split() == ["risk_pfet_leakage", LEAKAGE, "1.579e-09"]


def test_main_fails_without_output(tmp_path, capsys):
    status = figures.main(["figures.py", str(BENCHES / "risk_pfet_leakage.sp"), str(tmp_path / "absent.out")])
    assert status == 1
    assert "absent.out" in capsys.readouterr().err
