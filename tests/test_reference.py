"""Kit reference area tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from cotally import reference
from cotally.reference import StatError, SynthesisError

CASES = Path(__file__).parent / "cases"
STAT = CASES / "yosys_stat_maj3.txt"


def not_maj3(bits):
    a, b, c = bits
    return 0 if a + b + c >= 2 else 1


def not_fibonacci5(bits):
    a, b, c, d, e = bits
    return 0 if a + b + 2 * c + 3 * d + 5 * e >= 5 else 1


def simulate(source, inputs, folder):
    """Y of the module for every pattern, input A on bit 0"""
    pins = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[:inputs]
    connections = ", ".join(f".{pin}(pattern[{bit}])" for bit, pin in enumerate(pins))
    bench = (f"module bench;\n"
             f"  reg [{inputs - 1}:0] pattern;\n"
             f"  wire Y;\n"
             f"  integer index;\n"
             f"  reference dut ({connections}, .Y(Y));\n"
             f"  initial begin\n"
             f"    for (index = 0; index < {2 ** inputs}; index = index + 1) begin\n"
             f"      pattern = index;\n"
             f"      #1 $display(\"%0d %b\", index, Y);\n"
             f"    end\n"
             f"    $finish;\n"
             f"  end\n"
             f"endmodule\n")
    (folder / "reference.v").write_text(source)
    (folder / "bench.v").write_text(bench)
    subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "reference.v"], cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True,
                            capture_output=True, text=True).stdout
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            values[int(fields[0])] = fields[1]
    return values


def liberty_areas():
    text = reference.liberty().read_text()
    return {name: float(value) for name, value in re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", text)}


def fake_yosys(folder, monkeypatch, body):
    """Put a yosys on PATH that runs the shell body"""
    tool = folder / "bin" / "yosys"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


# Written Verilog under Icarus

@pytest.mark.parametrize("vector, inputs, expected", [
    ("[1,1,1;2]", 3, not_maj3),
    ("[1,1,2,3,5;5]", 5, not_fibonacci5),
])
def test_verilog_is_complement_on_every_pattern(vector, inputs, expected, tmp_path):
    print(f"reference: simulating {vector} over {2 ** inputs} patterns")
    values = simulate(reference.verilog(vector), inputs, tmp_path)
    assert sorted(values) == list(range(2 ** inputs))
    for index, value in values.items():
        bits = [(index >> bit) & 1 for bit in range(inputs)]
        assert value == str(expected(bits)), bits


def test_verilog_sum_holds_the_weight_total():
    assert "wire [3:0] sum" in reference.verilog("[1,1,2,3,5;5]")
    assert "wire [1:0] sum" in reference.verilog("[1,1,1;2]")


def test_verilog_of_constant_vector_fails():
    with pytest.raises(ValueError, match="constant"):
        reference.verilog("[1,1;3]")


# Stat output

def test_parser_reads_fixture_area_and_cells():
    area, cells = reference.parse_stat(STAT.read_text())
    assert area == pytest.approx(21.7728)
    assert cells == [("sg13g2_a21o_1", 1), ("sg13g2_o21ai_1", 1)]


def test_parser_without_area_line_fails():
    text = "\n".join(line for line in STAT.read_text().splitlines() if "Chip area" not in line)
    with pytest.raises(StatError, match="no 'Chip area"):
        reference.parse_stat(text)


def test_parser_with_garbled_area_fails():
    text = STAT.read_text().replace("21.772800", "21.77x2800")
    assert text != STAT.read_text()
    with pytest.raises(StatError, match="not a number"):
        reference.parse_stat(text)


# Kit and tools

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SynthesisError, match="PDK_ROOT is not set"):
        reference.area("[1,1,1;2]")


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SynthesisError, match="no such Liberty file"):
        reference.area("[1,1,1;2]")


def test_failing_yosys_fails(monkeypatch, tmp_path):
    fake_yosys(tmp_path, monkeypatch, "echo 'ERROR: broken'; exit 1")
    with pytest.raises(SynthesisError, match="exited with 1"):
        reference.area("[1,1,1;2]")


def test_yosys_without_area_line_fails(monkeypatch, tmp_path):
    fake_yosys(tmp_path, monkeypatch, "echo 'End of script.'")
    with pytest.raises(SynthesisError, match="no 'Chip area"):
        reference.area("[1,1,1;2]")


def test_yosys_time_out_fails(monkeypatch, tmp_path):
    fake_yosys(tmp_path, monkeypatch, "sleep 30")
    with pytest.raises(SynthesisError, match="longer than 1 s"):
        reference.area("[1,1,1;2]", timeout=1)


# Real run

def test_real_run_on_maj3_matches_kit_cell_areas():
    print("reference: mapping [1,1,1;2] with yosys")
    area, cells = reference.area("[1,1,1;2]")
    assert 15 < area < 30
    assert any(name.startswith("sg13g2_") for name, _ in cells)
    kit = liberty_areas()
    assert kit["sg13g2_a21o_1"] == pytest.approx(12.7008)
    assert area == pytest.approx(sum(kit[name] * count for name, count in cells), abs=0.01)


# Delay map

def test_mapping_commands_for_area_and_delay():
    assert "-D" not in reference.mapping("top", "kit.lib")
    delay = reference.mapping("top", "kit.lib", 123.4)
    assert "-noabc" in delay and "-D 123" in delay and "map,-D,123" in delay


def test_real_maps_of_maj3_are_timed():
    print("reference: area and delay maps of [1,1,1;2] with yosys and OpenSTA")
    cell = reference.library.load()["cot_maj3_1"]
    found = reference.maps(cell)
    for mode, (total, cells, text, (pin, edge, arrival)) in found.items():
        print(f"reference: {mode} map {total:.2f} um2, {arrival * 1000:.1f} ps from {pin} ({edge})")
        assert text.startswith(reference.HEADER)
        assert f"module cot_maj3_1_ref_{mode}(" in text
        assert 0.02 < arrival < 1.0
    assert found["area"][0] < found["delay"][0]
