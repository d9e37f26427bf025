"""Equal-load comparison tests"""

import json
from pathlib import Path

import pytest

from cotally import characterise, equal_load
from cotally.equal_load import CompareError

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
BUILT = TESTS.parent / "build" / "compare" / "equal_load.json"


@pytest.fixture(scope="module")
def corner():
    return next(corner for corner in characterise.corners() if corner.name == "tt")


# Netlists

def test_mapped_netlist_reads_its_instances():
    netlist = equal_load.read_netlist(CASES / "netlist_not_maj3.v", "cot_maj3_1_ref_area")
    print(f"equal load: {netlist}")
    assert netlist.inputs == ["A", "B", "C"] and netlist.output == "Y"
    assert netlist.cells() == ["sg13g2_a21o_1", "sg13g2_o21ai_1"]
    assert netlist.nets() == ["_0_"]


@pytest.mark.parametrize("case, name, message", [
    ("netlist_assign.v", "cot_maj3_1_ref_area", "assign statement"),
    ("netlist_garbled.v", "cot_maj3_1_ref_area", "unreadable connections"),
    ("netlist_not_maj3.v", "nokit_module", "no module nokit_module"),
    ("netlist_absent.v", "cot_maj3_1_ref_area", "no such netlist"),
])
def test_bad_netlists_fail(case, name, message):
    with pytest.raises(CompareError, match=message):
        equal_load.read_netlist(CASES / case, name)


# Routed wire

def test_mean_wire_in_either_unit():
    for case in ("spef_pf.spef", "spef_ff.spef"):
        mean, count = equal_load.mean_wire(CASES / case)
        assert count == 3
        assert mean == pytest.approx(0.005)


@pytest.mark.parametrize("case, message", [
    ("spef_no_unit.spef", "C_UNIT"),
    ("spef_garbled.spef", "unreadable line"),
    ("spef_no_nets.spef", "no \\*D_NET"),
    ("spef_absent.spef", "no such SPEF"),
])
def test_bad_spef_fails(case, message):
    with pytest.raises(CompareError, match=message):
        equal_load.mean_wire(CASES / case)


# Second simulation

@pytest.mark.parametrize("table, simulated, passed", [
    (109.9, 100.0, True), (110.1, 100.0, False), (90.1, 100.0, True), (89.9, 100.0, False),
])
def test_crosscheck_just_inside_and_past_the_limit(table, simulated, passed):
    error, found = equal_load.crosscheck(table, simulated)
    assert found is passed
    assert error == pytest.approx((table - simulated) / simulated)


@pytest.mark.parametrize("table, simulated", [(0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0)])
def test_crosscheck_of_a_garbled_delay_fails(table, simulated):
    with pytest.raises(CompareError, match="must be positive"):
        equal_load.crosscheck(table, simulated)


def test_built_table_meets_its_second_simulation():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT}: no equal-load results; run make compare first")
    found = json.loads(BUILT.read_text())[f"tt 4fF {equal_load.CROSSCHECK[1]}"]
    for edge in ("rise", "fall"):
        error, passed = equal_load.crosscheck(found["paths"][f"A {edge}"], found["simulated"][edge])
        print(f"equal load: {equal_load.CROSSCHECK[1]} from A, output {edge}: {error * 100:+.1f}%")
        assert passed


# Edges of a transient

def values(corner, after_a, after_b, charge_a=-20e-15, charge_b=-5e-15):
    found = {"q_a": charge_a, "q_b": charge_b, "d_Y_a": 50e-12, "d_Y_b": 40e-12}
    found |= {"v_Y_a": after_a, "v_Y_b": after_b}
    return found


def test_edges_name_the_output_edge_and_take_the_load_out(corner):
    load = 0.004
    delays, energy = equal_load.edges(values(corner, 0.0, 1.2), ["Y"], "Y", corner, load)
    assert delays == {"fall": pytest.approx(0.05), "rise": pytest.approx(0.04)}
    drawn = (20e-15 + 5e-15) * 1.2
    assert energy == pytest.approx((drawn - load * 1e-12 * 1.2 ** 2) / 2 * 1e12)

    # The same with the output rising on the first edge
    delays, _ = equal_load.edges(values(corner, 1.2, 0.0), ["Y"], "Y", corner, load)
    assert delays == {"rise": pytest.approx(0.05), "fall": pytest.approx(0.04)}


def test_edges_of_an_output_short_of_a_rail_fail(corner):
    with pytest.raises(CompareError, match="not within 10% of a rail"):
        equal_load.edges(values(corner, 0.2, 1.2), ["Y"], "Y", corner, 0.004)


def test_edges_of_an_output_that_stays_fail(corner):
    with pytest.raises(CompareError, match="does not switch"):
        equal_load.edges(values(corner, 1.2, 1.2), ["Y"], "Y", corner, 0.004)


def test_edges_without_a_measure_fail(corner):
    found = values(corner, 0.0, 1.2)
    del found["q_b"]
    with pytest.raises(characterise.CharacteriseError, match="q_b is missing"):
        equal_load.edges(found, ["Y"], "Y", corner, 0.004)


def test_built_energy_meets_the_characteriser():
    kit_results = TESTS.parent / "build" / "kit" / "char" / "tt.json"
    for path in (BUILT, kit_results):
        if not path.is_file():
            pytest.fail(f"{path}: missing; run make compare first")
    energy = json.loads(BUILT.read_text())["tt 4fF sg13g2_inv_1"]["energy_pj"]

    # Take the characteriser's own rise and fall energy at the same slew and load
    data = json.loads(kit_results.read_text())
    point = data["slews"].index(equal_load.SLEW) * len(data["loads"]) + data["loads"].index(equal_load.LOADS[0])
    arc, = data["cells"]["sg13g2_inv_1"]["arcs"]
    table = (arc["tables"]["rise"]["energy"][point] + arc["tables"]["fall"]["energy"][point]) / 2
    print(f"equal load: sg13g2_inv_1 {energy * 1000:.3f} fJ a transition against {table * 1000:.3f} fJ in its tables")
    assert energy == pytest.approx(table, rel=0.10)
