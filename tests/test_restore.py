"""Restoring study"""

import re
import subprocess

import pytest

from cotally import characterise, library, logic, restore
from cotally.characterise import CharacteriseError
from cotally.template import ROOT

HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    for extra in ([], ["--restore-after", "3"]):
        subprocess.run([str(HDL21), "-m", "cotally.netlist", "--out", str(folder), *extra, "cot_th35_1"],
                       check=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
    print(f"restore: netlists in {folder}")
    return folder / "cot_th35_1.spice", folder / "cot_th35_1_restored.spice"


def devices(path):
    return re.findall(r"^x(\S+)\n\+ (\S+) (\S+) (\S+) (\S+) \n\+ (\S+)", path.read_text(), re.M)


# Netlist of the variant

def test_restored_variant_adds_a_latch_on_each_node_pair_of_column_three(netlists):
    full, restored = (devices(path) for path in netlists)
    added = [device for device in restored if device not in full]
    assert len(restored) - len(full) == 6
    assert {(drain, gate) for _, drain, gate, _, _, _ in added} == {
        (f"p3_{level}", f"q3_{level}") for level in (1, 2, 3)} | {(f"q3_{level}", f"p3_{level}") for level in (1, 2, 3)}
    assert all(model == "sg13_lv_pmos" and source == "VDD" for _, _, _, source, _, model in added)


# Failures

def test_missing_netlist_fails(tmp_path):
    cell = library.load()["cot_th35_1"]
    corner = characterise.corners()[1]
    with pytest.raises(CharacteriseError, match="no netlist"):
        restore.measure(cell, tmp_path / "none.spice", tmp_path / "none_restored.spice", corner, tmp_path / "run")


def test_deck_drives_both_netlists_alike():
    cell = library.load()["cot_th35_1"]
    text = restore.deck(cell, "full.spice", "restored.spice", characterise.corners()[1], {"B": 1, "C": 1, "D": 0, "E": 0})
    assert re.search(r"^x_full A A_N B B_N C C_N D D_N E E_N Y_full Y_N_full VDD VSS cot_th35_1$", text, re.M)
    assert re.search(r"^x_restored A A_N B B_N C C_N D D_N E E_N Y_restored Y_N_restored VDD VSS cot_th35_1_restored$",
                     text, re.M)


# Second simulation

def test_full_chain_delay_matches_the_characteriser_deck(netlists, tmp_path):
    cell = library.load()["cot_th35_1"]
    corner = next(one for one in characterise.corners() if one.name == "ss")
    found = restore.measure(cell, *netlists, corner, tmp_path / "restore")
    side = (("B", 1), ("C", 1), ("D", 0), ("E", 0))
    text = characterise.Deck(cell, logic.Logic(cell), corner, netlists[0], "A", side).text([(restore.SLEW, restore.LOAD)])
    values = characterise.run_deck(text, tmp_path / "deck")[0]
    rise, fall = values["d_Y_a"] * 1e12, values["d_Y_b"] * 1e12
    print(f"restore: {found['full']} ps against {rise:.1f}, {fall:.1f} ps from the characteriser's deck")
    assert found["full"][0] == pytest.approx(rise, rel=0.03)
    assert found["full"][1] == pytest.approx(fall, rel=0.03)
