"""Stick compiler tests"""

from pathlib import Path

import klayout.db as db
import pytest

from cotally import stick, template
from cotally.stick import StickError

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
CELLS = TESTS.parent / "cells"
STICKS = sorted(CELLS.glob("*.stick"))


@pytest.fixture(scope="module")
def row_template():
    return template.load()


# Committed cells

def test_committed_sticks_exist():
    assert {path.stem for path in STICKS} >= {"cot_inv_1", "cot_tap", "cot_maj3_1"}


@pytest.mark.parametrize("path", STICKS, ids=[path.stem for path in STICKS])
def test_committed_stick_builds(path, row_template, tmp_path):
    target = stick.build(path, row_template, tmp_path)
    assert target == tmp_path / f"{path.stem}.gds"
    layout = db.Layout()
    layout.read(str(target))
    assert layout.cell(path.stem) is not None


# Bad stick files

@pytest.mark.parametrize("name, line, text", [
    ("stick_unknown_token", 8, "unknown token 'Y*'"),
    ("stick_ragged", 8, "ragged column: 5 tokens where line 7 has 3"),
    ("stick_undefined_net", 11, "undefined net 'Z'"),
    ("stick_undefined_pin", 4, "undefined net 'Z'"),
    ("stick_even_tokens", 7, "odd number of tokens"),
])
def test_bad_stick_fails_at_its_line(name, line, text):
    path = CASES / f"{name}.stick"
    with pytest.raises(StickError) as error:
        stick.parse(path)
    message = str(error.value)
    assert message.startswith(f"{path}:{line}: ")
    assert text in message


def test_missing_stick_fails_at_line_zero(tmp_path):
    path = tmp_path / "absent.stick"
    with pytest.raises(StickError) as error:
        stick.parse(path)
    assert str(error.value) == f"{path}:0: no such stick file"


def test_build_of_bad_stick_fails_before_writing(row_template, tmp_path):
    with pytest.raises(StickError):
        stick.build(CASES / "stick_ragged.stick", row_template, tmp_path)
    assert not list(tmp_path.iterdir())
