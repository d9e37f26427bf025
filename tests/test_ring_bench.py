"""Ring bench tests"""

import math
from pathlib import Path

import pytest

from cotally import ring_bench
from cotally.ring_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def square(period, count, start=5.0, step=0.01, current=-1e-4):
    """A ring output that starts toggling at start, with a constant supply current"""
    times, values, currents = [], [], []
    time = 0.0
    while time < start + period * count:
        phase = ((time - start) / period) % 1.0 if time >= start else 0.75
        values.append(VDD * 0.5 * (1 - math.cos(2 * math.pi * phase)))
        times.append(time)
        currents.append(current)
        time += step
    return times, values, currents


@pytest.mark.parametrize("period", [2.0, 3.5])
def test_cycles_period_and_energy_of_a_known_wave(period):
    times, values, currents = square(period, 12)
    cycles, found, energy = ring_bench.oscillation(times, values, currents, VDD, 5.0)
    print(f"ring bench: {cycles} cycles of {found:.4f} ns, {energy:.2f} fJ a period")
    assert cycles == 11
    assert found == pytest.approx(period, rel=1e-3)
    assert energy == pytest.approx(VDD * 1e-4 * period * 1e6, rel=1e-3)


def test_a_stuck_ring_counts_no_period():
    times = [index * 0.01 for index in range(2000)]
    cycles, period, energy = ring_bench.oscillation(times, [VDD] * 2000, [0.0] * 2000, VDD, 5.0)
    assert (cycles, period, energy) == (0, None, None)


def test_stage_delay_takes_the_enable_stage_out():
    assert ring_bench.stage_delay(7.0, 7) == pytest.approx(0.5)
    assert ring_bench.stage_delay(8.0, 7, 0.3, 0.7) == pytest.approx(0.5)
    with pytest.raises(BenchError, match="fill the whole period"):
        ring_bench.stage_delay(1.0, 7, 0.6, 0.5)
    with pytest.raises(BenchError, match="no stage delay"):
        ring_bench.stage_delay(0.0, 7)


def test_enable_delays_in_both_orders():
    times = [index * 0.01 for index in range(3000)]
    source = [VDD if (time % 4.0) >= 2.0 else 0.0 for time in times]
    late = [VDD if ((time - 0.3) % 4.0) >= 2.0 and time >= 0.3 else 0.0 for time in times]
    rise, fall = ring_bench.enable_delays(times, source, late, VDD, 1.0)
    assert rise == pytest.approx(0.3, abs=0.02) and fall == pytest.approx(0.3, abs=0.02)
    with pytest.raises(BenchError, match="never switched"):
        ring_bench.enable_delays(times, source, [0.0] * len(times), VDD, 1.0)

    # An inverting stage whose output falls 0.2 ns after the input rises and rises 0.5 ns after it falls
    inverted = [0.0 if (2.2 <= time % 4.0 < 4.0 or time % 4.0 < 0.5) else VDD for time in times]
    rise, fall = ring_bench.enable_delays(times, source, inverted, VDD, 1.0, inverting=True)
    assert rise == pytest.approx(0.5, abs=0.02) and fall == pytest.approx(0.2, abs=0.02)


@pytest.mark.parametrize("case, message", [
    ("ring_waves_garbled.txt", "unreadable line"),
    ("ring_waves_ragged.txt", "columns where line 2"),
    ("ring_waves_absent.txt", "no waveform"),
])
def test_bad_waveforms_fail(case, message):
    with pytest.raises(BenchError, match=message):
        ring_bench.read_columns_named(CASES / case)


def test_the_period_table_is_read_and_a_missing_one_fails(tmp_path):
    table = ring_bench.periods()
    assert table["cycles"] >= 10
    assert set(table) >= set(ring_bench.RINGS)
    with pytest.raises(BenchError, match="no table"):
        ring_bench.periods(tmp_path / "none.toml")


def test_enable_wave_toggles_at_each_edge():
    assert ring_bench.enable_wave(1.2, [5.0, 30.0]) == "pwl(0 0 5n 0 5.05n 1.2 30n 1.2 30.05n 0)"


def test_settled_just_inside_and_past_a_rail():
    times = [0.0, 1.0, 2.0, 3.0]
    assert ring_bench.settled(times, [1.19, 1.1, 1.09, 1.2], VDD, 0.0, 3.0)
    assert not ring_bench.settled(times, [1.19, 1.07, 1.2, 1.2], VDD, 0.0, 3.0)
    assert ring_bench.settled(times, [0.0, 0.11, 0.05, 0.0], VDD, 0.0, 3.0)
    assert not ring_bench.settled(times, [0.0, 0.13, 0.05, 0.0], VDD, 0.0, 3.0)
    with pytest.raises(BenchError, match="no time points"):
        ring_bench.settled(times, [0.0] * 4, VDD, 5.0, 6.0)


def test_lumped_ring_keeps_couplings_or_grounds_them_as_the_prediction_counts(tmp_path, monkeypatch):
    (tmp_path / "cot_inv_1.spice").write_text(".subckt cot_inv_1 A Y VDD VSS\nC0 Y VSS 0.5f\n.ends\n")
    ring_netlist = tmp_path / "ring.spice"
    ring_netlist.write_text(".subckt ring a b VDD VSS\nC0 a VSS 3f\nC1 b a 2f\nC2 b VSS 1.5f\n.ends\n")
    text = "module ring (a, b);\n  cot_inv_1 u0 (.A(a), .Y(b));\n  cot_inv_1 u1 (.A(b), .Y(a));\nendmodule\n"
    monkeypatch.setattr(ring_bench, "EXTRACTED", tmp_path)
    coupled = ring_bench.lumped_ring(text, ring_netlist)
    grounded = ring_bench.lumped_ring(text, ring_netlist, coupled=False)
    print(coupled, grounded, sep="\n")
    caps = lambda deck: sorted(line.split(None, 1)[1] for line in deck.splitlines() if line.startswith("c_wire_"))
    assert caps(coupled) == ["VSS a 0.0025p", "VSS b 0.001p", "a b 0.002p"]
    assert caps(grounded) == ["VSS a 0.0045p", "VSS b 0.003p"]
    assert "xu0 a b VDD VSS cot_inv_1" in coupled


def test_wire_figures_set_the_ring_beside_the_block(tmp_path, monkeypatch):
    from cotally import rings
    (tmp_path / "ring_maj3.v").write_text(rings.standalone("cot_maj3_1", 3)[1])
    monkeypatch.setattr(ring_bench, "RING_FOLDER", tmp_path)
    monkeypatch.setattr(ring_bench, "routed_spef", lambda name: CASES / "rings_wire_largest_first.spef")
    found = ring_bench.wire_figures("ring_maj3", CASES / "ring_bench_block.spef")
    print(f"ring bench: {found}")
    # Stage nets of 6, 1, 2, 1.5, 2.5 and 3 fF in the ring
    assert found["wire_nets"] == 6
    assert found["wire_mean_ff"] == pytest.approx(16 / 6) and found["wire_largest_ff"] == pytest.approx(6.0)
    # The same nets in the block carry 1 fF each but y_1, which carries 2 fF
    assert found["block_wire_mean_ff"] == pytest.approx(7 / 6) and found["block_wire_largest_ff"] == pytest.approx(2.0)
    assert found["wire_mean_over_block_ff"] == pytest.approx(1.5)


def test_wire_figures_fail_without_the_block(tmp_path, monkeypatch):
    from cotally import rings
    (tmp_path / "ring_maj3.v").write_text(rings.standalone("cot_maj3_1", 3)[1])
    monkeypatch.setattr(ring_bench, "RING_FOLDER", tmp_path)
    monkeypatch.setattr(ring_bench, "routed_spef", lambda name: CASES / "rings_wire_largest_first.spef")
    with pytest.raises(BenchError, match="no such SPEF"):
        ring_bench.wire_figures("ring_maj3", tmp_path / "none.spef")


# Rail skew

def ring_text(cell):
    from cotally import rings
    return rings.standalone(cell, 7)[1]


def test_skew_probe_takes_a_middle_stage_and_the_output_that_rises_with_a():
    probe = ring_bench.skew_probe(ring_text("cot_maj3_1"), "en_maj3")
    print(f"ring bench: {probe}")
    assert (probe.rising, probe.falling, probe.output, probe.pin) == ("maj3_y_n_2", "maj3_y_2", "maj3_y_3", "Y")
    assert probe.sides == {"B": 1, "B_N": 0, "C": 0, "C_N": 1}
    xor2 = ring_bench.skew_probe(ring_text("cot_xor2_1"), "en_xor2")
    assert (xor2.rising, xor2.falling, xor2.pin, xor2.arc) == ("xor2_y_2", "xor2_y_n_2", "Y_N", ("A", "Y_N", "B"))


def pair(lag, count=6, period=2.0, ramp=0.1):
    """A rising rail and a falling rail that lags it, both straight ramps, 10 ps a point"""
    times = [index * 0.01 for index in range(int(count * period / 0.01))]
    def level(time, shift, up):
        phase = (time - shift) % period
        rising = min(max(phase / ramp, 0.0), 1.0) if phase < period / 2 else 1 - min((phase - period / 2) / ramp, 1.0)
        return VDD * (rising if up else 1 - rising)
    return times, [level(time, 0.0, True) for time in times], [level(time, lag, False) for time in times]


@pytest.mark.parametrize("lag", [0.0, 0.085, 0.3])
def test_rail_skew_of_a_known_pair(lag):
    times, rising, falling = pair(lag)
    skew, slew = ring_bench.rail_skew(times, rising, falling, VDD, 1.0)
    print(f"ring bench: skew {skew:.4f} ns for a lag of {lag} ns, slew {slew:.4f} ns")
    assert skew == pytest.approx(lag, abs=0.002)
    assert slew == pytest.approx(0.06, abs=0.002)


def test_rail_skew_of_a_stuck_pair_fails():
    times = [index * 0.01 for index in range(500)]
    with pytest.raises(BenchError, match="never switched"):
        ring_bench.rail_skew(times, [0.0] * 500, [VDD] * 500, VDD, 1.0)


def test_skew_deck_drives_the_falling_rail_late_in_one_copy_only():
    probe = ring_bench.skew_probe(ring_text("cot_maj3_1"), "en_maj3")
    ports = "A A_N B B_N C C_N Y Y_N VDD VSS".split()
    deck = ring_bench.skew_deck(probe, "header.spice", "cell.spice", ports, 1.2, 0.06, 0.085,
                                {"Y": 0.004, "Y_N": 0.003})
    print(deck)
    assert "v_together_an an_together 0 pwl(0 1.2 1n 1.2 1.1n 0)" in deck
    assert "v_late_an an_late 0 pwl(0 1.2 1.085n 1.2 1.185n 0)" in deck
    assert "x_late a_late an_late hi lo lo hi y_late yn_late VDD VSS cot_maj3_1" in deck
    assert "targ v(y_late) val=0.6 rise=1" in deck
    with pytest.raises(BenchError, match="no net for D"):
        ring_bench.skew_deck(probe, "h", "c", ports + ["D"], 1.2, 0.06, 0.085, {"Y": 0.004, "Y_N": 0.003})


def test_ring_deck_uses_klu_after_the_models():
    ring = ring_bench.RINGS["ring_maj3"]
    deck = ring_bench.deck(ring, "ring_maj3", "header.spice", "ring.spice", 1.2, 40.0, 5.0, [])
    lines = deck.splitlines()
    assert lines.index(".option klu") == lines.index(".include header.spice") + 1
