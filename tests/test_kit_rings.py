"""Kit reference ring tests"""

import pytest

from cotally import kit_rings
from cotally.kit_rings import KitRingError


@pytest.mark.parametrize("name", ["maj3", "th35", "xor2"])
def test_ring_has_six_references_and_a_nand2_enable(name):
    module, enable, out, instances = kit_rings.ring(kit_rings.references()[name])
    print(f"kit rings: {module} with {len(instances)} instances")
    enables = [(cell, pins) for cell, instance, pins in instances if instance.endswith("_enable_stage")]
    assert [cell for cell, _ in enables] == ["sg13g2_nand2_1"]
    nand = enables[0][1]
    assert nand["A"] == enable and nand["B"] == f"kit_{name}_y_5" and nand["Y"] == f"kit_{name}_loop"

    # Every stage's output drives the next stage's live input A, and the ties hold the side inputs
    outputs = {f"kit_{name}_y_{stage}" for stage in range(6)}
    driven = {net for _, _, pins in instances for pin, net in pins.items() if net in outputs and pin not in ("X", "Y")}
    assert driven == outputs


def test_even_stage_count_fails():
    with pytest.raises(KitRingError, match="odd count"):
        kit_rings.ring(kit_rings.references()["maj3"], 6)


def test_floorplan_is_one_kit_row_with_room_for_the_straps():
    _, _, _, instances = kit_rings.ring(kit_rings.references()["xor2"])
    die, core = kit_rings.floorplan(instances)
    assert core[3] - core[1] == pytest.approx(kit_rings.ROW)
    assert core[2] - core[0] >= kit_rings.MINIMUM_SPAN
    assert core[1] / kit_rings.ROW == pytest.approx(round(core[1] / kit_rings.ROW))


def test_schematic_takes_the_kit_port_order():
    module, enable, out, instances = kit_rings.ring(kit_rings.references()["maj3"])
    text = kit_rings.schematic(module, enable, out, instances)
    assert f".SUBCKT {module} {enable} {out} VDD VSS" in text
    assert "xkit_maj3_stage_0_2 kit_maj3_y_0 kit_maj3_hi kit_maj3_loop kit_maj3_0_0 VDD VSS sg13g2_o21ai_1" in text
    broken = [(cell, name, {pin: net for pin, net in pins.items() if pin != "B1"}) for cell, name, pins in instances]
    with pytest.raises(KitRingError, match="leaves B1"):
        kit_rings.schematic(module, enable, out, broken)
