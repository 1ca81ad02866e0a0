# ----------------------------------------------------------------------------
# test_platform.py: technology LEF, merged LEF and mapped-cell check
# ----------------------------------------------------------------------------

import re

import pytest

from etchmargin import ROOT, platform
from etchmargin.errors import BuildError

CASES = ROOT / "tests" / "cases" / "platform"
SMALL = CASES / "small.tlef"
KIT   = {"mcon": 0.19, "met1": 0.14, "via": 0.17}

# ---- technology LEF ----------------------------------------------------------


def least_spacing(text, layer):
    block = re.search(rf"^LAYER {layer}\n.*?^END {layer}$", text, re.M | re.S).group(0)
    return float(re.search(r"(?:SPACING|WIDTH 0)\s+([\d.]+)", block.replace("# SPACING", "#")).group(1))


def test_missing_kit_lef_names_the_file(tmp_path):
    absent = tmp_path / "absent.tlef"
    with pytest.raises(BuildError, match="absent.tlef: kit technology LEF not found"):
        platform.read_kit(absent)


def test_main_fails_on_missing_kit_lef(tmp_path):
    absent = tmp_path / "absent.tlef"
    with pytest.raises(BuildError, match="absent.tlef"):
        platform.main([str(tmp_path / "out.tlef"), str(absent)])
    assert not (tmp_path / "out.tlef").exists()


def test_generated_lef_holds_both_wells():
    text = platform.technology(SMALL.read_text(), KIT, SMALL)
    assert re.search(r"^LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell$", text, re.M)
    assert re.search(r"^LAYER pwell\n  TYPE MASTERSLICE ;\nEND pwell$", text, re.M)
    assert text.index("LAYER pwell") < text.index("LAYER li1")


def test_relaxed_spacing_replaces_the_kit_value():
    relaxed = {"mcon": 0.21, "met1": 0.17, "via": 0.19}
    text = platform.technology(SMALL.read_text(), relaxed, SMALL)
    for layer, value in relaxed.items():
        assert least_spacing(text, layer) == value
    assert "WIDTH 3 0.28" in text
    assert "# SPACING 0.14 ;" in text


def test_spacing_equal_to_the_kit_is_kept():
    text = platform.technology(SMALL.read_text(), KIT, SMALL)
    assert least_spacing(text, "met1") == 0.14


def test_spacing_just_below_the_kit_fails():
    with pytest.raises(BuildError, match="met1: spacing 0.135 is below the kit's 0.14"):
        platform.technology(SMALL.read_text(), {"met1": 0.135}, SMALL)


def test_layer_missing_fails():
    text = SMALL.read_text().replace("LAYER via\n", "LAYER via9\n")
    with pytest.raises(BuildError, match="expected one LAYER via block, found 0"):
        platform.technology(text, KIT, SMALL)


def test_second_li1_fails():
    text = SMALL.read_text().replace("END LIBRARY", "LAYER li1\nEND li1\n\nEND LIBRARY")
    with pytest.raises(BuildError, match="expected one 'LAYER li1', found 2"):
        platform.add_wells(text, SMALL)


def test_wells_present_already_fails():
    text = platform.add_wells(SMALL.read_text(), SMALL)
    with pytest.raises(BuildError, match="already holds a well layer"):
        platform.add_wells(text, SMALL)


def test_garbled_spacing_fails():
    text = SMALL.read_text().replace("  SPACING 0.17 ;                # Via 2", "  SPACING ;")
    with pytest.raises(BuildError, match="via: expected one least spacing, found 0"):
        platform.technology(text, KIT, SMALL)


def test_project_table_gives_the_relaxed_spacings():
    assert platform.relaxed_spacings() == {"mcon": 0.21, "met1": 0.17, "via": 0.19}


# ---- merged LEF --------------------------------------------------------------

SITE_LEF  = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\n\nSITE core\n  SIZE 0.48 BY 3.33 ;\nEND core\n\nEND LIBRARY\n'
CELL_LEF  = "# generated\nVERSION 5.7 ;\n\nMACRO cell_a\n  SITE core ;\nEND cell_a\n\nEND LIBRARY\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_merged_lef_puts_the_site_first(tmp_path):
    cell = write(tmp_path, "a.lef", CELL_LEF)
    site = write(tmp_path, "site.lef", SITE_LEF)
    text = platform.merged_lef([cell, site])
    assert text.index("SITE core") < text.index("MACRO cell_a")
    assert text.count("VERSION") == 1
    assert text.count("END LIBRARY") == 1
    assert "# generated" not in text


def test_merged_lef_refuses_a_cell_twice(tmp_path):
    first = write(tmp_path, "a.lef", CELL_LEF)
    second = write(tmp_path, "b.lef", CELL_LEF)
    with pytest.raises(BuildError, match="defined more than once: cell_a"):
        platform.merged_lef([first, second])


def test_merged_lef_without_end_library_fails(tmp_path):
    cut = write(tmp_path, "a.lef", CELL_LEF.replace("END LIBRARY\n", ""))
    with pytest.raises(BuildError, match="a.lef: expected one 'END LIBRARY', found 0"):
        platform.merged_lef([cut])


def test_merged_lef_with_missing_file_fails(tmp_path):
    with pytest.raises(BuildError, match="absent.lef: LEF not found"):
        platform.merged_lef([tmp_path / "absent.lef"])


# ---- mapped cells ------------------------------------------------------------

NETLIST = """module top(a, b, y);
  input a;
  input b;
  output y;
  wire n;
  etm_ha_1 _1_ (
    .A(a),
    .B(b),
    .COUT(n),
    .SUM()
  );
  {second} _2_ (
    .A(n),
    .Y(y)
  );
endmodule
"""


def test_allowed_cells_pass(tmp_path):
    netlist = write(tmp_path, "ok.v", NETLIST.format(second="etm_inv_1"))
    passed, lines = platform.check_cells(netlist)
    assert passed
    assert lines[-1] == "CELLS PASS: 2 instances of 2 cells"


def test_a_generic_gate_fails(tmp_path):
    netlist = write(tmp_path, "gate.v", NETLIST.format(second="\\$_NOT_"))
    passed, lines = platform.check_cells(netlist)
    assert not passed
    assert lines[-1] == "CELLS FAIL: \\$_NOT_ left in the netlist"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match="absent.v: netlist not found"):
        platform.check_cells(tmp_path / "absent.v")


def test_netlist_without_endmodule_fails(tmp_path):
    netlist = write(tmp_path, "cut.v", NETLIST.format(second="etm_inv_1").replace("endmodule", ""))
    with pytest.raises(BuildError, match="expected one module"):
        platform.check_cells(netlist)


def test_netlist_without_instances_fails(tmp_path):
    netlist = write(tmp_path, "empty.v", "module top(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(BuildError, match="holds no cell instance"):
        platform.check_cells(netlist)


def test_main_returns_failure_on_a_generic_gate(tmp_path, capsys):
    netlist = write(tmp_path, "gate.v", NETLIST.format(second="\\$_NOT_"))
    assert platform.main(["--cells", str(netlist)]) == 1
    assert "CELLS FAIL" in capsys.readouterr().out
