# ----------------------------------------------------------------------------
# test_specify.py: Verilog path delays against their Liberty entries
# ----------------------------------------------------------------------------

import re

import pytest

from etchmargin import ROOT, specify, timing
from etchmargin.errors import BuildError

LIBRARY = ROOT / "lib" / f"{timing.corner('tt').library}.lib"

# A reference inverter with a 2 fF input, so four inputs take 8 fF, and a
# cell whose rise and fall tables differ at every entry.
SMALL = """library (small) {
  cell (etm_inv_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output; function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.0075, 0.02");
                        values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023"); }
        cell_fall (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.0075, 0.02");
                        values ("0.031, 0.032, 0.033", "0.041, 0.042, 0.043"); }
      }
    }
  }
}
"""


def written(tmp_path, text):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_delay_is_first_slew_at_load_nearest_four_inputs(tmp_path):
    path = written(tmp_path, SMALL)
    library = specify.read(path)
    assert specify.reference_load(library, path) == pytest.approx(0.008)
    # 0.008 pF is nearest the 0.0075 column: rise 0.012, fall 0.032
    assert specify.lines(library, "etm_inv_1", path) == ["(A => Y) = (0.012, 0.032);"]


def test_committed_views_agree_with_committed_liberty():
    """Each committed specify delay is the Liberty entry it names, rise first."""
    library = specify.read(LIBRARY)
    load = 4 * float(re.search(r'pin \("A"\) \{\s*direction\s*: input;\s*capacitance\s*: ([\d.e-]+);',
                               LIBRARY.read_text()).group(1))
    for cell in ("etm_inv_1",):
        text = LIBRARY.read_text()
        body = text[text.index(f'cell ("{cell}")'):]
        loads = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', body).group(1).split(",")]
        column = min(range(len(loads)), key=lambda index: abs(loads[index] - load))
        rows = {}
        for kind in ("cell_rise", "cell_fall"):
            values = re.search(kind + r' \("delay_5x5"\) \{.*?values \("([^"]+)"', body, re.S).group(1)
            rows[kind] = float(values.split(",")[column])
        expected = f"(A => Y) = ({rows['cell_rise']:.3f}, {rows['cell_fall']:.3f});"
        assert expected in (ROOT / "verilog" / f"{cell}.v").read_text()
        assert specify.lines(library, cell, LIBRARY) == [expected]
        assert rows["cell_rise"] != rows["cell_fall"]


@pytest.mark.parametrize("change, words", [
    (("capacitance : 0.002;", ""),                 "etm_inv_1 pin A has no capacitance"),
    (("cell (etm_inv_1)", "cell (nokit_inv_1)"),   "0 cell groups named etm_inv_1"),
    (('"0.011, 0.012, 0.013", ', ""),             "values are not 2 by 3"),
    (("cell_fall (t)", "cell_fell (t)"),           "0 cell_fall groups"),
    (("library (small) {", "library (small) {{"),  "cannot read Liberty"),
])
def test_garbled_liberty_fails(tmp_path, change, words):
    path = written(tmp_path, SMALL.replace(*change))
    with pytest.raises(BuildError, match=re.escape(words)):
        specify.lines(specify.read(path), "etm_inv_1", path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BuildError, match="Liberty file not found"):
        specify.read(tmp_path / "absent.lib")
