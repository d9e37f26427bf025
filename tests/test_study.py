"""Speed and area study tests"""

import json
from pathlib import Path

import pytest

from cotally import study
from cotally.study import StudyError

CASES = Path(__file__).resolve().parent / "cases" / "study"


def configuration(tmp_path, old, new):
    path = tmp_path / "study.toml"
    path.write_text((CASES / "study.toml").read_text().replace(old, new))
    return path


# Configuration

def test_reads_cells_lives_and_variants():
    found = study.load(CASES / "study.toml")
    assert found.wire == pytest.approx(0.0046)
    assert [live.pin for live in found.lives["cot_maj3_1"]] == ["A", "C"]
    assert found.lives["cot_maj3_1"][1].sides == {"A": 1, "B": 0}
    assert found.variants[0].rows == {"p 0.30": "0.40"}


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(StudyError, match="no study configuration"):
        study.load(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(StudyError):
        study.load(configuration(tmp_path, "stages = 7", "stages = = 7"))


def test_missing_entry_fails(tmp_path):
    with pytest.raises(StudyError, match="missing or unreadable"):
        study.load(configuration(tmp_path, 'stage_ns = {tt = 0.5, ss = 0.8, sf = 1.3}', ""))


def test_enable_must_be_a_side_input(tmp_path):
    with pytest.raises(StudyError, match="not a side input"):
        study.load(configuration(tmp_path, 'sides = {B = 1}, enable = "B"', 'sides = {B = 1}, enable = "A"'))


def test_even_stage_count_fails(tmp_path):
    with pytest.raises(StudyError, match="odd stage count"):
        study.load(configuration(tmp_path, "stages = 7", "stages = 6"))


def test_variant_of_unknown_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="unknown cell"):
        study.load(configuration(tmp_path, 'cell = "cot_maj3_1"\nname = "wide latch"', 'cell = "cot_th35_1"\nname = "wide latch"'))


# Variant views

def test_row_width_is_replaced_on_its_own_line():
    variant = study.load(CASES / "study.toml").variants[0]
    text = study.stick_text(variant)
    assert "p 0.40 :  .    .    .    .    VDD  Q    P" in text
    assert "p 0.60 :" in text and "n 0.40 :" in text


def test_row_width_that_no_line_has_fails():
    variant = study.load(CASES / "study.toml").variants[0]
    variant.rows = {"p 0.35": "0.40"}
    with pytest.raises(StudyError, match="0 row lines"):
        study.stick_text(variant)


def test_unknown_size_fails():
    variant = study.load(CASES / "study.toml").variants[0]
    variant.sizes = {"body_w": 0.2}
    with pytest.raises(StudyError, match="not a size"):
        study.library_text(variant)


def test_sizes_land_in_the_cell_section():
    variant = study.load(CASES / "study.toml").variants[0]
    text = study.library_text(variant)
    section = text.split("[cot_maj3_1]")[1].split("\n[")[0]
    assert "latch_w = 0.4" in section


def test_stick_without_sites_fails():
    with pytest.raises(StudyError, match="no sites line"):
        study.sites("cell x\n", "x.stick")


# Rings

def test_maj3_stage_crosses_the_rails():
    live = study.Live("A", {"B": 1, "C": 0}, "B")
    ports = "A A_N B B_N C C_N Y Y_N VDD VSS".split()
    line, outputs = study.cpl_stage("cot_maj3_1", 1, live, ("y_0", "yn_0"), ports)
    assert line == "x1 yn_0 y_0 hi lo lo hi y_1 yn_1 VDD VSS cot_maj3_1"
    assert outputs == ["y_1", "yn_1"]


def test_xor2_stage_keeps_the_rails():
    live = study.Live("A", {"B": 1}, "B")
    ports = "A A_N B B_N Y Y_N VDD VSS".split()
    line, _ = study.cpl_stage("cot_xor2_1", 0, live, ("y_6", "yn_6"), ports)
    assert line == "x0 y_6 yn_6 hi lo y_0 yn_0 VDD VSS cot_xor2_1"


def test_stage_with_an_unset_input_fails():
    live = study.Live("A", {"B": 1}, "B")
    with pytest.raises(StudyError, match="no net for C"):
        study.cpl_stage("cot_maj3_1", 0, live, ("a", "b"), "A A_N B B_N C C_N Y Y_N VDD VSS".split())


def test_ring_closes_through_a_disabled_enable_stage_on_its_own_supply():
    live = study.Live("C", {"A": 1, "B": 0}, "A")
    lines, output, probes = study.cpl_ring("cot_maj3_1", CASES / "maj3.spice", live, 3, 0.0046,
                                           CASES / "maj3.spice")
    assert lines[1] == "x_enable y_last yn_last en en_n lo hi enable_y enable_yn VDDE VSS cot_maj3_1"
    assert lines[2] == "x0 hi lo lo hi enable_yn enable_y y_0 yn_0 VDD VSS cot_maj3_1"
    assert output == "y_2" and probes == ("y_last", "enable_y")
    assert "v_close_y y_last y_2 0" in lines
    assert sum(line.startswith("c_wire_") for line in lines) == 8


def test_kit_reference_without_the_live_input_fails(tmp_path):
    live = study.Live("E", {"A": 1}, "A")
    with pytest.raises(StudyError, match="no input E"):
        study.kit_ring("cot_maj3_1_ref_area", tmp_path, live, 7, 0.0046)


# Latch write

def test_both_latch_pmos_are_widened():
    text = study.latch_scaled((CASES / "latch.spice").read_text(), 2.0)
    assert text.count("w=0.6u") == 2
    assert "X3 Y p VDD VDD sg13_lv_pmos w=0.9u" in text


def test_netlist_without_a_latch_fails():
    text = (CASES / "latch.spice").read_text().replace("X2 q p", "X2 q r")
    with pytest.raises(StudyError, match="1 latch pMOS"):
        study.latch_scaled(text, 2.0)


def test_writes_are_the_first_input_deciding_both_ways():
    first, cases = study.write_cases("cot_maj3_1")
    assert first == "A"
    assert cases == [({"B": 0, "C": 1}, True), ({"B": 0, "C": 1}, False),
                     ({"B": 1, "C": 0}, True), ({"B": 1, "C": 0}, False)]


def test_write_deck_expects_the_new_output(tmp_path):
    text, expected = study.write_deck("cot_maj3_1", CASES / "maj3.spice", corner(), 0.0046)
    assert expected == [1, 0, 1, 0]
    assert "x0 rise fall lo hi hi lo y_0 yn_0 VDD VSS cot_maj3_1" in text


def corner():
    return study.characterise.Corner("sf", "sf", 1.08, -40.0, "")


@pytest.mark.parametrize("finals, result", [([1.0, 0.05], True), ([0.97, 0.05], False), ([1.0, 0.11], False)])
def test_write_holds_within_ten_percent_of_the_rail(finals, result):
    assert study.written(finals, [1, 0], 1.08) is result


def test_write_levels_that_do_not_match_fail():
    with pytest.raises(StudyError):
        study.written([1.0], [1, 0], 1.08)


@pytest.mark.parametrize("limit", [2.3, 29.55])
def test_margin_finds_the_largest_factor_that_writes(limit):
    found = study.write_margin(lambda factor: factor <= limit)
    assert limit - study.WRITE_RESOLUTION <= found <= limit


def test_margin_is_zero_when_the_drawn_latch_fails():
    assert study.write_margin(lambda factor: factor < 0.99) == 0.0


def waves(first, second):
    times = [index * 0.1e-9 for index in range(120)]
    return {"time": times, "v(y_0)": [1.08 if time * 1e9 >= first else 0.0 for time in times],
            "v(y_1)": [0.0 if time * 1e9 >= second else 1.08 for time in times]}


@pytest.mark.parametrize("first, second, longest", [(3.05, 8.05, 7.0), (8.05, 3.05, 7.0)])
def test_write_time_is_the_slower_output(first, second, longest):
    assert study.write_time(waves(first, second), [1, 0], 1.08) == pytest.approx(longest, abs=0.11)


def test_write_time_of_an_output_that_never_switches_is_none():
    assert study.write_time(waves(3.05, 99.0), [1, 0], 1.08) is None


def test_margin_stops_at_the_largest_factor():
    assert study.write_margin(lambda factor: True) == study.WRITE_LARGEST


# Winner

def row(first, area=40.0, margin=2.0, runs=True, benches=True, drc=True):
    return {"tt_first_ps": first, "area_um2": area, "write_margin": margin, "runs": runs, "benches": benches,
            "drc": drc}


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_winner_is_the_fastest_in_either_order(names):
    rows = {names[0]: row(300.0), names[1]: row(250.0)}
    assert study.winner(rows) == names[1]


def test_winner_breaks_a_tie_by_area():
    assert study.winner({"a": row(250.0, 45.0), "b": row(250.0, 40.0)}) == "b"


def test_winner_needs_its_drawn_latch_to_write():
    rows = {"fast": row(200.0, margin=0.0), "slow": row(300.0, margin=1.0)}
    assert study.winner(rows) == "slow"


def test_winner_needs_every_corner_to_run():
    rows = {"fast": row(200.0, runs=False), "slow": row(300.0)}
    assert study.winner(rows) == "slow"


def test_winner_needs_its_swing_and_truth_rows():
    rows = {"fast": row(200.0, benches=False), "slow": row(300.0)}
    assert study.winner(rows) == "slow"


def test_winner_needs_a_clean_layout():
    rows = {"fast": row(200.0, drc=False), "slow": row(300.0)}
    assert study.winner(rows) == "slow"


def test_a_variant_held_back_does_not_win():
    rows = {"fast": row(200.0) | {"held_back": "does not route"}, "slow": row(300.0)}
    assert study.winner(rows) == "slow"


def test_no_eligible_winner_fails():
    with pytest.raises(StudyError, match="no variant"):
        study.winner({"a": row(200.0, runs=False)})


# Swing and truth rows

def test_bench_configuration_puts_the_variant_in_place_with_its_rows(tmp_path):
    variant = study.load(CASES / "study.toml").variants[0]
    folder = study.ROOT / "build" / "study" / "test"
    text, names = study.bench_configuration(variant, folder)
    assert names == ["maj3_latch_swing", "maj3_truth"]
    assert 'layout = "build/study/test/cot_maj3_1.gds"' in text
    assert text.count("[[spec]]") == 1 and text.count("[[bench]]") == 2


def test_bench_configuration_without_a_truth_row_fails(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text('include = "signoff/cotally.limits.toml"\n[[spec]]\nname = "xor2_truth"\nfigure = "truth.x"\n')
    variant = study.load(CASES / "study.toml").variants[0]
    with pytest.raises(StudyError, match="no truth row"):
        study.bench_configuration(variant, study.ROOT / "build" / "study" / "test", config)


def report(tmp_path, status, value):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"items": [{"name": "maj3_truth", "status": status}]}},
                                "figures": {"spec.maj3_truth": value}}))
    return path


@pytest.mark.parametrize("status, value, passed", [("pass", 0.0, True), ("fail", 1.0, False)])
def test_bench_rows_are_read_from_the_report(tmp_path, status, value, passed):
    assert study.bench_figures(report(tmp_path, status, value), ["maj3_truth"]) == (passed, {"maj3_truth": value})


def test_report_without_the_row_fails(tmp_path):
    with pytest.raises(StudyError, match="maj3_swing"):
        study.bench_figures(report(tmp_path, "pass", 0.0), ["maj3_truth", "maj3_swing"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(StudyError, match="no report"):
        study.bench_figures(tmp_path / "report.json", ["maj3_truth"])


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{checks")
    with pytest.raises(StudyError, match="unreadable"):
        study.bench_figures(path, ["maj3_truth"])


# Reruns

def test_an_earlier_clean_run_of_the_same_deck_is_read_again(tmp_path):
    (tmp_path / "deck.sp").write_text("deck")
    (tmp_path / "ngspice.log").write_text("RESULT 2 final 1.08\nngspice-45 done\n")
    assert study.finished(tmp_path, "deck")
    assert not study.finished(tmp_path, "another deck")
    assert study.results_of(tmp_path) == {2: {"final": 1.08}}


def test_an_unfinished_run_is_run_again(tmp_path):
    (tmp_path / "deck.sp").write_text("deck")
    (tmp_path / "ngspice.log").write_text("RESULT 2 final 1.08\n")
    assert not study.finished(tmp_path, "deck")
    assert not study.finished(tmp_path / "none", "deck")


# Second calculation

LIBERTY = study.ROOT / "lib" / "cotally_typ_1p20V_25C.lib"
MAJ3_LIVE = study.Live("A", {"B": 1, "C": 0}, "B")


def test_prediction_ring_closes_on_itself():
    text = study.ring_verilog("cot_maj3_1", MAJ3_LIVE, 3)
    assert "cot_maj3_1 stage_0 (.A(yn_2), .A_N(y_2), .Y(y_0), .Y_N(yn_0)" in text
    assert "cot_tie tie (.HI(hi), .LO(lo));" in text


def test_prediction_without_a_liberty_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no such Liberty"):
        study.predicted_stage("cot_maj3_1", MAJ3_LIVE, tmp_path / "none.lib", 0.0046, 7)


def test_hand_energy_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(LIBERTY.read_text().replace("cell (cot_maj3_1)", "cell (cot_other_1)"))
    with pytest.raises(StudyError, match="no capacitance"):
        study.hand_energy("cot_maj3_1", MAJ3_LIVE, path, 0.0046)


def test_hand_energy_grows_with_the_wire_by_its_charge():
    low = study.hand_energy("cot_maj3_1", MAJ3_LIVE, LIBERTY, 0.0046)
    high = study.hand_energy("cot_maj3_1", MAJ3_LIVE, LIBERTY, 0.0146)
    assert high - low == pytest.approx(0.01 * 1.2 ** 2 * 1e3, rel=0.05)


# Drawn rules

def drc_report(tmp_path, status, items):
    folder = tmp_path / "variant"
    (folder / "drc").mkdir(parents=True)
    (folder / "drc" / "report.json").write_text(json.dumps({"checks": {"drc": {"status": status, "items": items}}}))
    return folder


def test_drc_report_names_the_broken_rules(tmp_path, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(study, "ROOT", tmp_path)
    items = [{"name": "cot_maj3_1/Gat.d", "status": "fail"}, {"name": "cot_tap", "status": "pass"}]
    assert study.drawn_rules(drc_report(tmp_path, "fail", items), "cot_maj3_1") == (False, ["Gat.d"])


def test_clean_drc_report_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(study, "ROOT", tmp_path)
    items = [{"name": "cot_maj3_1", "status": "pass"}]
    assert study.drawn_rules(drc_report(tmp_path, "pass", items), "cot_maj3_1") == (True, [])


def test_failed_drc_without_a_rule_of_the_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(StudyError, match="without a rule"):
        study.drawn_rules(drc_report(tmp_path, "fail", [{"name": "cot_tap/LU.a", "status": "fail"}]), "cot_maj3_1")


def test_missing_drc_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(study, "ROOT", tmp_path)
    (tmp_path / "variant").mkdir()
    with pytest.raises(StudyError, match="no DRC report"):
        study.drawn_rules(tmp_path / "variant", "cot_maj3_1")


def test_a_run_that_failed_is_run_again(tmp_path):
    (tmp_path / "deck.sp").write_text("deck")
    (tmp_path / "ngspice.log").write_text("Error: Transient solution failed\nngspice-45 done\n")
    assert not study.finished(tmp_path, "deck")


# The study's figures against a second calculation

RESULTS = study.ROOT / "doc" / "study_results.json"
LIVES = {"cot_maj3_1": MAJ3_LIVE, "cot_xor2_1": study.Live("A", {"B": 1}, "B"),
         "cot_th35_1": study.Live("A", {"B": 1, "C": 1, "D": 0, "E": 0}, "B")}


def adopted(cell):
    results = json.loads(RESULTS.read_text())
    return results["wire_ff"] * 1e-3, results[cell][results[cell]["winner"]]


@pytest.mark.parametrize("cell", sorted(LIVES))
def test_stage_delay_of_the_adopted_cell_agrees_with_its_liberty_prediction(cell):
    wire, row = adopted(cell)
    predicted = study.predicted_stage(cell, LIVES[cell], LIBERTY, wire, 7)
    assert predicted == pytest.approx(row["tt_first_ps"], rel=0.15)


# Listed misses: the T_3^5 ring draws 61.7 fJ a transition against 49.6 fJ from its tables, and the two-row MAJ3
# ring 33.6 fJ against 27.9 fJ (signoff/pending)
ENERGY_MISSES = {"cot_th35_1": "miss:study:th35_energy", "cot_maj3_1": "miss:study:maj3_energy"}
ENERGY_CASES = [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {ENERGY_MISSES[cell]}"))
                if cell in ENERGY_MISSES else cell for cell in sorted(LIVES)]


@pytest.mark.parametrize("cell", ENERGY_CASES)
def test_energy_of_the_adopted_cell_agrees_with_a_hand_calculation(cell):
    wire, row = adopted(cell)
    assert study.hand_energy(cell, LIVES[cell], LIBERTY, wire) == pytest.approx(row["tt_energy_fj"], rel=0.15)


@pytest.mark.parametrize("cell", sorted(LIVES))
def test_write_time_of_the_adopted_cell_straddles_the_window(cell):
    _, row = adopted(cell)
    assert row["write_ns_at_margin"] is not None and row["write_ns_at_margin"] <= study.WRITE_WINDOW
    past = row.get("write_ns_past_margin")
    assert past is None or past > study.WRITE_WINDOW


def test_a_garbled_result_of_an_earlier_run_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("RESULT 0 final\nngspice-45 done\n")
    with pytest.raises(study.characterise.CharacteriseError, match="unreadable result line"):
        study.results_of(tmp_path)


# Every input over every side state

def test_maj3_input_has_two_side_states():
    assert study.side_states("cot_maj3_1", "A") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_th35_input_has_six_side_states():
    for pin in "ABCDE":
        states = study.side_states("cot_th35_1", pin)
        assert len(states) == 6 and all(sum(state.values()) == 2 for state in states)
    assert len(study.sweep("cot_th35_1")) == 30


def test_unknown_input_fails():
    with pytest.raises(StudyError, match="no input F"):
        study.side_states("cot_maj3_1", "F")


def test_sweep_enables_through_the_first_side_input_at_one():
    lives = study.sweep("cot_xor2_1")
    assert [(live.pin, live.sides, live.enable) for live in lives] == [
        ("A", {"B": 0}, ""), ("A", {"B": 1}, "B"), ("B", {"A": 0}, ""), ("B", {"A": 1}, "A")]
    assert study.label(lives[1]) == "A (B=1)"


def test_maps_invert_and_the_kit_xor2_inverts_only_with_a_side_at_one():
    assert study.reference_inverts("cot_maj3_1", "cot_maj3_1_ref_area", study.Live("A", {"B": 0, "C": 1}, "C"))
    assert study.reference_inverts("cot_xor2_1", "sg13g2_xor2_1", study.Live("A", {"B": 1}, "B"))
    assert not study.reference_inverts("cot_xor2_1", "sg13g2_xor2_1", study.Live("A", {"B": 0}, ""))


def kit_cells(folder):
    (folder / "sg13g2_xor2_1.spice").write_text(".SUBCKT sg13g2_xor2_1 B A X VDD VSS\n.ENDS\n")
    (folder / "sg13g2_nand2_1.spice").write_text(".SUBCKT sg13g2_nand2_1 Y A B VDD VSS\n.ENDS\n")


def test_kit_ring_that_does_not_invert_closes_through_a_nand2(tmp_path):
    kit_cells(tmp_path)
    live = study.Live("A", {"B": 0}, "")
    lines, output, probes = study.kit_ring("sg13g2_xor2_1", tmp_path, live, 3, 0.0046, inverting=False)
    print("study: kit XOR2 ring with B = 0 closes through", [line for line in lines if "x_enable" in line])
    assert "x0_u0 lo y_last y_0 VDD VSS sg13g2_xor2_1" in lines
    assert "x_enable y_last en y_2 VDDE VSS sg13g2_nand2_1" in lines
    assert output == "y_2" and probes == ("y_2", "y_last", True)
    assert not any(line.startswith("v_close") for line in lines)
    assert sum(line.startswith("c_wire_") for line in lines) == 4


def test_inverting_kit_ring_takes_its_enable_from_a_side_input(tmp_path):
    kit_cells(tmp_path)
    lines, _, probes = study.kit_ring("sg13g2_xor2_1", tmp_path, study.Live("A", {"B": 1}, "B"), 3, 0.0046)
    assert "x0_u0 en y_last y_0 VDD VSS sg13g2_xor2_1" in lines
    assert "x1_u0 hi y_0 y_1 VDD VSS sg13g2_xor2_1" in lines
    assert probes is None and "v_close y_last y_2 0" in lines


def test_inverting_kit_ring_without_a_side_at_one_fails(tmp_path):
    kit_cells(tmp_path)
    with pytest.raises(StudyError, match="no side input to enable it"):
        study.kit_ring("sg13g2_xor2_1", tmp_path, study.Live("A", {"B": 0}, ""), 3, 0.0046)


def entry(tt, ss=None):
    found = {"tt_ps": tt}
    if ss is not None:
        found["ss_ps"] = ss
    return found


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_slowest_and_fastest_inputs_in_both_orders(order):
    values = {"A": entry(200.0, 320.0), "B": entry(150.0, 240.0)}
    entries = {name: values[name] for name in order}
    print(f"study: inputs in the order {order}")
    assert study.extremes(entries) == ("A", "B")


def test_input_that_missed_a_corner_takes_no_part():
    assert study.extremes({"A": entry(900.0), "B": entry(150.0, 240.0), "C": entry(100.0, 160.0)}) == ("B", "C")
    with pytest.raises(StudyError, match="no input ran"):
        study.extremes({"A": entry(900.0)})


@pytest.mark.parametrize("order", [("area", "delay"), ("delay", "area")])
def test_each_column_takes_the_faster_map(order):
    maps = {"area": {"A (B=1)": entry(170.0), "B (A=1)": entry(160.0)},
            "delay": {"A (B=1)": entry(150.0), "B (A=1)": entry(180.0)}}
    references = {f"ref_{name}": maps[name] for name in order}
    cell = {"A (B=1)": entry(200.0), "B (A=1)": entry(100.0)}
    found = study.ratios(cell, references, "tt")
    print(f"study: maps in the order {order}: {found}")
    assert found["slowest"]["reference"] == "ref_area" and found["slowest"]["reference_ps"] == 170.0
    assert found["slowest"]["cell_input"] == "A (B=1)" and found["slowest"]["ratio"] == pytest.approx(0.85)
    assert found["fastest"]["reference"] == "ref_delay" and found["fastest"]["reference_input"] == "A (B=1)"
    assert found["fastest"]["ratio"] == pytest.approx(1.5)


def test_reference_that_never_ran_fails():
    with pytest.raises(StudyError, match="no input of ref ran"):
        study.ratios({"A (B=1)": entry(200.0)}, {"ref": {"A (B=1)": {}}}, "tt")


def test_ring_inputs_name_the_slowest_of_the_cell_and_of_the_faster_reference():
    names = {"cot_maj3_1": {"A (B=1 C=0)": {"pin": "A", "sides": {"B": 1, "C": 0}, **entry(190.0, 310.0)},
                            "C (A=1 B=0)": {"pin": "C", "sides": {"A": 1, "B": 0}, **entry(140.0, 230.0)}},
             "ref_area": {"A (B=1 C=0)": {"pin": "A", "sides": {"B": 1, "C": 0}, **entry(190.0, 300.0)}},
             "ref_delay": {"B (A=0 C=1)": {"pin": "B", "sides": {"A": 0, "C": 1}, **entry(177.0, 290.0)},
                           "A (B=1 C=0)": {"pin": "A", "sides": {"B": 1, "C": 0}, **entry(160.0, 260.0)}}}
    text = study.ring_inputs({"cot_maj3_1": names})
    print(text)
    import tomllib
    found = tomllib.loads(text)["maj3"]
    assert found["cell"] == {"pin": "A", "sides": {"B": 1, "C": 0}}
    assert found["kit"] == {"reference": "ref_delay", "pin": "B", "sides": {"A": 0, "C": 1}}
    assert "| tt | slowest | A (B=1 C=0) | 190.0 |" in study.inputs_markdown({"cot_maj3_1": names})
