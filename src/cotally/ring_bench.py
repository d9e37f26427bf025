"""Ring oscillator bench"""

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cotally import characterise, kit, kit_rings, liberty, prediction, rings, spef, template as template_module

ROOT = template_module.ROOT
PERIODS = ROOT / "benches" / "ring_periods.toml"
RING_FOLDER = ROOT / "build" / "rings"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = liberty.NAMES
SECOND = {"ring_maj3": ("tt", "ss"), "ring_xor2": ("tt", "ss")}
KIT_CORNERS = ("tt", "ss")
RAMP_CORNERS = ("tt", "ff")
WIRE_CORNER = "tt"
BLOCK_SPEF = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "cotally_block" / "base" / "6_final.spef"
PREDICTED = ("ring_maj3", "ring_th35", "ring_xor2")
RAMP = 1.0
ENABLE = 5.0
SETTLE = 3
EXTRA = 2.0
PHASES = (0.0, 0.25, 0.5, 0.75)
WAIT = 8
HOLD = 3
RESTART = 6


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ring:
    stages: int
    enable: str
    output: str
    enable_stage: tuple = ()
    inverting: bool = False


RINGS = {
    "ring_maj3": Ring(7, "en_maj3", "out_maj3"),
    "ring_th35": Ring(7, "en_th35", "out_th35"),
    # The loop closes through a cot_maj3_1 stage, whose own delays come out of the period
    "ring_xor2": Ring(7, "en_xor2", "out_xor2", ("xor2_y_6", "xor2_enable_y")),
    # Kit rings count their sg13g2_nand2_1 enable among seven inverting stages and take its delays out
    "ring_kit_maj3": Ring(6, "en_kit_maj3", "out_kit_maj3", ("kit_maj3_y_5", "kit_maj3_loop"), True),
    "ring_kit_th35": Ring(6, "en_kit_th35", "out_kit_th35", ("kit_th35_y_5", "kit_th35_loop"), True),
    "ring_kit_xor2": Ring(6, "en_kit_xor2", "out_kit_xor2", ("kit_xor2_y_5", "kit_xor2_loop"), True),
}


# Waveforms

def rows(lines, path, first=1):
    """Columns of numbers from text lines, one list each"""
    found = []
    for number, line in enumerate(lines, first):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}") from None
        if found and len(values) != len(found[0]):
            raise BenchError(f"{path}:{number}: {len(values)} columns where line {first} has {len(found[0])}")
        found.append(values)
    if len(found) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return [list(column) for column in zip(*found)]


def crossings(times, values, level, rising=True, after=0.0):
    """Times at which the waveform crosses the level in one direction, by linear interpolation"""
    found = []
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if times[index] <= after:
            continue
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def integral(times, values, start, stop):
    """Trapezoidal integral of the waveform between two times"""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += (value_left + value_right) / 2 * (right - left)
    return total


def oscillation(times, output, current, vdd, start):
    """Full cycles after start, and the period and supply energy a period over the settled cycles

    Times are in ns and the current in A, so the energy comes out in fJ.
    """
    rises = crossings(times, output, vdd / 2, True, start)
    cycles = max(0, len(rises) - 1)
    if cycles <= SETTLE:
        return cycles, None, None
    settled = rises[SETTLE:]
    period = (settled[-1] - settled[0]) / (len(settled) - 1)
    energy = -vdd * integral(times, current, settled[0], settled[-1]) / (len(settled) - 1) * 1e6
    return cycles, period, energy


def stage_delay(period, stages, enable_rise=0.0, enable_fall=0.0):
    """Delay of one stage: the period, less a different enable stage's own delays, over twice the stages"""
    if period <= 0 or stages < 1:
        raise BenchError(f"a period of {period} and {stages} stages give no stage delay")
    remaining = period - enable_rise - enable_fall
    if remaining <= 0:
        raise BenchError(f"the enable stage's delays ({enable_rise}, {enable_fall}) fill the whole period {period}")
    return remaining / (2 * stages)


# Decks

def enable_wave(vdd, edges):
    """A PWL enable that starts low and toggles at each time in ns, with 50 ps edges"""
    points, level = ["0 0"], 0.0
    for moment in edges:
        points += [f"{moment:.4g}n {level:.4g}", f"{moment + 0.05:.4g}n {vdd - level:.4g}"]
        level = vdd - level
    return f"pwl({' '.join(points)})"


def deck(ring, name, header, netlist, vdd, stop, enabled_at, probes, edges=None):
    """A supply ramp, the enable held low until enabled_at, and the waveforms written to waves.txt"""
    step = 0.002
    if edges:
        enable = enable_wave(vdd, edges)
    elif enabled_at > 0:
        enable = f"pwl(0 0 {enabled_at:.4g}n 0 {enabled_at + 0.05:.4g}n {vdd})"
    else:
        enable = f"pwl(0 0 {RAMP:.4g}n {vdd})"
    nodes = " ".join(f"v(x1.{node})" for node in probes)
    # Use KLU, which ran the kit T_3^5 ring at tt in 29 s where the default solver took 246 s, with the same waveform
    return "\n".join([
        f"* {name} ring bench", f".include {header}", ".option klu", f".include {netlist}",
        f"vvdd VDD 0 pwl(0 0 {RAMP:.4g}n {vdd})", "vvss VSS 0 0",
        f"v_enable {ring.enable} 0 {enable}",
        f"x1 {ring.enable} {ring.output} VDD VSS {name}",
        f"c_out {ring.output} 0 10f",
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
        f"tran {step}n {stop:.6g}n 0 {characterise.largest_step(0.01):.4g}n",
        f"wrdata waves.txt v({ring.output}) i(vvdd) {nodes}",
        "quit", ".endc", ".end", ""])


def run(ring, name, header, netlist, vdd, stop, enabled_at, folder, edges=None, extra=()):
    """Columns of one transient of the ring, by name"""
    probes = list(ring.enable_stage) + list(extra)
    characterise.run_deck(deck(ring, name, header, netlist, vdd, stop, enabled_at, probes, edges), folder,
                          minutes=30)
    return read_columns_named(Path(folder) / "waves.txt")


def read_columns_named(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    columns = rows(lines[1:], path, 2)
    if len(columns) != len(names):
        raise BenchError(f"{path}: {len(names)} names for {len(columns)} columns")
    return dict(zip(names, columns))


def enable_delays(times, source, target, vdd, start, inverting=False):
    """Mean delays of the enable stage's output rise and fall, from its live input"""
    found = {}
    for rising in (True, False):
        inputs = crossings(times, source, vdd / 2, rising, start)
        outputs = crossings(times, target, vdd / 2, rising != inverting, start)
        delays = []
        for moment in inputs:
            later = [value for value in outputs if value > moment]
            if later:
                delays.append(later[0] - moment)
        if not delays:
            raise BenchError("the enable stage never switched")
        found["rise" if rising != inverting else "fall"] = sum(delays) / len(delays)
    return found["rise"], found["fall"]


def lumped_ring(text, ring_netlist, coupled=True):
    """The ring built from its cells' extracted netlists with its routed wire lumped

    With coupled, each net's wire to ground is one capacitor and each coupling one capacitor between its
    two nets. Without it, every coupling goes to ground as the prediction counts it: twice between the two
    outputs of a stage and once elsewhere.
    """
    if coupled:
        wires = prediction.routed(text, ring_netlist, EXTRACTED)
    else:
        wires = {(prediction.GROUND, net): value
                 for net, value in prediction.ring_wires(text, ring_netlist, EXTRACTED).items()}
    body = rings.schematic(text, EXTRACTED).rstrip("\n").splitlines()
    ends = lambda net: "VSS" if net == prediction.GROUND else net
    caps = [f"c_wire_{index} {ends(first)} {ends(second)} {value:.6g}p"
            for index, ((first, second), value) in enumerate(sorted(wires.items())) if value > 0]
    return "\n".join(body[:-1] + caps + [body[-1]]) + "\n"


# Rail skew

SKEW_STAGE = 3


@dataclass(frozen=True)
class Probe:
    """The live pair of one ring stage and the output that rises when its true input rises"""
    stage: str
    cell: str
    rising: str
    falling: str
    output: str
    pin: str
    sides: dict
    arc: tuple


def skew_probe(text, enable, index=SKEW_STAGE):
    """The live pair of a middle stage of a CPL ring, from its Verilog"""
    try:
        levels = prediction.held_levels(text, enable)
        found = prediction.steps(text, levels)
        connections = prediction.instances(text)
    except prediction.PredictionError as error:
        raise BenchError(str(error)) from None
    stage = next((name for name in connections if name.endswith(f"_stage_{index}")), None)
    if stage is None:
        raise BenchError(f"the ring has no stage {index}")
    cell, pins = connections[stage]
    step = next(step for step in found if step.stage == stage and step.source == pins["A"])
    sides = {pin: levels[net] for pin, net in pins.items() if pin not in ("A", "A_N", "Y", "Y_N")}
    output = next(pin for pin, net in pins.items() if net == step.target and pin in ("Y", "Y_N"))
    return Probe(stage, cell, pins["A"], pins["A_N"], step.target, output, sides, step.arc)


def rail_skew(times, rising, falling, vdd, start):
    """Mean lag in ns of the falling rail's mid crossing after the rising rail's, and the rising rail's 20-80% slew"""
    ups = crossings(times, rising, vdd / 2, True, start)
    downs = crossings(times, falling, vdd / 2, False, start)
    lags = []
    for moment in ups:
        later = [value for value in downs if value >= moment]
        if later:
            lags.append(later[0] - moment)
    lows = crossings(times, rising, 0.2 * vdd, True, start)
    highs = crossings(times, rising, 0.8 * vdd, True, start)
    slews = [min(value for value in highs if value > moment) - moment for moment in lows
             if any(value > moment for value in highs)]
    if not lags or not slews:
        raise BenchError("the live pair of the probed stage never switched")
    return sum(lags) / len(lags), sum(slews) / len(slews)


def skew_deck(probe, header, cell_netlist, ports, vdd, slew, skew, loads):
    """One stage driven with both rails together and again with the falling rail late by the skew

    Straight ramps with the ring's slew, from the operating point with the true input low.
    """
    ramp = slew / 0.6
    start = 1.0
    lines = [f"* {probe.cell} rail skew", f".include {header}", f".include {cell_netlist}",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"v_hi hi 0 {vdd}", "v_lo lo 0 0"]
    for copy, delay in (("together", 0.0), ("late", skew)):
        lines += [f"v_{copy}_a a_{copy} 0 pwl(0 0 {start}n 0 {start + ramp:.6g}n {vdd})",
                  f"v_{copy}_an an_{copy} 0 pwl(0 {vdd} {start + delay:.6g}n {vdd} {start + delay + ramp:.6g}n 0)"]
        nets = {"A": f"a_{copy}", "A_N": f"an_{copy}", "Y": f"y_{copy}", "Y_N": f"yn_{copy}", "VDD": "VDD",
                "VSS": "VSS"}
        for pin, level in probe.sides.items():
            nets[pin] = "hi" if level else "lo"
        missing = [port for port in ports if port not in nets]
        if missing:
            raise BenchError(f"{probe.cell}: no net for {', '.join(missing)}")
        lines.append(f"x_{copy} {' '.join(nets[port] for port in ports)} {probe.cell}")
        lines += [f"c_{copy}_{pin} {nets[pin]} 0 {loads[pin]:.6g}p" for pin in ("Y", "Y_N")]
    target = "y" if probe.pin == "Y" else "yn"
    lines += [".control", "set noaskquit", f"tran 1p {start + 4 * ramp + 2:.4g}n"]
    for copy in ("together", "late"):
        lines.append(f"meas tran {copy} trig v(a_{copy}) val={vdd / 2} rise=1 targ v({target}_{copy}) val={vdd / 2} rise=1")
        lines.append(f'echo "RESULT 0 {copy} $&{copy}"')
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def skew_figures(probe, header, text, vdd, slew, skew, library, loads, folder):
    """Delay of the probed step with the rails together and with the ring's skew, and the table's

    library and loads are the prediction's own, so the stage sees the load that the tables are read at.
    """
    cell_netlist = EXTRACTED / f"{probe.cell}.spice"
    try:
        ports = kit.netlist_ports(cell_netlist, probe.cell)
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    pins = prediction.instances(text)[probe.stage][1]
    stage_loads = {pin: loads[pins[pin]] for pin in ("Y", "Y_N")}
    found = characterise.run_deck(skew_deck(probe, header, cell_netlist, ports, vdd, slew, skew, stage_loads),
                                  folder)
    try:
        together, late = found[0]["together"], found[0]["late"]
    except KeyError:
        raise BenchError(f"{folder}: the skew deck measured no delay") from None
    table = prediction.interpolate(library[probe.cell][1][probe.arc].delay, slew, stage_loads[probe.pin])
    return together, late, table


def routed_spef(name):
    """The SPEF that the flow wrote for a ring's own layout"""
    folder = ROOT / "build" / ("kit_rings" if name.startswith("ring_kit_") else "rings") / name
    return folder / "results" / "ihp-sg13g2" / name / "base" / "6_final.spef"


def wire_figures(name, block_spef=BLOCK_SPEF):
    """Mean and largest routed wire in fF of the ring's stage nets, and of the same nets in the test block"""
    try:
        if name.startswith("ring_kit_"):
            _, enable, _, instances = kit_rings.ring(kit_rings.references()[name.removeprefix("ring_kit_")])
            nets, in_block = kit_rings.stage_nets(instances, enable), False
        else:
            nets, in_block = rings.stage_nets((RING_FOLDER / f"{name}.v").read_text())[name.removeprefix("ring_")], True
        mean, largest, count = spef.wire_summary(routed_spef(name), nets)
        found = {"wire_nets": count, "wire_mean_ff": mean * 1e3, "wire_largest_ff": largest * 1e3}
        if in_block:
            block_mean, block_largest, _ = spef.wire_summary(block_spef, nets)
            found |= {"block_wire_mean_ff": block_mean * 1e3, "block_wire_largest_ff": block_largest * 1e3,
                      "wire_mean_over_block_ff": (mean - block_mean) * 1e3}
    except (spef.SpefError, rings.RingError, kit_rings.KitRingError) as error:
        raise BenchError(str(error)) from None
    return found


def settled(times, output, vdd, start, stop):
    """Whether the output holds within 10% of one rail from start to stop"""
    window = [value for time, value in zip(times, output) if start <= time <= stop]
    if not window:
        raise BenchError(f"no time points between {start} and {stop} ns")
    return max(window) < 0.1 * vdd or min(window) > 0.9 * vdd


def disable_run(ring, name, header, netlist, vdd, period, folder):
    """Disable the running ring at several moments within one period, wait, check it holds, and enable it again

    Returns the moments that settled and the worst change of the period after the restart, in percent.
    """
    held = 0
    worst = 0.0
    for index, phase in enumerate(PHASES):
        off = ENABLE + (SETTLE + EXTRA) * period + phase * period
        on = off + (WAIT + HOLD) * period
        stop = on + (SETTLE + RESTART + EXTRA) * period
        waves = run(ring, name, header, netlist, vdd, stop, 0.0, Path(folder) / f"phase_{index}", [ENABLE, off, on])
        times = [value * 1e9 for value in waves["time"]]
        output = waves[f"v({ring.output})"]
        if settled(times, output, vdd, off + WAIT * period, on):
            held += 1
        cycles, restarted, _ = oscillation(times, output, waves["i(vvdd)"], vdd, on)
        if restarted is None:
            raise BenchError(f"the ring did not restart after the disable at phase {phase}")
        worst = max(worst, 100 * abs(restarted - period) / period)
    return held, worst


def periods(path=PERIODS):
    """Expected periods in ns and the least cycle count, as the bench table states them"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no table of expected periods")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one ring from a supply ramp at the corner that signoff sets")
    parser.add_argument("ring", choices=sorted(RINGS))
    parser.add_argument("--disable", action="store_true",
                        help="disable the running ring at several moments, and enable it again")
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"ring bench: signoff did not set {error}", file=sys.stderr)
        return 1
    ring = RINGS[args.ring]

    # Kit rings never reach the die, so the fast and skewed corners serve only the library's own rings
    if args.ring.startswith("ring_kit_") and corner not in KIT_CORNERS:
        print(f"ring bench: {args.ring} runs at {' and '.join(KIT_CORNERS)} only, not at {corner}", file=sys.stderr)
        return 0
    try:
        # Print the routed wire once, since it does not change with the corner
        if corner == WIRE_CORNER and not args.disable:
            for key, value in wire_figures(args.ring).items():
                print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")

        table = periods()
        expected = float(table[args.ring][corner])
        least = int(table["cycles"])
        # Expected periods are about 1.2 times the simulated ones, so one more than the least gives a margin of 2
        stop = ENABLE + (least + 1) * expected
        print(f"ring bench: {args.ring} at {corner}, {stop:.1f} ns for {least} cycles of about {expected} ns", file=sys.stderr)

        # Disable and enable the ring while it runs
        if args.disable:
            waves = run(ring, args.ring, header, netlist, vdd, stop, ENABLE, folder / "held")
            times = [value * 1e9 for value in waves["time"]]
            _, period, _ = oscillation(times, waves[f"v({ring.output})"], waves["i(vvdd)"], vdd, ENABLE)
            if period is None:
                raise BenchError("the ring did not run before the disable")
            held, worst = disable_run(ring, args.ring, header, netlist, vdd, period, folder)
            print(f"disabled_and_held = {held}")
            print(f"restart_period_change_pct = {worst:.2f}")
            return 0

        # Hold the enable low through the supply ramp, then enable
        probe = None
        if args.ring in PREDICTED and corner in LIBERTY:
            probe = skew_probe((RING_FOLDER / f"{args.ring}.v").read_text(), ring.enable)
        extra = (probe.rising, probe.falling) if probe else ()
        waves = run(ring, args.ring, header, netlist, vdd, stop, ENABLE, folder / "held", extra=extra)
        times = [value * 1e9 for value in waves["time"]]
        cycles, period, energy = oscillation(times, waves[f"v({ring.output})"], waves["i(vvdd)"], vdd, ENABLE)
        print(f"cycles = {cycles}")
        if period is not None:
            rise = fall = 0.0
            if ring.enable_stage:
                source, target = (waves[f"v(x1.{node})"] for node in ring.enable_stage)
                rise, fall = enable_delays(times, source, target, vdd, ENABLE + SETTLE * period, ring.inverting)
                print(f"enable_rise_ps = {rise * 1e3:.2f}")
                print(f"enable_fall_ps = {fall * 1e3:.2f}")
            print(f"frequency_mhz = {1e3 / period:.3f}")
            print(f"stage_delay_ps = {stage_delay(period, ring.stages, rise, fall) * 1e3:.2f}")
            print(f"energy_per_period_fj = {energy:.3f}")

        # Predict the period from the Liberty file alone, where the corner has one
        if args.ring in PREDICTED and corner in LIBERTY and period is not None:
            text = (RING_FOLDER / f"{args.ring}.v").read_text()
            library = prediction.read_library(ROOT / "lib" / f"{LIBERTY[corner]}.lib")
            loads = prediction.loads(text, library, prediction.ring_wires(text, netlist, EXTRACTED))
            steps = prediction.steps(text, prediction.held_levels(text, ring.enable))
            predicted = prediction.period(steps, library, loads)
            print(f"predicted_period_ns = {predicted:.4f}")
            print(f"prediction_error_pct = {100 * (predicted - period) / period:.2f}")

            # Drive one stage with the ring's late falling rail, which the tables' arcs do not see
            skew, slew = rail_skew(times, waves[f"v(x1.{probe.rising})"], waves[f"v(x1.{probe.falling})"], vdd,
                                   ENABLE + SETTLE * period)
            together, late, tabled = skew_figures(probe, header, text, vdd, slew, skew, library, loads,
                                                  folder / "skew")
            print(f"rail_skew_ps = {skew * 1e3:.2f}")
            print(f"rail_slew_ps = {slew * 1e3:.2f}")
            print(f"step_table_ps = {tabled * 1e3:.2f}")
            print(f"step_together_ps = {together * 1e12:.2f}")
            print(f"step_late_ps = {late * 1e12:.2f}")
            print(f"late_rail_step_change_pct = {100 * (late - together) / together:.2f}")

        # Run the ring again from its cells' own extracted netlists with its routed wire lumped
        if corner in SECOND.get(args.ring, ()) and period is not None:
            for name, coupled, figure in (("lumped", True, "extracted_to_lumped"),
                                          ("grounded", False, "extracted_to_grounded")):
                lumped = folder / f"{name}.spice"
                lumped.write_text(lumped_ring(text, netlist, coupled))
                waves = run(ring, args.ring, header, lumped, vdd, stop, ENABLE, folder / name)
                times = [value * 1e9 for value in waves["time"]]
                _, second, _ = oscillation(times, waves[f"v({ring.output})"], waves["i(vvdd)"], vdd, ENABLE)
                if second is None:
                    raise BenchError(f"the ring with {name} wire did not run")
                print(f"{name}_frequency_mhz = {1e3 / second:.3f}")
                print(f"{figure} = {second / period:.4f}")
                if not coupled and args.ring in PREDICTED and corner in LIBERTY:
                    print(f"prediction_to_grounded_pct = {100 * (predicted - second) / second:.2f}")

        # Enable from the ramp, which may start stuck
        if corner not in RAMP_CORNERS:
            return 0
        running = int(table["ramp_cycles"])
        stop = RAMP + (running + 1) * expected
        waves = run(ring, args.ring, header, netlist, vdd, stop, 0.0, folder / "from_ramp")
        times = [value * 1e9 for value in waves["time"]]
        started, _, _ = oscillation(times, waves[f"v({ring.output})"], waves["i(vvdd)"], vdd, RAMP)
        print(f"ramp_cycles = {started}")
        print(f"runs_from_ramp = {int(started >= running)}")
    except (BenchError, characterise.CharacteriseError, prediction.PredictionError, OSError, KeyError,
            ValueError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
