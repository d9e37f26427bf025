"""Row template tests"""

from pathlib import Path

import pytest

from cotally import template
from cotally.template import TemplateError

CASES = Path(__file__).resolve().parent / "cases"


def load_case(name):
    return template.load(CASES / f"template_{name}.toml")


# Committed template

def test_committed_template_loads():
    loaded = template.load()
    assert loaded.row.site == "cotally7t"
    assert loaded.rails.width == 0.30


def test_committed_active_to_side_at_psd_rule_passes():
    loaded = template.load(template.TEMPLATE)
    assert loaded.edges.active_to_side == loaded.rules.psd_over_pactive == 0.18


def test_committed_nwell_bottom_at_nwell_space_passes():
    loaded = template.load(template.TEMPLATE)
    assert loaded.nwell.bottom == 1.30
    assert loaded.nwell.bottom - loaded.nmos.top == pytest.approx(loaded.rules.nwell_to_nactive)


# Structure and types

def test_missing_key_fails_naming_rails_width():
    with pytest.raises(TemplateError, match=r"missing key rails\.width"):
        load_case("rails_width_missing")


def test_missing_table_fails_naming_rails():
    with pytest.raises(TemplateError, match=r"missing table \[rails\]"):
        load_case("rails_table_missing")


def test_text_for_number_fails():
    with pytest.raises(TemplateError, match=r"rails\.width must be a number"):
        load_case("rails_width_text")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(TemplateError, match="no such template file") as error:
        template.load(path)
    assert str(error.value).startswith(str(path))


# Kit rules at their limits

def test_rails_width_033_crowds_first_track():
    with pytest.raises(TemplateError, match=r"rails\.width 0\.33 leaves less than the Metal1 space"):
        load_case("rails_too_wide")


def test_rails_width_032_fits_first_track():
    assert load_case("rails_widest").rails.width == 0.32


def test_active_to_side_0175_fails():
    with pytest.raises(TemplateError, match=r"edges\.active_to_side 0\.175 is under the pSD"):
        load_case("active_too_near_side")


def test_nwell_bottom_1295_too_near_nmos_active_fails():
    with pytest.raises(TemplateError, match=r"nwell\.bottom is 0\.305 from the nMOS active"):
        load_case("nwell_too_low")


@pytest.mark.parametrize("name", ["rails_too_wide", "active_too_near_side", "nwell_too_low"])
def test_rule_case_breaks_one_rule_only(name):
    with pytest.raises(TemplateError) as error:
        load_case(name)
    assert ";" not in str(error.value)
