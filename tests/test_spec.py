# ----------------------------------------------------------------------------
# test_spec.py: cell spec reader and function parser
# ----------------------------------------------------------------------------

import pytest

from etchmargin import ROOT, netlist, spec
from etchmargin.errors import BuildError

CASES    = ROOT / "tests" / "cases" / "spec"
INVERTER = ROOT / "cells" / "etm_inv_1" / "spec.toml"


def variant(tmp_path, old, new, folder="etm_inv_1"):
    """The inverter spec with one piece of text replaced, and the line of the new text."""
    text = INVERTER.read_text()
    assert old in text
    text = text.replace(old, new, 1)
    path = tmp_path / folder / "spec.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    line = text[: text.index(new)].count("\n") + 1 if new else None
    return path, line


def assert_fails(path, line, tmp_path, words=""):
    target = tmp_path / "out" / "cell.cdl"
    with pytest.raises(BuildError) as caught:
        netlist.write(spec.load(path), target)
    message = str(caught.value)
    assert message.startswith(f"{spec.shown(path)}:{line}: "), message
    assert words in message
    assert not target.exists()
    assert not target.parent.exists() or not any(target.parent.iterdir())


# ---- project cells ---------------------------------------------------------


def test_inverter_loads():
    cell = spec.load(INVERTER)
    assert cell.name == "etm_inv_1"
    assert cell.lef_class == "CORE"
    assert cell.sites == 3
    assert [pin.name for pin in cell.pins] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.pin("Y").function == "!A"
    assert cell.pin("VGND").use == "ground"
    assert cell.pin("A").use == "signal"
    assert cell.contacts == {"diffusion": "max", "mcon": "max"}
    assert [(device.name, device.d, device.g, device.s, device.b) for device in cell.devices] == [
        ("MN0", "Y", "A", "VGND", "VNB"),
        ("MP0", "Y", "A", "VPWR", "VPB"),
    ]
    assert cell.devices[1].w == pytest.approx(1.12)


def test_tap_has_no_devices():
    cell = spec.load(ROOT / "cells" / "etm_tap_1" / "spec.toml")
    assert cell.lef_class == "CORE WELLTAP"
    assert cell.devices == ()


def test_all_cells_sorted():
    cells = spec.all_cells()
    assert cells == sorted(cells)
    assert {"etm_inv_1", "etm_tap_1"} <= set(cells)


# ---- garbled specs ---------------------------------------------------------


@pytest.mark.parametrize("case, line, words", [
    ("syntax",           12, "TOML syntax"),
    ("unknown_key",      18, "unknown key 'drive'"),
    ("nokit_device",     26, "unknown device type 'nfet_nokit'"),
    ("missing_function", 15, "output 'Y' has no function"),
    ("duplicate_pin",    20, "pin 'A' is given twice"),
])
def test_garbled_case_fails(case, line, words, tmp_path):
    assert_fails(CASES / case / "spec.toml", line, tmp_path, words)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "etm_inv_1" / "spec.toml"
    with pytest.raises(BuildError, match="cannot read spec"):
        spec.load(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "etm_inv_1" / "spec.toml"
    path.parent.mkdir()
    path.write_bytes(b"[cell]\n\x00\x01\x02 = =\n")
    assert_fails(path, 2, tmp_path, "TOML syntax")


def test_folder_must_match_name(tmp_path):
    path, _ = variant(tmp_path, "x", "x", folder="etm_inv_2")
    assert_fails(path, 6, tmp_path, "is in folder 'etm_inv_2'")


@pytest.mark.parametrize("old, new, words", [
    ('class = "CORE"',     'class = "CORE FILLER"', "unknown class"),
    ("sites = 3",          "sites = 0",             "must be positive"),
    ("sites = 3",          "sites = 3.5",           "wrong type"),
    ('direction = "input"', 'direction = "in"',      "unknown direction"),
    ('function  = "!A"',   'function  = "!VGND"',   "'VGND', which is no input pin"),
    ('function  = "!A"',   'function  = "!Y"',      "'Y', which is no input pin"),
    ('function  = "!A"',   'function  = "A&"',      "ends early"),
    ('function  = "!A"',   'function  = "(A"',      "unbalanced"),
    ('function  = "!A"',   'function  = "A A"',     "unexpected"),
    ('function  = "!A"',   'function  = "A+A"',     "unexpected '+'"),
    ('function  = "!A"',   'function  = ""',        "empty function"),
    ("w       = 0.42",     "w       = 0.0",         "must be positive"),
    ("l       = 0.15",     "l       = -0.15",       "must be positive"),
    ("fingers = 1",        "fingers = 0",           "must be positive"),
    ("fingers = 1",        "fingers = 1.5",         "wrong type"),
    ('g       = "A"',      'g       = "A-1"',       "not a valid name"),
    ('diffusion = "max"',  "diffusion = 0",         "positive integer"),
    ('type    = "nfet_01v8"', 'type    = "nfet_01v8_lvt"', "unknown device type"),
])
def test_bad_value_fails(old, new, words, tmp_path):
    path, line = variant(tmp_path, old, new)
    assert_fails(path, line, tmp_path, words)


def test_function_on_input_fails(tmp_path):
    path, line = variant(tmp_path, 'name      = "A"\ndirection = "input"\n',
                         'name      = "A"\ndirection = "input"\nfunction  = "1"\n')
    assert_fails(path, line + 2, tmp_path, "input pin 'A' has a function")


def test_missing_device_key_fails(tmp_path):
    path, _ = variant(tmp_path, "w       = 0.42\n", "")
    text = path.read_text()
    header = text[: text.index('name    = "MN0"')].count("\n")
    assert_fails(path, header, tmp_path, "[device] has no 'w'")


def test_finger_names_must_differ(tmp_path):
    path, _ = variant(tmp_path, 'name    = "MP0"', 'name    = "MN0_1"')
    path.write_text(path.read_text().replace("fingers = 1", "fingers = 2", 1))
    text = path.read_text()
    line = text[: text.index('name    = "MN0_1"')].count("\n") + 1
    assert_fails(path, line, tmp_path, "'MN0_1' twice")


# ---- values just inside each limit ---------------------------------------


@pytest.mark.parametrize("old, new", [
    ("sites = 3",          "sites = 1"),
    ("w       = 0.42",     "w       = 0.005"),
    ("fingers = 1",        "fingers = 2"),
    ('class = "CORE"',     'class = "CORE SPACER"'),
    ('function  = "!A"',   'function  = "1"'),
    ('function  = "!A"',   'function  = "!(A^0)|A&1"'),
    ('d       = "Y"',      'd       = "net1"'),
    ("diffusion = \"max\"", "diffusion = 1"),
])
def test_value_at_limit_loads(old, new, tmp_path):
    path, _ = variant(tmp_path, old, new)
    spec.load(path)


# ---- function parser -------------------------------------------------------


def test_liberty_precedence():
    assert spec.parse_function("A|B&C^D") == (
        "or", [("name", "A"), ("and", [("name", "B"), ("xor", [("name", "C"), ("name", "D")])])])
    assert spec.parse_function("D^C&B|A") == (
        "or", [("and", [("xor", [("name", "D"), ("name", "C")]), ("name", "B")]), ("name", "A")])


def test_not_and_constants():
    assert spec.parse_function("!(A & 1)") == ("not", ("and", [("name", "A"), ("const", 1)]))
    assert spec.parse_function("0") == ("const", 0)
    assert spec.function_names(spec.parse_function("(A&B)|(A&C)|(B&C)")) == {"A", "B", "C"}


def test_device_by_name():
    cell = spec.load(spec.spec_path("etm_inv_1"))
    assert cell.device("MP0").w == 1.12
    with pytest.raises(BuildError, match="no device MX9"):
        cell.device("MX9")
