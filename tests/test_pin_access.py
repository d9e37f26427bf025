"""OpenROAD pin access tests"""

import shutil
from pathlib import Path

import pytest

from cotally import library, pin_access
from cotally.pin_access import PinAccessError

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
LEF = TESTS.parent / "lef"
MAJ3_PINS = ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N"]


def test_report_reaches_every_pin():
    access = pin_access.parse((CASES / "pin_access_maj3.txt").read_text(), MAJ3_PINS)
    print(f"pin_access: {access}")
    assert access == pin_access.Access(32, ())


def test_stopped_report_names_the_pin():
    access = pin_access.parse((CASES / "pin_access_stopped.txt").read_text(), ["A", "Y"])
    print(f"pin_access: {access}")
    assert access.missing == (("N", "A"), ("FS", "A"), ("FN", "A"), ("S", "A"))
    assert not access.complete


@pytest.mark.parametrize("case, message", [
    ("pin_access_garbled.txt", "unreadable pin line 'pin cell_FS MX B_N'"),
    ("pin_access_truncated.txt", "21 pin lines for 32 pins; none for A in S"),
    ("pin_access_no_summary.txt", "0 #stdCellPinCnt lines"),
    ("pin_access_disagrees.txt", "drt counts 1 of 32 pins without access points"),
])
def test_bad_reports_fail(case, message):
    with pytest.raises(PinAccessError, match=message):
        pin_access.parse((CASES / case).read_text(), MAJ3_PINS)


def test_maj3_passes(tmp_path, capsys):
    code = pin_access.main(["--lef", str(LEF), "--out", str(tmp_path), "cot_maj3_1"])
    out = capsys.readouterr().out
    print(out, end="")
    assert code == 0
    assert out == "pin_access: cot_maj3_1: 32 pins in 4 orientations, every pin reached\n"


# Every committed cell under the pin-access rule that has a signal pin
RULED = sorted(path.stem for path in (TESTS.parent / "cells").glob("*.stick")
               if path.name not in pin_access.TEMPLATE.pin_access.drawn_before
               and library.load()[path.stem].function not in ("tap", "fill"))


@pytest.mark.parametrize("cell", RULED)
def test_cells_under_the_rule_are_reached(cell, tmp_path):
    access = pin_access.check(cell, LEF, tmp_path)
    print(f"pin_access: {pin_access.verdict(cell, access)}")
    assert access.complete and not access.missing


def test_pin_under_metal2_fails(tmp_path, capsys):
    lef = tmp_path / "lef"
    lef.mkdir()
    shutil.copy(LEF / "cotally7t.lef", lef)
    shutil.copy(CASES / "pin_access_blocked.lef", lef)
    code = pin_access.main(["--lef", str(lef), "--out", str(tmp_path / "out"), "pin_access_blocked"])
    out = capsys.readouterr().out
    print(out, end="")
    assert code == 1
    assert out.startswith("pin_access: pin_access_blocked: no access point for A in N, FS, FN, S (")


@pytest.mark.parametrize("cell, message", [
    ("cot_absent_1", "cot_absent_1.lef: no such LEF file"),
    ("cot_renamed_1", "holds no MACRO cot_renamed_1"),
])
def test_missing_cell_fails(tmp_path, cell, message):
    shutil.copy(LEF / "cotally7t.lef", tmp_path)
    shutil.copy(LEF / "cot_maj3_1.lef", tmp_path / "cot_renamed_1.lef")
    with pytest.raises(PinAccessError, match=message):
        pin_access.check(cell, tmp_path, tmp_path / "out")


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on PATH"):
        pin_access.check("cot_maj3_1", LEF, tmp_path)
