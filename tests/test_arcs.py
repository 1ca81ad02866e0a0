# ----------------------------------------------------------------------------
# test_arcs.py: timing arcs and states from cell functions
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import math

import pytest

from etchmargin import ROOT, arcs, spec
from etchmargin.arcs import Arc, State
from etchmargin.errors import BuildError
from etchmargin.spec import Pin

CASES    = ROOT / "tests" / "cases" / "arcs"
INVERTER = ROOT / "cells" / "etm_inv_1" / "spec.toml"
TAP      = ROOT / "cells" / "etm_tap_1" / "spec.toml"


def cell(name):
    return spec.load(CASES / name / "spec.toml")


def summary(found):
    return [(arc.related, arc.pin, arc.sense, len(arc.states)) for arc in found]


def number(side):
    return int("".join(str(level) for _, level in side) or "0", 2)


def with_pins(base, pins, name=None):
    return dataclasses.replace(base, pins=tuple(pins), name=name or base.name)


def with_function(base, function):
    pins = [dataclasses.replace(pin, function=function) if pin.name == "Y" else pin for pin in base.pins]
    return with_pins(base, pins)


def wide(count):
    names = [f"I{index}" for index in range(count)]
    pins = [Pin(name, "input", "signal", None) for name in names]
    pins.append(Pin("Y", "output", "signal", " & ".join(names)))
    return with_pins(spec.load(INVERTER), pins, "etm_wide_1")


def fails(call, *fragments):
    with pytest.raises(BuildError) as caught:
        call()
    for fragment in fragments:
        assert fragment in str(caught.value)


@pytest.fixture
def inverter():
    return spec.load(INVERTER)


# ---- evaluation ------------------------------------------------------------


def test_evaluate_matches_truth_table():
    tree = spec.parse_function("!(A & B) | C ^ 1")
    for a, b, c in itertools.product((0, 1), repeat=3):
        expected = int((not (a and b)) or (c ^ 1))
        assert arcs.evaluate(tree, {"A": a, "B": b, "C": c}) == expected


def test_evaluate_constants():
    assert arcs.evaluate(spec.parse_function("1"), {}) == 1
    assert arcs.evaluate(spec.parse_function("0"), {}) == 0


@pytest.mark.parametrize("tree, values", [
    (("and", [("name", "A"), ("name", "B")]), {"A": 0}),
    (("name", "A"),                           {"A": 2}),
    (("name", "A"),                           {"A": None}),
    (("nand", [("name", "A")]),               {"A": 1}),
    (("name",),                               {"A": 1}),
])
def test_evaluate_rejects_bad_input(tree, values):
    fails(lambda: arcs.evaluate(tree, values))


# ---- project cells ---------------------------------------------------------


def test_inverter(inverter):
    found = arcs.arcs(inverter)
    assert found == [Arc("A", "Y", "negative_unate", (State((), "fall"),))]
    assert arcs.when(found[0].states[0], inverter) == ""
    assert arcs.states_of(inverter) == [((("A", 0),), "!A"), ((("A", 1),), "A")]


def test_tap_has_no_arcs():
    tap = spec.load(TAP)
    assert arcs.arcs(tap) == []
    assert arcs.states_of(tap) == [((), "")]


# ---- logic cells -----------------------------------------------------------


def test_buffer():
    assert arcs.arcs(cell("etm_buf_2")) == [Arc("A", "X", "positive_unate", (State((), "rise"),))]


def test_constant_outputs():
    conb = cell("etm_conb_1")
    assert arcs.arcs(conb) == []
    assert arcs.states_of(conb) == [((), "")]


def test_xor2():
    xor2 = cell("etm_xor2_1")
    found = arcs.arcs(xor2)
    assert summary(found) == [("A", "X", "non_unate", 2), ("B", "X", "non_unate", 2)]
    assert found[0].states == (State((("B", 0),), "rise"), State((("B", 1),), "fall"))
    assert found[1].states == (State((("A", 0),), "rise"), State((("A", 1),), "fall"))
    assert [arcs.when(state, xor2) for state in found[0].states] == ["!B", "B"]
    assert [when for _, when in arcs.states_of(xor2)] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_half_adder():
    assert summary(arcs.arcs(cell("etm_ha_1"))) == [
        ("A", "COUT", "positive_unate", 1),
        ("B", "COUT", "positive_unate", 1),
        ("A", "SUM",  "non_unate",      2),
        ("B", "SUM",  "non_unate",      2),
    ]


def test_full_adder():
    adder = cell("etm_fa_1")
    found = arcs.arcs(adder)
    assert summary(found) == [
        ("A",   "SUM",  "non_unate",      4),
        ("B",   "SUM",  "non_unate",      4),
        ("CIN", "SUM",  "non_unate",      4),
        ("A",   "COUT", "positive_unate", 2),
        ("B",   "COUT", "positive_unate", 2),
        ("CIN", "COUT", "positive_unate", 2),
    ]
    carry = found[3]
    assert carry.states == (State((("B", 0), ("CIN", 1)), "rise"), State((("B", 1), ("CIN", 0)), "rise"))
    assert [arcs.when(state, adder) for state in carry.states] == ["!B&CIN", "B&!CIN"]
    assert [arcs.when(state, adder) for state in found[2].states] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_compressor():
    compressor = cell("etm_cmpr42_1")
    found = arcs.arcs(compressor)
    assert summary(found) == [
        ("X1",  "COUT",  "positive_unate", 8),
        ("X2",  "COUT",  "positive_unate", 8),
        ("X3",  "COUT",  "positive_unate", 8),
        ("X1",  "SUM",   "non_unate",      16),
        ("X2",  "SUM",   "non_unate",      16),
        ("X3",  "SUM",   "non_unate",      16),
        ("X4",  "SUM",   "non_unate",      16),
        ("CIN", "SUM",   "non_unate",      16),
        ("X1",  "CARRY", "non_unate",      8),
        ("X2",  "CARRY", "non_unate",      8),
        ("X3",  "CARRY", "non_unate",      8),
        ("X4",  "CARRY", "positive_unate", 8),
        ("CIN", "CARRY", "positive_unate", 8),
    ]

    # side pins in spec order, with CIN after X4
    carry = found[8]
    assert carry.states[0] == State((("X2", 0), ("X3", 0), ("X4", 0), ("CIN", 1)), "rise")
    assert arcs.when(carry.states[0], compressor) == "!X2&!X3&!X4&CIN"
    assert State((("X2", 1), ("X3", 0), ("X4", 0), ("CIN", 1)), "fall") in carry.states

    # states counted up in binary, every side pin present
    for arc in found:
        sides = [state.side for state in arc.states]
        assert [number(side) for side in sides] == sorted(set(number(side) for side in sides))
        others = [name for name in ("X1", "X2", "X3", "X4", "CIN") if name != arc.related]
        assert all([name for name, _ in side] == others for side in sides)

    vectors = arcs.states_of(compressor)
    assert len(vectors) == 32
    assert vectors[1] == ((("X1", 0), ("X2", 0), ("X3", 0), ("X4", 0), ("CIN", 1)), "!X1&!X2&!X3&!X4&CIN")


def test_twelve_inputs_pass():
    found = arcs.arcs(wide(12))
    assert len(found) == 12
    assert all(arc.sense == "positive_unate" and len(arc.states) == 1 for arc in found)
    assert len(arcs.states_of(wide(12))) == 4096


# ---- input faults ----------------------------------------------------------


@pytest.mark.parametrize("function, words", [
    ("!Q",    "'Q'"),
    ("!VPWR", "'VPWR'"),
    ("!(A",   "cannot parse"),
    ("A &",   "cannot parse"),
    (5,       "not a string"),
])
def test_bad_function_fails(inverter, function, words):
    fails(lambda: arcs.arcs(with_function(inverter, function)), "etm_inv_1", "pin Y", words)


def test_unused_input_fails(inverter):
    extra = with_pins(inverter, [*inverter.pins, Pin("B", "input", "signal", None)])
    fails(lambda: arcs.arcs(extra), "etm_inv_1", "pin B", "no output depends")


def test_input_read_without_effect_fails(inverter):
    extra = with_pins(inverter, [*inverter.pins, Pin("B", "input", "signal", None)])
    fails(lambda: arcs.arcs(with_function(extra, "!A | (B & !B)")), "etm_inv_1", "pin B", "no output depends")


def test_thirteen_inputs_fail():
    fails(lambda: arcs.arcs(wide(13)), "etm_wide_1", "pin I12", "13 inputs")
    fails(lambda: arcs.states_of(wide(13)), "etm_wide_1", "pin I12")


@pytest.mark.parametrize("side, words", [
    ((("Q", 0),),           "pin Q"),
    ((("VPWR", 1),),        "pin VPWR"),
    ((("B", 2),),           "pin B"),
    ((("B", 0), ("B", 1)),  "twice"),
    ((("B",),),             "malformed"),
])
def test_bad_state_fails(side, words):
    fails(lambda: arcs.when(State(side, "rise"), cell("etm_xor2_1")), "etm_xor2_1", words)


# ---- side-state screening --------------------------------------------------


@pytest.mark.parametrize("values, count, expected", [
    ([(0, 1.0), (1, 3.0), (2, 2.0)],           2, [1, 2]),
    ([(2, 2.0), (1, 3.0), (0, 1.0)],           2, [1, 2]),
    ([(0, 5e-11), (1, 4e-11)],                 1, [0]),
    ([(0, 4e-11), (1, 5e-11)],                 1, [1]),
    ([(3, 2.0), (1, 2.0), (2, 1.0)],           2, [1, 3]),
    ([(1, 2.0), (3, 2.0), (0, 2.0)],           2, [0, 1]),
    ([(4, 1.0)],                               5, [4]),
    ([(0, 1.0), (1, 3.0)],                     3, [1, 0]),
    ([(0, -2.0), (1, -1.0)],                   1, [1]),
])
def test_pick_slowest(values, count, expected):
    assert arcs.pick_slowest(values, count) == expected


@pytest.mark.parametrize("values, count", [
    ([],                                2),
    ([(0, 1.0), (1, math.nan)],         2),
    ([(0, math.nan), (1, 1.0)],         1),
    ([(0, 1.0), (1, None)],             2),
    ([(0, None), (1, 1.0)],             1),
    ([(0, 1.0), (1, math.inf)],         2),
    ([(0, 1.0), (1, "1.0")],            2),
    ([(0, 1.0), (0, 2.0)],              2),
    ([(0, 1.0), (1,)],                  2),
    ([(0, 1.0)],                        0),
])
def test_pick_slowest_rejects_bad_measures(values, count):
    fails(lambda: arcs.pick_slowest(values, count))
