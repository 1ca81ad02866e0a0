# ----------------------------------------------------------------------------
# test_tech.py: layer map, layer stack and technology loading
# ----------------------------------------------------------------------------

import shutil

import pytest

from etchmargin import ROOT, rules, tech
from support import fails

CASES     = ROOT / "tests" / "cases" / "tech"
FAKE_PDK  = CASES / "pdk"
FAKE_LYP  = FAKE_PDK / "sky130A" / tech.LAYER_PROPERTIES
FAKE_TECH = FAKE_PDK / "sky130A" / tech.MAGIC_TECH


@pytest.fixture(autouse=True)
def in_scratch(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


@pytest.fixture
def fake():
    return tech.load(FAKE_PDK, CASES / "fake_rules.csv")


# ---- layer map -------------------------------------------------------------

def test_real_layer_map():
    layers = tech.read_layer_map(rules.kit_dir() / tech.LAYER_PROPERTIES)
    assert layers["li1.drawing"] == (67, 20)


def test_fake_layer_map():
    layers = tech.read_layer_map(FAKE_LYP)
    assert layers == {
        "li1.drawing":   (67, 20),
        "met1.drawing":  (68, 20),
        "nwell.drawing": (64, 20),
        "pwell.drawing": (64, 44),
    }


def test_absent_layer_fails(fake):
    fails(lambda: fake.layer("li9.drawing"), str(FAKE_LYP), "layer li9.drawing is not in the layer map")


def test_reused_layer_name_fails_on_lookup(fake):
    fails(lambda: fake.layer("boundary"), str(FAKE_LYP), "235/0 (line 25)", "236/0 (line 29)")


def test_name_and_source_disagree_fails():
    path = CASES / "mismatch.lyp"
    fails(lambda: tech.read_layer_map(path), f"{path}:8:", "68/20", "68/44")


def test_garbled_layer_file_fails():
    path = CASES / "garbled.lyp"
    fails(lambda: tech.read_layer_map(path), f"{path}:7:", "not a layer properties file")


# ---- layer stack -----------------------------------------------------------

def test_real_stack():
    stack = tech.read_stack(rules.kit_dir() / tech.MAGIC_TECH)
    assert stack["nwell"] == stack["pwell"]
    assert stack["allli"][0] < stack["allm1"][0] < stack["allm2"][0]
    assert all(thickness > 0 for height, thickness in stack.values())


def test_fake_stack_reads_first_style():
    assert tech.read_stack(FAKE_TECH) == {
        "dnwell": (-0.1,   0.1),
        "nwell":  (0.0,    0.2062),
        "pwell":  (0.0,    0.2062),
        "allli":  (0.9361, 0.1),
    }


@pytest.mark.parametrize("name, line, fragment", [
    ("height_words.tech", 8,  "height line must read"),
    ("height_twice.tech", 10, "layer allli is given a second height (first at line 8)"),
])
def test_garbled_stack_fails(name, line, fragment):
    path = CASES / name
    fails(lambda: tech.read_stack(path), f"{path}:{line}:", fragment)


# ---- technology ------------------------------------------------------------

def test_fake_tech(fake):
    assert fake.layer("li1.drawing") == (67, 20)
    assert fake.stack["allli"] == (0.9361, 0.1)
    assert fake.rule("fake.sum").kit == 0.235


def test_unknown_rule_fails(fake):
    fails(lambda: fake.rule("etm.absent"), str(CASES / "fake_rules.csv"), "rule etm.absent is not in")


def test_default_load_is_cached():
    kit = tech.load()
    assert tech.load() is kit
    assert kit.layer("li1.drawing") == (67, 20)
    assert set(kit.rules) == set(rules.load())


def test_nokit_fails(tmp_path):
    missing = tmp_path / "nokit" / "sky130A" / tech.LAYER_PROPERTIES
    fails(lambda: tech.load(tmp_path / "nokit"), str(missing), "not found")


def test_missing_magic_tech_fails(tmp_path):
    shutil.copytree(FAKE_PDK, tmp_path / "pdk")
    missing = tmp_path / "pdk" / "sky130A" / tech.MAGIC_TECH
    missing.unlink()
    fails(lambda: tech.load(tmp_path / "pdk", CASES / "fake_rules.csv"), str(missing), "not found")
