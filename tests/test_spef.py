"""SPEF wire tests"""

from pathlib import Path

import pytest

from cotally import spef
from cotally.spef import SpefError

CASES = Path(__file__).resolve().parent / "cases"


def test_nets_by_name_in_either_unit():
    for case in ("spef_pf.spef", "spef_ff.spef"):
        found = spef.wire_caps(CASES / case)
        assert found == {"a": pytest.approx(0.002), "b": pytest.approx(0.004), "c": pytest.approx(0.009)}


@pytest.mark.parametrize("case, message", [
    ("spef_no_unit.spef", "C_UNIT"), ("spef_garbled.spef", "unreadable line"),
    ("spef_no_nets.spef", "no \\*D_NET"), ("spef_absent.spef", "no such SPEF"),
])
def test_bad_spef_fails(case, message):
    with pytest.raises(SpefError, match=message):
        spef.wire_caps(CASES / case)
