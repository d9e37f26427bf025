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


# Two nMOS rows under a stepped NWell

TWO_ROWS = """cell two_rows
sites 8
pins VDD VSS
step 0.62 3.22
n2 0.69 :  .    .    .    .    VDD  A    VSS  .    .
n 0.69  :  .    .    .    .    VSS  A    VDD  .    .
wire A 1.665 : 5|
wire VDD 0.63 : 6 8!
wire VSS 2.60 metal2 : 6+ 2!
"""


def two_rows(tmp_path, text=TWO_ROWS):
    path = tmp_path / "two_rows.stick"
    path.write_text(text)
    return path


def region(layout, layer):
    cell = layout.top_cell()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def test_step_raises_nwell_and_keeps_psd_strip(row_template, tmp_path):
    layout = db.Layout()
    layout.read(str(stick.build(two_rows(tmp_path), row_template, tmp_path)))
    nwell = region(layout, (31, 0))
    psd = region(layout, (14, 0))
    # Sample the well and the implant over the step and beside it
    assert nwell.interacting(db.Region(db.Box(2000, 2000, 2010, 2010))).is_empty()
    assert not nwell.interacting(db.Region(db.Box(2000, 2700, 2010, 2710))).is_empty()
    assert not nwell.interacting(db.Region(db.Box(300, 1400, 310, 1410))).is_empty()
    assert psd.interacting(db.Region(db.Box(2000, 2000, 2010, 2010))).is_empty()
    assert not psd.interacting(db.Region(db.Box(2000, 2700, 2010, 2710))).is_empty()


def test_upper_row_contacts_sit_on_track_210(row_template, tmp_path):
    layout = db.Layout()
    layout.read(str(stick.build(two_rows(tmp_path), row_template, tmp_path)))
    middles = {(box.bottom + box.top) // 2 for box in (p.bbox() for p in region(layout, (6, 0)).each())
               if box.bottom > 1630}
    assert middles == {2100}


def test_riser_and_rail_drop_join_their_nets(row_template, tmp_path):
    layout = db.Layout()
    layout.read(str(stick.build(two_rows(tmp_path), row_template, tmp_path)))
    metal1 = region(layout, (8, 0))
    # The riser joins the gate contact at 1.30 to the wire at 1.665
    x = 330 + 5 * 255
    assert not metal1.interacting(db.Region(db.Box(x - 10, 1290, x + 10, 1680))).is_empty()
    assert len(list(metal1.interacting(db.Region(db.Box(x - 10, 1290, x + 10, 1300))).each())) == 1
    assert len(list(region(layout, (19, 0)).each())) == 2


@pytest.mark.parametrize("text, line, message", [
    (TWO_ROWS.replace("step 0.62 3.22\n", ""), 4, "an n2 row needs a step line"),
    (TWO_ROWS.replace("step 0.62 3.22", "step 0.40 3.22"), 4, "0.62 um from each side"),
    (TWO_ROWS.replace("step 0.62 3.22", "step 1.00 3.22"), 5, "closer than 0.31 to the step"),
    (TWO_ROWS.replace("n2 0.69", "n2 0.80"), 5, "does not fit the zone 1.63 to 2.32"),
    (TWO_ROWS.replace("wire VDD 0.63 : 6 8!", "wire A 0.63 : 8!"), 8, "only VSS and VDD drop to a rail"),
    (TWO_ROWS.replace("wire A 1.665 : 5|", "wire A 1.665 metal2 : 5|"), 7, "only a Metal1 wire rises"),
])
def test_bad_two_row_stick_fails_at_its_line(row_template, tmp_path, text, line, message):
    path = two_rows(tmp_path, text)
    with pytest.raises(StickError) as error:
        stick.build(path, row_template, tmp_path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)
