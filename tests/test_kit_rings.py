"""Kit reference ring tests"""

import re
from pathlib import Path

import pytest

from cotally import kit, kit_rings, rings, spef
from cotally.kit_rings import KitRingError

CASES = Path(__file__).resolve().parent / "cases"
INPUTS = CASES / "kit_ring_inputs.toml"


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


@pytest.mark.parametrize("name", ["maj3", "th35", "xor2"])
def test_floorplan_has_the_ring_between_spare_rows_with_room_for_the_straps(name):
    _, _, _, instances = kit_rings.ring(kit_rings.references()[name])
    die, core, [(lower, east, west)] = kit_rings.floorplan(instances)
    cells = {instance: cell for cell, instance, _ in instances}
    widths = kit.widths(sorted(set(cells.values())))
    longer = max(sum(widths[cells[instance]] for group in half for instance in group) for half in (east, west))
    print(f"kit rings: ring_kit_{name} core {core[2] - core[0]:.2f} by {core[3] - core[1]:.2f} um "
          f"for a half-loop of {longer:.2f} um")
    assert lower == 1
    assert (core[3] - core[1]) / kit_rings.ROW == pytest.approx(4)
    assert core[1] / kit_rings.ROW == pytest.approx(round(core[1] / kit_rings.ROW))
    assert core[2] - core[0] >= max(kit_rings.MINIMUM_SPAN, longer / rings.LOOP_SHARE)


@pytest.mark.parametrize("name", ["maj3", "th35", "xor2"])
def test_loop_keeps_each_stage_together_and_turns_across_the_rail(name):
    _, _, _, instances = kit_rings.ring(kit_rings.references()[name])
    [(_, east, west)] = kit_rings.stage_rows(instances)
    groups = east + west
    print(f"kit rings: ring_kit_{name} {len(east)} stages east, {len(west)} west, {len(groups[0])} cells a stage")
    assert [len(east), len(west)] == [3, 3]
    order = [instance for _, instance, _ in instances]
    for stage, group in enumerate(groups):
        assert group == [instance for instance in order if instance.startswith(f"kit_{name}_stage_{stage}_")]

    # Each stage drives the next, so the east row's last stage feeds the west row's first
    pins = {instance: pins for _, instance, pins in instances}
    for stage, (group, following) in enumerate(zip(groups, groups[1:])):
        for cells in (group, following):
            assert f"kit_{name}_y_{stage}" in {net for instance in cells for net in pins[instance].values()}


def test_stage_nets_hold_the_inner_nets_and_leave_out_ties_and_enable():
    module, enable, out, instances = kit_rings.ring(kit_rings.references(INPUTS)["maj3"])
    nets = kit_rings.stage_nets(instances, enable)
    print(f"kit rings: {module} stage nets {' '.join(nets)}")
    assert sorted(nets) == sorted(["kit_maj3_loop"] + [f"kit_maj3_{stage}_0" for stage in range(6)]
                                  + [f"kit_maj3_y_{stage}" for stage in range(6)])
    assert not {enable, out, "kit_maj3_hi", "kit_maj3_lo"} & set(nets)


def test_wire_summary_of_the_kit_stage_nets():
    module, enable, _, instances = kit_rings.ring(kit_rings.references(INPUTS)["xor2"])
    mean, largest, count = spef.wire_summary(CASES / "kit_rings_wire.spef", kit_rings.stage_nets(instances, enable))
    print(f"kit rings: {module} stage wire mean {mean * 1e3:.3f} fF, largest {largest * 1e3:.3f} fF, {count} nets")
    assert (mean, largest, count) == (pytest.approx(2e-3), pytest.approx(4e-3), 7)


def test_write_gives_the_flow_its_floorplan_and_loops(tmp_path):
    module = kit_rings.write("xor2", tmp_path)
    settings = dict(re.findall(r"^export (\w+) = (.*)$", (tmp_path / f"{module}.mk").read_text(), re.M))
    assert sorted(settings) == ["CORE_AREA", "DIE_AREA", "RING_LOOPS"]
    loops = Path(settings["RING_LOOPS"]).read_text()
    print(f"kit rings: {module} loops\n{loops}")
    assert "1 {{kit_xor2_stage_0_u0} {kit_xor2_stage_1_u0} {kit_xor2_stage_2_u0}} " \
           "{{kit_xor2_stage_3_u0} {kit_xor2_stage_4_u0} {kit_xor2_stage_5_u0}}" in loops


def test_schematic_takes_the_kit_port_order():
    module, enable, out, instances = kit_rings.ring(kit_rings.references(INPUTS)["maj3"])
    text = kit_rings.schematic(module, enable, out, instances)
    assert f".SUBCKT {module} {enable} {out} VDD VSS" in text
    assert "xkit_maj3_stage_0_2 kit_maj3_y_0 kit_maj3_hi kit_maj3_loop kit_maj3_0_0 VDD VSS sg13g2_o21ai_1" in text
    broken = [(cell, name, {pin: net for pin, net in pins.items() if pin != "B1"}) for cell, name, pins in instances]
    with pytest.raises(KitRingError, match="leaves B1"):
        kit_rings.schematic(module, enable, out, broken)


def test_live_input_and_side_state_come_from_the_study_table(tmp_path):
    table = tmp_path / "ring_inputs.toml"
    table.write_text('[th35]\ncell = {pin = "A", sides = {B = 1, C = 1, D = 0, E = 0}}\n'
                     'kit = {reference = "cot_th35_1_ref_delay", pin = "E", sides = {A = 1, B = 0, C = 1, D = 0}}\n')
    reference = kit_rings.references(table)["th35"]
    print(f"kit rings: th35 through {reference.pin} with {reference.side}")
    assert reference.pin == "E" and reference.side == {"A": 1, "B": 0, "C": 1, "D": 0}
    _, _, _, instances = kit_rings.ring(reference)
    netlist = reference.netlist()
    live = {pin for cell, name, pins in netlist.instances for pin, net in pins.items() if net == "E"}
    first = {pin for cell, name, pins in instances if "_stage_1_" in name for pin, net in pins.items()
             if net == "kit_th35_y_0"}
    assert first == live


def test_missing_or_garbled_study_table_fails(tmp_path):
    with pytest.raises(KitRingError, match="no table of ring inputs"):
        kit_rings.references(tmp_path / "none.toml")
    table = tmp_path / "ring_inputs.toml"
    table.write_text('[maj3]\nkit = {pin = "A", sides = {B = 1}}\n')
    with pytest.raises(KitRingError, match="missing or unreadable"):
        kit_rings.references(table)
    table.write_text('[maj3\n')
    with pytest.raises(KitRingError, match="missing or unreadable"):
        kit_rings.references(table)
