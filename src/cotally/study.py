"""Speed and area study of the CPL cells"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from itertools import product
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cotally import characterise, equal_load, kit, library, logic as logic_module, prediction, ring_bench
from cotally import verilog
from cotally import template as template_module

ROOT = template_module.ROOT
VARIANTS = ROOT / "benches" / "study.toml"
RINGS = ROOT / "signoff" / "rings.toml"
EXTRACTED = ROOT / "build" / "extracted"
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"
ENABLE = 5.0
SETTLE = ring_bench.SETTLE
EXTRA = 2
ENABLE_CELL = "cot_maj3_1"
CLOSING_CELL = "sg13g2_nand2_1"
WRITE_LARGEST = 64.0
WRITE_RESOLUTION = 0.25
WRITE_WINDOW = 10.0
WRITE_EDGE = 1.0
SLOWER = 1.9


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Live:
    """One sensitised input of a ring stage: the live pin, the constant side pins and the enable among them"""
    pin: str
    sides: dict
    enable: str


@dataclass
class Variant:
    cell: str
    name: str
    about: str
    stick: Path
    rows: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    netlist: dict = field(default_factory=dict)
    held_back: str = ""


@dataclass
class Study:
    wire: float
    stages: int
    cycles: int
    bounds: dict
    lives: dict
    references: dict
    variants: list
    reference_bounds: dict = field(default_factory=dict)
    inputs_bounds: dict = field(default_factory=dict)


# Configuration

def load(path=VARIANTS):
    """The study's cells, sensitised inputs, kit references and variants"""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no study configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    try:
        lives, bounds, references, reference_bounds, inputs_bounds = {}, {}, {}, {}, {}
        for cell in data["cell"]:
            lives[cell["name"]] = [Live(pin, dict(live["sides"]), live["enable"])
                                   for pin, live in cell["live"].items()]
            bounds[cell["name"]] = {corner: float(value) for corner, value in cell["stage_ns"].items()}
            references[cell["name"]] = list(cell["references"])
            reference_bounds[cell["name"]] = {corner: float(value) for corner, value
                                              in cell.get("reference_stage_ns", cell["stage_ns"]).items()}
            inputs_bounds[cell["name"]] = {corner: float(value) for corner, value
                                           in cell.get("inputs_stage_ns", cell["stage_ns"]).items()}
            for live in lives[cell["name"]]:
                if live.enable not in live.sides:
                    raise StudyError(f"{path}: {cell['name']} enable {live.enable} is not a side input of {live.pin}")
        variants = []
        for item in data["variant"]:
            if item["cell"] not in lives:
                raise StudyError(f"{path}: variant {item['name']} of an unknown cell {item['cell']}")
            variants.append(Variant(item["cell"], item["name"], item["about"], ROOT / item["stick"],
                                    dict(item.get("rows", {})), dict(item.get("sizes", {})),
                                    dict(item.get("netlist", {})), str(item.get("held_back", ""))))
        study = Study(float(data["wire_ff"]) * 1e-3, int(data["stages"]), int(data["cycles"]), bounds, lives,
                      references, variants, reference_bounds, inputs_bounds)
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: missing or unreadable entry {error}") from None
    if study.stages % 2 == 0 or study.cycles <= SETTLE:
        raise StudyError(f"{path}: a ring needs an odd stage count and more than {SETTLE} cycles")
    return study


def corners(path=RINGS, names=("tt", "ss", "sf")):
    """The ring corners of the study, as the rings configuration states them"""
    data = tomllib.loads(Path(path).read_text())
    found = {item["name"]: characterise.Corner(item["name"], item["process"], float(item["vdd"]),
                                               float(item["temp"]), "") for item in data["corner"]}
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path}: no corner {', '.join(missing)}")
    return [found[name] for name in names]


# Variant views

def stick_text(variant):
    """The variant's stick file, with its row widths replaced"""
    if not variant.stick.is_file():
        raise StudyError(f"{variant.stick}: no stick file")
    text = variant.stick.read_text()
    for old, new in variant.rows.items():
        pattern = re.compile(rf"^(\s*{re.escape(old.split()[0])})\s+{re.escape(old.split()[1])}(\s*:)", re.M)
        text, count = pattern.subn(rf"\g<1> {new}\g<2>", text)
        if count != 1:
            raise StudyError(f"{variant.stick}: {count} row lines '{old}' where the variant replaces one")
    return text


def sites(text, path):
    match = re.search(r"^sites\s+(\d+)\s*$", text, re.M)
    if not match:
        raise StudyError(f"{path}: no sites line")
    return int(match.group(1))


def library_text(variant, path=ROOT / "cells" / "library.toml"):
    """The cell list with the variant's sizes in its cell's section"""
    data = tomllib.loads(Path(path).read_text())
    section = data[variant.cell]
    unknown = [key for key in variant.sizes if key not in section]
    if unknown:
        raise StudyError(f"variant {variant.name}: {', '.join(unknown)} is not a size of {variant.cell}")
    section.update(variant.sizes)
    section.update(variant.netlist)
    lines = []
    for name, values in data.items():
        lines.append(f"[{name}]")
        for key, value in values.items():
            lines.append(f"{key} = {json.dumps(value)}")
        lines.append("")
    return "\n".join(lines)


def configuration(folder, cell):
    """A signoff configuration that extracts the variant with the library's tap"""
    relative = folder.relative_to(ROOT)
    ports = " ".join(library.load()[cell].ports)
    return "\n".join([
        'include = "signoff/cotally.limits.toml"', f'name = "study-{folder.name}"', "[library]",
        f'cells = ["{cell}", "cot_tap"]', f'layout = "{relative}/{{cell}}.gds"',
        f'schematic = "{relative}/{{cell}}.spice"', f'lef = ["{relative}/{{cell}}.lef", "lef/cotally7t.lef"]',
        'tap = "cot_tap"', 'joined = ["VDD", "VSS"]',
        "[[cell]]", f'name = "{cell}"', f'ports = "{ports}"', "[[cell]]", 'name = "cot_tap"',
        'ports = "VDD VSS"', 'lef = ["lef/cot_tap.lef", "lef/cotally7t.lef"]', ""])


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def build(variant, folder):
    """Schematic, layout and extracted netlist of one variant; its area in um2"""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    template = template_module.load()
    text = stick_text(variant)
    # Keep the file's own name, which tells the compiler whether the layout predates the pin-access rule
    stick = folder / variant.stick.name
    stick.write_text(text)
    (folder / "library.toml").write_text(library_text(variant))
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    steps = [
        [str(HDL21), "-m", "cotally.netlist", "--library", str(folder / "library.toml"), "--out", str(folder),
         variant.cell],
        [sys.executable, "-m", "cotally.stick", "--out", str(folder), str(stick)],
        [sys.executable, "-m", "cotally.lef", "--gds", str(folder), "--out", str(folder), variant.cell],
    ]
    for step in steps:
        done = subprocess.run(step, cwd=ROOT, env=environment, capture_output=True, text=True)
        if done.returncode != 0:
            raise StudyError(f"variant {variant.name}: {' '.join(step[1:3])} failed: {(done.stderr or done.stdout).strip()[-300:]}")
    (folder / "cot_tap.gds").write_bytes((ROOT / "build" / "gds" / "cot_tap.gds").read_bytes())
    (folder / "cot_tap.spice").write_text((ROOT / "spice" / "cot_tap.spice").read_text())
    (folder / "study.toml").write_text(configuration(folder, variant.cell))
    netlist = folder / "extracted" / f"{variant.cell}.spice"
    before = netlist.read_text() if netlist.is_file() else None
    done = subprocess.run(["signoff", "extract", str(folder.relative_to(ROOT) / "study.toml"), variant.cell,
                           "--out", str(folder / "extract"), "--to", str(folder / "extracted"), "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not netlist.is_file():
        raise StudyError(f"variant {variant.name}: extraction failed: {(done.stdout + done.stderr).strip()[-300:]}")

    # Forget the runs of an earlier, different extraction, which the run folders would otherwise read again
    if before is not None and netlist.read_text() != before:
        for run in [*folder.glob("ring_*"), *folder.glob("write_*"), folder / "benches", folder / "benches.sources"]:
            if run.is_dir():
                shutil.rmtree(run)
            elif run.exists():
                run.unlink()
    return sites(text, stick) * template.row.site_width * template.row.height


def drawn_rules(folder, cell):
    """Whether the kit's DRC passes on the variant's layout, and the rules it breaks"""
    folder = Path(folder).resolve()
    subprocess.run(["signoff", "run", str((folder / "study.toml").relative_to(ROOT)), "--only", "drc", "--out",
                    str(folder / "drc"), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    path = folder / "drc" / "report.json"
    if not path.is_file():
        raise StudyError(f"{path}: no DRC report")
    try:
        check = json.loads(path.read_text())["checks"]["drc"]
        broken = sorted({item["name"].split("/", 1)[1] for item in check["items"]
                         if item["status"] != "pass" and item["name"].startswith(f"{cell}/")})
        passed = check["status"] == "pass"
    except (KeyError, TypeError, IndexError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: unreadable DRC report ({error})") from None
    if not passed and not broken:
        raise StudyError(f"{path}: DRC failed without a rule of {cell}")
    return passed, broken


# Ring decks

def finished(folder, deck):
    """Whether an earlier run of the same deck in this folder ended cleanly, so that it can be read again"""
    folder = Path(folder)
    try:
        log = (folder / "ngspice.log").read_text()
        return ((folder / "deck.sp").read_text() == deck and "ngspice-45 done" in log
                and not re.search(r"^\s*Error|failed", log, re.I | re.M))
    except OSError:
        return False


def results_of(folder):
    """RESULT lines of an earlier run's log, as characterise.run_deck returns them"""
    folder = Path(folder)
    return characterise.read_results((folder / "ngspice.log").read_text(), folder / "deck.sp")


def cpl_stage(cell, index, live, previous, ports):
    """One stage of a CPL ring: the live pair from the previous outputs, crossed where the cell does not invert"""
    logic = logic_module.Logic(library.load()[cell])
    unset = [pin for pin in logic.inputs if pin != live.pin and pin not in live.sides]
    if unset:
        raise StudyError(f"{cell}: no net for {', '.join(unset)}")
    inverting = logic.outputs["Y"]({live.pin: 1} | live.sides) == 0
    true, complement = previous
    if not inverting:
        true, complement = complement, true
    nets = {live.pin: true, f"{live.pin}_N": complement, "Y": f"y_{index}", "Y_N": f"yn_{index}",
            "VDD": "VDD", "VSS": "VSS"}
    for pin, level in live.sides.items():
        nets[pin], nets[f"{pin}_N"] = ("hi", "lo") if level else ("lo", "hi")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise StudyError(f"{cell}: no net for {', '.join(missing)}")
    return f"x{index} {' '.join(nets[port] for port in ports)} {cell}", [f"y_{index}", f"yn_{index}"]


def cpl_ring(cell, netlist, live, stages, wire, enable_netlist):
    """Body of a ring of one extracted CPL cell, closed through a cot_maj3_1 enable stage

    A side input cannot stop every ring: with both rails of a last-column pair low, no pass device
    conducts and the latch holds both outputs low. The enable stage (live A, B the enable, C low)
    forces a legal pair into the loop while it is disabled, and its own delays come out of the period.
    A cot_maj3_1 variant is its own enable stage.
    """
    ports = kit.netlist_ports(netlist, cell)
    enable_ports = kit.netlist_ports(enable_netlist, ENABLE_CELL)
    includes = [f".include {netlist}"]
    if cell != ENABLE_CELL:
        includes.append(f".include {enable_netlist}")
    # The enable stage has a supply of its own, so that its energy stays out of the figures
    nets = {"A": "y_last", "A_N": "yn_last", "B": "en", "B_N": "en_n", "C": "lo", "C_N": "hi",
            "Y": "enable_y", "Y_N": "enable_yn", "VDD": "VDDE", "VSS": "VSS"}
    lines = includes + [f"x_enable {' '.join(nets[port] for port in enable_ports)} {ENABLE_CELL}"]
    previous, wires = ("enable_y", "enable_yn"), ["enable_y", "enable_yn"]
    for index in range(stages):
        line, outputs = cpl_stage(cell, index, live, previous, ports)
        lines.append(line)
        wires += outputs
        previous = tuple(outputs)
    lines += [f"v_close_y y_last {previous[0]} 0", f"v_close_yn yn_last {previous[1]} 0"]
    lines += [f"c_wire_{net} {net} 0 {wire:.6g}p" for net in wires]
    return lines, previous[0], ("y_last", "enable_y")


def map_netlist(reference):
    """The kit reference as a flat netlist of kit cells with inputs A, B, ... and output Y"""
    if reference.startswith("sg13g2_"):
        return equal_load.single(reference, kit_output(reference))
    return equal_load.read_netlist(ROOT / "reference" / f"{reference}.v", reference)


def kit_output(cell):
    outputs = kit.liberty_cells(kit.kit_path(kit.LIBERTY)).get(cell)
    if not outputs:
        raise StudyError(f"the kit has no cell {cell} with an output")
    return next(iter(outputs))


def reference_inverts(cell, reference, live):
    """Whether a kit reference stage inverts its live input in the live side state

    The threshold maps compute the complement of the cell's function, and a single kit cell computes it.
    """
    logic = logic_module.Logic(library.load()[cell])
    follows = logic.outputs["Y"]({live.pin: 1} | live.sides) == 1
    return follows != reference.startswith("sg13g2_")


def kit_ring(reference, extracted, live, stages, wire, inverting=True):
    """Body of a ring of the kit reference, each stage its mapped netlist with the stated wire on every net

    An inverting ring is enabled through the live side input named as its enable. A stage that does not
    invert in its side state closes the loop through a sg13g2_nand2_1 enable stage, whose own delays
    come out of the period as the cot_maj3_1 stage's do in a CPL ring.
    """
    netlist = map_netlist(reference)
    unknown = [pin for pin in [live.pin, *live.sides] if pin not in netlist.inputs]
    if unknown:
        raise StudyError(f"{reference} has no input {', '.join(unknown)}")
    closing = not inverting
    if inverting and not live.enable:
        raise StudyError(f"{reference} from {live.pin} inverts but has no side input to enable it")
    cells = netlist.cells() + ([CLOSING_CELL] if closing and CLOSING_CELL not in netlist.cells() else [])
    includes = [Path(extracted) / f"{cell}.spice" for cell in cells]
    lines = [f".include {path}" for path in includes]
    ports = {cell: kit.netlist_ports(path, cell) for cell, path in zip(cells, includes)}
    previous, wires = "y_last", []
    for index in range(stages):
        nets = {live.pin: previous, netlist.output: f"y_{index}"}
        for pin, level in live.sides.items():
            enabled = index == 0 and pin == live.enable and not closing
            nets[pin] = "en" if enabled else ("hi" if level else "lo")
        for net in netlist.nets():
            nets[net] = f"s{index}_{net}"
            wires.append(nets[net])
        for cell, name, pins in netlist.instances:
            connected = {pin: nets.get(net, net) for pin, net in pins.items()}
            order = [connected.get(port, port) for port in ports[cell]]
            lines.append(f"x{index}_{name.strip('_')} {' '.join(order)} {cell}")
        wires.append(f"y_{index}")
        previous = f"y_{index}"
    if not closing:
        lines.append(f"v_close y_last {previous} 0")
        lines += [f"c_wire_{net} {net} 0 {wire:.6g}p" for net in wires]
        return lines, previous, None

    # Close through the NAND2 on a supply of its own
    nets = {"A": "en", "B": previous, "Y": "y_last", "VDD": "VDDE", "VSS": "VSS"}
    missing = [port for port in ports[CLOSING_CELL] if port not in nets]
    if missing:
        raise StudyError(f"{CLOSING_CELL}: no net for {', '.join(missing)}")
    lines.append(f"x_enable {' '.join(nets[port] for port in ports[CLOSING_CELL])} {CLOSING_CELL}")
    wires.append("y_last")
    lines += [f"c_wire_{net} {net} 0 {wire:.6g}p" for net in wires]
    return lines, previous, (previous, "y_last", True)


def ring_deck(title, body, output, corner, stop, step, probes=(), options=characterise.OPTIONS):
    """A supply ramp, the enable held low until it rises at ENABLE, and the output and supply current written out"""
    vdd = corner.vdd
    ramp = ring_bench.RAMP
    return "\n".join([
        f"* {title}", f".lib {characterise.kit() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp:g}", f".option {options}", *body,
        f"vvdd VDD 0 pwl(0 0 {ramp:g}n {vdd})", f"vvdde VDDE 0 pwl(0 0 {ramp:g}n {vdd})", "vvss VSS 0 0",
        f"v_hi hi 0 pwl(0 0 {ramp}n {vdd})", "v_lo lo 0 0", f"v_en en 0 pwl(0 0 {ENABLE:g}n 0 {ENABLE + 0.05:g}n {vdd})",
        f"v_en_n en_n 0 pwl(0 0 {ramp:g}n {vdd} {ENABLE:g}n {vdd} {ENABLE + 0.05:g}n 0)",
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:g}n {stop:.6g}n 0 {characterise.largest_step(0.01):.4g}n",
        f"wrdata waves.txt v({output}) i(vvdd) {' '.join(f'v({net})' for net in probes)}",
        "quit", ".endc", ".end", ""])


def measure_ring(job):
    """Cycles, stage delay in ps and supply energy a transition in fJ of one ring at one corner

    Where the ring closes through an enable stage, its rise and fall delays come out of the period, and
    the energy is that of the whole loop shared among the stages under study.
    """
    title, body, output, enable_stage, corner, stages, cycles, bound, folder, *options = job
    extra = 1 if enable_stage else 0
    stop = ENABLE + (cycles + EXTRA) * 2 * (stages + extra) * bound
    deck = ring_deck(title, body, output, corner, stop, 0.002, enable_stage[:2] if enable_stage else (),
                     *options)
    if not finished(folder, deck):
        characterise.run_deck(deck, folder, minutes=30)
    waves = ring_bench.read_columns_named(Path(folder) / "waves.txt")
    times = [value * 1e9 for value in waves["time"]]
    counted, period, energy = ring_bench.oscillation(times, waves[f"v({output})"], waves["i(vvdd)"], corner.vdd,
                                                     ENABLE)
    if period is None or counted < cycles:
        return {"cycles": counted}
    rise = fall = 0.0
    if enable_stage:
        source, target = (waves[f"v({net})"] for net in enable_stage[:2])
        inverting = len(enable_stage) > 2 and enable_stage[2]
        rise, fall = ring_bench.enable_delays(times, source, target, corner.vdd, ENABLE + SETTLE * period,
                                              inverting)
    stage = ring_bench.stage_delay(period, stages, rise, fall)
    return {"cycles": counted, "stage_ps": stage * 1e3, "energy_fj": energy / (2 * stages)}


# Latch write

def latch_scaled(text, factor):
    """The extracted netlist with both latch pMOS widened by a factor"""
    count = 0

    def widen(match):
        nonlocal count
        words = match.group(0).split()
        drain, gate, source = (word.lower() for word in words[1:4])
        if {gate, drain} != {"p", "q"} and {gate, source} != {"p", "q"}:
            return match.group(0)
        count += 1
        return re.sub(r"\bw=([0-9.eE+-]+)u", lambda width: f"w={float(width.group(1)) * factor:.4g}u", match.group(0))

    scaled = re.sub(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\b[^\n]*$", widen, text, flags=re.M | re.I)
    if count != 2:
        raise StudyError(f"{count} latch pMOS found where a latched cell has 2")
    return scaled


def write_cases(cell):
    """Side states in which the first input decides the output, each with a rising and a falling edge"""
    logic = logic_module.Logic(library.load()[cell])
    first = logic.inputs[0]
    cases = []
    for state in logic.states():
        if state[first]:
            continue
        function = logic.outputs["Y"]
        if function(state) != function(state | {first: 1}):
            side = {pin: level for pin, level in state.items() if pin != first}
            cases += [(side, True), (side, False)]
    if not cases:
        raise StudyError(f"{cell}: no side state lets {first} decide the output")
    return first, cases


def write_deck(cell, netlist, corner, wire, waves=False):
    """Every write through the deepest chain at once, each in its own copy of the cell

    The transient starts from the operating point of the old inputs and steps the first input at
    WRITE_EDGE. It reports each output's level WRITE_WINDOW later, or writes the outputs' waveforms.
    """
    logic = logic_module.Logic(library.load()[cell])
    ports = kit.netlist_ports(netlist, cell)
    first, cases = write_cases(cell)
    vdd = corner.vdd
    stop = WRITE_EDGE + WRITE_WINDOW
    lines = [f"* {cell} latch write at {corner.name}",
             f".lib {characterise.kit() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}", f".option {characterise.OPTIONS}", f".include {netlist}",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"v_hi hi 0 {vdd}", "v_lo lo 0 0",
             f"v_rise rise 0 pwl(0 0 {WRITE_EDGE:g}n 0 {WRITE_EDGE + 0.05:g}n {vdd})",
             f"v_fall fall 0 pwl(0 {vdd} {WRITE_EDGE:g}n {vdd} {WRITE_EDGE + 0.05:g}n 0)"]
    expected = []
    for index, (side, rising) in enumerate(cases):
        nets = {"VDD": "VDD", "VSS": "VSS", "Y": f"y_{index}", "Y_N": f"yn_{index}",
                first: "rise" if rising else "fall", f"{first}_N": "fall" if rising else "rise"}
        for pin, level in side.items():
            nets[pin], nets[f"{pin}_N"] = ("hi", "lo") if level else ("lo", "hi")
        lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {cell}")
        lines += [f"c_y_{index} y_{index} 0 {wire:.6g}p", f"c_yn_{index} yn_{index} 0 {wire:.6g}p"]
        expected.append(logic.outputs["Y"](side | {first: int(rising)}))
    lines += [".control", "set noaskquit", f"tran 2p {stop:.6g}n 0 {characterise.largest_step(0.01):.4g}n"]
    if waves:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  "wrdata waves.txt " + " ".join(f"v(y_{index})" for index in range(len(cases)))]
    else:
        for index in range(len(cases)):
            lines += [f"meas tran final_{index} FIND v(y_{index}) AT={stop:.6g}n",
                      f'echo "RESULT {index} final $&final_{index}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), expected


def write_time(waves, expected, vdd):
    """Longest time in ns from the input edge to an output within 10% of its new rail, None if one never gets there"""
    times = [value * 1e9 for value in waves["time"]]
    longest = 0.0
    for index, high in enumerate(expected):
        values = waves[f"v(y_{index})"]
        found = ring_bench.crossings(times, values, (0.9 if high else 0.1) * vdd, bool(high), WRITE_EDGE)
        if not found:
            return None
        longest = max(longest, found[-1] - WRITE_EDGE)
    return longest


def written(finals, expected, vdd):
    """Whether every output ended within 10% of the rail that its new input state gives"""
    if len(finals) != len(expected) or not expected:
        raise StudyError(f"{len(finals)} output levels for {len(expected)} writes")
    return all((value > 0.9 * vdd) if high else (value < 0.1 * vdd) for value, high in zip(finals, expected))


def write_margin(writes, largest=WRITE_LARGEST, resolution=WRITE_RESOLUTION):
    """The largest latch width factor at which every write still succeeds, found by halving

    Returns 0 when the drawn latch already fails and the largest factor tried when even that writes.
    """
    if not writes(1.0):
        return 0.0
    if writes(largest):
        return largest
    low, high = 1.0, largest
    while high - low > resolution:
        middle = (low + high) / 2
        if writes(middle):
            low = middle
        else:
            high = middle
    return low


def measure_write(job):
    """Latch width factor that the deepest chain still writes within the window at the skewed corner

    The write times just inside and just past that factor are measured again from the waveforms, as a
    second reading of the same figure.
    """
    cell, netlist, corner, wire, folder = job
    folder = Path(folder)
    text = Path(netlist).read_text()
    runs, failed = [], []

    def run_write(factor, waves):
        run = folder / f"{'waves' if waves else 'final'}_{factor:g}"
        run.mkdir(parents=True, exist_ok=True)
        scaled = run / f"{cell}.spice"
        scaled.write_text(latch_scaled(text, factor))
        deck, expected = write_deck(cell, scaled, corner, wire, waves)
        values = results_of(run / "run") if finished(run / "run", deck) else characterise.run_deck(deck, run / "run")
        return values, expected, run / "run"

    def writes(factor):
        runs.append(factor)
        try:
            values, expected, _ = run_write(factor, False)
            finals = [characterise.require(values.get(index, {}), "final") for index in range(len(expected))]
        except characterise.CharacteriseError:
            # A transient that stops early or leaves a level unmeasured is a failed write, never a pass
            failed.append(factor)
            return False
        return written(finals, expected, corner.vdd)

    margin = write_margin(writes)
    found = {"write_margin": margin, "write_runs": len(runs), "write_failed_runs": failed}
    for key, factor in (("write_ns_at_margin", margin), ("write_ns_past_margin", margin + WRITE_RESOLUTION)):
        if 1.0 <= factor <= WRITE_LARGEST:
            try:
                _, expected, run = run_write(factor, True)
                waves = ring_bench.read_columns_named(run / "waves.txt")
            except (characterise.CharacteriseError, ring_bench.BenchError):
                found[key], found[f"{key}_stopped"] = None, True
                continue
            found[key] = write_time(waves, expected, corner.vdd)
    return found


# Second calculation

def ring_verilog(cell, live, stages):
    """The study ring without its enable stage, as Verilog that the Liberty predictor reads"""
    logic = logic_module.Logic(library.load()[cell])
    inverting = logic.outputs["Y"]({live.pin: 1} | live.sides) == 0
    lines = ["module study_ring (en);", "  input en;", "  cot_tie tie (.HI(hi), .LO(lo));"]
    for index in range(stages):
        before = (index - 1) % stages
        true, complement = f"y_{before}", f"yn_{before}"
        if not inverting:
            true, complement = complement, true
        pins = {live.pin: true, f"{live.pin}_N": complement, "Y": f"y_{index}", "Y_N": f"yn_{index}"}
        for pin, level in live.sides.items():
            pins[pin], pins[f"{pin}_N"] = ("hi", "lo") if level else ("lo", "hi")
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} stage_{index} ({connections});")
    return "\n".join(lines + ["endmodule", ""])


def predicted_stage(cell, live, liberty, wire, stages):
    """Stage delay in ps that the Liberty file predicts for the study ring, following the rising outputs"""
    text = ring_verilog(cell, live, stages)
    wires = {f"{kind}_{index}": wire for index in range(stages) for kind in ("y", "yn")}
    try:
        period = prediction.ring_period(text, "en", liberty, wires)
    except prediction.PredictionError as error:
        raise StudyError(str(error)) from None
    return period / (2 * stages) * 1e3


def internal_energies(liberty, cell, pin, when=""):
    """Internal energy tables in pJ of a cell's outputs for one input, as {(output, edge): table}"""
    try:
        top = verilog.Parser(Path(liberty)).library()
    except (verilog.VerilogError, OSError) as error:
        raise StudyError(str(error)) from None
    found = {}
    for group in top.find("cell"):
        if group.name != cell:
            continue
        for output in group.find("pin"):
            for power in output.find("internal_power"):
                if power.attributes.get("related_pin", ("", 0))[0] != pin:
                    continue
                if power.attributes.get("when", ("", 0))[0].replace(" ", "") != when:
                    continue
                for edge, kind in (("rise", "rise_power"), ("fall", "fall_power")):
                    tables = power.find(kind)
                    if len(tables) != 1:
                        raise StudyError(f"{liberty}: {cell} {output.name} from {pin} has {len(tables)} {kind} tables")
                    found[(output.name, edge)] = verilog.table(liberty, tables[0], f"{cell} {output.name}")
    return found


def hand_energy(cell, live, liberty, wire, slew=0.05):
    """Supply energy in fJ a stage transition from the Liberty tables: the internal energy of both outputs
    and the charge of the rising output's net (wire and the next stage's input pin)"""
    caps = prediction.read_library(liberty).get(cell, ({}, {}))[0]
    if live.pin not in caps or f"{live.pin}_N" not in caps:
        raise StudyError(f"{liberty}: no capacitance of {cell} {live.pin} and {live.pin}_N")
    when = prediction.when_of(cell, live.sides)
    tables = internal_energies(liberty, cell, live.pin, when)
    load = wire + (caps[live.pin] + caps[f"{live.pin}_N"]) / 2
    vdd = library_vdd(liberty)
    logic = logic_module.Logic(library.load()[cell])
    follows = logic.outputs["Y"]({live.pin: 1} | live.sides) == 1
    total = 0.0
    for rising in (True, False):
        edge_y = "rise" if rising == follows else "fall"
        edge_yn = "fall" if edge_y == "rise" else "rise"
        for output, edge in (("Y", edge_y), ("Y_N", edge_yn)):
            if (output, edge) not in tables:
                raise StudyError(f"{liberty}: no {edge} energy of {cell} {output} from {live.pin}")
            total += prediction.interpolate(tables[(output, edge)], slew, load)
        total += load * vdd ** 2
    return total / 2 * 1e3


def library_vdd(liberty):
    match = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", Path(liberty).read_text(), re.M)
    if not match:
        raise StudyError(f"{liberty}: no nom_voltage")
    return float(match.group(1))


# Swing and truth rows

def bench_configuration(variant, folder, cells_config=ROOT / "signoff" / "cotally.toml"):
    """A cells configuration of the library with the variant in its cell's place, and that cell's bench rows"""
    data = tomllib.loads(Path(cells_config).read_text())
    short = variant.cell.removeprefix("cot_").removesuffix("_1")
    rows = [row for row in data.get("spec", []) if row["name"].startswith(f"{short}_")]
    if not any(row["name"] == f"{short}_truth" for row in rows):
        raise StudyError(f"{cells_config}: no truth row of {variant.cell}")

    # Rows of the locked limits come in with the include, and are only read back
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    locked = [row["name"] for row in limits.get("spec", []) if row["name"].startswith(f"{short}_")]
    relative = Path(folder).resolve().relative_to(ROOT)
    cells = ["cot_maj3_1", "cot_th35_1", "cot_xor2_1", "cot_tap"]
    lines = ['include = "signoff/cotally.limits.toml"', f'name = "study-benches-{Path(folder).name}"', "[library]",
             f"cells = {json.dumps(cells)}", 'layout = "build/gds/{cell}.gds"', 'schematic = "spice/{cell}.spice"',
             'tap = "cot_tap"', 'joined = ["VDD", "VSS"]']
    for cell in cells:
        lines += ["[[cell]]", f'name = "{cell}"', f'ports = "{" ".join(library.load()[cell].ports)}"']
        if cell == variant.cell:
            lines += [f'layout = "{relative}/{cell}.gds"', f'schematic = "{relative}/{cell}.spice"']
    for bench in data.get("bench", []):
        lines += ["[[bench]]", f'name = "{bench["name"]}"', f'deck = "{bench["deck"]}"']
    for row in rows:
        lines.append("[[spec]]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in row.items() if key != "at"]
        if "at" in row:
            lines.append("at = {" + ", ".join(f"{key} = {json.dumps(value)}" for key, value in row["at"].items()) + "}")
    return "\n".join(lines) + "\n", locked + [row["name"] for row in rows]


def bench_figures(report, names):
    """Whether every bench row passed, and each row's worst value, from signoff's report"""
    path = Path(report)
    if not path.is_file():
        raise StudyError(f"{path}: no report")
    try:
        data = json.loads(path.read_text())
        spec = data["checks"]["spec"]
        items = {item["name"]: item["status"] for item in spec["items"]}
        values = {name: float(data["figures"][f"spec.{name}"]) for name in names}
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: unreadable report ({error})") from None
    missing = [name for name in names if name not in items]
    if missing:
        raise StudyError(f"{path}: no result for {', '.join(missing)}")
    return all(items[name] == "pass" for name in names), values


def measure_benches(job):
    variant, folder = job
    folder = Path(folder)
    text, names = bench_configuration(variant, folder)
    config = folder / "benches.toml"
    report = folder / "benches" / "report.json"

    # Read an earlier run again where the configuration, stick file and schematic are the same
    sources = folder / "benches.sources"
    inputs = text + (folder / variant.stick.name).read_text() + (folder / f"{variant.cell}.spice").read_text()
    if not (report.is_file() and sources.is_file() and sources.read_text() == inputs):
        config.write_text(text)
        sources.unlink(missing_ok=True)
        subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "pex,spec", "--out",
                        str(folder / "benches"), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
        sources.write_text(inputs)
    passed, values = bench_figures(folder / "benches" / "report.json", names)
    return {"benches": passed, "bench_values": values}


# Results

def winner(rows):
    """Name of the eligible variant with the least stage delay from the first input at tt

    A variant is eligible when its layout passes the kit's DRC, its rings ran at every corner, its swing
    and truth rows passed, its drawn latch writes at the skewed corner, and nothing found outside the
    study holds it back.
    """
    eligible = {name: row for name, row in rows.items()
                if row.get("drc") and row.get("runs") and row.get("benches") and row.get("write_margin", 0.0) >= 1.0
                and "tt_first_ps" in row and not row.get("held_back")}
    if not eligible:
        raise StudyError("no variant ran at every corner with a positive write margin")
    return min(sorted(eligible), key=lambda name: (eligible[name]["tt_first_ps"], eligible[name]["area_um2"]))


def drc_text(row):
    if "drc" not in row:
        return ""
    return "clean" if row["drc"] else "fails " + ", ".join(row.get("drc_rules", []))


def margin_text(value):
    if value is None:
        return ""
    if value >= WRITE_LARGEST:
        return f"at least {WRITE_LARGEST:g}"
    return f"{value:.2f}"


def cell_value(row, key, digits=1):
    value = row.get(key)
    return "" if value is None else f"{value:.{digits}f}"


def markdown(study, results, wire):
    """One table a cell: every variant and kit reference, with the adopted variant marked"""
    lines = [f"Seven-stage rings of extracted cells, {wire * 1e3:.2f} fF of wire on every net between and inside "
             "stages, enabled 5 ns after a 1 ns supply ramp. The CPL rings close through a cot_maj3_1 enable "
             "stage, whose delays and supply are taken out.", ""]
    columns = ["Variant", "Area (um2)", "tt first (ps)", "tt last (ps)", "ss first (ps)", "ss last (ps)",
               "tt energy (fJ)", "ss energy (fJ)", "sf runs", "sf latch write margin", "swing and truth", "DRC"]
    for cell in study.lives:
        rows = results.get(cell, {})
        if not rows:
            continue
        first, last = (live.pin for live in (study.lives[cell][0], study.lives[cell][-1]))
        lines += [f"### {cell} (first input {first}, last input {last})", "",
                  "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
        best = rows.get("winner")
        for name, row in rows.items():
            if name == "winner":
                continue
            runs = {True: "yes", False: "no", None: ""}[row.get("runs")] if "slow_corners" not in row else "not run"
            label = f"{name} (adopted)" if name == best else name
            if row.get("held_back"):
                label += " (held back, see below)"
            lines.append("| " + " | ".join([label, cell_value(row, "area_um2", 2), cell_value(row, "tt_first_ps"),
                                            cell_value(row, "tt_last_ps"), cell_value(row, "ss_first_ps"),
                                            cell_value(row, "ss_last_ps"), cell_value(row, "tt_energy_fj", 2),
                                            cell_value(row, "ss_energy_fj", 2), runs,
                                            margin_text(row.get("write_margin")),
                                            {True: "pass", False: "fail", None: ""}[row.get("benches")],
                                            drc_text(row)]) + " |")
        lines.append("")
    return "\n".join(lines)


def run_variant(variant, folder):
    area = build(variant, folder)
    passed, broken = drawn_rules(folder, variant.cell)
    return area, folder / "extracted" / f"{variant.cell}.spice", passed, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring rate, energy and latch write of each study variant")
    parser.add_argument("--config", default=str(VARIANTS))
    parser.add_argument("--out", default=str(ROOT / "build" / "study"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--only", choices=("variants", "inputs"),
                        help="only the variants, or only the library cells and references from every input")
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    if args.only != "inputs":
        status = run_variants(args, out)
        if status or args.only == "variants":
            return status
    try:
        study = load(args.config)
        cells = [cell for cell in study.lives if not args.cells or cell in args.cells]
        results = run_inputs(study, out, args.jobs, args.extracted, cells)
        table = inputs_markdown(results)
        chosen = ring_inputs(results)
    except (StudyError, characterise.CharacteriseError, ring_bench.BenchError, equal_load.CompareError,
            kit.KitError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    report = {"generator": "src/cotally/study.py --only inputs (make study); do not edit",
              "wire_ff": study.wire * 1e3, **results}
    out.mkdir(parents=True, exist_ok=True)
    (out / "inputs.json").write_text(json.dumps(report, indent=1) + "\n")
    (out / "inputs.md").write_text(table + "\n")
    (out / "ring_inputs.toml").write_text(chosen)
    print(f"study: wrote {out / 'inputs.md'} and {out / 'ring_inputs.toml'}")
    return 0


def run_variants(args, out):
    """Build and measure every variant, and adopt the fastest eligible one of each cell"""
    try:
        study = load(args.config)
        ring_corners = corners()
        chosen = [variant for variant in study.variants if not args.cells or variant.cell in args.cells]
        cells = [cell for cell in study.lives if not args.cells or cell in args.cells]
        print(f"study: {len(chosen)} variants of {', '.join(cells)}, {study.wire * 1e3:.2f} fF a net, {args.jobs} workers")

        # Build every variant
        results = {cell: {} for cell in cells}
        netlists = {}
        with ProcessPoolExecutor(args.jobs) as pool:
            futures = {variant.name + "@" + variant.cell: (variant, pool.submit(run_variant, variant,
                       out / variant.cell / slug(variant.name))) for variant in chosen}
            for key, (variant, future) in futures.items():
                area, netlist, passed, broken = future.result()
                results[variant.cell][variant.name] = {"area_um2": area, "drc": passed, "drc_rules": broken,
                                                       "held_back": variant.held_back}
                netlists[(variant.cell, variant.name)] = netlist
                shown = "DRC clean" if passed else "DRC fails " + ", ".join(broken)
                print(f"study: built {variant.cell} {variant.name}, {area:.2f} um2, {shown}")

        # List the rings: tt first, then the slower corners sized from the tt period
        enable_netlist = Path(args.extracted) / f"{ENABLE_CELL}.spice"
        rings = []
        for (cell, name), netlist in netlists.items():
            for live in study.lives[cell]:
                rings.append((cell, name, live, cpl_ring(cell, netlist, live, study.stages, study.wire,
                                                         enable_netlist), ring_corners))
        for cell in cells:
            for reference in study.references[cell]:
                for live in study.lives[cell]:
                    rings.append((cell, reference, live, kit_ring(reference, args.extracted, live, study.stages,
                                                                  study.wire), ring_corners[:2]))
                results[cell][reference] = {"area_um2": reference_area(reference)}

        def ring_task(cell, name, live, ring, corner, bound):
            body, output, enable_stage = ring
            folder = out / cell / slug(name) / f"ring_{live.pin}_{corner.name}"
            return ((cell, name, live.pin, corner.name), measure_ring,
                    (f"{cell} {name} ring from {live.pin}", body, output, enable_stage, corner, study.stages,
                     study.cycles, bound, folder))

        first = [ring_task(cell, name, live, ring, corners_of[0], study.bounds[cell][corners_of[0].name])
                 for cell, name, live, ring, corners_of in rings]
        for (cell, name), netlist in netlists.items():
            variant = next(one for one in chosen if (one.cell, one.name) == (cell, name))
            first.append(((cell, name, None, "benches"), measure_benches, (variant, out / cell / slug(name))))
            skewed = ring_corners[-1]
            first.append(((cell, name, None, skewed.name), measure_write,
                          (cell, netlist, skewed, study.wire, out / cell / slug(name) / f"write_{skewed.name}")))
        print(f"study: {len(first)} runs at tt, with the benches and latch writes")
        stages_at_tt = run_tasks(first, results, study, ring_corners, args.jobs)

        # The slower corners run only for layouts that pass the kit's DRC
        later = []
        for cell, name, live, ring, corners_of in rings:
            if results[cell][name].get("drc") is False:
                results[cell][name]["slow_corners"] = "not run: the layout breaks the kit's DRC"
                continue
            measured = stages_at_tt.get((cell, name, live.pin))
            for corner in corners_of[1:]:
                bound = study.bounds[cell][corner.name]
                if measured:
                    bound = min(bound, SLOWER * measured * 1e-3)
                later.append(ring_task(cell, name, live, ring, corner, bound))
        # Start the longest transients first, so that the pool does not end on one of them
        later.sort(key=lambda task: -task[2][7])
        print(f"study: {len(later)} runs at the other corners")
        run_tasks(later, results, study, ring_corners, args.jobs)

        for cell in cells:
            variants = {name: row for name, row in results[cell].items() if name not in study.references[cell]}
            if variants:
                results[cell]["winner"] = winner(variants)
                print(f"study: {cell} adopts {results[cell]['winner']}")
    except (StudyError, characterise.CharacteriseError, ring_bench.BenchError, equal_load.CompareError,
            kit.KitError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    report = {"generator": "src/cotally/study.py (make study); do not edit", "wire_ff": study.wire * 1e3, **results}
    (out / "results.json").write_text(json.dumps(report, indent=1) + "\n")
    (out / "study.md").write_text(markdown(study, results, study.wire) + "\n")
    print(f"study: wrote {out / 'study.md'}")
    return 0


def run_tasks(tasks, results, study, ring_corners, jobs):
    """Run every task on the pool and enter its figures; the tt stage delays by (cell, name, pin)"""
    stages = {}
    with ProcessPoolExecutor(jobs) as pool:
        futures = [(key, pool.submit(function, job)) for key, function, job in tasks]
        for done, (key, future) in enumerate(futures, 1):
            cell, name, pin, corner = key
            found = future.result()
            row = results[cell][name]
            if "benches" in found:
                row.update(found)
                shown = ", ".join(f"{key} {value:g}" for key, value in found["bench_values"].items())
                print(f"study: {done}/{len(futures)} {cell} {name} swing and truth rows "
                      f"{'pass' if found['benches'] else 'FAIL'} ({shown})")
                continue
            if "write_margin" in found:
                row.update(found)
                print(f"study: {done}/{len(futures)} {cell} {name} latch write margin at {corner} "
                      f"{margin_text(found['write_margin'])} ({found['write_runs']} runs)")
                continue
            position = "first" if pin == study.lives[cell][0].pin else "last"
            ran = "stage_ps" in found
            if name not in study.references[cell]:
                row["runs"] = row.get("runs", True) and ran
            if ran and corner in ("tt", "ss"):
                row[f"{corner}_{position}_ps"] = found["stage_ps"]
                if position == "first":
                    row[f"{corner}_energy_fj"] = found["energy_fj"]
            if ran and corner == "tt":
                stages[(cell, name, pin)] = found["stage_ps"]
            shown = f"{found['stage_ps']:.1f} ps" if ran else f"{found['cycles']} cycles, too few"
            print(f"study: {done}/{len(futures)} {cell} {name} from {pin} at {corner}: {shown}")
    return stages


# Every input over every side state

NAMES = {"cot_maj3_1": "NOT MAJ3", "cot_th35_1": "NOT T_3^5"}

# Run the 232 rings of every input with the solver's default tolerances. One T_3^5 area-map ring at tt took
# 57 s and read 1.6% slower than with the variants' reltol of 1e-5, and 143 s and 0.6% slower with 1e-4.
INPUTS_OPTIONS = "method=trap"


def side_states(cell, pin):
    """Every level of the other inputs under which the cell's output depends on the pin"""
    logic = logic_module.Logic(library.load()[cell])
    if pin not in logic.inputs:
        raise StudyError(f"{cell} has no input {pin}")
    others = [name for name in logic.inputs if name != pin]
    found = []
    for levels in product((0, 1), repeat=len(others)):
        sides = dict(zip(others, levels))
        if logic.outputs["Y"](sides | {pin: 1}) != logic.outputs["Y"](sides | {pin: 0}):
            found.append(sides)
    return found


def sweep(cell):
    """Every input of the cell in every side state that sensitises it, enabled through its first side input at 1"""
    lives = []
    for pin in logic_module.Logic(library.load()[cell]).inputs:
        for sides in side_states(cell, pin):
            enable = next((name for name, level in sides.items() if level), "")
            lives.append(Live(pin, sides, enable))
    if not lives:
        raise StudyError(f"{cell} has no sensitised input")
    return lives


def label(live):
    return f"{live.pin} ({' '.join(f'{pin}={level}' for pin, level in live.sides.items())})"


def display(cell, name):
    """How the tables name a cell or reference"""
    if name.startswith("sg13g2_") or name == cell:
        return name
    kind = name.rsplit("_", 1)[-1]
    return f"{NAMES.get(cell, cell)}, {kind} map"


def extremes(entries, corners=("tt", "ss")):
    """The slowest and the fastest entry over the corners, as labels, by the sum of their stage delays

    Entries that did not run at every corner take no part.
    """
    ran = {name: sum(entry[f"{corner}_ps"] for corner in corners) for name, entry in entries.items()
           if all(f"{corner}_ps" in entry for corner in corners)}
    if not ran:
        raise StudyError("no input ran at every corner")
    ordered = sorted(ran, key=lambda name: (ran[name], name))
    return ordered[-1], ordered[0]


def ratios(cell_entries, references, corner):
    """Rate ratios at one corner, slowest against slowest and fastest against fastest

    For each column the kit reference is whichever map is faster in it. Each ratio is the reference's
    stage delay over the cell's, so above 1 the cell is faster.
    """
    found = {}
    for column, pick in (("slowest", max), ("fastest", min)):
        timed = {name: entry for name, entry in cell_entries.items() if f"{corner}_ps" in entry}
        if not timed:
            raise StudyError(f"no input of the cell ran at {corner}")
        own = pick(timed, key=lambda name: (timed[name][f"{corner}_ps"], name))
        candidates = []
        for reference, entries in references.items():
            timed_reference = {name: entry for name, entry in entries.items() if f"{corner}_ps" in entry}
            if not timed_reference:
                raise StudyError(f"no input of {reference} ran at {corner}")
            chosen = pick(timed_reference, key=lambda name: (timed_reference[name][f"{corner}_ps"], name))
            candidates.append((timed_reference[chosen][f"{corner}_ps"], reference, chosen))
        delay, reference, chosen = min(candidates)
        found[column] = {"cell_input": own, "cell_ps": timed[own][f"{corner}_ps"], "reference": reference,
                         "reference_input": chosen, "reference_ps": delay,
                         "ratio": delay / timed[own][f"{corner}_ps"]}
    return found


def ring_inputs(results):
    """Live input and side state of each routed ring, the cell's and the faster kit reference's slowest"""
    lines = ["# Generated by src/cotally/study.py --only inputs (make study); do not edit.",
             "# Live input and side state of each routed ring: the slowest over tt and ss in the study's rings.", ""]
    for cell, names in results.items():
        slowest = {name: extremes(entries)[0] for name, entries in names.items()}
        references = [name for name in names if name != cell]
        if cell not in names or not references:
            raise StudyError(f"{cell}: the cell and a reference must both have run")
        total = lambda name: sum(names[name][slowest[name]][f"{corner}_ps"] for corner in ("tt", "ss"))
        reference = min(references, key=lambda name: (total(name), name))
        lines.append(f"[{cell.removeprefix('cot_').rsplit('_', 1)[0]}]")
        for key, name in (("cell", cell), ("kit", reference)):
            entry = names[name][slowest[name]]
            sides = ", ".join(f"{pin} = {level}" for pin, level in entry["sides"].items())
            shown = f'reference = "{name}", ' if key == "kit" else ""
            lines.append(f'{key} = {{{shown}pin = "{entry["pin"]}", sides = {{{sides}}}}}')
        lines.append("")
    return "\n".join(lines)


def inputs_markdown(results, corners=("tt", "ss")):
    """A table a cell of stage delay by input and side state, and one of the rate ratios"""
    lines = []
    for cell, names in results.items():
        labels = list(names[cell])
        columns = ["Input and side state"] + [f"{display(cell, name)} {corner} (ps)" for name in names
                                              for corner in corners]
        lines += [f"### `{cell}`", "", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
        every = sorted({entry for entries in names.values() for entry in entries}, key=labels_order(labels))
        for entry in every:
            cells = [entry]
            for name in names:
                for corner in corners:
                    value = names[name].get(entry, {}).get(f"{corner}_ps")
                    cells.append("" if value is None else f"{value:.1f}")
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
        references = {name: entries for name, entries in names.items() if name != cell}
        lines += ["| Corner | Column | Cell input | Cell (ps) | Kit reference | Reference input | Reference (ps) | "
                  "Rate ratio |", "|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            for column, row in ratios(names[cell], references, corner).items():
                lines.append(f"| {corner} | {column} | {row['cell_input']} | {row['cell_ps']:.1f} | "
                             f"{display(cell, row['reference'])} | {row['reference_input']} | "
                             f"{row['reference_ps']:.1f} | {row['ratio']:.2f} |")
        lines.append("")
    return "\n".join(lines)


def labels_order(labels):
    return lambda entry: (labels.index(entry) if entry in labels else len(labels), entry)


def run_inputs(study, out, jobs, extracted, cells):
    """Rings of every library cell and kit reference from every input and side state, at tt and then ss"""
    ring_corners = corners(names=("tt", "ss"))
    enable_netlist = Path(extracted) / f"{ENABLE_CELL}.spice"
    rings, results = [], {}
    for cell in cells:
        results[cell] = {cell: {}}
        lives = sweep(cell)
        for live in lives:
            body = cpl_ring(cell, Path(extracted) / f"{cell}.spice", live, study.stages, study.wire, enable_netlist)
            rings.append((cell, cell, live, body, study.inputs_bounds[cell]))
        for reference in study.references[cell]:
            results[cell][reference] = {}
            for live in lives:
                inverting = reference_inverts(cell, reference, live)
                body = kit_ring(reference, extracted, live, study.stages, study.wire, inverting)
                rings.append((cell, reference, live, body, study.reference_bounds[cell]))
    print(f"study: {len(rings)} rings from every input, {', '.join(cells)}")

    def task(cell, name, live, ring, corner, bound):
        body, output, enable_stage = ring
        folder = out / "inputs" / cell / slug(name) / f"ring_{slug(label(live))}_{corner.name}"
        return ((cell, name, label(live), corner.name), measure_ring,
                (f"{cell} {name} ring from {label(live)}", body, output, enable_stage, corner, study.stages,
                 study.cycles, bound, folder, INPUTS_OPTIONS))

    for position, corner in enumerate(ring_corners):
        tasks = []
        for cell, name, live, ring, bounds in rings:
            bound = bounds[corner.name]
            measured = results[cell][name].get(label(live), {}).get("tt_ps")
            if position and measured:
                bound = min(bound, SLOWER * measured * 1e-3)
            elif position:
                continue
            results[cell][name].setdefault(label(live), {"pin": live.pin, "sides": live.sides})
            tasks.append(task(cell, name, live, ring, corner, bound))
        tasks.sort(key=lambda item: -item[2][7])
        print(f"study: {len(tasks)} rings at {corner.name}")
        with ProcessPoolExecutor(jobs) as pool:
            futures = [(key, pool.submit(function, job)) for key, function, job in tasks]
            for done, ((cell, name, entry, corner_name), future) in enumerate(futures, 1):
                found = future.result()
                if "stage_ps" in found:
                    results[cell][name][entry][f"{corner_name}_ps"] = found["stage_ps"]
                    shown = f"{found['stage_ps']:.1f} ps"
                else:
                    shown = f"{found['cycles']} cycles, too few"
                print(f"study: {done}/{len(futures)} {display(cell, name)} from {entry} at {corner_name}: {shown}")
    return results


def reference_area(reference):
    """Area in um2 of a kit reference, from the kit's LEF"""
    netlist = map_netlist(reference)
    sizes = kit.sizes(netlist.cells())
    return sum(sizes[cell][0] * sizes[cell][1] for cell, _, _ in netlist.instances)


if __name__ == "__main__":
    sys.exit(main())
