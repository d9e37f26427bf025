"""Verilog view tests"""

import re
import subprocess
from pathlib import Path

import pytest

from cotally import library, logic, verilog
from cotally.verilog import VerilogError

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
ROOT = TESTS.parent
LIBERTY = ROOT / "lib" / "cotally_typ_1p20V_25C.lib"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.stick"))


@pytest.fixture(scope="module")
def cells():
    return library.load()


@pytest.fixture(scope="module")
def written(cells, tmp_path_factory):
    print(f"verilog: writing {len(CELLS)} cells from {LIBERTY.name}")
    return verilog.write(LIBERTY, tmp_path_factory.mktemp("verilog"), [cells[name] for name in CELLS])


def module_text(text, name):
    return text.split(f"module {name} (", 1)[1].split("endmodule", 1)[0]


def path_delays(text, name, pin, output):
    """Rise and fall of the first path from pin to output"""
    match = re.search(rf"\({pin}\s*[-+]?\s*=>\s*{output}\)\s*=\s*\(([\d.]+),\s*([\d.]+)\);", module_text(text, name))
    assert match, f"no path from {pin} to {output} in {name}"
    return float(match[1]), float(match[2])


def liberty_middle(text, cell, table):
    """Middle entry of the cell's first table of that kind"""
    block = text.split(f"cell ({cell}) {{", 1)[1].split("\n  cell (", 1)[0]
    body = re.search(rf"{table} \(\w+\) \{{(.*?)\n\s*\}}", block, re.S)[1]
    rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
    row = rows[len(rows) // 2].split(",")
    return float(row[len(row) // 2])


def edited_cell(tmp_path, cell, *edits):
    """Copy of the Liberty with edits inside the cell's block, each an old and new text"""
    text = LIBERTY.read_text()
    head, rest = text.split(f"  cell ({cell}) {{", 1)
    block, tail = rest.split("\n  cell (", 1)
    block = f"  cell ({cell}) {{" + block
    for old, new in edits:
        assert old in block
        block = block.replace(old, new)
    path = tmp_path / LIBERTY.name
    path.write_text(head + block + "\n  cell (" + tail)
    return path


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)


# Expected functions

def threshold_function(vector):
    weights, limit = re.fullmatch(r"\[([\d,]+);(\d+)\]", vector.replace(" ", "")).groups()
    weights = [int(weight) for weight in weights.split(",")]
    return lambda bits: int(sum(weight * bit for weight, bit in zip(weights, bits)) >= int(limit))


def expected_outputs(cell):
    if cell.function == "threshold":
        reached = threshold_function(cell.vector)
        return lambda bits: {"Y": reached(bits), "Y_N": 1 - reached(bits)}
    return {
        "xor": lambda bits: {"Y": bits[0] ^ bits[1], "Y_N": 1 - (bits[0] ^ bits[1])},
        "inverter": lambda bits: {"Y": 1 - bits[0]},
        "buffer": lambda bits: {"Y": bits[0]},
        "tie": lambda bits: {"HI": 1, "LO": 0},
    }[cell.function]


def simulate(source, cell, folder, flags=()):
    """Outputs of the cell for every pattern of its true inputs, complements driven as complements"""
    inputs = list(getattr(cell, "inputs", []))
    complements = [f"{pin}_N" for pin in inputs if f"{pin}_N" in cell.ports]
    outputs = [port for port in cell.ports if port not in inputs + complements + ["VDD", "VSS"]]
    connections = []
    for bit, pin in enumerate(inputs):
        connections.append(f".{pin}(pattern[{bit}])")
        if f"{pin}_N" in complements:
            connections.append(f".{pin}_N(~pattern[{bit}])")
    connections += [f".{port}({port})" for port in outputs] + [".VDD(VDD)", ".VSS(VSS)"]
    shown = " ".join("%b" for _ in outputs)
    bench = ("`timescale 1ns/1ps\n"
             "module bench;\n"
             f"  reg [{max(len(inputs), 1) - 1}:0] pattern;\n"
             f"  wire {', '.join(outputs)};\n"
             "  supply1 VDD;\n"
             "  supply0 VSS;\n"
             "  integer index;\n"
             f"  {cell.name} dut ({', '.join(connections)});\n"
             "  initial begin\n"
             f"    for (index = 0; index < {2 ** len(inputs)}; index = index + 1) begin\n"
             "      pattern = index;\n"
             f"      #5 $display(\"%0d {shown}\", index, {', '.join(outputs)});\n"
             "    end\n"
             "    $finish;\n"
             "  end\n"
             "endmodule\n")
    (folder / "bench.v").write_text(bench)
    compiled = run(["iverilog", "-g2012", *flags, "-o", "bench.vvp", "bench.v", str(source)], folder)
    assert compiled.returncode == 0, compiled.stderr
    simulated = run(["vvp", "-n", "bench.vvp"], folder)
    assert simulated.returncode == 0, simulated.stderr
    values = {}
    for line in simulated.stdout.splitlines():
        fields = line.split()
        if len(fields) == len(outputs) + 1 and fields[0].isdigit():
            values[int(fields[0])] = dict(zip(outputs, fields[1:]))
    assert sorted(values) == list(range(2 ** len(inputs)))
    return inputs, values


# Written file

def test_file_begins_with_generated_line_and_timescale(written):
    lines = written.read_text().splitlines()
    assert lines[0].startswith("// Generated by src/cotally/verilog.py")
    assert "(make verilog)" in lines[0] and "do not edit" in lines[0]
    assert lines[1] == "`timescale 1ns/1ps"


def test_one_module_per_cell_with_ports_in_cell_order(written, cells):
    text = written.read_text()
    assert re.findall(r"^module (\w+) \(", text, re.M) == CELLS
    for name in CELLS:
        header = module_text(text, name).split(");", 1)[0]
        ports = re.findall(r"^\s*(?:input|output|inout) (\w+)", header, re.M)
        assert ports == cells[name].ports, name
        assert re.search(r"inout VDD,\s*inout VSS\s*$", header), name


@pytest.mark.parametrize("name", ["cot_tap", "cot_fill_1"])
def test_physical_cell_has_supplies_and_no_logic(written, name):
    body = module_text(written.read_text(), name)
    assert re.findall(r"(input|output|inout) (\w+)", body) == [("inout", "VDD"), ("inout", "VSS")]
    assert "assign" not in body and "specify" not in body


def test_complement_pins_are_named_in_one_comment(written):
    body = module_text(written.read_text(), "cot_maj3_1")
    comments = [line for line in body.splitlines() if "complements" in line]
    assert comments == ["  // A_N, B_N, C_N must carry the complements of A, B, C and take no part in the function"]
    assert not re.search(r"assign .*_N\b.*=.*\b[ABC]_N\b", body)


def test_threshold_is_a_weighted_sum(written):
    assert "assign Y = ({1'b0, A} + {1'b0, B} + {1'b0, C}) >= 2'd2;" in written.read_text()


def test_weighted_threshold_sum_on_every_pattern(tmp_path):
    pins = ["A", "B", "C", "D", "E"]
    cell = library.Cell("cot_fib5_1", {"function": "threshold", "vector": "[1,1,2,3,5;5]", "inputs": pins,
                                       "ports": pins + ["Y", "Y_N", "VDD", "VSS"]})
    sum_line = verilog.functions(cell, logic.Logic(cell))["Y"]
    assert sum_line == "({3'b0, A} + {3'b0, B} + 4'd2 * {3'b0, C} + 4'd3 * {3'b0, D} + 4'd5 * {3'b0, E}) >= 4'd5"
    source = tmp_path / "fib5.v"
    source.write_text(f"module cot_fib5_1 (input A, B, C, D, E, output Y, output Y_N, inout VDD, VSS);\n"
                      f"  assign Y = {sum_line};\n  assign Y_N = ~Y;\nendmodule\n")
    print("verilog: simulating [1,1,2,3,5;5] over 32 patterns")
    reached = threshold_function("[1,1,2,3,5;5]")
    _, values = simulate(source, cell, tmp_path)
    for index, found in values.items():
        bits = [(index >> bit) & 1 for bit in range(5)]
        assert found["Y"] == str(reached(bits)), bits


# Function under Icarus

@pytest.mark.parametrize("name", ["cot_maj3_1", "cot_xor2_1", "cot_inv_1", "cot_buf_1", "cot_tie"])
def test_function_on_every_pattern(written, cells, name, tmp_path):
    cell = cells[name]
    expected = expected_outputs(cell)
    print(f"verilog: simulating {name} over {2 ** len(getattr(cell, 'inputs', []))} patterns")
    inputs, values = simulate(written, cell, tmp_path)
    for index, found in values.items():
        bits = [(index >> bit) & 1 for bit in range(len(inputs))]
        assert found == {output: str(level) for output, level in expected(bits).items()}, bits


def test_function_with_specify_delays_on(written, cells, tmp_path):
    print("verilog: simulating cot_xor2_1 with -gspecify")
    _, values = simulate(written, cells["cot_xor2_1"], tmp_path, flags=["-gspecify"])
    assert [values[index]["Y"] for index in range(4)] == ["0", "1", "1", "0"]


# Specify delays

def test_inverter_rise_is_middle_of_cell_rise(written):
    rise, fall = path_delays(written.read_text(), "cot_inv_1", "A", "Y")
    text = LIBERTY.read_text()
    print(f"verilog: cot_inv_1 A to Y written as ({rise}, {fall})")
    assert rise == pytest.approx(liberty_middle(text, "cot_inv_1", "cell_rise"), abs=1e-6)
    assert fall == pytest.approx(liberty_middle(text, "cot_inv_1", "cell_fall"), abs=1e-6)
    assert rise != fall


def test_swapped_rise_and_fall_change_the_delay(written, cells, tmp_path):
    path = edited_cell(tmp_path, "cot_inv_1", ("cell_rise (", "swapped ("), ("cell_fall (", "cell_rise ("),
                       ("swapped (", "cell_fall ("))
    rise, fall = path_delays(written.read_text(), "cot_inv_1", "A", "Y")
    swapped = verilog.write(path, tmp_path / "verilog", [cells["cot_inv_1"]])
    assert path_delays(swapped.read_text(), "cot_inv_1", "A", "Y") == (fall, rise)


def test_inverter_delays_hold_under_icarus(written, tmp_path):
    rise, fall = path_delays(written.read_text(), "cot_inv_1", "A", "Y")
    bench = ("`timescale 1ns/1ps\n"
             "module bench;\n"
             "  reg A;\n"
             "  wire Y;\n"
             "  supply1 VDD;\n"
             "  supply0 VSS;\n"
             "  cot_inv_1 dut (.A(A), .Y(Y), .VDD(VDD), .VSS(VSS));\n"
             "  always @(Y) $display(\"%0.3f %b\", $realtime, Y);\n"
             "  initial begin\n"
             "    A = 1;\n"
             "    #10 A = 0;\n"
             "    #10 A = 1;\n"
             "    #10 $finish;\n"
             "  end\n"
             "endmodule\n")
    (tmp_path / "bench.v").write_text(bench)
    print("verilog: timing cot_inv_1 under Icarus")
    assert run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", str(written)], tmp_path).returncode == 0
    output = run(["vvp", "-n", "bench.vvp"], tmp_path).stdout
    changes = [(float(time), level) for time, level in re.findall(r"^([\d.]+) ([01xz])$", output, re.M)]
    print(f"verilog: Y changes at {changes}")
    assert changes[-2:] == [(pytest.approx(10 + rise, abs=2e-3), "1"), (pytest.approx(20 + fall, abs=2e-3), "0")]


def test_xor_arcs_are_conditional(written):
    body = module_text(written.read_text(), "cot_xor2_1")
    conditions = re.findall(r"if \((.*?)\) \((\w+) => (\w+)\)", body)
    assert ("!B", "A", "Y") in conditions and ("A", "B", "Y_N") in conditions
    assert len(conditions) == 8


def test_unate_arcs_carry_polarity(written):
    text = written.read_text()
    assert re.search(r"\(A \+ => Y\)", module_text(text, "cot_maj3_1"))
    assert re.search(r"\(A - => Y_N\)", module_text(text, "cot_maj3_1"))
    assert re.search(r"\(A - => Y\)", module_text(text, "cot_inv_1"))


def test_condition_takes_verilog_operators():
    assert verilog.condition("A&!B|C") == "A && !B || C"
    assert verilog.condition("!(A&B)") == "!(A && B)"


def test_condition_with_unknown_operator_fails():
    with pytest.raises(VerilogError, match="operators other than"):
        verilog.condition("A^B")


# Broken Liberty

def test_missing_cell_fails(cells, tmp_path):
    path = edited_cell(tmp_path, "cot_inv_1", ("cell (cot_inv_1) {", "cell (cot_gone_1) {"))
    with pytest.raises(VerilogError, match=r"no cell cot_inv_1"):
        verilog.write(path, tmp_path / "verilog", [cells[name] for name in CELLS])


@pytest.mark.parametrize("name, line, text", [
    ("verilog_garbled_values", 53, r"cot_inv_1 arc from A to Y, cell_fall row 2: '.*0\.058x7048.*' is not a list of numbers"),
    ("verilog_ragged_values", 53, "cot_inv_1 arc from A to Y, cell_fall row 2 holds 4 values where index_2 has 5"),
    ("verilog_missing_arc", None, "no cot_inv_1 arc from A to Y"),
])
def test_broken_liberty_fails_with_its_place(cells, name, line, text, tmp_path):
    path = CASES / f"{name}.lib"
    with pytest.raises(VerilogError) as error:
        verilog.write(path, tmp_path, [cells["cot_inv_1"]])
    message = str(error.value)
    assert message.startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert re.search(text, message), message


def test_unclosed_group_fails(cells, tmp_path):
    path = tmp_path / "short.lib"
    path.write_text('library (short) {\n  time_unit : "1ns";\n  cell (cot_inv_1) {\n')
    with pytest.raises(VerilogError, match=r"short\.lib:3: the file ends inside a group"):
        verilog.write(path, tmp_path, [cells["cot_inv_1"]])


def test_wrong_sense_fails(cells, tmp_path):
    path = edited_cell(tmp_path, "cot_inv_1", ("timing_sense : negative_unate;", "timing_sense : positive_unate;"))
    with pytest.raises(VerilogError, match="is positive_unate, but the cell's function makes it negative_unate"):
        verilog.write(path, tmp_path / "verilog", [cells["cot_inv_1"]])


def test_main_reports_a_missing_cell(capsys, tmp_path):
    path = edited_cell(tmp_path, "cot_inv_1", ("cell (cot_inv_1) {", "cell (cot_gone_1) {"))
    assert verilog.main(["--lib", str(path), "--out", str(tmp_path / "verilog"), "cot_inv_1"]) == 1
    assert "verilog: " in capsys.readouterr().err
    assert not (tmp_path / "verilog" / "cotally.v").exists()


def test_main_writes_the_file(capsys, tmp_path):
    assert verilog.main(["--lib", str(LIBERTY), "--out", str(tmp_path), *CELLS]) == 0
    assert f"verilog: wrote {tmp_path / 'cotally.v'}" in capsys.readouterr().out


# Yosys

def test_yosys_reads_the_file(written, tmp_path):
    print("verilog: reading the file with yosys")
    result = run(["yosys", "-q", "-p", f"read_verilog -sv {written}; hierarchy -check"], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr
