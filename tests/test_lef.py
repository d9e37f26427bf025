"""LEF abstract tests"""

import klayout.db as db
import pytest

from cotally import lef, library, stick, template
from cotally.lef import LefError

PORTS = ["A", "Y", "VDD", "VSS"]


@pytest.fixture(scope="module")
def row_template():
    return template.load()


@pytest.fixture(scope="module")
def inverter():
    return library.load()["cot_inv_1"]


@pytest.fixture(scope="module")
def inverter_lef(row_template, inverter, tmp_path_factory):
    # Compile a fresh GDS
    folder = tmp_path_factory.mktemp("gds")
    gds = stick.build(template.ROOT / "cells" / "cot_inv_1.stick", row_template, folder)
    return lef.macro(gds, inverter, row_template)


def pin_names(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]


# Macro from a fresh GDS

def test_macro_size_is_three_sites_by_row_height(inverter_lef):
    assert "  SIZE 1.440 BY 2.940 ;" in inverter_lef.splitlines()


def test_macro_sits_on_cotally7t(inverter_lef):
    assert "  SITE cotally7t ;" in inverter_lef.splitlines()


def test_macro_has_one_pin_per_port(inverter_lef):
    assert sorted(pin_names(inverter_lef)) == sorted(PORTS)


@pytest.mark.parametrize("port", PORTS)
def test_pin_has_metal1_rectangles(inverter_lef, port):
    block = inverter_lef.split(f"  PIN {port}\n", 1)[1].split(f"  END {port}\n", 1)[0]
    assert "LAYER Metal1 ;" in block
    assert "RECT " in block


# Broken input

def test_gds_without_prboundary_fails(row_template, inverter, tmp_path):
    # Write one Metal1 box and no outline
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cot_inv_1")
    cell.shapes(layout.layer(*row_template.layer("Metal1"))).insert(db.Box(0, 0, 1440, 300))
    gds = tmp_path / "cot_inv_1.gds"
    layout.write(str(gds))
    with pytest.raises(LefError, match="has no prBoundary"):
        lef.macro(gds, inverter, row_template)


def test_missing_gds_fails_with_lef_error(row_template, inverter, tmp_path):
    gds = tmp_path / "absent.gds"
    with pytest.raises(LefError, match="absent.gds"):
        lef.macro(gds, inverter, row_template)
