"""OpenSTA path tests"""

from pathlib import Path

import pytest

from cotally import sta
from cotally.sta import StaError

TESTS = Path(__file__).resolve().parent
REPORT = TESTS / "fixtures" / "sta_report_maj3.txt"
CASES = TESTS / "cases"


def test_report_gives_every_input_and_edge():
    found = sta.parse(REPORT.read_text(), ["A", "B"])
    print(f"sta: {found}")
    assert found[("A", "rise")] == pytest.approx(0.17010)
    assert found[("A", "fall")] == pytest.approx(0.17012)
    assert found[("B", "rise")] == pytest.approx(0.16312)


@pytest.mark.parametrize("case, message", [
    ("sta_report_missing_arrival.txt", "holds 0 arrival times"),
    ("sta_report_no_path.txt", "no path from B"),
    ("sta_report_garbled.txt", "from A \\(fall at the output\\) holds 0 arrival times"),
])
def test_bad_reports_fail(case, message):
    with pytest.raises(StaError, match=message):
        sta.parse((CASES / case).read_text(), ["A", "B"])


def test_an_input_without_a_report_fails():
    with pytest.raises(StaError, match="no report from C"):
        sta.parse(REPORT.read_text(), ["A", "B", "C"])


def test_worst_in_both_orders():
    assert sta.worst({("A", "rise"): 0.2, ("B", "fall"): 0.3}) == ("B", "fall", 0.3)
    assert sta.worst({("A", "rise"): 0.3, ("B", "fall"): 0.2}) == ("A", "rise", 0.3)
    with pytest.raises(StaError, match="no paths"):
        sta.worst({})


def test_missing_files_fail(tmp_path):
    with pytest.raises(StaError, match="no such file"):
        sta.arrivals([tmp_path / "none.lib"], tmp_path / "none.v", "top", ["A"], "Y", sta.Condition(0.05, 0.004))
