"""Ring oscillator block tests"""

import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from cotally import library, rings, spef
from cotally.rings import RingError
from cotally.spef import SpefError

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"
BENCH = CASES / "rings_bench.v"
MODELS = ROOT / "verilog" / "cotally.v"
DRAWN = sorted(path.stem for path in (ROOT / "cells").glob("*.stick"))
WINDOWS = ["disabled", "maj3_enabled", "xor2_enabled", "xor2_stopped", "xor2_restarted", "th35_enabled"]
RINGS = ["maj3", "xor2", "th35"]
MINIMUM_EDGES = 6


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)


def instances(text):
    """Cell and connections of each instance, by name"""
    found = {}
    for cell, name, body in re.findall(r"^  (cot_\w+) (\w+) \((.*)\);$", text, re.M):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\((\w*)\)", body)))
    return found


@pytest.fixture(scope="module")
def block():
    return rings.block()


# Gate-level simulation

@pytest.fixture(scope="module", params=[(7, 7, 7), (3, 5, 5)],
                ids=lambda counts: "_".join(f"{ring}_{count}" for ring, count in zip(RINGS, counts)))
def simulated(request, tmp_path_factory):
    maj3, xor2, th35 = request.param
    folder = tmp_path_factory.mktemp("rings")
    out = folder / "build" / "block"
    assert rings.main(["--out", str(out), "--maj3", str(maj3), "--xor2", str(xor2), "--th35", str(th35)]) == 0
    print(f"rings: simulating {maj3} cot_maj3_1, {xor2} cot_xor2_1 and {th35} cot_th35_1 stages with specify delays")
    compiled = run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", str(BENCH), str(out / rings.FILE),
                    str(MODELS)], folder)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr == "", compiled.stderr
    simulation = run(["vvp", "-n", "bench.vvp"], folder)
    assert simulation.returncode == 0, simulation.stderr

    # Read windows, edges and unknown levels
    result = {"stages": {"maj3": maj3, "xor2": xor2 + 1, "th35": th35}, "windows": {},
              "rises": {ring: [] for ring in RINGS},
              "unknown": [], "released": None}
    for line in simulation.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["rise"]:
            result["rises"][fields[1]].append(float(fields[2]))
        elif fields[:1] == ["unknown"]:
            result["unknown"].append(float(fields[1]))
        elif fields[:1] == ["released"]:
            result["released"] = float(fields[1])
        elif fields[:1] == ["window"]:
            name, start, end = fields[1:4]
            enables, levels = fields[4:4 + len(RINGS)], fields[4 + len(RINGS):]
            assert len(levels) == len(RINGS), line
            result["windows"][name] = {"start": float(start), "end": float(end),
                                       "enabled": {ring: enable == "1" for ring, enable in zip(RINGS, enables)},
                                       "level": dict(zip(RINGS, levels))}
    assert list(result["windows"]) == WINDOWS, simulation.stdout
    return result


def edges(result, window, ring):
    span = result["windows"][window]
    return [time for time in result["rises"][ring] if span["start"] <= time <= span["end"]]


def period(result, window, ring):
    times = edges(result, window, ring)
    return (times[-1] - times[0]) / (len(times) - 1)


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("window", WINDOWS)
def test_enabled_ring_toggles_and_disabled_ring_stays_still(simulated, window, ring):
    enabled = window in (f"{ring}_enabled", f"{ring}_restarted")
    span = simulated["windows"][window]
    assert span["enabled"][ring] == enabled
    found = edges(simulated, window, ring)
    print(f"rings: {ring} {'enabled' if enabled else 'disabled'} in {window}, {len(found)} rising edges "
          f"from {span['start']:.0f} to {span['end']:.0f} ns")
    if enabled:
        assert len(found) >= MINIMUM_EDGES
    else:
        assert found == []
        assert span["level"][ring] == "0"


def test_outputs_are_known_once_the_seed_is_released(simulated):
    assert simulated["released"] is not None
    late = [time for time in simulated["unknown"] if time >= simulated["released"]]
    assert late == []


@pytest.mark.parametrize("ring", RINGS)
def test_enabled_ring_runs_one_edge_round_the_loop(simulated, ring):
    times = edges(simulated, f"{ring}_enabled", ring)
    spacings = [later - earlier for earlier, later in zip(times, times[1:])]
    stages = simulated["stages"][ring]
    found = period(simulated, f"{ring}_enabled", ring)
    print(f"rings: {ring} ring period {found:.3f} ns over {stages} stages, {found / (2 * stages):.3f} ns a stage")
    assert max(spacings) - min(spacings) < 0.002


def test_restarted_xor2_ring_keeps_its_period(simulated):
    first = period(simulated, "xor2_enabled", "xor2")
    again = period(simulated, "xor2_restarted", "xor2")
    print(f"rings: xor2 ring period {first:.3f} ns, {again:.3f} ns after the restart")
    assert again == pytest.approx(first, abs=0.002)


def test_stopped_xor2_ring_settles_low(simulated):
    span = simulated["windows"]["xor2_stopped"]
    assert not span["enabled"]["xor2"]
    assert edges(simulated, "xor2_stopped", "xor2") == []
    assert span["level"]["xor2"] == "0"


# Yosys

def test_yosys_links_the_block(tmp_path):
    path = rings.write(tmp_path / "block")
    print("rings: linking the block with the cell models in yosys")
    script = (f"read_verilog {MODELS} {path}; hierarchy -top {rings.MODULE} -check; check -assert; "
              f"tee -q -o stat.json stat -json")
    result = run(["yosys", "-q", "-p", script], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    counts = json.loads((tmp_path / "stat.json").read_text())["modules"][f"\\{rings.MODULE}"]["num_cells_by_type"]
    print(f"rings: yosys counts {counts}")
    assert counts == {"cot_buf_1": 3, "cot_inv_1": 3, "cot_maj3_1": 8, "cot_th35_1": 7, "cot_tie": 3, "cot_xor2_1": 7}


def test_every_drawn_logic_cell_is_in_the_block(block):
    cells = library.load()
    logic = [name for name in DRAWN if cells[name].function not in ("tap", "fill")]
    used = {cell for cell, _ in instances(block).values()}
    assert logic and set(logic) <= used, sorted(set(logic) - used)


# Netlist text

def test_first_line_says_generated_and_not_to_edit(block):
    first = block.splitlines()[0]
    assert first.startswith("// Generated by src/cotally/rings.py")
    assert "do not edit" in first


def test_ports_are_the_enables_and_outputs(block):
    header = block.split(f"module {rings.MODULE} (", 1)[1].split(");", 1)[0]
    assert re.findall(r"(input|output|inout) (\w+)", header) == [
        ("input", "en_maj3"), ("input", "en_xor2"), ("input", "en_th35"),
        ("output", "out_maj3"), ("output", "out_xor2"), ("output", "out_th35")]


def test_instances_leave_supplies_unconnected(block):
    for name, (_, pins) in instances(block).items():
        assert "VDD" not in pins and "VSS" not in pins, name


def test_each_ring_has_its_own_tie_and_enable_inverter(block):
    found = instances(block)
    for ring in RINGS:
        assert found[f"{ring}_tie"] == ("cot_tie", {"HI": f"{ring}_hi", "LO": f"{ring}_lo"})
        assert found[f"{ring}_enable_inverter"] == ("cot_inv_1", {"A": f"en_{ring}", "Y": f"en_{ring}_n"})
    assert sum(cell == "cot_tie" for cell, _ in found.values()) == len(RINGS)


def test_maj3_stages_cross_the_rails(block):
    found = instances(block)
    for stage in range(rings.STAGES):
        last = (stage - 1) % rings.STAGES
        cell, pins = found[f"maj3_stage_{stage}"]
        assert cell == "cot_maj3_1"
        assert (pins["A"], pins["A_N"]) == (f"maj3_y_n_{last}", f"maj3_y_{last}")
        assert (pins["C"], pins["C_N"]) == ("maj3_lo", "maj3_hi")
        side = ("en_maj3", "en_maj3_n") if stage == 0 else ("maj3_hi", "maj3_lo")
        assert (pins["B"], pins["B_N"]) == side, stage
    assert found["maj3_output_buffer"][1] == {"A": f"maj3_y_{rings.STAGES - 1}", "Y": "out_maj3"}


def test_xor2_ring_closes_through_a_maj3_enable_stage(block):
    found = instances(block)
    last = rings.STAGES - 1
    assert found["xor2_enable_stage"] == ("cot_maj3_1", {
        "A": f"xor2_y_{last}", "A_N": f"xor2_y_n_{last}", "B": "en_xor2", "B_N": "en_xor2_n",
        "C": "xor2_lo", "C_N": "xor2_hi", "Y": "xor2_enable_y", "Y_N": "xor2_enable_y_n"})
    for stage in range(rings.STAGES):
        cell, pins = found[f"xor2_stage_{stage}"]
        rails = ("xor2_enable_y", "xor2_enable_y_n") if stage == 0 else (f"xor2_y_{stage - 1}", f"xor2_y_n_{stage - 1}")
        assert cell == "cot_xor2_1"
        assert (pins["A"], pins["A_N"], pins["B"], pins["B_N"]) == (*rails, "xor2_hi", "xor2_lo"), stage
    assert found["xor2_output_buffer"][1] == {"A": "xor2_enable_y", "Y": "out_xor2"}


def test_th35_stages_cross_the_rails(block):
    found = instances(block)
    for stage in range(rings.STAGES):
        last = (stage - 1) % rings.STAGES
        cell, pins = found[f"th35_stage_{stage}"]
        assert cell == "cot_th35_1"
        assert (pins["A"], pins["A_N"]) == (f"th35_y_n_{last}", f"th35_y_{last}")
        assert (pins["C"], pins["C_N"]) == ("th35_lo", "th35_hi")
        assert (pins["D"], pins["D_N"], pins["E"], pins["E_N"]) == ("th35_hi", "th35_lo", "th35_lo", "th35_hi")
        side = ("en_th35", "en_th35_n") if stage == 0 else ("th35_hi", "th35_lo")
        assert (pins["B"], pins["B_N"]) == side, stage
        assert (pins["Y"], pins["Y_N"]) == (f"th35_y_{stage}", f"th35_y_n_{stage}")
    assert found["th35_output_buffer"][1] == {"A": f"th35_y_{rings.STAGES - 1}", "Y": "out_th35"}


def test_th35_ring_leaves_the_other_rings_as_they_were(block):
    found = instances(block)
    before = instances(rings.block([("cot_maj3_1", rings.STAGES), ("cot_xor2_1", rings.STAGES)]))
    assert {name: found[name] for name in before} == before
    added = sorted(set(found) - set(before))
    print(f"rings: the th35 ring adds {len(added)} instances")
    assert all(name.startswith("th35_") for name in added)


def test_stage_counts_set_the_ring_lengths():
    found = instances(rings.block([("cot_maj3_1", 9), ("cot_xor2_1", 3), ("cot_th35_1", 5)]))
    assert sum(name.startswith("maj3_stage_") for name in found) == 9
    assert sum(name.startswith("xor2_stage_") for name in found) == 3
    assert sum(name.startswith("th35_stage_") for name in found) == 5


def test_one_ring_makes_a_block_with_its_own_ports():
    text = rings.block([("cot_xor2_1", 5)])
    assert re.findall(r"^  (input|output) (\w+)", text, re.M) == [("input", "en_xor2"), ("output", "out_xor2")]
    assert "maj3_stage" not in text


def test_th35_ring_alone_makes_a_block_with_its_own_ports():
    text = rings.block([("cot_th35_1", 3)])
    assert re.findall(r"^  (input|output) (\w+)", text, re.M) == [("input", "en_th35"), ("output", "out_th35")]
    assert "maj3_stage" not in text and "xor2_stage" not in text


# Refused rings

@pytest.mark.parametrize("stages, text", [
    (6, "the cot_maj3_1 ring needs an odd stage count to oscillate, not 6"),
    (4, "the cot_maj3_1 ring needs an odd stage count to oscillate, not 4"),
    (1, "the cot_maj3_1 ring needs at least 3 stages, not 1"),
    (2, "the cot_maj3_1 ring needs at least 3 stages, not 2"),
    (-3, "the cot_maj3_1 ring needs at least 3 stages, not -3"),
    (7.0, r"the cot_maj3_1 ring needs a whole number of stages, not 7\.0"),
])
def test_bad_stage_count_fails(stages, text):
    with pytest.raises(RingError, match=text):
        rings.block([("cot_maj3_1", stages), ("cot_xor2_1", 7)])


def test_even_xor2_count_names_the_xor2_ring():
    with pytest.raises(RingError, match="the cot_xor2_1 ring needs an odd stage count to oscillate, not 8"):
        rings.block([("cot_maj3_1", 7), ("cot_xor2_1", 8)])


@pytest.mark.parametrize("stages, text", [
    (8, "the cot_th35_1 ring needs an odd stage count to oscillate, not 8"),
    (2, "the cot_th35_1 ring needs at least 3 stages, not 2"),
    (1, "the cot_th35_1 ring needs at least 3 stages, not 1"),
])
def test_bad_th35_count_names_the_th35_ring(stages, text):
    with pytest.raises(RingError, match=text):
        rings.block([("cot_maj3_1", 7), ("cot_xor2_1", 7), ("cot_th35_1", stages)])


def test_unknown_cell_fails():
    with pytest.raises(RingError, match="no ring for nokit_cell; the generator rings cot_maj3_1, cot_xor2_1 and cot_th35_1"):
        rings.block([("nokit_cell", 7)])


def test_inverter_fails_until_its_enable_exists():
    with pytest.raises(RingError, match="no ring for cot_inv_1: its enable is a cot_nand2_1 stage"):
        rings.block([("cot_maj3_1", 7), ("cot_inv_1", 7)])


def test_repeated_cell_fails():
    with pytest.raises(RingError, match="cot_xor2_1 is listed twice"):
        rings.block([("cot_xor2_1", 7), ("cot_xor2_1", 9)])


def test_empty_ring_list_fails():
    with pytest.raises(RingError, match="at least one ring"):
        rings.block([])


# Command line

def test_main_prints_the_file_and_stage_counts(capsys, tmp_path):
    assert rings.main(["--out", str(tmp_path), "--maj3", "9"]) == 0
    path = tmp_path / rings.FILE
    assert f"rings: wrote {path} with 9 cot_maj3_1, 7 cot_xor2_1 and 7 cot_th35_1 stages" in capsys.readouterr().out
    assert path.read_text() == rings.block([("cot_maj3_1", 9), ("cot_xor2_1", 7), ("cot_th35_1", 7)])


def test_main_sets_the_th35_count(capsys, tmp_path):
    assert rings.main(["--out", str(tmp_path), "--th35", "5"]) == 0
    path = tmp_path / rings.FILE
    assert f"rings: wrote {path} with 7 cot_maj3_1, 7 cot_xor2_1 and 5 cot_th35_1 stages" in capsys.readouterr().out
    assert path.read_text() == rings.block([("cot_maj3_1", 7), ("cot_xor2_1", 7), ("cot_th35_1", 5)])


def test_main_refuses_an_even_count_and_writes_nothing(capsys, tmp_path):
    assert rings.main(["--out", str(tmp_path / "block"), "--xor2", "6"]) == 1
    assert "rings: the cot_xor2_1 ring needs an odd stage count to oscillate, not 6" in capsys.readouterr().err
    assert not (tmp_path / "block").exists()


@pytest.mark.parametrize("stages, text", [
    ("4", "the cot_th35_1 ring needs an odd stage count to oscillate, not 4"),
    ("1", "the cot_th35_1 ring needs at least 3 stages, not 1"),
])
def test_main_refuses_a_bad_th35_count_and_writes_nothing(capsys, tmp_path, stages, text):
    assert rings.main(["--out", str(tmp_path / "block"), "--th35", stages]) == 1
    assert f"rings: {text}" in capsys.readouterr().err
    assert not (tmp_path / "block").exists()


# Layouts

def drives(found, driver, driven):
    outputs = {net for pin, net in found[driver][1].items() if pin in rings.OUTPUTS}
    return bool(outputs & {net for pin, net in found[driven][1].items() if pin not in rings.OUTPUTS})


@pytest.mark.parametrize("cell", sorted(rings.RINGS))
def test_standalone_loop_runs_east_then_back_west_above(cell):
    module, text = rings.standalone(cell)
    _, _, rows = rings.floorplan(text, ROOT / "lef", rings.template_module.load())
    [(lower, east, west)] = rows
    print(f"rings: {module} east on row {lower}: {' '.join(name for [name] in east)}; "
          f"west on row {lower + 1}: {' '.join(name for [name] in west)}")
    found = instances(text)
    loop = [name for group in east + west for name in group]
    assert loop == rings.loops(text)[rings.short_name(cell)]
    assert len(east) - len(west) in (0, 1)

    # Every stage drives the next along the loop, across the rail at both ends of the rows
    for driver, driven in zip(loop, loop[1:] + loop[:1]):
        assert drives(found, driver, driven), (driver, driven)
    assert drives(found, east[-1][0], west[0][0])
    assert drives(found, west[-1][0], east[0][0])


def test_loop_splits_by_width_and_puts_an_odd_group_below():
    print("rings: splitting loops of three and four groups")
    assert rings.halves([["a"], ["b"], ["c"]], [1, 1, 1]) == ([["a"], ["b"]], [["c"]])
    assert rings.halves([["a"], ["b"], ["c"], ["d"]], [1, 1, 1, 1]) == ([["a"], ["b"]], [["c"], ["d"]])
    assert rings.halves([["a"], ["b"], ["c"]], [4, 1, 1]) == ([["a"]], [["b"], ["c"]])
    assert rings.halves([["a"], ["b"], ["c"]], [1, 1, 4]) == ([["a"], ["b"]], [["c"]])
    with pytest.raises(RingError, match="at least two groups"):
        rings.halves([["a"]], [1])


def test_loops_file_lists_each_ring_on_one_line():
    rows = [(1, [["a"], ["b"]], [["c"]]), (4, [["d", "e"]], [["f"]])]
    text = rings.loops_text("ring_x", "src/cotally/rings.py", rows)
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    print(f"rings: loops file lines {lines}")
    assert lines == ["1 {{a} {b}} {{c}}", "4 {{d e}} {{f}}"]


@pytest.mark.parametrize("cell", sorted(rings.RINGS))
def test_standalone_floorplan_has_a_spare_row_either_side_of_the_ring(cell):
    template = rings.template_module.load()
    module, text = rings.standalone(cell)
    die, core, [(lower, east, west)] = rings.floorplan(text, ROOT / "lef", template)
    height, site = template.row.height, template.row.site_width
    widths = {name: rings.width(found_cell, ROOT / "lef") for name, (found_cell, _) in instances(text).items()}
    longer = max(sum(widths[name] for [name] in half) for half in (east, west))
    print(f"rings: {module} core {core[2] - core[0]:.2f} by {core[3] - core[1]:.2f} um "
          f"for a half-loop of {longer:.2f} um")
    assert lower == 1
    assert (core[3] - core[1]) / height == pytest.approx(4)
    assert core[1] / height == pytest.approx(round(core[1] / height))
    assert (core[2] - core[0]) / site == pytest.approx(round((core[2] - core[0]) / site))
    assert core[2] - core[0] >= longer / rings.LOOP_SHARE
    assert die[0] < core[0] and die[1] < core[1] and die[2] > core[2] and die[3] > core[3]
    with pytest.raises(RingError, match="no LEF"):
        rings.floorplan(text, ROOT / "nokit_lef", template)


def test_cells_pushed_past_a_tap_need_a_longer_row():
    taps = [(0.0, 1.44), (10.0, 11.44), (28.56, 30.0)]
    print(f"rings: two 8.64 um cells in 30 um with a tap at 10 um")
    # Worked by hand: the first cell cannot start before 1.44, overruns the tap at 10, so starts at 11.52;
    # the second then ends at 28.80, past the end cap at 28.56
    assert not rings.packs([8.64, 8.64], 30.0, taps, 0.48)
    assert rings.packs([8.64, 8.64], 30.0, [(0.0, 1.44), (28.56, 30.0)], 0.48)
    assert rings.packs([8.64, 8.16], 30.0, taps, 0.48)


def test_row_taps_stand_a_pitch_apart_inside_the_end_caps():
    taps = rings.row_taps(40.0, 1.44, 19.2, 9.6)
    print(f"rings: taps {taps}")
    assert [pytest.approx(tap) for tap in taps] == [(0.0, 1.44), (38.56, 40.0), (9.6, 11.04), (28.8, 30.24)]


@pytest.mark.parametrize("cell", sorted(rings.RINGS))
def test_standalone_rows_hold_each_half_loop_between_the_taps(cell):
    template = rings.template_module.load()
    _, text = rings.standalone(cell)
    _, core, [(lower, east, west)] = rings.floorplan(text, ROOT / "lef", template)
    span, site = core[2] - core[0], template.row.site_width
    found = instances(text)
    halves = [(row, [rings.width(found[name][0], ROOT / "lef") for [name] in half])
              for row, half in ((lower, east), (lower + 1, west))]
    print(f"rings: {cell} rows of {span:.2f} um")
    assert all(rings.fits_between_taps(widths, span, row, ROOT / "lef", template) for row, widths in halves)
    # The rows are no longer than the taps or the loop share need
    shortest = math.ceil(max(sum(widths) for _, widths in halves) / rings.LOOP_SHARE / site) * site
    assert span == pytest.approx(shortest) or not all(
        rings.fits_between_taps(widths, span - site, row, ROOT / "lef", template) for row, widths in halves)


@pytest.mark.parametrize("stage, fits, short", [(12.0, 58.08, 57.60), (12.96, 73.92, 73.44)])
def test_even_row_needs_room_for_stages_pushed_past_a_tap(stage, fits, short):
    template = rings.template_module.load()
    print(f"rings: four {stage} um stages in an even row of {fits} um, and of {short} um")
    # Worked by hand: the even row's first tap stands 19.20 um in and the next 38.88 um on, so one stage goes
    # before the tap at 19.20 and two or three after it; 12.96 um stages leave the fourth past the tap at 58.08
    assert rings.fits_between_taps([stage] * 4, fits, 2, ROOT / "lef", template)
    assert not rings.fits_between_taps([stage] * 4, short, 2, ROOT / "lef", template)


def test_block_floorplan_gives_each_ring_its_own_row_pair(block):
    template = rings.template_module.load()
    die, core, rows = rings.floorplan(block, ROOT / "lef", template)
    height = template.row.height
    found = instances(block)
    used = sum(rings.width(cell, ROOT / "lef") * height for cell, _ in found.values())
    area = (core[2] - core[0]) * (core[3] - core[1])
    print(f"rings: block core {core[2] - core[0]:.2f} by {core[3] - core[1]:.2f} um, {100 * used / area:.0f} % "
          f"of it cells before the taps")
    assert [lower for lower, _, _ in rows] == [1, 4, 7]
    assert (core[3] - core[1]) / height == pytest.approx(10)
    assert [name for _, east, west in rows for group in east + west for name in group] == [
        name for names in rings.loops(block).values() for name in names]
    assert used / area < 0.45
    span, site = core[2] - core[0], template.row.site_width
    halves = [(row, [rings.width(found[name][0], ROOT / "lef") for [name] in half])
              for lower, east, west in rows for row, half in ((lower, east), (lower + 1, west))]
    for _, widths in halves:
        assert sum(widths) <= rings.LOOP_SHARE * span
    # The rows are the shortest that hold every half-loop between its taps, which two 19.68 um T_3^5 stages
    # cannot share, so the cells fill less of the core than the loop share alone would give
    assert all(rings.fits_between_taps(widths, span, row, ROOT / "lef", template) for row, widths in halves)
    assert not all(rings.fits_between_taps(widths, span - site, row, ROOT / "lef", template) for row, widths in halves)


def test_main_writes_the_block_floorplan_and_loops(tmp_path):
    assert rings.main(["--out", str(tmp_path)]) == 0
    settings = dict(re.findall(r"^export (\w+) = (.*)$", (tmp_path / "cotally_block.mk").read_text(), re.M))
    print(f"rings: block settings {settings}")
    assert sorted(settings) == ["CORE_AREA", "DIE_AREA", "RING_LOOPS"]
    assert Path(settings["RING_LOOPS"]) == (tmp_path / "cotally_block.loops").resolve()
    lines = [line for line in Path(settings["RING_LOOPS"]).read_text().splitlines() if not line.startswith("#")]
    assert [line.split()[0] for line in lines] == ["1", "4", "7"]


def test_standalone_writes_its_floorplan_and_loops(tmp_path):
    assert rings.main(["--standalone", "cot_xor2_1", "--out", str(tmp_path)]) == 0
    settings = dict(re.findall(r"^export (\w+) = (.*)$", (tmp_path / "ring_xor2.mk").read_text(), re.M))
    assert sorted(settings) == ["CORE_AREA", "DIE_AREA", "RING_LOOPS"]
    loops = Path(settings["RING_LOOPS"]).read_text()
    print(f"rings: ring_xor2 loops\n{loops}")
    assert "1 {{xor2_enable_stage} {xor2_stage_0} {xor2_stage_1} {xor2_stage_2}} " \
           "{{xor2_stage_3} {xor2_stage_4} {xor2_stage_5} {xor2_stage_6}}" in loops


# Stage nets and their wire

def test_stage_nets_are_the_stage_outputs(block):
    nets = rings.stage_nets(block)
    print(f"rings: stage nets {', '.join(f'{ring} {len(names)}' for ring, names in nets.items())}")
    assert nets["maj3"] == [f"maj3_{name}_{stage}" for stage in range(rings.STAGES) for name in ("y", "y_n")]
    assert nets["xor2"][:2] == ["xor2_enable_y", "xor2_enable_y_n"] and len(nets["xor2"]) == 2 * rings.STAGES + 2
    assert len(nets["th35"]) == 2 * rings.STAGES
    every = {net for names in nets.values() for net in names}
    for ring in RINGS:
        assert not {f"{ring}_hi", f"{ring}_lo", f"en_{ring}", f"en_{ring}_n", f"out_{ring}"} & every


@pytest.mark.parametrize("cell", sorted(rings.RINGS))
def test_standalone_stage_nets_are_named_as_in_the_block(block, cell):
    _, text = rings.standalone(cell)
    ring = rings.short_name(cell)
    print(f"rings: {ring} stage nets alone and in the block")
    assert rings.stage_nets(text) == {ring: rings.stage_nets(block)[ring]}


@pytest.mark.parametrize("case", ["rings_wire_largest_first.spef", "rings_wire_largest_last.spef"])
def test_wire_summary_finds_the_largest_in_either_order(case):
    _, text = rings.standalone("cot_maj3_1", 3)
    mean, largest, count = spef.wire_summary(CASES / case, rings.stage_nets(text)["maj3"])
    print(f"rings: {case} stage wire mean {mean * 1e3:.3f} fF, largest {largest * 1e3:.3f} fF, {count} nets")
    assert (mean, largest, count) == (pytest.approx(16e-3 / 6), pytest.approx(6e-3), 6)


@pytest.mark.parametrize("case, message", [
    ("rings_wire_garbled.spef", "unreadable line"), ("rings_wire_absent.spef", "no such SPEF"),
])
def test_wire_summary_of_a_bad_spef_fails(case, message):
    _, text = rings.standalone("cot_maj3_1", 3)
    print(f"rings: summing the stage wire of {case}")
    with pytest.raises(SpefError, match=message):
        spef.wire_summary(CASES / case, rings.stage_nets(text)["maj3"])


def test_wire_summary_names_a_net_the_spef_lacks():
    with pytest.raises(SpefError, match="no \\*D_NET of maj3_y_7"):
        spef.wire_summary(CASES / "rings_wire_largest_last.spef", ["maj3_y_0", "maj3_y_7"])


def test_standalone_schematic_wires_each_cell_by_its_ports():
    _, text = rings.standalone("cot_maj3_1", 3)
    spice = rings.schematic(text, ROOT / "spice")
    assert ".SUBCKT ring_maj3 en_maj3 out_maj3 VDD VSS" in spice
    assert "xmaj3_stage_0 maj3_y_n_2 maj3_y_2 en_maj3 en_maj3_n maj3_lo maj3_hi maj3_y_0 maj3_y_n_0 VDD VSS cot_maj3_1" in spice
    assert spice.count(".SUBCKT cot_maj3_1") == 1
    with pytest.raises(RingError, match="leaves C_N of cot_maj3_1 open"):
        rings.schematic(text.replace(", .C_N(maj3_hi)", "", 1), ROOT / "spice")


@pytest.mark.parametrize("text, message", [
    ("[maj3]\ncell = {pin = \"C\", sides = {A = 1, B = 1}}\n", "needs A live and B = 1"),
    ("[maj3]\ncell = {pin = \"A\", sides = {B = 0, C = 1}}\n", "needs A live and B = 1"),
    ("[maj3]\nkit = {reference = \"x\"}\n", "no readable cell entry for maj3"),
    ("[maj3\n", "no readable cell entry"),
])
def test_bad_ring_inputs_fail(tmp_path, text, message):
    path = tmp_path / "ring_inputs.toml"
    path.write_text(text)
    with pytest.raises(RingError, match=message):
        rings.side_state("maj3", path)


def test_missing_ring_inputs_fail(tmp_path):
    with pytest.raises(RingError, match="no table of ring inputs"):
        rings.side_state("th35", tmp_path / "absent.toml")


def test_ring_sides_follow_the_study():
    print(f"rings: th35 sides {rings.side_state('th35')}, maj3 sides {rings.side_state('maj3')}")
    assert rings.side_state("th35") == {"B": 1, "C": 0, "D": 1, "E": 0}
    assert rings.side_state("maj3") == {"B": 1, "C": 0}

