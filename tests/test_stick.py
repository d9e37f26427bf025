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
shift 0 0.30
n2 0.69 :  .    .    .    .    VDD  A    VSS  .    .
n 0.69  :  .    .    .    .    VSS  A    VDD  .    .
wire A 1.665 : 5|
wire VDD 2.69 : 6+ 6!
wire VSS 2.10 : 6 8!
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
    x = 630 + 5 * 255
    assert not metal1.interacting(db.Region(db.Box(x - 10, 1290, x + 10, 1680))).is_empty()
    assert len(list(metal1.interacting(db.Region(db.Box(x - 10, 1290, x + 10, 1300))).each())) == 1
    assert len(list(region(layout, (19, 0)).each())) == 2


@pytest.mark.parametrize("text, line, message", [
    (TWO_ROWS.replace("step 0.62 3.22\n", ""), 5, "an n2 row needs a step line"),
    (TWO_ROWS.replace("step 0.62 3.22", "step 0.40 3.22"), 4, "0.62 um from each side"),
    (TWO_ROWS.replace("step 0.62 3.22", "step 1.30 3.22"), 6, "closer than 0.31 to the step"),
    (TWO_ROWS.replace("n2 0.69", "n2 0.80"), 6, "does not fit the zone 1.63 to 2.32"),
    (TWO_ROWS.replace("wire VSS 2.10 : 6 8!", "wire A 0.63 : 8!"), 10, "only VSS and VDD drop to a rail"),
    (TWO_ROWS.replace("wire A 1.665 : 5|", "wire A 1.68 metal3 : 5|"), 8, "only a Metal1 wire rises"),
])
def test_bad_two_row_stick_fails_at_its_line(row_template, tmp_path, text, line, message):
    path = two_rows(tmp_path, text)
    with pytest.raises(StickError) as error:
        stick.build(path, row_template, tmp_path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)


# Pin-access rule

def rule_case(tmp_path, text, name=None):
    path = tmp_path / (name or f"{text.split()[1]}.stick")
    path.write_text(text)
    return path


def refused(row_template, path, line, text):
    with pytest.raises(StickError) as error:
        stick.build(path, row_template, path.parent)
    message = str(error.value)
    print(f"stick: {path.name} refused: {message[len(str(path)) + 1:]}")
    assert message.startswith(f"{path}:{line}: ")
    assert text in message


def built(row_template, path, out, report=None):
    target = stick.build(path, row_template, out, report)
    print(f"stick: {path.name} built{': ' + report[0] if report else ''}")
    layout = db.Layout()
    layout.read(str(target))
    return layout


def boxes(layout, layer):
    return sorted((piece.bbox() for piece in region(layout, layer).each()), key=lambda box: (box.left, box.bottom))


# Drop from column 2 to track 1
JOG = """cell jog
sites 3
pins VDD VSS
p 1.03 :  VDD  A    Y
n 0.40 :  Y    A    VSS
wire Y 0.98 : 0 2+
"""


@pytest.mark.parametrize("gate", ["", "length 1 0.155\n"], ids=["jog_0.120", "jog_0.145"])
def test_drop_within_jog_lands_on_track(row_template, tmp_path, gate):
    layout = built(row_template, rule_case(tmp_path, JOG + gate), tmp_path)
    vias = boxes(layout, (19, 0))
    assert len(vias) == 2
    assert {box.center().x for box in vias} == {720}


def test_drop_beyond_jog_is_refused(row_template, tmp_path):
    # Lengthen gate 1, which moves column 2 to x 0.87
    path = rule_case(tmp_path, JOG + "length 1 0.16\n")
    refused(row_template, path, 6, "the drop of Y at x 0.870 is 0.150 um from track 1, more than the 0.145 um")


def test_pin_without_free_track_is_refused(row_template, tmp_path):
    text = JOG.replace("pins VDD VSS", "pins A VDD VSS") + "wire A 1.38 : 1\n"
    refused(row_template, rule_case(tmp_path, text), 3,
            "pin A has no access point: its Metal1 crosses no vertical track free of the cell's Metal2")


def test_metal2_hop_on_named_track_is_refused(row_template, tmp_path):
    text = JOG.replace("pins VDD VSS", "pins A VDD VSS") + "wire A 1.38 : 1 v1\n"
    refused(row_template, rule_case(tmp_path, text), 6,
            "Metal2 of the cell stands on track 1, which pin A needs (line 7)")


# Two gate pins
GATES = """cell gates
sites 4
pins A B VDD VSS
p 0.60 :  VDD  A    VDD  B    VDD
n 0.40 :  VSS  A    VSS  B    VSS
wire A 1.26 : 1
wire B 1.68 : 3 v2
"""


def test_short_pin_takes_one_access_point(row_template, tmp_path):
    layout = built(row_template, rule_case(tmp_path, GATES), tmp_path)
    probe = db.Region(db.Box(719, 1259, 721, 1261))
    pins = [piece.bbox() for piece in region(layout, (8, 2)).interacting(probe).each()]
    assert len(pins) == 1
    assert 240 < pins[0].left < 720 < pins[0].right < 1200


def test_pin_via_beside_other_net_is_refused(row_template, tmp_path):
    # Put B's landing 0.18 um over A's wire. A Via1 on A at y 1.26 has Metal1 0.21 um high, which then comes to
    # 0.155 um of B.
    text = GATES.replace("wire B 1.68 : 3 v2", "wire B 1.625 : 3@4 v1")
    refused(row_template, rule_case(tmp_path, text), 3,
            "pin A has 0 access point(s) for a Via1, but its Metal1 crosses 1 free tracks, so it needs 1")


def test_long_pin_with_one_access_point_is_refused(row_template, tmp_path):
    text = GATES.replace("wire A 1.26 : 1", "wire A 1.26 : 1 v2").replace("wire B 1.68 : 3 v2", "wire B 1.625 : 3@4 v1")
    refused(row_template, rule_case(tmp_path, text), 3,
            "pin A has 1 access point(s) for a Via1, but its Metal1 crosses 2 free tracks, so it needs 2")


# Drops from both nMOS rows
PAIRS = """cell pairs
sites 8
pins VDD VSS
shift 0 0.18
step 0.80 3.20
n2 0.69 :  .    .    .    .    VDD  A    Q    B    Q
n 0.69  :  .    .    .    .    VSS  A    P    B    P
wire P 1.26 metal3 : 6+ 8+
wire Q 2.10 metal3 : 6+ 8+
"""


def test_drops_to_distant_lines_share_a_track(row_template, tmp_path):
    layout = built(row_template, rule_case(tmp_path, PAIRS), tmp_path)
    lane = db.Region(db.Box(2159, 0, 2161, 2940))
    drops = sorted((piece.bbox() for piece in region(layout, (10, 0)).interacting(lane).each()), key=lambda box: box.bottom)
    assert len(drops) == 2
    assert drops[1].bottom - drops[0].top >= 210
    assert all(box.width() == 200 and box.area() >= 144000 for box in drops)


def test_drops_to_neighbouring_lines_are_refused(row_template, tmp_path):
    path = rule_case(tmp_path, PAIRS.replace("wire Q 2.10", "wire Q 1.68"))
    refused(row_template, path, 8, "is closer than 0.21 um to other Metal2")


def test_via2_landing_on_named_track_is_refused(row_template, tmp_path):
    text = PAIRS.replace("pins VDD VSS", "pins A VDD VSS").replace("wire Q 2.10 metal3 : 6+ 8+", "wire A 1.47 : 5 v4")
    refused(row_template, rule_case(tmp_path, text), 8,
            "the Via2 landing of P stands on track 4, which pin A needs (line 9)")


@pytest.mark.parametrize("y", ["1.47", "2.94"])
def test_metal3_off_cell_lines_is_refused(row_template, tmp_path, y):
    path = rule_case(tmp_path, PAIRS.replace("wire P 1.26", f"wire P {y}"))
    refused(row_template, path, 8, f"Metal3 at {y} is off the horizontal tracks inside the cell")


def test_metal2_strap_is_refused(row_template, tmp_path):
    path = rule_case(tmp_path, PAIRS.replace("wire P 1.26 metal3", "wire P 1.26 metal2"))
    refused(row_template, path, 8, "a Metal2 strap breaks the pin-access rule")


def test_cell_drawn_before_keeps_its_metal2_strap(row_template, tmp_path):
    assert "cot_xor2_1.stick" in row_template.pin_access.drawn_before
    path = rule_case(tmp_path, PAIRS.replace("wire P 1.26 metal3", "wire P 1.26 metal2"), "cot_xor2_1.stick")
    report = []
    layout = built(row_template, path, tmp_path, report)
    assert report == ["pairs is drawn before the pin-access rule"]

    # Sample the strap between its two columns
    strap = region(layout, (10, 0)).interacting(db.Region(db.Box(2299, 1259, 2301, 1261)))
    assert strap.count() == 1


def test_summary_counts_own_tracks_and_metal3_lines(row_template, tmp_path):
    # Columns 6 and 8 stand at 0.51 + 0.255 * column = 2.04 and 2.55 um, so their drops take tracks 4 (2.16) and
    # 5 (2.64); the shift moves every column by 0.18.
    report = []
    built(row_template, rule_case(tmp_path, PAIRS), tmp_path, report)
    assert report == ["pairs takes 2 of 8 vertical tracks for its own Metal2 (4 5) and 2 Metal3 lines (1.26 2.1)"]


# Pin row between two straps
CHANNEL = """cell channel
sites 8
pins A B VDD VSS
step 0.62 3.22
n2 0.69 :  .    .    .    .    Q    A    VDD  B    Q
n 0.40  :  .    .    .    .    P    A    VSS  B    P
wire P 0.945 : 4 8
wire A 1.31 : v0 5
wire B 1.31 : 7 v7
wire Q 1.675 : 4 8
"""


def test_channel_fits_one_pin_row_and_two_straps(row_template, tmp_path):
    layout = built(row_template, rule_case(tmp_path, CHANNEL), tmp_path)

    # Cut the channel at x 1.60
    cut = region(layout, (8, 0)) & db.Region(db.Box(1595, 665, 1605, 1950))
    lines = sorted((piece.bbox() for piece in cut.each()), key=lambda box: box.bottom)
    assert len(lines) == 3
    edges = [665] + [value for box in lines for value in (box.bottom, box.top)] + [1950]
    assert all(upper - lower >= 180 for lower, upper in zip(edges[::2], edges[1::2]))


def test_channel_refuses_two_pin_rows(row_template, tmp_path):
    path = rule_case(tmp_path, CHANNEL.replace("wire B 1.31", "wire B 1.47"))
    refused(row_template, path, 10, "the channel between the nMOS rows is 1.285 um high, but its 4 Metal1 lines "
            "(at 0.945, 1.31, 1.47, 1.675) need 1.640 um")


def test_channel_refuses_two_contact_lower_pads(row_template, tmp_path):
    path = rule_case(tmp_path, CHANNEL.replace("n 0.40 ", "n 0.69 "))
    refused(row_template, path, 10, "the channel between the nMOS rows is 1.020 um high, but its 3 Metal1 lines "
            "(at 0.945, 1.31, 1.675) need 1.250 um")


def test_maj3_takes_eleven_tracks(row_template, tmp_path):
    report = []
    layout = built(row_template, CELLS / "cot_maj3_1.stick", tmp_path, report)
    assert layout.cell("cot_maj3_1") is not None
    assert report[0].startswith("cot_maj3_1 takes 11 of 25 vertical tracks for its own Metal2")
