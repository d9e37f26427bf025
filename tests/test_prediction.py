"""Ring prediction tests"""

from pathlib import Path

import pytest

from cotally import prediction, rings
from cotally.prediction import PredictionError

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "prediction_ring.lib"
WIRE = 0.01


@pytest.fixture(scope="module")
def ring():
    _, text = rings.standalone("cot_maj3_1", 3)
    return text


def wires(text):
    nets = {net for _, pins in prediction.instances(text).values() for net in pins.values()}
    return {net: WIRE for net in nets}


def test_three_stage_ring_period_worked_out_from_the_tables(ring):
    # Every rising net carries its wire and one A or A_N pin of 2 fF; y_2 drives the output buffer's 3 fF too
    load = {"y": WIRE + 0.002, "y_2": WIRE + 0.002 + 0.003}
    slew = {"y_n": 0.04 + 3 * load["y"], "y_0": 0.04 + 3 * load["y"], "y_1": 0.04 + 3 * load["y"],
            "y_2": 0.04 + 3 * load["y_2"]}

    # A rises from y_n of the stage before and raises Y, A_N rises from y of the stage before and raises Y_N
    rises_y = sum(0.1 + 2 * load[key] + 0.5 * slew["y_n"] for key in ("y", "y", "y_2"))
    rises_y_n = sum(0.2 + 2 * load["y"] + 0.5 * slew[key] for key in ("y_2", "y_0", "y_1"))
    expected = rises_y + rises_y_n
    found = prediction.ring_period(ring, "en_maj3", LIBERTY, wires(ring))
    print(f"prediction: {found:.5f} ns from the tables, {expected:.5f} ns worked out")
    assert expected == pytest.approx(1.2825)
    assert found == pytest.approx(expected, rel=1e-9)


def test_interpolation_inside_and_past_the_grid():
    table = prediction.read_library(LIBERTY)["cot_maj3_1"][1][("A", "Y", "")].delay
    for slew, load in ((0.05, 0.02), (0.3, 0.08), (0.001, 0.0)):
        assert prediction.interpolate(table, slew, load) == pytest.approx(0.1 + 2 * load + 0.5 * slew)


def test_steps_follow_the_rising_outputs(ring):
    found = prediction.steps(ring, prediction.held_levels(ring, "en_maj3"))
    by_source = {step.source: (step.arc[1], step.target) for step in found}
    assert by_source["maj3_y_n_2"] == ("Y", "maj3_y_0")
    assert by_source["maj3_y_2"] == ("Y_N", "maj3_y_n_0")


def test_xor_stages_take_the_arcs_of_their_side_level():
    _, text = rings.standalone("cot_xor2_1", 3)
    found = prediction.steps(text, prediction.held_levels(text, "en_xor2"))
    arcs = {step.stage: step.arc for step in found if step.cell == "cot_xor2_1" and step.source.startswith("xor2_y_n")}
    assert set(arcs.values()) == {("A", "Y", "B")}


def test_a_missing_arc_fails(ring, tmp_path):
    text = LIBERTY.read_text().replace('related_pin : "A";', 'related_pin : "B";', 1)
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    with pytest.raises(PredictionError, match="no arc from A to Y"):
        prediction.ring_period(ring, "en_maj3", broken, wires(ring))


def test_a_missing_load_and_a_missing_file_fail(ring, tmp_path):
    with pytest.raises(PredictionError, match="no load for"):
        library = prediction.read_library(LIBERTY)
        prediction.period(prediction.steps(ring, prediction.held_levels(ring, "en_maj3")), library, {})
    with pytest.raises(PredictionError, match="no such Liberty file"):
        prediction.ring_period(ring, "en_maj3", tmp_path / "none.lib", wires(ring))


def test_wire_from_the_extracted_ring_less_the_cells_own(tmp_path):
    (tmp_path / "cot_inv_1.spice").write_text(".subckt cot_inv_1 A Y VDD VSS\nC0 A VSS 0.5f\nC1 Y VDD 1f\n.ends\n")
    ring_netlist = tmp_path / "ring.spice"
    ring_netlist.write_text(".subckt ring a b VDD VSS\nC0 a VSS 3f\nC1 b a 2f\nC2 b VSS 1.5e-15\n.ends\n")
    text = "module ring (a, b);\n  cot_inv_1 u0 (.A(a), .Y(b));\nendmodule\n"
    found = prediction.ring_wires(text, ring_netlist, tmp_path)
    assert found["a"] == pytest.approx(0.0045)
    assert found["b"] == pytest.approx(0.0025)
    ring_netlist.write_text("C0 a VSS 3x\n")
    with pytest.raises(PredictionError, match="unreadable value"):
        prediction.capacitors(ring_netlist)
    ring_netlist.write_text("C0 a VSS\n")
    with pytest.raises(PredictionError, match="unreadable capacitor"):
        prediction.capacitors(ring_netlist)
    with pytest.raises(PredictionError, match="no such netlist"):
        prediction.capacitors(tmp_path / "none.spice")


def coupled_ring(folder, ring):
    """The three-stage ring's nets with 6 fF to ground, 2.5 fF between the two outputs of each stage, of which
    0.5 fF is inside the cell, and 1 fF between y_0 and y_n_1 of different stages"""
    (folder / "cot_maj3_1.spice").write_text(".subckt cot_maj3_1 A A_N Y Y_N VDD VSS\nC0 Y Y_N 0.5f\n.ends\n")
    for cell in ("cot_tie", "cot_inv_1", "cot_buf_1"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} A Y VDD VSS\n.ends\n")
    lines = [".subckt ring_maj3 en_maj3 out_maj3 VDD VSS"]
    for stage in range(3):
        lines += [f"C{stage}a maj3_y_{stage} VSS 6f", f"C{stage}b maj3_y_n_{stage} VSS 6f",
                  f"C{stage}c maj3_y_{stage} maj3_y_n_{stage} 2.5f"]
    lines += ["C9 maj3_y_0 maj3_y_n_1 1f", "C10 maj3_stage_0/inner maj3_y_n_0 0f", ".ends"]
    path = folder / "ring.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_three_stage_ring_with_coupling_worked_out_by_hand(ring, tmp_path):
    # Each output carries 6 fF to ground, twice its 2 fF of routed coupling to the other rail of its stage and
    # one 2 fF pin; y_0 and y_n_1 add their 1 fF coupling once, and y_2 the output buffer's 3 fF pin
    load = {"y_0": 0.013, "y_1": 0.012, "y_2": 0.015, "y_n_0": 0.012, "y_n_1": 0.013, "y_n_2": 0.012}
    slew = {net: 0.04 + 3 * value for net, value in load.items()}
    steps = [("y_n_2", "y_0", 0.1), ("y_0", "y_n_1", 0.2), ("y_n_1", "y_2", 0.1), ("y_2", "y_n_0", 0.2),
             ("y_n_0", "y_1", 0.1), ("y_1", "y_n_2", 0.2)]
    expected = sum(base + 2 * load[target] + 0.5 * slew[source] for source, target, base in steps)
    wire = prediction.ring_wires(ring, coupled_ring(tmp_path, ring), tmp_path)
    found = prediction.ring_period(ring, "en_maj3", LIBERTY, wire)
    print(f"prediction: {found:.5f} ns with coupling, {expected:.5f} ns worked out by hand")
    assert wire["maj3_y_0"] == pytest.approx(0.011) and wire["maj3_y_n_2"] == pytest.approx(0.010)
    assert expected == pytest.approx(1.2895)
    assert found == pytest.approx(expected, rel=1e-9)


def test_coupling_is_kept_between_nets_and_inner_nodes_are_ground(ring, tmp_path):
    found = prediction.routed(ring, coupled_ring(tmp_path, ring), tmp_path)
    assert found[("maj3_y_0", "maj3_y_n_0")] == pytest.approx(0.002)
    assert found[("maj3_y_0", "maj3_y_n_1")] == pytest.approx(0.001)
    assert found[("0", "maj3_y_0")] == pytest.approx(0.006)
    assert all(prediction.GROUND in key or "maj3" in key[0] for key in found)
