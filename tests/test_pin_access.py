# ----------------------------------------------------------------------------
# test_pin_access.py: the judge of via cuts on routed pins, on handwritten DEF
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from etchmargin import ROOT, access

CASES = ROOT / "tests" / "cases" / "pin_access"
LEFS  = [CASES / "tech.lef", CASES / "cell.lef", CASES / "openroad.lef"]
KIT   = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef"


def judge(definition, lefs=LEFS):
    """Exit status and printed lines of the judge on one DEF."""
    return access.main([str(definition), *map(str, lefs)])


def run(capsys, definition, lefs=LEFS):
    status = judge(definition, lefs)
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# ---- cuts on the pin edge --------------------------------------------------


@pytest.mark.parametrize("case, line", [
    ("n_left_flush",   "u1 A N L1M1_PR at (1.200, 4.625): cut inside"),
    ("n_right_flush",  "u1 Y N L1M1_PR at (2.160, 4.625): cut inside"),
    ("fs_left_flush",  "u1 A FS L1M1_PR at (1.200, 5.750): cut inside"),
    ("fs_right_flush", "u1 Y FS L1M1_PR at (2.160, 3.900): cut inside"),
    ("fs_top_flush",   "u1 A FS L1M1_PR at (1.200, 5.835): cut inside"),
    ("n_left_out",     "u1 A N L1M1_PR at (1.195, 4.625): cut OUTSIDE the li1 pin by 0.005 um left"),
    ("n_right_out",    "u1 Y N L1M1_PR at (2.165, 4.625): cut OUTSIDE the li1 pin by 0.005 um right"),
    ("fs_left_out",    "u1 A FS L1M1_PR at (1.195, 5.750): cut OUTSIDE the li1 pin by 0.005 um left"),
    ("fs_right_out",   "u1 Y FS L1M1_PR at (2.165, 3.900): cut OUTSIDE the li1 pin by 0.005 um right"),
    ("fs_top_out",     "u1 A FS L1M1_PR at (1.200, 5.840): cut OUTSIDE the li1 pin by 0.005 um top"),
])
def test_cut_flush_passes_and_one_grid_out_fails(capsys, case, line):
    status, lines, _ = run(capsys, CASES / f"{case}.def")
    assert lines[0] == line
    if case.endswith("_flush"):
        assert status == 0
        assert lines[-1].startswith("PIN ACCESS PASS: 1 instance signal pins")
    else:
        assert status == 1
        assert lines[-1].startswith("PIN ACCESS FAIL (1 failing)")


def test_flipped_cases_need_the_flip(capsys, tmp_path):
    # the FS cuts lie off the pin as it would be without the flip
    for case in ("fs_left_flush", "fs_right_flush", "fs_top_flush"):
        path = edited(tmp_path, f"{case}.def", ") FS ;", ") N ;")
        assert run(capsys, path)[0] == 1


def test_one_via_out_of_two_fails(capsys):
    status, lines, _ = run(capsys, CASES / "two_vias.def")
    assert status == 1
    assert lines[0].endswith("cut inside") and "OUTSIDE" in lines[1]


def test_pin_without_via_fails(capsys):
    status, lines, _ = run(capsys, CASES / "no_via.def")
    assert status == 1
    assert lines[0] == "u1 A N: NOT REACHED, no via of the net lands on the pin"


def test_via_off_the_pin_is_not_reaching_it(capsys, tmp_path):
    path = edited(tmp_path, "n_left_flush.def", "( 1200 4625 ) L1M1_PR", "( 1800 4625 ) L1M1_PR")
    status, lines, _ = run(capsys, path)
    assert status == 1 and "NOT REACHED" in lines[0]


def test_vias_defined_in_the_def(capsys):
    status, lines, _ = run(capsys, CASES / "def_vias.def")
    assert status == 0
    assert lines[:2] == ["u1 A FS L1M1_PR_1 at (1.200, 5.750): cut inside",
                         "u1 Y FS L1M1_PR_2 at (2.160, 3.900): cut inside"]
    status, lines, _ = run(capsys, CASES / "def_via_out.def")
    assert status == 1
    assert lines[0].endswith("cut OUTSIDE the li1 pin by 0.005 um left")


def test_openroad_style_def(capsys):
    status, lines, _ = run(capsys, CASES / "openroad.def")
    assert status == 0
    assert sorted(line.split(" L1M1_PR")[0] for line in lines[:-1]) == ["u1 A N", "u1 Y N", "u2 A FS", "u2 Y FS"]
    assert lines[-1].startswith("PIN ACCESS PASS: 4 instance signal pins")


# ---- inputs it cannot read -------------------------------------------------


def failed(capsys, definition, lefs=LEFS):
    status, lines, error = run(capsys, definition, lefs)
    assert status == 1
    assert lines == ["PIN ACCESS FAIL"]
    return error


def test_missing_files_fail(capsys, tmp_path):
    assert "file not found" in failed(capsys, tmp_path / "absent.def")
    assert "file not found" in failed(capsys, CASES / "n_left_flush.def", [CASES / "tech.lef", tmp_path / "x.lef"])


def test_garbled_lines_fail(capsys):
    assert "garbled.def:10: 'N' is not an integer" in failed(capsys, CASES / "garbled.def")
    lefs = [CASES / "tech.lef", CASES / "garbled.lef"]
    assert "garbled.lef:17: ';' is not a number" in failed(capsys, CASES / "n_left_flush.def", lefs)


@pytest.mark.parametrize("old, new, message", [
    ("END DESIGN\n", "", "no END DESIGN"),
    ("NETS 1 ;", "NETS 2 ;", "NETS says 2 entries, found 1"),
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", "no UNITS DISTANCE MICRONS"),
    ("L1M1_PR ;", "L1M1_XX ;", "'L1M1_XX' is neither a via nor a routing statement"),
    ("L1M1_PR ;", "L1M1_PR FS ;", "via L1M1_PR is turned"),
    ("NEW li1", "NEW poly", "'poly' is not a layer"),
    ("+ USE SIGNAL", "+ SUBNET s1", "'+ SUBNET' is not read"),
    ("+ PLACED ( 960 3330 ) N", "+ UNPLACED", "u1 A: component is not placed"),
    ("etm_case_1 +", "etm_case_9 +", "no LEF macro etm_case_9"),
    ("( u1 A )", "( u1 B )", "macro etm_case_1 has no pin B"),
    ("( u1 A )", "( u2 A )", "no component u2"),
    ("( u1 A )", "( * A )", "no component *"),
    ("1000 ;", "1000 ; FROB ;", "unknown DEF statement 'FROB'"),
    ("( 3600 * )", "( 3600 * ) ( 1 2 3 4 )", "expected ), found '4'"),
])
def test_unread_def_fails(capsys, tmp_path, old, new, message):
    assert message in failed(capsys, edited(tmp_path, "n_left_flush.def", old, new))


@pytest.mark.parametrize("old, new, message", [
    ("END LIBRARY\n", "", "no END LIBRARY"),
    ("ORIGIN 0.000 0.000 ;", "ORIGIN 0.100 0.000 ;", "ORIGIN other than 0 0"),
    ("RECT 0.155 0.740", "POLYGON 0.155 0.740 0.355 0.740 0.355 2.220 ;\n        RECT 0.155 0.740",
     "POLYGON at line 17"),
    ("RECT 0.155 0.740 0.355 2.220", "RECT 0.1552 0.740 0.355 2.220", "off the DEF grid"),
    ("SIZE 1.440 BY 3.330 ;\n", "", "macro etm_case_1 has no SIZE"),
])
def test_unread_lef_fails(capsys, tmp_path, old, new, message):
    lefs = [CASES / "tech.lef", edited(tmp_path, "cell.lef", old, new)]
    assert message in failed(capsys, CASES / "n_left_flush.def", lefs)


def test_technology_first(capsys):
    assert "no LAYER in any LEF" in failed(capsys, CASES / "n_left_flush.def", [CASES / "cell.lef"])


def test_signal_pin_on_special_net_fails(capsys, tmp_path):
    path = edited(tmp_path, "openroad.def", "( * VPWR )", "( * VPWR ) ( u1 A )")
    assert "special net VPWR holds ( u1 A )" in failed(capsys, path)


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "etchmargin.access"]
    result = subprocess.run([*command, str(CASES / "n_left_out.def"), *map(str, LEFS)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "OUTSIDE" in result.stdout
    assert subprocess.run(command, capture_output=True, cwd=ROOT).returncode == 2


def test_kit_technology_lef():
    library = access.Library()
    access.read_lef(KIT, library)
    assert [name for name, _ in sorted(library.layers.items(), key=lambda item: item[1][0])][:3] == [
        "li1", "mcon", "met1"]
    assert library.layers["mcon"][1] == "CUT"
    half = Fraction("0.085")
    assert ("mcon", (-half, -half, half, half)) in library.vias["L1M1_PR_MR"]


# ---- nets with nothing to reach ---------------------------------------------

def test_design_pin_on_special_net_is_not_judged(capsys, tmp_path):
    path = edited(tmp_path, "openroad.def", "- VPWR ( * VPWR ) + USE POWER ;",
                  "- VPWR ( * VPWR ) ( PIN VPWR ) + USE POWER ;")
    status, lines, _ = run(capsys, path)
    assert status == 0
    assert lines[-1].startswith("PIN ACCESS PASS")


def test_net_with_one_connection_is_not_judged(capsys, tmp_path):
    path = edited(tmp_path, "openroad.def", "NETS 3 ;", "NETS 4 ;\n    - dangling ( u2 Y ) + USE SIGNAL ;")
    status, lines, _ = run(capsys, path)
    assert "net dangling has one connection and no route; not judged" in lines
    assert status == 0
