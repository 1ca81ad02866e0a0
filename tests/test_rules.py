# ----------------------------------------------------------------------------
# test_rules.py: relaxed rule table against the kit decks
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from etchmargin import ROOT, rules
from support import fails

CASES    = ROOT / "tests" / "cases" / "tech"
FAKE_PDK = CASES / "pdk"


@pytest.fixture(autouse=True)
def in_scratch(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


def deck_line(deck, number):
    """A deck line with its continuation lines."""
    lines = rules.deck_path(deck).read_text(encoding="utf-8").splitlines()[number - 1:]
    text = lines.pop(0)
    while text.endswith("\\") and lines:
        text = text[:-1] + lines.pop(0)
    return text


# ---- real kit --------------------------------------------------------------

def test_each_deck_read():
    table = rules.load(CASES / "each_deck.csv")

    expected = {
        "difftap.3": ("sky130A_mr.drc", 0.27,   "um"),
        "poly.7":    ("sky130A.lydrc",  0.25,   "um"),
        "licon.9":   ("sky130A.tech",   0.235,  "um"),
        "li.6":      ("sky130A_mr.drc", 0.0561, "um2"),
    }
    for name, (deck, kit, unit) in expected.items():
        rule = table[name]
        assert (rule.deck, rule.kit, rule.unit) == (deck, kit, unit)
        assert name in deck_line(deck, rule.source_line)
    assert [rule.line for rule in table.values()] == [2, 3, 4, 5]


def test_project_table_resolves():
    table = rules.load()
    assert table
    for rule in table.values():
        assert rule.relaxed >= rule.kit
        assert rule.reason


def test_project_table_takes_earliest_deck():
    indexes = {deck: rules.read_deck(deck) for deck in rules.DECKS}
    order = list(rules.DECKS)
    for rule in rules.load().values():
        for earlier in order[: order.index(rule.deck)]:
            assert rules.kit_value(indexes[earlier], rule.name) is None, (rule.name, earlier)


@pytest.mark.parametrize("deck", list(rules.DECKS))
def test_absent_rule_in_no_deck(deck):
    assert rules.kit_value(rules.read_deck(deck), "etm.absent") is None


def test_absent_rule_fails():
    table = CASES / "absent.csv"
    fails(lambda: rules.load(table), f"{table}:3:", "has no rule etm.absent", "sky130A_mr.drc")


@pytest.mark.parametrize("name", ["below_mr.csv", "below_lydrc.csv", "below_tech.csv"])
def test_one_grid_below_kit_fails(name):
    table = CASES / name
    fails(lambda: rules.load(table), f"{table}:2:", "below the kit value")


def test_at_kit_passes():
    table = rules.load(CASES / "at_kit.csv")
    assert {name: (rule.kit, rule.relaxed) for name, rule in table.items()} == {
        "poly.2":  (0.21,  0.21),
        "poly.7":  (0.25,  0.25),
        "licon.9": (0.235, 0.235),
    }


def test_missing_kit_deck_fails(tmp_path):
    table = CASES / "at_kit.csv"
    missing = tmp_path / "nokit" / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    fails(lambda: rules.load(table, tmp_path / "nokit"), f"{table}:2:", str(missing), "not found")


def test_missing_table_fails(tmp_path):
    fails(lambda: rules.load(tmp_path / "nokit.csv"), str(tmp_path / "nokit.csv"), "not found")


@pytest.mark.parametrize("name, line, fragment", [
    ("garbled_columns.csv",   3, "expected 4 columns, found 3"),
    ("garbled_number.csv",    2, "is not a number"),
    ("garbled_deck.csv",      3, "unknown deck 'sky130A.drc'"),
    ("garbled_reason.csv",    2, "empty reason"),
    ("garbled_duplicate.csv", 4, "listed twice (first at line 2)"),
    ("garbled_header.csv",    1, "header must be rule,deck,relaxed_um,reason"),
    ("garbled_grid.csv",      2, "off the 0.005 um grid"),
    ("garbled_sign.csv",      2, "must be a positive number"),
])
def test_garbled_table_fails(name, line, fragment):
    table = CASES / name
    fails(lambda: rules.load(table), f"{table}:{line}:", fragment)


# ---- licon.5 clash ---------------------------------------------------------

def test_licon5_read_from_named_deck():
    rule = rules.load(CASES / "licon5_lydrc.csv")["licon.5"]
    assert (rule.deck, rule.kit) == ("sky130A.lydrc", 0.04)
    assert "enclosure" in deck_line("sky130A.lydrc", rule.source_line)


def test_licon5_overlap_rule_has_no_value():
    signoff = rules.read_deck("sky130A_mr.drc")
    assert signoff["licon.5"]
    assert all(check.value is None for check in signoff["licon.5"])

    table = CASES / "licon5_mr.csv"
    fails(lambda: rules.load(table), f"{table}:2:", "sky130A_mr.drc carries no value for licon.5")


# ---- deck readers on small decks -------------------------------------------

def test_fake_decks():
    table = rules.load(CASES / "fake_rules.csv", FAKE_PDK)

    expected = {
        "fake.width":    (0.15,   "um",  3),
        "fake.rising":   (0.12,   "um",  6),
        "fake.falling":  (0.12,   "um",  7),
        "fake.argument": (0.235,  "um",  10),
        "fake.message":  (0.5,    "um",  11),
        "fake.derived":  (0.08,   "um",  13),
        "fake.area":     (0.083,  "um2", 14),
        "fake.filter":   (0.055,  "um",  15),
        "fake.compare":  (0.17,   "um",  7),
        "licon.5":       (0.04,   "um",  8),
        "fake.gate":     (0.15,   "um",  18),
        "fake.sum":      (0.235,  "um",  19),
        "fake.endcap":   (0.13,   "um",  22),
        "fake.core":     (0.13,   "um",  25),
        "fake.liarea":   (0.0561, "um2", 27),
    }
    assert {name: (rule.kit, rule.unit, rule.source_line) for name, rule in table.items()} == expected
    assert table["fake.compare"].line == 11
    assert table["fake.compare"].reason == "comparison in escaped markup, quoted reason"


def test_fake_sum_yields_to_direct_line():
    magic = rules.read_deck("sky130A.tech", FAKE_PDK)
    assert rules.kit_value(magic, "fake.other") == (0.19, "um", 21)


def test_fake_lines_without_value():
    signoff = rules.read_deck("sky130A_mr.drc", FAKE_PDK)
    magic = rules.read_deck("sky130A.tech", FAKE_PDK)

    assert "fake.shape" in signoff and rules.kit_value(signoff, "fake.shape") is None
    assert "fake.shape" in magic and rules.kit_value(magic, "fake.shape") is None
    assert "fake.commented" not in signoff and "fake.commented" not in magic
    assert "fake.enclosure" not in magic


# ---- command ---------------------------------------------------------------

def test_command_lists_every_rule():
    result = subprocess.run([sys.executable, "-m", "etchmargin.rules"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    table = rules.load()
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [row[0] for row in rows] == list(table)
    for row in rows:
        rule = table[row[0]]
        assert row[1:4] == [rule.deck, f"{rule.kit:.4f}", f"{rule.relaxed:.4f}"]


def test_command_fails_on_garbled_table(monkeypatch, capsys):
    table = CASES / "garbled_number.csv"
    monkeypatch.setattr(rules, "TABLE", table)
    assert rules.main() == 1
    assert f"{table}:2:" in capsys.readouterr().err


# ---- resolved table --------------------------------------------------------

def test_resolved_table_names_kit_value_and_deck_line(tmp_path):
    target = tmp_path / "tech" / "rules.csv"
    assert rules.main(["--resolved", str(target)]) == 0
    table = rules.load()
    rows = [line.split(",", 6) for line in target.read_text().splitlines()]
    assert rows[0] == rules.RESOLVED_HEADER
    assert [row[0] for row in rows[1:]] == list(table)
    for name, deck, line, kit, relaxed, unit, _ in rows[1:]:
        rule = table[name]
        assert (deck, int(line), float(kit), float(relaxed), unit) == (
            rule.deck, rule.source_line, rule.kit, rule.relaxed, rule.unit)
        assert name in deck_line(deck, int(line))


def test_resolved_table_not_written_on_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setattr(rules, "TABLE", CASES / "garbled_number.csv")
    target = tmp_path / "tech" / "rules.csv"
    assert rules.main(["--resolved", str(target)]) == 1
    assert not target.exists()


def test_resolved_without_path_is_refused(tmp_path):
    assert rules.main(["--resolved"]) == 2
