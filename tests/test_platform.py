"""OpenROAD platform parts"""

import re

import pytest

from cotally import platform, template
from cotally.platform import PlatformError

ROOT = template.ROOT


@pytest.fixture(scope="module")
def row():
    return template.load()


# Tracks from the template

def test_tracks_follow_the_template(row):
    text = platform.make_tracks(row)
    print(text)
    metal2 = re.search(r"make_tracks Metal2 -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)", text)
    assert [float(value) for value in metal2.groups()] == [0.24, 0.48, 0.0, 0.42]
    assert {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"} <= set(re.findall(r"make_tracks (Metal\d)", text))


def test_tracks_move_with_the_template(row, tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(template.TEMPLATE.read_text().replace("vertical_offset = 0.24", "vertical_offset = 0.0"))
    assert "-x_offset 0 -x_pitch 0.48" in platform.make_tracks(template.load(path))


# Supply grid and taps

def test_followpins_are_the_rails(row):
    text = platform.pdn(row)
    stripe = re.search(r"add_pdn_stripe .*-layer \{(\S+)\} -width \{(\S+)\} -pitch \{(\S+)\}", text)
    assert stripe.groups() == ("Metal1", "0.3", "5.88")
    assert "-followpins" in text


def test_taps_stay_inside_the_tap_pitch(row):
    distance = float(re.search(r"-distance (\S+)", platform.tapcell(row))[1])
    assert 2 * distance <= row.taps.max_pitch
    assert "-tapcell_master cot_tap" in platform.tapcell(row)


# Merged LEF

def test_merged_lef_holds_site_and_macros():
    text = platform.merged_lef(ROOT / "lef", ["cot_inv_1", "cot_tap"])
    assert text.count("SITE cotally7t\n") == 1
    assert "MACRO cot_inv_1" in text and "MACRO cot_tap" in text
    assert text.rstrip().endswith("END LIBRARY")
    assert text.count("VERSION") == 1


def test_merged_lef_refuses_a_missing_cell():
    with pytest.raises(PlatformError, match="nokit_cell.lef: no LEF"):
        platform.merged_lef(ROOT / "lef", ["cot_inv_1", "nokit_cell"])


def test_merged_lef_refuses_a_missing_site(tmp_path):
    with pytest.raises(PlatformError, match="no site LEF"):
        platform.merged_lef(tmp_path, ["cot_inv_1"])
