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
        prediction.net_caps(ring_netlist)
