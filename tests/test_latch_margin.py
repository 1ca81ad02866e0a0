# ----------------------------------------------------------------------------
# test_latch_margin.py: latch scaling and result parsing of the margin bench
# ----------------------------------------------------------------------------

import importlib.util
import inspect

import pytest

from etchmargin import ROOT, netlist, spec

loader = importlib.util.spec_from_file_location("latch_margin", ROOT / "benches" / "cells" / "latch_margin.py")
margin = importlib.util.module_from_spec(loader)
loader.loader.exec_module(margin)

EXPECTED = [1.8, 0.0]


@pytest.fixture
def built_cdl(tmp_path):
    return netlist.write(spec.load(spec.spec_path("etm_xor2_1")), tmp_path / "cdl" / "etm_xor2_1.cdl")


def test_only_latch_widths_scale(built_cdl):
    scaled = margin.subcircuit("etm_xor2_1", folder=built_cdl.parent).splitlines()
    original = built_cdl.read_text().splitlines()
    changed = [(old, new) for old, new in zip(original, scaled) if old != new]
    assert [new.split()[0] for _, new in changed] == ["XMPL0", "XMPL1"]
    assert all(" w={0.42*scale} " in new for _, new in changed)


def test_bench_reads_built_cdl():
    assert inspect.signature(margin.subcircuit).parameters["folder"].default == ROOT / "build" / "cdl"


def test_parse_worst_error_and_delay():
    lines = []
    for scale in margin.SCALES:
        lines += [f"LATCH {scale} 1.79 0.05", f"DELAY {scale} 1e-10 3e-10"]
    found, delays = margin.parse("\n".join(lines), EXPECTED, 2, 1.8, "site")
    assert found[1.0] == pytest.approx(0.05 / 1.8)
    assert delays[1.0] == pytest.approx(3e-10)


def test_delay_never_measured_is_infinite():
    lines = []
    for scale in margin.SCALES:
        lines += [f"LATCH {scale} 0.0 1.8", f"DELAY {scale}"]
    _, delays = margin.parse("\n".join(lines), EXPECTED, 2, 1.8, "site")
    assert delays[1.0] == float("inf")


@pytest.mark.parametrize("text, words", [
    ("LATCH 1.0 1.8\n", "unparsed line"),
    ("LATCH 1.0 1.8 0.0\nDELAY 1.0 1e-10 1e-10\n", "missing latch scales"),
    ("", "missing latch scales"),
])
def test_garbled_output_fails(text, words):
    with pytest.raises(SystemExit, match=words):
        margin.parse(text, EXPECTED, 2, 1.8, "site")
