"""Kit reference cell tests"""

from itertools import product

import pytest

from cotally import kit, logic
from cotally.kit import Expression, KitError


def table(text, names):
    expression = Expression(text)
    return [expression(dict(zip(names, bits))) for bits in product((0, 1), repeat=len(names))]


@pytest.mark.parametrize("text, names, expected", [
    ("!((A1+A2)*B1)", ["A1", "A2", "B1"], [1, 1, 1, 0, 1, 0, 1, 0]),
    ("((A1*A2)+B1)", ["A1", "A2", "B1"], [0, 1, 0, 1, 0, 1, 1, 1]),
    ("(A^B)", ["A", "B"], [0, 1, 1, 0]),
    ("!(A^B)", ["A", "B"], [1, 0, 0, 1]),
    ("A B + C'", ["A", "B", "C"], [1, 0, 1, 0, 1, 0, 1, 1]),
    ("A & !B | 0", ["A", "B"], [0, 0, 1, 0]),
    ("(!S*A0)+(S*A1)", ["A0", "A1", "S"], [0, 0, 0, 1, 1, 0, 1, 1]),
])
def test_functions_on_every_pattern(text, names, expected):
    print(f"kit: {text} on {len(expected)} patterns")
    assert table(text, names) == expected


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("(A*B", "ends early"),
    ("A*B)", "unexpected"),
    ("A # B", "unreadable"),
    ("A+", "ends early"),
])
def test_garbled_functions_fail(text, message):
    with pytest.raises(KitError, match=message):
        Expression(text)


def test_a_pin_without_level_fails():
    with pytest.raises(KitError, match="reads B"):
        Expression("A*B")({"A": 1})


def test_kit_cells_give_their_arcs(tmp_path):
    netlist = tmp_path / "sg13g2_o21ai_1.spice"
    netlist.write_text(".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS\n.ends\n")
    cell, = kit.load(["sg13g2_o21ai_1"], tmp_path).values()
    assert cell.ports == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert cell.inputs == ["A1", "A2", "B1"]
    arcs = logic.Logic(cell).arcs()
    assert {(arc.pin, arc.sense) for arc in arcs} == {("A1", "negative_unate"), ("A2", "negative_unate"),
                                                     ("B1", "negative_unate")}
    assert {arc.pin: len(arc.states) for arc in arcs} == {"A1": 1, "A2": 1, "B1": 3}


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(KitError, match="run signoff extract first"):
        kit.load(["sg13g2_inv_1"], tmp_path)
    with pytest.raises(KitError, match="no cell nokit_inv_1"):
        kit.load(["nokit_inv_1"], tmp_path)


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="no such kit file"):
        kit.load(["sg13g2_inv_1"], tmp_path)


def test_areas_from_the_kit_lef():
    found = kit.areas(["sg13g2_a21o_1", "sg13g2_o21ai_1"])
    assert found == {"sg13g2_a21o_1": pytest.approx(12.7008), "sg13g2_o21ai_1": pytest.approx(9.072)}
    with pytest.raises(KitError, match="no SIZE of nokit_cell"):
        kit.areas(["nokit_cell"])
