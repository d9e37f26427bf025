"""Characteriser tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cotally import characterise, library, logic
from cotally.characterise import CharacteriseError, Deck, Plan, edge_values, run_deck, slowest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
NETLIST = TESTS / "fixtures" / "cot_inv_1.spice"
SLEW, LOAD = 0.15, 0.012
TOLERANCE = 0.02
BROKEN = ["char_unknown_model.sp", "char_garbled_element.sp", "char_measure_never_crosses.sp"]
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


@pytest.fixture(scope="module")
def corner():
    return next(corner for corner in characterise.corners() if corner.name == "tt")


@pytest.fixture(scope="module")
def inverter():
    cell = library.load()["cot_inv_1"]
    function = logic.Logic(cell)
    arc, = function.arcs()
    return cell, function, arc


def deck_run(inverter, corner, folder, slew, load):
    cell, function, arc = inverter
    print(f"characterise: cot_inv_1 at {slew} ns and {load} pF through the characteriser")
    text = Deck(cell, function, corner, NETLIST, arc.pin, arc.states[0]).text([(slew, load)])
    return run_deck(text, folder)[0]


@pytest.fixture(scope="module")
def measured(inverter, corner, tmp_path_factory):
    return deck_run(inverter, corner, tmp_path_factory.mktemp("deck") / "run", SLEW, LOAD)


@pytest.fixture(scope="module")
def lightest(inverter, corner, tmp_path_factory):
    slew, load = characterise.SLEWS[0], characterise.LOADS[0]
    return deck_run(inverter, corner, tmp_path_factory.mktemp("lightest") / "run", slew, load)


# Hand-written decks

def hand_run(folder, text):
    """Run a deck beside the kit's start-up file; its .meas values by name"""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "hand.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "failed" not in output, output
    return {name: float(value) for name, value in MEASURE.findall(done.stdout)}


def circuit(corner, load):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [f".lib {models} mos_tt", f".include {NETLIST}", f".temp {corner.temp}",
            f"vsupply vdd 0 {corner.vdd}", "vground vss 0 0",
            "xinv a y vdd vss cot_inv_1", f"cy y 0 {load}p"]


def hand_delays(folder, corner, slew, load, levels=(0.5, 0.5), edges=("RISE", "FALL")):
    """Output fall and rise delays in ns; levels are the output's rise and fall fractions of vdd"""
    vdd = corner.vdd
    ramp = slew / 0.6
    up, down = 0.5, 0.5 + ramp + 3.0
    stop = down + ramp + 3.0
    rise_level, fall_level = (level * vdd for level in levels)
    lines = [f"* cot_inv_1 delay at {slew} ns and {load} pF", *circuit(corner, load),
             f"va a 0 pwl(0 0 {up}n 0 {up + ramp}n {vdd} {down}n {vdd} {down + ramp}n 0)",
             f".tran 1p {stop}n 0 1p",
             f".meas tran fall TRIG v(a) VAL={vdd / 2} {edges[0]}=1 TARG v(y) VAL={fall_level} FALL=1",
             f".meas tran rise TRIG v(a) VAL={vdd / 2} {edges[1]}=1 TARG v(y) VAL={rise_level} RISE=1",
             ".end", ""]
    found = hand_run(folder, "\n".join(lines))
    return {"fall": found["fall"] * 1e9, "rise": found["rise"] * 1e9}


def differences(measured, reference):
    """Relative difference of each edge's delay from the reference"""
    return {edge: abs(measured[edge][0] - reference[edge]) / abs(reference[edge]) for edge in ("rise", "fall")}


# Delay against a hand-written deck

def test_delay_matches_hand_written_deck(measured, inverter, corner, tmp_path):
    _, function, arc = inverter
    values = edge_values(measured, function, arc, arc.states[0])
    print("characterise: cot_inv_1 through the hand-written deck")
    reference = hand_delays(tmp_path, corner, SLEW, LOAD)
    print(f"characterise: deck {values}, hand {reference}")
    for edge, difference in differences(values, reference).items():
        assert difference < TOLERANCE, f"{edge}: {values[edge][0]:.4g} ns against {reference[edge]:.4g} ns"


@pytest.mark.parametrize("levels, edges", [((0.8, 0.2), ("RISE", "FALL")), ((0.5, 0.5), ("FALL", "RISE"))],
                         ids=["output_levels_swapped", "input_edges_swapped"])
def test_swapped_thresholds_miss_by_more_than_tolerance(measured, inverter, corner, tmp_path, levels, edges):
    _, function, arc = inverter
    values = edge_values(measured, function, arc, arc.states[0])
    print(f"characterise: hand-written deck at levels {levels} on edges {edges}")
    reference = hand_delays(tmp_path, corner, SLEW, LOAD, levels, edges)
    for edge, difference in differences(values, reference).items():
        assert difference > TOLERANCE, f"{edge}: {values[edge][0]:.4g} ns against {reference[edge]:.4g} ns"


# Pin capacitance against drawn charge

def test_pin_capacitance_matches_drawn_charge(lightest, corner, tmp_path):
    vdd = corner.vdd
    rise = abs(lightest["q_A_a"]) / vdd
    fall = abs(lightest["q_A_b"]) / vdd

    # Ramp A slowly up and back down
    lines = ["* cot_inv_1 charge drawn through A", *circuit(corner, LOAD),
             f"va a 0 pwl(0 0 1n 0 6n {vdd} 10n {vdd} 15n 0)",
             ".tran 10p 20n 0 10p",
             ".meas tran up INTEG i(va) FROM=0 TO=8n",
             ".meas tran down INTEG i(va) FROM=8n TO=20n",
             ".end", ""]
    print("characterise: charge drawn through A of cot_inv_1")
    found = hand_run(tmp_path, "\n".join(lines))
    charged, discharged = abs(found["up"]) / vdd, abs(found["down"]) / vdd
    print(f"characterise: A takes {rise * 1e15:.3g} and {fall * 1e15:.3g} fF, "
          f"hand {charged * 1e15:.3g} and {discharged * 1e15:.3g} fF")

    # Agree within 20%, tight enough to catch a factor of 2
    # The kit's sg13g2_inv_1, a similar size, lists about 2.9 fF on A
    assert abs(rise - charged) / charged < 0.2
    assert abs(fall - discharged) / discharged < 0.2


# Slowest side state

def test_slowest_picks_larger_delay_in_either_order():
    low, high = (("B", 0),), (("B", 1),)
    assert slowest({low: 0.1, high: 0.3}) == high
    assert slowest({high: 0.3, low: 0.1}) == high
    assert slowest({low: 0.3, high: 0.1}) == low
    assert slowest({high: 0.1, low: 0.3}) == low


def test_slowest_of_nothing_raises():
    with pytest.raises(CharacteriseError):
        slowest({})


def test_slowest_of_equal_delays_is_deterministic():
    low, high = (("B", 0),), (("B", 1),)
    chosen = slowest({low: 0.2, high: 0.2})
    assert slowest({high: 0.2, low: 0.2}) == chosen
    assert slowest({low: 0.2, high: 0.2}) == chosen


# Failures

def test_plan_without_netlist_names_path(corner, tmp_path):
    missing = tmp_path / "cot_inv_1.spice"
    with pytest.raises(CharacteriseError, match=re.escape(str(missing))):
        Plan("cot_inv_1", corner, missing, tmp_path / "runs")


@pytest.mark.parametrize("name", BROKEN)
def test_run_deck_stops_on_broken_deck(name, tmp_path):
    print(f"characterise: running {name}")
    with pytest.raises(CharacteriseError, match="deck.sp"):
        run_deck((CASES / name).read_text(), tmp_path / "run")


@pytest.mark.parametrize("name", ["d_Y_a", "s_Y_a", "d_Y_b", "s_Y_b"])
def test_edge_values_without_measure_raises(measured, inverter, name):
    _, function, arc = inverter
    values = {key: value for key, value in measured.items() if key != name}
    with pytest.raises(CharacteriseError, match=name):
        edge_values(values, function, arc, arc.states[0])


@pytest.mark.parametrize("name", ["d_Y_a", "s_Y_b"])
def test_edge_values_of_zero_measure_raises(measured, inverter, name):
    _, function, arc = inverter
    with pytest.raises(CharacteriseError):
        edge_values({**measured, name: 0.0}, function, arc, arc.states[0])


def test_main_without_netlist_writes_nothing(tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    out = tmp_path / "char"
    print("characterise: main on an empty extracted folder")
    code = characterise.main(["--corner", "tt", "--extracted", str(empty), "--out", str(out), "--jobs", "1",
                              "cot_inv_1"])
    assert code != 0
    assert str(empty / "cot_inv_1.spice") in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.json"))


# Progress of the pool

class FakePlan:
    def __init__(self, name, decks):
        self.cell = type("Cell", (), {"name": name})()
        self.corner = type("Corner", (), {"name": "tt"})()
        self.decks = decks
        self.runs = {}
        self.seconds = {}

    def grids(self):
        return {key: (text, None) for key, text in self.decks.items()}


def test_run_all_reports_each_cell_and_corner_once(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setattr(characterise, "run_job", lambda job: ({0: {"text": job[0]}}, 1.0))
    plans = [FakePlan("cot_maj3_1", {"a": "one", "b": "two"}), FakePlan("cot_tap", {}),
             FakePlan("cot_inv_1", {"c": "three"})]
    lines = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        count = characterise.run_all(plans, "grids", pool, 0.0, lines.append)
    print("\n".join(lines))
    assert count == 3
    assert len(lines) == 2
    assert sorted(line.split(" of ")[1].split()[0] for line in lines) == ["cot_inv_1", "cot_maj3_1"]
    assert [line.split("done, ")[1].split(",")[0] for line in lines] == ["1 of 2", "2 of 2"]
    assert plans[0].runs == {"a": {0: {"text": "one"}}, "b": {0: {"text": "two"}}}


def test_run_all_fails_when_a_deck_fails(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    def broken(job):
        raise CharacteriseError(f"{job[0]}: ngspice exited with 1")

    monkeypatch.setattr(characterise, "run_job", broken)
    plans = [FakePlan("cot_maj3_1", {"a": "one", "b": "two"})]
    lines = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(CharacteriseError, match="exited with 1"):
            characterise.run_all(plans, "grids", pool, 0.0, lines.append)
    assert lines == []
