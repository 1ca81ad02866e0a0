# ----------------------------------------------------------------------------
# test_mag.py: Magic views read from small GDS files
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from etchmargin import mag, tech
from etchmargin.errors import BuildError


def draw(path, name="etm_box_1"):
    kit = tech.load()
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    piece = layout.create_cell("etm_box_piece")
    li1 = layout.layer(*kit.layer("li1.drawing"))
    label = layout.layer(*kit.layer("li1.label"))
    top.shapes(li1).insert(kdb.Box(0, 0, 1000, 170))
    top.shapes(label).insert(kdb.Text("A", kdb.Trans(kdb.Point(85, 85))))
    piece.shapes(li1).insert(kdb.Box(0, 0, 170, 500))
    top.insert(kdb.CellInstArray(piece.cell_index(), kdb.Trans(kdb.Point(500, 0))))
    layout.write(str(path))
    return path


def test_flat_view_with_label(tmp_path):
    gds = draw(tmp_path / "etm_box_1.gds")
    path = mag.write("etm_box_1", gds, tmp_path / "mag" / "etm_box_1.mag")
    text = path.read_text()
    assert text.startswith("magic\ntech sky130A\n")
    assert "<< locali >>" in text
    assert "rect 0 0 200 34" in text
    assert "rect 100 34 134 100" in text
    assert "use " not in text
    assert text.rstrip().endswith("<< end >>")
    assert "rlabel locali" in text and text.split("rlabel locali")[1].split("\n")[0].endswith(" A")
    assert [item.name for item in path.parent.iterdir()] == ["etm_box_1.mag"]


def test_missing_cell_fails(tmp_path):
    gds = draw(tmp_path / "etm_box_1.gds", name="nokit_box")
    target = tmp_path / "mag" / "etm_box_1.mag"
    with pytest.raises(BuildError) as caught:
        mag.write("etm_box_1", gds, target)
    assert "etm_box_1: Magic failed" in str(caught.value)
    assert "no cell etm_box_1" in str(caught.value)
    assert list(target.parent.iterdir()) == []


@pytest.mark.parametrize("content", [None, b"not a stream file"])
def test_missing_or_garbled_gds_fails(tmp_path, content):
    gds = tmp_path / "etm_box_1.gds"
    if content is not None:
        gds.write_bytes(content)
    target = tmp_path / "mag" / "etm_box_1.mag"
    with pytest.raises(BuildError) as caught:
        mag.write("etm_box_1", gds, target)
    assert "etm_box_1" in str(caught.value)
    assert str(gds) in str(caught.value)
    assert not target.exists()
