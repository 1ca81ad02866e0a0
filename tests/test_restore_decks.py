# ----------------------------------------------------------------------------
# test_restore_decks.py: generated restore proof decks and their walks
# ----------------------------------------------------------------------------

import importlib.util
import itertools
import re

import pytest

from etchmargin import ROOT, arcs, noise
from etchmargin.errors import BuildError

loader = importlib.util.spec_from_file_location("generate", ROOT / "benches" / "restore" / "generate.py")
generate = importlib.util.module_from_spec(loader)
loader.loader.exec_module(generate)

SETTLE = ROOT / "benches" / "restore" / "settle.sp"
DC     = ROOT / "benches" / "restore" / "dc.sp"


def cells():
    return generate.load_all()


def state_bits(state, count):
    return tuple(generate.bits(state, count))


# ---- committed decks -------------------------------------------------------


def test_committed_decks_equal_generator_output():
    written = generate.decks()
    assert SETTLE.read_text() == written["settle.sp"]
    assert DC.read_text() == written["dc.sp"]


def test_check_finds_a_stale_deck(tmp_path, monkeypatch, capsys):
    for name, text in generate.decks().items():
        (tmp_path / name).write_text(text)
    monkeypatch.setattr(generate, "FOLDER", tmp_path)
    assert generate.main(["--check"]) == 0

    stale = tmp_path / "dc.sp"
    stale.write_text(stale.read_text().replace(".csparam step   = 5m", ".csparam step   = 10m"))
    assert generate.main(["--check"]) == 1
    assert "dc.sp differs" in capsys.readouterr().err

    stale.unlink()
    assert generate.main(["--check"]) == 1


@pytest.mark.parametrize("arguments", [["--write"], ["--cell", "fa"], ["--out"], ["--out", "x", "--cell"],
                                       ["--out", "x", "fa"], ["--check", "--out", "x"]])
def test_unknown_command_line_is_refused(capsys, arguments):
    assert generate.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


def test_decks_of_chosen_cells_go_to_the_named_folder(tmp_path):
    assert generate.main(["--out", str(tmp_path), "--cell", "ha"]) == 0
    settle = (tmp_path / "settle.sp").read_text()
    assert "Xha  " in settle and "Xfa  " not in settle
    assert ".tran 2p {9*window} 0 20p" in settle
    assert "repeat 4\n" in (tmp_path / "dc.sp").read_text()


def test_unknown_prefix_fails(tmp_path, capsys):
    assert generate.main(["--out", str(tmp_path), "--cell", "nokit"]) == 1
    assert "no restore cell with prefix 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# ---- walks -----------------------------------------------------------------


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_walk_takes_every_directed_edge_once(count):
    states = generate.walk(count)
    edges = list(zip(states, states[1:]))
    assert states[0] == states[-1] == 0
    assert len(edges) == count * 2 ** count
    assert all(bin(before ^ after).count("1") == 1 for before, after in edges)
    assert sorted(edges) == sorted((state, state ^ (1 << bit)) for state in range(2 ** count) for bit in range(count))


def test_walk_without_inputs_fails():
    with pytest.raises(BuildError, match="at least one input"):
        generate.walk(0)


def test_three_input_walk_is_the_first_deck_sequence():
    # the sequence of the shared-input deck, so etm_fa_1 sees the same edges
    first = ("000 001 000 010 011 010 000 100 101 100 110 111 101 "
             "111 011 001 101 001 011 111 110 010 110 100 000").split()
    assert [format(state, "03b") for state in generate.walk(3)] == first


# ---- settle deck -----------------------------------------------------------


def pwl_flips(text, node):
    """Windows at which the source of a node starts a rising or falling edge."""
    match = re.search(rf"(?ms)^V{node}\s+{node}\s+0\s+pwl\((.*?)\)\s*$", text)
    assert match, f"no pwl source for {node}"
    words = re.sub(r"(?m)^\+", " ", match.group(1)).split()
    flips = {}
    for index in range(2, len(words), 4):
        start, level_before, end, level_after = words[index:index + 4]
        window = int(re.fullmatch(r"\{(\d+)\*window\}", start).group(1))
        assert end == f"{{{window}*window+edge}}"
        flips[window] = 1 if level_after == "{vdd}" else 0
        assert level_before == ("0" if flips[window] else "{vdd}")
    return flips


@pytest.mark.parametrize("prefix", ["xor2", "ha", "fa"])
def test_settle_sources_walk_every_edge_of_the_cell(prefix):
    text = SETTLE.read_text()
    cell = next(cell for cell in cells() if cell.prefix == prefix)
    count = len(cell.inputs)
    flips = [pwl_flips(text, cell.node(pin)) for pin in cell.inputs]
    last = max(window for pin_flips in flips for window in pin_flips)

    levels = [0] * count
    edges = []
    for window in range(1, last + 1):
        before = tuple(levels)
        for index, pin_flips in enumerate(flips):
            if window in pin_flips:
                assert pin_flips[window] != levels[index], "an edge to the level already held"
                levels[index] = pin_flips[window]
        assert sum(a != b for a, b in zip(before, levels)) == 1, f"window {window} moves no input or several"
        edges.append((before, tuple(levels)))

    assert levels == [0] * count
    every = {(state_bits(state, count), state_bits(state ^ (1 << bit), count))
             for state in range(2 ** count) for bit in range(count)}
    assert len(edges) == len(every) == count * 2 ** count
    assert set(edges) == every


def test_settle_run_lasts_the_longest_walk():
    text = SETTLE.read_text()
    windows = int(re.search(r"(?m)^\.tran 2p \{(\d+)\*window\} 0 20p$", text).group(1))
    assert windows == 1 + max(len(cell.inputs) * 2 ** len(cell.inputs) for cell in cells())


def python_expression(text):
    """An ngspice B-source logic expression as Python, over names v(NODE)."""
    text = text.replace("!=", " ^ ").replace("&&", " and ").replace("||", " or ").replace("!", " not ")
    return re.sub(r"v\((\w+)\)", r"level['\1']", text)


@pytest.mark.parametrize("prefix", ["xor2", "ha", "fa"])
def test_settle_error_expressions_give_each_function(prefix):
    text = SETTLE.read_text()
    cell = next(cell for cell in cells() if cell.prefix == prefix)
    for pin, tree in cell.outputs:
        node = cell.node(pin)
        pattern = rf"(?m)^B{node}_error\s+{node}_error\s+0\s+V = v\(strobe\) \* abs\(v\({node}\) / \{{vdd\}} - (.*)\)$"
        expression = python_expression(re.search(pattern, text).group(1))
        for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
            level = {cell.level(name): bool(value) for name, value in zip(cell.inputs, levels)}
            expected = arcs.evaluate(tree, dict(zip(cell.inputs, levels)))
            assert int(eval(expression, {"level": level})) == expected, (pin, levels)


@pytest.mark.parametrize("function, states", [
    ("!(A & B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A ^ 1",    {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 0}),
    ("A | !B",   {(0, 0): 1, (0, 1): 0, (1, 0): 1, (1, 1): 1}),
])
def test_expression_of_inversions_and_constants(function, states):
    cell = cells()[0]
    tree = generate.cellspec.parse_function(function)
    expression = python_expression(generate.expression(tree, cell))
    for (a, b), expected in states.items():
        level = {cell.level("A"): bool(a), cell.level("B"): bool(b)}
        assert int(eval(expression, {"level": level})) == expected


def test_settle_figures_name_every_output():
    text = SETTLE.read_text()
    figures = re.findall(r"(?m)^\.meas tran (\w+_settle_error)\s+max v\((\w+)_error\)$", text)
    expected = [(f"{cell.node(pin)}_settle_error", cell.node(pin)) for cell in cells() for pin, _ in cell.outputs]
    assert sorted(figures) == sorted(expected)


# ---- DC deck ---------------------------------------------------------------


def composed(text, name):
    match = re.search(rf"(?m)^compose {name}\s+values ([01 ]+)$", text)
    assert match, f"no vector {name}"
    return [int(word) for word in match.group(1).split()]


@pytest.mark.parametrize("prefix", ["xor2", "ha", "fa"])
def test_dc_static_states_are_every_input_state(prefix):
    text = DC.read_text()
    cell = next(cell for cell in cells() if cell.prefix == prefix)
    count = len(cell.inputs)
    repeats = int(re.search(r"(?m)^\* static current.*\n(?:.*\n)*?repeat (\d+)$", text).group(1))
    columns = [composed(text, f"{cell.node(pin)}_static") for pin in cell.inputs]
    assert all(len(column) == repeats for column in columns)
    states = {tuple(column[slot] for column in columns) for slot in range(repeats)}
    assert states == set(itertools.product((0, 1), repeat=count))


@pytest.mark.parametrize("prefix", ["xor2", "ha", "fa"])
def test_dc_sweeps_each_input_in_each_state_of_the_others(prefix):
    text = DC.read_text()
    cell = next(cell for cell in cells() if cell.prefix == prefix)
    names = re.search(rf"(?m)^set {prefix}_curves = \( (.*) \)$", text).group(1).split()
    levels = {pin: composed(text, f"{cell.node(pin)}_level") for pin in cell.inputs}
    swept = {pin: composed(text, f"{cell.node(pin)}_swept") for pin in cell.inputs}
    written = int(re.search(rf"(?m)^  if const\.slot < (\d+)\n    wrdata curve_{prefix}_", text).group(1))
    assert written == len(names)

    seen = set()
    for slot, name in enumerate(names):
        match = noise.CURVE_NAME.match(f"curve_{prefix}_{name}_up.txt")
        moving = match.group(2)
        side = {pin: int(level) for pin, level in noise.SIDE_PART.findall(match.group(3))}
        assert [pin.lower() for pin in cell.inputs if swept[pin][slot]] == [moving]
        assert {pin.lower(): levels[pin][slot] for pin in cell.inputs if pin.lower() != moving} == side
        seen.add((moving, tuple(sorted(side.items()))))

    count = len(cell.inputs)
    assert len(seen) == len(names) == count * 2 ** (count - 1)
    for slot in range(len(names), len(swept[cell.inputs[0]])):
        assert all(swept[pin][slot] == 0 for pin in cell.inputs)


def test_dc_run_takes_the_most_sweeps_of_any_cell():
    text = DC.read_text()
    repeats = int(re.search(r"(?m)^\* transfer curves.*\n(?:.*\n)*?repeat (\d+)$", text).group(1))
    assert repeats == max(len(cell.inputs) * 2 ** (len(cell.inputs) - 1) for cell in cells())


def test_dc_inputs_sit_on_their_own_resistors():
    text = DC.read_text()
    for cell in cells():
        for pin in cell.inputs:
            node = cell.node(pin)
            assert re.search(rf"(?m)^R{node}_held\s+{node}\s+{node}_level\s+\{{short\}}$", text)
            assert re.search(rf"(?m)^R{node}_swept\s+{node}\s+sweep\s+\{{open\}}$", text)


# ---- adding a cell ---------------------------------------------------------


def test_one_input_cell_joins_without_side_inputs():
    written = generate.decks((("inv", "etm_inv_1"), ("fa", "etm_fa_1")))
    assert "set inv_curves = ( a )" in written["dc.sp"]
    assert "Xinv  inv_a 0 0 vdd vdd inv_y  etm_inv_1" in written["settle.sp"]
    assert ".tran 2p {25*window} 0 20p" in written["settle.sp"]


@pytest.mark.parametrize("entries, fragment", [
    ((("fa", "nokit_fa_1"),),                    "no cell 'nokit_fa_1'"),
    ((("fa_1", "etm_fa_1"),),                    "prefix 'fa_1'"),
    ((("Fa", "etm_fa_1"),),                      "prefix 'Fa'"),
    ((("fa", "etm_fa_1"), ("fa", "etm_ha_1")),   "a prefix is used twice"),
    ((("tap", "etm_tap_1"),),                    "needs an input and an output"),
])
def test_bad_cell_list_fails(entries, fragment):
    with pytest.raises(BuildError, match=re.escape(fragment)):
        generate.decks(entries)
