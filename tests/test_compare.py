"""Characterisation comparison tests"""

from pathlib import Path

import pytest

from cotally import compare
from cotally.compare import CompareError, differences, worst

CASES = Path(__file__).resolve().parent / "cases"
OLD = CASES / "compare_tt_old.json"


def test_worst_delay_in_percent_and_in_ps():
    found = differences(OLD, CASES / "compare_tt_new.json")
    by_percent, by_ps = worst(found, "delay"), worst(found, "delay", "ps")
    print(f"compare: worst {by_percent.percent:.2f}% at {by_percent.where}, {by_ps.ps:.2f} ps at {by_ps.where}")
    assert by_percent.where == "cot_inv_1 A to Y fall point 1"
    assert by_percent.percent == pytest.approx(6.0)
    assert by_ps.ps == pytest.approx(12.0)


def test_worst_with_the_larger_change_first():
    found = differences(OLD, CASES / "compare_tt_new_swapped.json")
    by_percent, by_ps = worst(found, "delay"), worst(found, "delay", "ps")
    assert by_percent.where == "cot_inv_1 A to Y fall point 0"
    assert by_percent.percent == pytest.approx(6.0)
    assert by_ps.where == "cot_inv_1 A to Y rise point 1"
    assert by_ps.ps == pytest.approx(3.0)


def test_unchanged_slew_reads_zero():
    found = differences(OLD, CASES / "compare_tt_new.json")
    assert worst(found, "slew").percent == 0.0


def test_main_prints_both_kinds(capsys):
    assert compare.main([str(OLD), str(CASES / "compare_tt_new.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith("compare: tt delay, worst in percent: 6.00% (12.00 ps)")


@pytest.mark.parametrize("case, message", [
    ("compare_garbled.json", "not JSON"),
    ("compare_missing_slew.json", "has no slew"),
    ("compare_negative_delay.json", "not a positive number"),
    ("compare_short_grid.json", "grids of"),
    ("compare_ss_new.json", "is corner tt but"),
    ("compare_absent.json", "no such characterisation result"),
])
def test_bad_input_fails(case, message):
    with pytest.raises(CompareError, match=message):
        differences(OLD, CASES / case)


def test_main_fails_on_bad_input(capsys):
    assert compare.main([str(OLD), str(CASES / "compare_garbled.json")]) == 1
    assert "not JSON" in capsys.readouterr().err
