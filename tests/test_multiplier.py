"""Dual-rail array multiplier tests"""

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cotally import multiplier

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
BENCH = TESTS / "cases" / "multiplier_bench.v"
MODELS = ROOT / "verilog" / "cotally.v"
COUNT = 300


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)


def operands(bits, count):
    """Corner pairs, then random pairs from a fixed seed"""
    top = (1 << bits) - 1
    pairs = [(0, 0), (top, top), (top, 0), (0, top), (1, top), (top, 1)]
    draw = random.Random(bits)
    pairs += [(draw.randint(0, top), draw.randint(0, top)) for _ in range(count - len(pairs))]
    return pairs


# Gate-level simulation

@pytest.mark.parametrize("bits", [4, 8])
def test_products_and_complements_match(bits, tmp_path):
    netlist = tmp_path / "multiplier.v"
    assert multiplier.main(["--bits", str(bits), "--out", str(netlist)]) == 0
    text = netlist.read_text()
    cells = set(re.findall(r"^  (\w+) \w+ \(", text, re.M))
    assert cells == {"cot_maj3_1", "cot_xor2_1", "cot_tie"}

    # Write the operand pairs for the bench
    pairs = operands(bits, COUNT)
    digits = (2 * bits + 3) // 4
    (tmp_path / "operands.hex").write_text("".join(f"{a << bits | b:0{digits}x}\n" for a, b in pairs))

    # Simulate against the library models
    print(f"multiplier: simulating {bits} x {bits} bits on {len(pairs)} operand pairs")
    compiled = run(["iverilog", "-g2012", f"-Pmultiplier_bench.BITS={bits}", f"-Pmultiplier_bench.COUNT={COUNT}",
                    "-o", "bench.vvp", str(BENCH), str(netlist), str(MODELS)], tmp_path)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr == "", compiled.stderr
    simulation = run(["vvp", "-n", "bench.vvp"], tmp_path)
    assert simulation.returncode == 0, simulation.stderr

    # Check every product and its complement
    lines = [line.split()[1:] for line in simulation.stdout.splitlines() if line.startswith("product ")]
    assert len(lines) == len(pairs), simulation.stdout
    mask = (1 << 2 * bits) - 1
    wrong = []
    for (a, b), (a_seen, b_seen, p, p_n) in zip(pairs, lines):
        assert (int(a_seen, 2), int(b_seen, 2)) == (a, b)
        assert set(p + p_n) <= {"0", "1"}, f"{a} x {b} gives unknown bits: p {p}, p_n {p_n}"
        if int(p, 2) != a * b or int(p_n, 2) != ~(a * b) & mask:
            wrong.append(f"{a} x {b}: p {int(p, 2)}, p_n {p_n}")
    print(f"multiplier: {len(pairs) - len(wrong)} of {len(pairs)} products right")
    assert wrong == []


# Netlist shape

@pytest.mark.parametrize("bits", [2, 4, 8])
def test_cell_counts_follow_the_array(bits):
    text = multiplier.multiplier(bits)
    adders = bits * (bits - 1)
    full = bits * (bits - 2)
    ties = (bits - 1) * math.ceil(bits / multiplier.TIE_FANOUT) + math.ceil((2 * bits - 1) / multiplier.TIE_FANOUT) + 1
    counts = {cell: len(re.findall(rf"^  {cell} ", text, re.M)) for cell in ("cot_maj3_1", "cot_xor2_1", "cot_tie")}
    print(f"multiplier: {bits} bits give {counts}")
    assert counts["cot_maj3_1"] == bits * bits + adders
    assert counts["cot_xor2_1"] == adders + full
    assert counts["cot_tie"] == ties


def test_ties_are_shared_within_their_fanout():
    loads = re.findall(r"\.C\((tie_\w+)_lo\)", multiplier.multiplier(8))
    for tie in set(loads):
        assert loads.count(tie) <= multiplier.TIE_FANOUT


# Refusals

@pytest.mark.parametrize("arguments", [["--bits", "eight"], ["--bits", "1"], ["--bitz", "8"], ["--bits"]],
                         ids=["word", "too_few", "misspelt", "no_value"])
def test_garbled_option_fails(arguments, tmp_path):
    out = tmp_path / "multiplier.v"
    result = run([sys.executable, "-m", "cotally.multiplier", *arguments, "--out", str(out)], ROOT)
    print(f"multiplier: {' '.join(arguments)} gives exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "multiplier" in result.stderr
    assert not out.exists()
