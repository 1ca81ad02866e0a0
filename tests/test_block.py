# ----------------------------------------------------------------------------
# test_block.py: csd_mult reference, bench, adder maps and comparison table
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess

import pytest

from etchmargin import ROOT

BLOCK    = ROOT / "block" / "csd_mult"
PLATFORM = ROOT / "platform" / "etm"
LIBERTY  = ROOT / "lib" / "etm_tt_025C_1v80.lib"
FAULT    = ROOT / "tests" / "faults" / "csd_minus13_sign.patch"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BLOCK / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reference = load("reference")
compare = load("compare")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# ---- reference ---------------------------------------------------------------


def test_coefficient_and_extremes():
    assert reference.COEFFICIENT == 9245
    assert reference.product(-128) == -1183360
    assert reference.product(127) == 1174115
    assert reference.word(-1) == (1 << 22) - 9245


def test_input_past_eight_bits_fails():
    with pytest.raises(ValueError):
        reference.product(128)
    with pytest.raises(ValueError):
        reference.product(-129)


def test_table_has_every_code_once():
    lines = reference.table().splitlines()
    assert len(lines) == 256
    assert [int(line, 16) >> 22 for line in lines] == list(range(256))


# ---- Icarus bench ------------------------------------------------------------


def bench(tmp_path, rtl, table):
    hex_file = tmp_path / "reference.hex"
    hex_file.write_text(table)
    compiled = tmp_path / "bench.vvp"
    subprocess.run([tool("iverilog"), "-g2005", f'-DREFERENCE="{hex_file}"', "-o", str(compiled),
                    str(BLOCK / "bench" / "csd_mult_tb.v"), str(rtl)], check=True, timeout=120)
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    return run.stdout


def test_bench_passes_on_the_rtl(tmp_path):
    output = bench(tmp_path, BLOCK / "rtl" / "csd_mult.v", reference.table())
    assert "CSD_MULT PASS: 256 of 256 inputs" in output


def test_bench_fails_on_the_planted_fault(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(BLOCK / "rtl", copy / "block" / "csd_mult" / "rtl")
    subprocess.run([tool("git"), "apply", str(FAULT)], cwd=copy, check=True, timeout=60)
    output = bench(tmp_path, copy / "block" / "csd_mult" / "rtl" / "csd_mult.v", reference.table())
    assert "CSD_MULT FAIL: 255 of 256 inputs" in output


def test_bench_fails_on_a_short_reference(tmp_path):
    short = "\n".join(reference.table().splitlines()[:255]) + "\n"
    output = bench(tmp_path, BLOCK / "rtl" / "csd_mult.v", short)
    assert "CSD_MULT FAIL: 255 of 256 reference entries read" in output


def test_bench_fails_on_a_missing_reference(tmp_path):
    compiled = tmp_path / "bench.vvp"
    subprocess.run([tool("iverilog"), "-g2005", f'-DREFERENCE="{tmp_path / "absent.hex"}"', "-o",
                    str(compiled), str(BLOCK / "bench" / "csd_mult_tb.v"), str(BLOCK / "rtl" / "csd_mult.v")],
                   check=True, timeout=120)
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert "CSD_MULT FAIL: 0 of 256 reference entries read" in run.stdout


# ---- adder and gate maps -----------------------------------------------------


def synthesise(tmp_path, source):
    design = tmp_path / "design.v"
    design.write_text(source)
    script = (f"read_liberty -lib {LIBERTY}; read_verilog {design}; synth -flatten -noabc -top top "
              f"-extra-map {PLATFORM / 'cells_adders_etm.v'}; techmap -map {PLATFORM / 'cells_gates_etm.v'}; "
              f"abc -liberty {LIBERTY} -dont_use etm_tap_1; opt_clean -purge; stat; "
              f"write_verilog -noattr {tmp_path / 'mapped.v'}")
    return subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=300)


def cell_count(run, cell):
    counts = [line.split() for line in run.stdout.splitlines() if line.split()[-1:] == [cell]]
    return int(counts[-1][0]) if counts else 0


SIGNED_ADD = """module top(input [3:0] a, b, output [4:0] y);
  assign y = $signed(a) + $signed(b);
endmodule
"""

SIGNED_BENCH = """module bench;
  reg  [3:0] a, b;
  wire [4:0] y;
  integer i, wrong;
  top dut (.a(a), .b(b), .y(y));
  initial begin
    wrong = 0;
    for (i = 0; i < 256; i = i + 1) begin
      {a, b} = i;
      #1 if ($signed(y) !== $signed(a) + $signed(b)) wrong = wrong + 1;
    end
    $display("WRONG %0d", wrong);
  end
endmodule
"""


def test_an_adder_maps_onto_library_adders(tmp_path):
    run = synthesise(tmp_path, "module top(input [3:0] a, b, output [4:0] y);\n"
                               "  assign y = a + b;\nendmodule\n")
    assert run.returncode == 0, run.stdout[-2000:]
    assert "etm_fa_1" in run.stdout
    assert "$_AND_" not in run.stdout


def test_top_sum_of_a_signed_add_is_two_xors(tmp_path):
    run = synthesise(tmp_path, SIGNED_ADD)
    assert run.returncode == 0, run.stdout[-2000:]
    assert (cell_count(run, "etm_xor2_1"), cell_count(run, "etm_fa_1"), cell_count(run, "etm_ha_1")) == (2, 3, 1)


def test_signed_add_with_xor_top_adds_every_pair(tmp_path):
    run = synthesise(tmp_path, SIGNED_ADD)
    assert run.returncode == 0, run.stdout[-2000:]
    (tmp_path / "bench.v").write_text(SIGNED_BENCH)
    models = [str(path) for path in sorted((ROOT / "verilog").glob("etm_*.v")) if path.name != "etm_tap_1.v"]
    compiled = tmp_path / "bench.vvp"
    subprocess.run([tool("iverilog"), "-g2005", "-o", str(compiled), str(tmp_path / "bench.v"),
                    str(tmp_path / "mapped.v"), *models], check=True, timeout=120)
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert "WRONG 0" in run.stdout


def test_a_read_top_carry_keeps_its_adder(tmp_path):
    run = synthesise(tmp_path, "module top(input [3:0] a, b, output y);\n"
                               "  assign y = a < b;\nendmodule\n")
    assert run.returncode == 0, run.stdout[-2000:]
    assert cell_count(run, "etm_fa_1") + cell_count(run, "etm_ha_1") >= 1


def test_a_lone_and_gate_stops_synthesis(tmp_path):
    run = synthesise(tmp_path, "module top(input a, b, output y);\n  assign y = a & b;\nendmodule\n")
    assert run.returncode != 0
    assert "ABC failed" in run.stdout + run.stderr


# ---- comparison table --------------------------------------------------------

MEASURE = """[INFO ODB-0227] LEF file
MEASURE logic_cells 45
MEASURE logic_area_um2 2127.47
MEASURE spare_cells 6
MEASURE other_cells 1840
MEASURE arrival_ns 11.210
MEASURE slack_ns -7.210
MEASURE endpoint p[21]
"""


def test_measure_reads_every_field(tmp_path):
    log = tmp_path / "measure.txt"
    log.write_text(MEASURE)
    values = compare.read_measure(log)
    assert values["logic_cells"] == 45
    assert values["slack_ns"] == -7.21
    assert values["endpoint"] == "p[21]"


def test_measure_with_a_field_missing_fails(tmp_path):
    log = tmp_path / "measure.txt"
    log.write_text(MEASURE.replace("MEASURE slack_ns -7.210\n", ""))
    with pytest.raises(compare.MeasureError, match="no slack_ns"):
        compare.read_measure(log)


def test_measure_with_a_garbled_number_fails(tmp_path):
    log = tmp_path / "measure.txt"
    log.write_text(MEASURE.replace("2127.47", "2127,47"))
    with pytest.raises(compare.MeasureError, match="logic_area_um2 is not a float"):
        compare.read_measure(log)


def test_measure_with_an_unknown_line_fails(tmp_path):
    log = tmp_path / "measure.txt"
    log.write_text(MEASURE + "MEASURE hold_ns 0.1\n")
    with pytest.raises(compare.MeasureError, match="unreadable line"):
        compare.read_measure(log)


def test_measure_given_twice_fails(tmp_path):
    log = tmp_path / "measure.txt"
    log.write_text(MEASURE + "MEASURE logic_cells 46\n")
    with pytest.raises(compare.MeasureError, match="logic_cells given twice"):
        compare.read_measure(log)


def test_missing_measure_log_fails(tmp_path):
    with pytest.raises(compare.MeasureError, match="measurement log not found"):
        compare.read_measure(tmp_path / "absent.txt")


def test_table_has_one_column_a_platform(tmp_path):
    log = tmp_path / "measure.txt"
    log.write_text(MEASURE)
    values = compare.read_measure(log)
    text = compare.table([("etm", values), ("other", dict(values, logic_cells=148))])
    assert "logic cells                 45       148" in text
    assert "-7.210" in text
