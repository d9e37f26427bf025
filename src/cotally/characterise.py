"""ngspice characteriser"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from cotally import kit as kit_module, library, logic as logic_module, template as template_module

ROOT = template_module.ROOT
LIMITS = ROOT / "signoff" / "cotally.limits.toml"
SLEWS = (0.015, 0.05, 0.15, 0.45, 1.3)
LOADS = (0.001, 0.004, 0.012, 0.035, 0.1)
KIT_SLEWS = (0.015, 0.05, 0.15)
KIT_LOADS = (0.004, 0.012, 0.035)
SCAN = (2, 2)
MAX_STEP = 0.03
STEP_PER_LOAD = 0.5
OPTIONS = "method=trap reltol=1e-5 trtol=1"
LOWER, UPPER, MIDDLE = 0.2, 0.8, 0.5
START = 0.2
RESULT = re.compile(r"^RESULT (\S+) (\S+) (\S+)\s*$")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def corners(path=LIMITS):
    """Corners as the specification states them"""
    data = tomllib.loads(Path(path).read_text())
    return [Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]), item["lib"][0])
            for item in data["corner"]]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise CharacteriseError(f"{folder}: the kit's ngspice models are missing")
    return folder


def largest_step(load):
    """Largest time step in ns at a load in pF

    The solver's own error control places the steps on every edge, since reltol is tight. The cap only has
    to keep enough points on a slow output edge for the slew measure, and it grows with the load because
    the output edge does.
    """
    return max(MAX_STEP, STEP_PER_LOAD * load)


def settle_time(corner, load):
    """Time left for an output to settle after an input edge"""
    slow = 2.0 if corner.process == "ss" else 1.0
    return slow * (1.5 + 40.0 * load)


class Deck:
    """One transient deck of a cell, swept over grid points in one ngspice run"""

    def __init__(self, cell, logic, corner, netlist, pin, side):
        self.cell, self.logic, self.corner = cell, logic, corner
        self.netlist, self.pin, self.side = netlist, pin, dict(side)

    def times(self, slew, load):
        ramp = slew / (UPPER - LOWER)
        settle = settle_time(self.corner, load)
        rise = START
        fall = rise + ramp + settle
        stop = fall + ramp + settle
        return ramp, rise, fall, stop

    def text(self, points):
        corner, vdd = self.corner, self.corner.vdd
        pins = self.logic.pins
        lines = [f"* {self.cell.name} {self.pin} {corner.name}",
                 f".lib {kit() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
                 f".include {self.netlist}",
                 f".temp {corner.temp}",
                 f".option {OPTIONS}",
                 f".param vdd={vdd} ramp=0.1n rise=0.2n fall=2n load=1f",
                 "vvdd VDD 0 {vdd}", "vvss VSS 0 0"]

        # Drive the moving pair and hold the side inputs
        moving = self.moving()
        for name in pins:
            source = f"v_{name}"
            complement = name != self.pin
            if name in moving:
                low, high = ("{vdd}", "0") if complement else ("0", "{vdd}")
                lines.append(f"{source} {name} 0 pwl(0 {low} {{rise}} {low} {{rise+ramp}} {high} "
                             f"{{fall}} {high} {{fall+ramp}} {low})")
            else:
                level = self.logic.levels({**self.side, self.pin: 0})[name]
                lines.append(f"{source} {name} 0 {vdd if level else 0}")
        ports = " ".join(self.cell.ports)
        lines.append(f"xdut {ports} {self.cell.name}")
        for output in self.logic.outputs:
            lines.append(f"c_{output} {output} 0 {{load}}")

        # Sweep the grid, one transient a point
        lines += [".control", "set noaskquit"]
        for index, (slew, load) in enumerate(points):
            ramp, rise, fall, stop = self.times(slew, load)
            lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam rise={rise:.6g}n", f"alterparam fall={fall:.6g}n",
                      f"alterparam load={load:.6g}p", "reset",
                      f"tran {min(ramp, 0.05) / 50:.4g}n {stop:.6g}n 0 {largest_step(load):.4g}n"]
            lines += ["let points = length(time)", f'echo "RESULT {index} points $&points"']
            lines += self.measures(index, rise, fall, stop)
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def measures(self, index, rise, fall, stop):
        vdd = self.corner.vdd
        middle, lower, upper = MIDDLE * vdd, LOWER * vdd, UPPER * vdd
        lines = []

        def emit(name):
            lines.append(f'echo "RESULT {index} {name} $&{name}"')

        # Delay and slew of every output that switches
        for output, function in self.logic.outputs.items():
            before = function({**self.side, self.pin: 0})
            after = function({**self.side, self.pin: 1})
            if before == after:
                continue
            for event, start, edge in (("a", rise, "RISE"), ("b", fall, "FALL")):
                moving = after if event == "a" else before
                direction = "RISE" if moving else "FALL"
                tag = f"{output}_{event}"
                lines.append(f"meas tran d_{tag} TRIG v({self.pin}) VAL={middle} TD={start}n {edge}=1 "
                             f"TARG v({output}) VAL={middle} TD={start}n {direction}=1")
                first, second = (lower, upper) if moving else (upper, lower)
                lines.append(f"meas tran s_{tag} TRIG v({output}) VAL={first} TD={start}n {direction}=1 "
                             f"TARG v({output}) VAL={second} TD={start}n {direction}=1")
                emit(f"d_{tag}")
                emit(f"s_{tag}")

        # Supply charge and input charge of each event
        for event, start, stop_time in (("a", rise, fall), ("b", fall, stop)):
            lines.append(f"meas tran q_vdd_{event} INTEG i(vvdd) FROM={start}n TO={stop_time}n")
            emit(f"q_vdd_{event}")
            for name in self.moving():
                lines.append(f"meas tran q_{name}_{event} INTEG i(v_{name}) FROM={start}n TO={stop_time}n")
                emit(f"q_{name}_{event}")
        return lines

    def moving(self):
        found = [self.pin]
        if self.pin in self.logic.pairs:
            found.append(self.logic.pairs[self.pin])
        return found


def leakage_deck(cell, logic, corner, netlist):
    """DC supply current in every input state"""
    lines = [f"* {cell.name} leakage {corner.name}",
             f".lib {kit() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".include {netlist}", f".temp {corner.temp}", "vvdd VDD 0 {vdd}".replace("{vdd}", str(corner.vdd)),
             "vvss VSS 0 0"]
    for name in logic.pins:
        lines.append(f"v_{name} {name} 0 0")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    for output in logic.outputs:
        lines.append(f"c_{output} {output} 0 1f")
    lines += [".control", "set noaskquit"]
    states = logic.states() or [{}]
    for index, state in enumerate(states):
        for name, level in logic.levels(state).items():
            lines.append(f"alter v_{name} dc={corner.vdd if level else 0}")
        lines += ["op", f'echo "RESULT {index} i_vdd $&vvdd#branch"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states


def run_deck(text, folder, minutes=20):
    """Run one ngspice deck in its own folder, one thread; its RESULT lines as {index: {name: value}}"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = (kit() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}/deck.sp: ngspice did not finish in {minutes} minutes") from None
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not installed") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacteriseError(f"{folder}/deck.sp: ngspice exited with {done.returncode}; see {folder}/ngspice.log")
    if re.search(r"^\s*Error[: ]|error on line|measure .* failed|no such vector", done.stdout + done.stderr, re.I | re.M):
        line = next(line for line in (done.stdout + done.stderr).splitlines()
                    if re.search(r"^\s*Error[: ]|error on line|failed|no such vector", line, re.I))
        raise CharacteriseError(f"{folder}/deck.sp: {line.strip()}")
    return read_results(done.stdout, folder / "deck.sp")


def read_results(text, deck):
    """RESULT lines of an ngspice run's output as {index: {name: value}}"""
    found = {}
    for line in text.splitlines():
        if line.startswith("RESULT"):
            match = RESULT.match(line)
            if not match:
                raise CharacteriseError(f"{deck}: unreadable result line {line.strip()!r}")
            index, name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise CharacteriseError(f"{deck}: {name} at point {index} measured nothing ({value!r})") from None
            found.setdefault(int(index), {})[name] = number
    return found


def slowest(delays):
    """Key of the largest delay, taken over {key: delay}"""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    return max(sorted(delays), key=lambda key: delays[key])


class Plan:
    """The decks of one cell at one corner, in the order that they depend on each other"""

    def __init__(self, name, corner, netlist, folder, cell=None, grid=(SLEWS, LOADS)):
        self.cell = cell or library.load()[name]
        self.corner, self.netlist, self.folder = corner, Path(netlist), Path(folder)
        if not self.netlist.is_file():
            raise CharacteriseError(f"{self.netlist}: no extracted netlist; run signoff extract first")
        self.logic = logic_module.Logic(self.cell)
        self.arcs = self.logic.arcs()
        self.points = [(slew, load) for slew in grid[0] for load in grid[1]]
        self.runs = {}
        self.seconds = {}
        self.chosen = {}

    def deck(self, key, points):
        pin, state = key
        return Deck(self.cell, self.logic, self.corner, self.netlist, pin, state).text(points)

    def folder_of(self, kind, key):
        pin, state = key
        return self.folder / (f"{kind}_{pin}_" + "".join(str(level) for _, level in state))

    def scans(self):
        """Decks of one point for every side state of the arcs that have a choice"""
        found = {}
        for arc in self.arcs:
            if len(arc.states) > 1:
                for state in arc.states:
                    key = (arc.pin, state)
                    found[("scan", key)] = (self.deck(key, [(SLEWS[SCAN[0]], LOADS[SCAN[1]])]), self.folder_of("scan", key))
        return found

    def choose(self):
        for arc in self.arcs:
            if len(arc.states) == 1:
                self.chosen[arc] = {edge: arc.states[0] for edge in ("rise", "fall")}
                continue
            delays = {"rise": {}, "fall": {}}
            for state in arc.states:
                values = edge_values(self.runs[("scan", (arc.pin, state))][0], self.logic, arc, state)
                for edge in delays:
                    delays[edge][state] = values[edge][0]
            self.chosen[arc] = {edge: slowest(delays[edge]) for edge in delays}

    def grids(self):
        """Decks of the whole grid for every chosen state, and for the first state of each input"""
        keys = {(arc.pin, state) for arc in self.arcs for state in self.chosen[arc].values()}
        keys |= {(pin, next(arc.states[0] for arc in self.arcs if arc.pin == pin)) for pin in self.logic.inputs}
        found = {("grid", key): (self.deck(key, self.points), self.folder_of("grid", key)) for key in keys}
        text, self.states = leakage_deck(self.cell, self.logic, self.corner, self.netlist)
        found[("leakage", None)] = (text, self.folder / "leakage")
        return found

    def result(self):
        corner, logic = self.corner, self.logic
        result = {"cell": self.cell.name, "corner": corner.name, "arcs": [], "capacitance": {}, "leakage": []}
        for arc in self.arcs:
            tables = {}
            for edge, state in self.chosen[arc].items():
                grid = self.runs[("grid", (arc.pin, state))]
                delay, slew, energy = [], [], []
                for index, (_, load) in enumerate(self.points):
                    values = edge_values(grid.get(index, {}), logic, arc, state)
                    delay.append(values[edge][0])
                    slew.append(values[edge][1])
                    energy.append(event_energy(grid[index], logic, arc, state, edge, corner, load))
                tables[edge] = {"delay": delay, "slew": slew, "energy": energy, "state": dict(state)}
            result["arcs"].append({"output": arc.output, "pin": arc.pin, "sense": arc.sense, "when": arc.when,
                                   "tables": tables})

        # Pin capacitance at the lightest point
        for pin in logic.inputs:
            state = next(arc.states[0] for arc in self.arcs if arc.pin == pin)
            values = self.runs[("grid", (pin, state))].get(0, {})
            for name in [pin] + ([logic.pairs[pin]] if pin in logic.pairs else []):
                result["capacitance"][name] = {"rise": abs(require(values, f"q_{name}_a")) / corner.vdd,
                                               "fall": abs(require(values, f"q_{name}_b")) / corner.vdd}

        # Leakage in every state
        found = self.runs[("leakage", None)]
        for index, state in enumerate(self.states):
            current = require(found.get(index, {}), "i_vdd")
            result["leakage"].append({"state": state, "power": abs(current) * corner.vdd})
        return result


def profile(plan):
    """Transients, time points and seconds of one cell at one corner"""
    transients = [values for key, found in plan.runs.items() if key[0] != "leakage" for values in found.values()]
    points = [require(values, "points") for values in transients]
    seconds = sum(spent for key, spent in plan.seconds.items() if key[0] != "leakage")
    count = max(1, len(transients))
    return {"runs": len(plan.runs), "transients": len(transients), "points_per_transient": sum(points) / count,
            "seconds_per_transient": seconds / count, "transient_seconds": seconds,
            "leakage_seconds": sum(spent for key, spent in plan.seconds.items() if key[0] == "leakage")}


def run_job(job):
    """One deck's results and its wall time in seconds"""
    text, folder = job
    started = time.time()
    found = run_deck(text, folder)
    return found, time.time() - started


def run_all(plans, stage, pool, started, report=print):
    """Run one stage's decks of every plan on the pool, reporting each cell and corner as it finishes"""
    futures, left = {}, {}
    for plan in plans:
        decks = getattr(plan, stage)()
        left[plan] = len(decks)
        for key, deck in decks.items():
            futures[pool.submit(run_job, deck)] = (plan, key)
    waiting = [plan for plan in plans if left[plan]]
    finished = 0

    # Report as each plan's last deck comes back
    try:
        for future in as_completed(futures):
            plan, key = futures[future]
            plan.runs[key], plan.seconds[key] = future.result()
            left[plan] -= 1
            if left[plan] == 0:
                finished += 1
                report(f"characterise: {stage} of {plan.cell.name} at {plan.corner.name} done, "
                       f"{finished} of {len(waiting)}, {time.time() - started:.0f} s")
    except BaseException:
        # Drop the queued decks so that a failure ends the stage at once
        for future in futures:
            future.cancel()
        raise
    return len(futures)


def require(values, name):
    if name not in values:
        raise CharacteriseError(f"measure {name} is missing")
    return values[name]


def edge_values(values, logic, arc, state):
    """(delay, slew) in ns of the arc's output rise and fall"""
    function = logic.outputs[arc.output]
    side = dict(state)
    after = function({**side, arc.pin: 1})
    found = {}
    for event in ("a", "b"):
        moving = after if event == "a" else 1 - after
        edge = "rise" if moving else "fall"
        delay = require(values, f"d_{arc.output}_{event}") * 1e9
        slew = require(values, f"s_{arc.output}_{event}") * 1e9
        if delay <= 0 or slew <= 0:
            raise CharacteriseError(f"{arc.output} from {arc.pin}: a measure gave {delay:.4g} ns delay and {slew:.4g} ns slew")
        found[edge] = (delay, slew)
    return found


def event_energy(values, logic, arc, state, edge, corner, load):
    """Internal energy in pJ of the event that makes the output edge, shared among the outputs that switch"""
    side = dict(state)
    after = logic.outputs[arc.output]({**side, arc.pin: 1})
    event = "a" if (after == 1) == (edge == "rise") else "b"
    drawn = -require(values, f"q_vdd_{event}") * corner.vdd
    switching = [output for output, function in logic.outputs.items()
                 if function({**side, arc.pin: 0}) != function({**side, arc.pin: 1})]
    rising = [output for output in switching
              if logic.outputs[output]({**side, arc.pin: 1 if event == "a" else 0}) == 1]
    internal = drawn - len(rising) * load * 1e-12 * corner.vdd ** 2
    return internal / max(1, len(switching)) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise cells with ngspice")
    parser.add_argument("--corner", action="append", help="corner name; default every corner of the specification")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    parser.add_argument("--kit", action="store_true", help="the cells are kit cells, characterised on a 3 x 3 grid")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if args.kit:
        try:
            cells = kit_module.load(args.cells, args.extracted)
        except kit_module.KitError as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        grid = (KIT_SLEWS, KIT_LOADS)
    else:
        cells = library.load()
        grid = (SLEWS, LOADS)
    names = [name for name in args.cells if cells[name].function not in ("tap", "fill")]
    chosen = [corner for corner in corners() if not args.corner or corner.name in args.corner]
    out = Path(args.out)
    started = time.time()

    def report(text):
        print(text, flush=True)

    try:
        plans = [Plan(name, corner, Path(args.extracted) / f"{name}.spice", out / "runs" / corner.name / name,
                      cells[name], grid)
                 for corner in chosen for name in names]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            count = run_all(plans, "scans", pool, started, report)
            report(f"characterise: {count} side-state scans done, {time.time() - started:.0f} s")
            for plan in plans:
                plan.choose()
            count = run_all(plans, "grids", pool, started, report)
            report(f"characterise: {count} grids and leakage runs done, {time.time() - started:.0f} s")
        results, profiles = {}, {}
        for plan in plans:
            results.setdefault(plan.corner.name, {})[plan.cell.name] = plan.result()
            found = profiles.setdefault(plan.corner.name, {})[plan.cell.name] = profile(plan)
            report(f"characterise: profile of {plan.cell.name} at {plan.corner.name}: {found['runs']} runs, "
                   f"{found['transients']} transients of {found['points_per_transient']:.0f} time points and "
                   f"{found['seconds_per_transient']:.2f} s each, leakage {found['leakage_seconds']:.1f} s")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for corner in chosen:
        path = out / f"{corner.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"corner": vars(corner), "slews": grid[0], "loads": grid[1],
                                    "cells": results.get(corner.name, {}),
                                    "profile": profiles.get(corner.name, {})}, indent=1))
        print(f"characterise: wrote {path}")
    print(f"characterise: {time.time() - started:.0f} s wall time on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
