"""Equal-load comparison with the kit"""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cotally import characterise, kit, library, liberty as liberty_module, logic as logic_module, spef, sta
from cotally import template as template_module

ROOT = template_module.ROOT
REFERENCES = ROOT / "reference"
SPEF = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "cotally_block" / "base" / "6_final.spef"
SLEW = 0.05
LOADS = (0.004, 0.012)
INSTANCE = re.compile(r"^\s*(?P<cell>\w+)\s+(?P<name>\S+)\s*\((?P<pins>[^;]*)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(?P<pin>\w+)\s*\(\s*(?P<net>[\w\[\]]+)\s*\)")
LIBRARIES = liberty_module.NAMES
KIT_LIBRARIES = kit.NAMES


class CompareError(RuntimeError):
    pass


@dataclass
class Netlist:
    """A flat netlist of kit cells, read from Verilog"""
    name: str
    inputs: list
    output: str
    instances: list = field(default_factory=list)

    def cells(self):
        return sorted({cell for cell, _, _ in self.instances})

    def nets(self):
        """Nets that no port names"""
        found = set()
        for _, _, pins in self.instances:
            found.update(pins.values())
        return sorted(found - set(self.inputs) - {self.output})


@dataclass(frozen=True)
class Side:
    """One side of a row: a cotally cell or a kit reference, with the output that is compared"""
    label: str
    kind: str
    cell: str
    output: str
    netlist: Path = None


@dataclass(frozen=True)
class Row:
    cell: str
    output: str
    side: dict
    references: tuple
    extra_area: tuple = ()


ROWS = (
    Row("cot_inv_1", "Y", {}, (Side("sg13g2_inv_1", "kit", "sg13g2_inv_1", "Y"),)),
    Row("cot_buf_1", "Y", {}, (Side("sg13g2_buf_1", "kit", "sg13g2_buf_1", "X"),)),
    Row("cot_xor2_1", "Y", {"B": 1}, (Side("sg13g2_xor2_1", "kit", "sg13g2_xor2_1", "X"),),
        extra_area=("sg13g2_xnor2_1",)),
    Row("cot_maj3_1", "Y_N", {"B": 1, "C": 0},
        (Side("NOT MAJ3, area map", "map", "cot_maj3_1_ref_area", "Y", REFERENCES / "cot_maj3_1_ref_area.v"),
         Side("NOT MAJ3, delay map", "map", "cot_maj3_1_ref_delay", "Y", REFERENCES / "cot_maj3_1_ref_delay.v"))),
    Row("cot_th35_1", "Y_N", {"B": 1, "C": 1, "D": 0, "E": 0},
        (Side("NOT T_3^5, area map", "map", "cot_th35_1_ref_area", "Y", REFERENCES / "cot_th35_1_ref_area.v"),
         Side("NOT T_3^5, delay map", "map", "cot_th35_1_ref_delay", "Y", REFERENCES / "cot_th35_1_ref_delay.v"))),
)


# Netlists

def read_netlist(path, name):
    """Instances of a flat Verilog netlist of kit cells, as written by Yosys"""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such netlist")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    module = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((?P<ports>[^)]*)\)\s*;(?P<body>.*?)\bendmodule", text, re.S)
    if not module:
        raise CompareError(f"{path}: no module {name}")
    body = module.group("body")
    if re.search(r"\bassign\b", body):
        raise CompareError(f"{path}: an assign statement, which this reader does not follow")
    inputs = re.findall(r"\binput\s+(\w+)\s*;", body)
    outputs = re.findall(r"\boutput\s+(\w+)\s*;", body)
    if len(outputs) != 1 or not inputs:
        raise CompareError(f"{path}: {name} must have inputs and one output")
    netlist = Netlist(name, inputs, outputs[0])
    declarations = re.sub(r"\b(input|output|wire)\b[^;]*;", "", body)
    for match in INSTANCE.finditer(declarations):
        pins = {connection["pin"]: connection["net"] for connection in CONNECTION.finditer(match["pins"])}
        rest = CONNECTION.sub("", match["pins"]).replace(",", "").strip()
        if not pins or rest:
            raise CompareError(f"{path}: instance {match['name']} has unreadable connections {rest[:40]!r}")
        netlist.instances.append((match["cell"], match["name"], pins))
    rest = INSTANCE.sub("", declarations).strip()
    if rest:
        raise CompareError(f"{path}: unreadable text {rest[:40]!r}")
    if not netlist.instances:
        raise CompareError(f"{path}: {name} has no instances")
    return netlist


def single(cell, output):
    """A netlist of one kit cell, its inputs renamed A, B, ... and its output Y"""
    cells = kit.liberty_cells(kit.kit_path(kit.LIBERTY))
    if cell not in cells:
        raise CompareError(f"the kit has no cell {cell}")
    ports = kit.netlist_ports(kit.kit_path(kit.CDL), cell)
    inputs = [port for port in ports if port not in kit.SUPPLIES and port not in cells[cell]]
    names = [chr(ord("A") + index) for index in range(len(inputs))]
    pins = {pin: name for pin, name in zip(inputs, names)} | {output: "Y"}
    netlist = Netlist(f"ref_{cell}", names, "Y", [(cell, "u0", pins)])
    return netlist


def verilog(netlist, outputs=None):
    """The netlist as Verilog, with the compared output or every listed output a port"""
    outputs = list(outputs or [netlist.output])
    ports = ", ".join(netlist.inputs + outputs)
    lines = [f"module {netlist.name} ({ports});"]
    lines += [f"  input {name};" for name in netlist.inputs] + [f"  output {name};" for name in outputs]
    lines += [f"  wire {name};" for name in netlist.nets() if name not in outputs]
    for cell, name, pins in netlist.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({connections});")
    return "\n".join(lines + ["endmodule", ""])


def cotally_netlist(cell, output):
    """A netlist of one cotally cell with every pin a port"""
    logic = logic_module.Logic(cell)
    pins = {pin: pin for pin in logic.pins} | {name: name for name in logic.outputs}
    return Netlist(f"row_{cell.name}", list(logic.pins), output, [(cell.name, "u0", pins)])


# Routed wire

def mean_wire(path=SPEF):
    """Mean wire capacitance in pF of the signal nets of a SPEF file"""
    try:
        values = list(spef.wire_caps(path).values())
    except spef.SpefError as error:
        raise CompareError(str(error)) from None
    return sum(values) / len(values), len(values)


# Transients

def ports_of(cell, includes):
    """Port order of a cell in the first netlist that holds it"""
    for path in includes:
        try:
            return kit.netlist_ports(path, cell)
        except kit.KitError:
            continue
    raise CompareError(f"no netlist among {', '.join(str(path) for path in includes)} holds {cell}")


def deck(corner, netlist, includes, outputs, side, pairs, load, wire):
    """Input A up and down once, with its delay to every loaded output and the supply charge of each edge"""
    vdd = corner.vdd
    ramp = SLEW / (characterise.UPPER - characterise.LOWER)
    window = characterise.settle_time(corner, load)
    rise = characterise.START
    fall = rise + ramp + window
    stop = fall + ramp + window
    lines = [f"* {netlist.name} {corner.name} {load * 1000:g} fF",
             f".lib {characterise.kit() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {corner.temp}", f".option {characterise.OPTIONS}", f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]

    # Drive A and its complement, and hold the side inputs
    up = f"pwl(0 0 {rise}n 0 {rise + ramp:.6g}n {vdd} {fall:.6g}n {vdd} {fall + ramp:.6g}n 0)"
    down = f"pwl(0 {vdd} {rise}n {vdd} {rise + ramp:.6g}n 0 {fall:.6g}n 0 {fall + ramp:.6g}n {vdd})"
    lines.append(f"v_A A 0 {up}")
    if "A" in pairs:
        lines.append(f"v_{pairs['A']} {pairs['A']} 0 {down}")
    for name, level in side.items():
        lines.append(f"v_{name} {name} 0 {vdd if level else 0}")
        if name in pairs:
            lines.append(f"v_{pairs[name]} {pairs[name]} 0 {0 if level else vdd}")

    # Place the cells, the wire on each inner net and the load on each output
    for position, (cell, _, pins) in enumerate(netlist.instances):
        order = ports_of(cell, includes)
        missing = [port for port in order if port not in pins and port not in kit.SUPPLIES]
        if missing:
            raise CompareError(f"{netlist.name}: {cell} has no connection for {', '.join(missing)}")
        lines.append(f"x{position} {' '.join(pins.get(port, port) for port in order)} {cell}")
    if wire:
        lines += [f"c_wire_{net} {net} 0 {wire * 1e3:.6g}f" for net in netlist.nets()]
    lines += [f"c_load_{output} {output} 0 {load * 1e3:.6g}f" for output in outputs]

    # Measure each edge
    middle = 0.5 * vdd
    lines += [".control", "set noaskquit",
              f"tran {ramp / 50:.4g}n {stop:.6g}n 0 {characterise.largest_step(load):.4g}n"]
    for event, start, edge, end in (("a", rise, "RISE", fall), ("b", fall, "FALL", stop)):
        for output in outputs:
            lines += [f"meas tran d_{output}_{event} TRIG v(A) VAL={middle} TD={start}n {edge}=1 "
                      f"TARG v({output}) VAL={middle} TD={start}n CROSS=1",
                      f"meas tran v_{output}_{event} FIND v({output}) AT={end - 0.001:.6g}n"]
        lines.append(f"meas tran q_{event} INTEG i(vvdd) FROM={start}n TO={end:.6g}n")
    names = [f"{kind}_{output}_{event}" for output in outputs for kind in ("d", "v") for event in "ab"]
    names += ["q_a", "q_b"]
    lines += [f'echo "RESULT 0 {name} $&{name}"' for name in names]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edges(values, outputs, compared, corner, load):
    """Delay in ns of the compared output's rise and fall, and the internal energy in pJ of one transition"""
    vdd = corner.vdd
    levels = {}
    for output in outputs:
        for event in "ab":
            level = characterise.require(values, f"v_{output}_{event}")
            if min(abs(level), abs(level - vdd)) > 0.1 * vdd:
                raise CompareError(f"{output} ends at {level:.3f} V after edge {event}, not within 10% of a rail")
            levels[(output, event)] = level > 0.5 * vdd
    if levels[(compared, "a")] == levels[(compared, "b")]:
        raise CompareError(f"{compared} does not switch as A goes up and down")

    # Charge each edge's supply energy, less the loads that it raises
    found, energy = {}, 0.0
    for event, other in (("a", "b"), ("b", "a")):
        drawn = -characterise.require(values, f"q_{event}") * vdd
        rising = sum(1 for output in outputs if levels[(output, event)] and not levels[(output, other)])
        energy += drawn - rising * load * 1e-12 * vdd ** 2
        delay = characterise.require(values, f"d_{compared}_{event}") * 1e9
        if delay <= 0:
            raise CompareError(f"{compared} crosses {delay:.4g} ns after A")
        found["rise" if levels[(compared, event)] else "fall"] = delay
    return found, energy / 2 * 1e12


# Rows

@dataclass
class Prepared:
    """One side of a row, ready for OpenSTA and ngspice"""
    label: str
    netlist: Netlist
    verilog: Path
    liberty: dict
    includes: list
    outputs: list
    compared: str
    pairs: dict
    wire: float
    area: float


def prepare(rows, folder, wire, extracted, liberty, kit_liberty, lef, check_files=True):
    """Netlists of every side of every row, with their areas"""
    cells = library.load()
    kit_cells = set()
    sides = {}
    for row in rows:
        cell = cells[row.cell]
        netlist = cotally_netlist(cell, row.output)
        logic = logic_module.Logic(cell)
        width, height = liberty_module.cell_size(row.cell, lef) if check_files else (0.0, 0.0)
        path = folder / f"{netlist.name}.v"
        path.write_text(verilog(netlist, logic.outputs))
        sides[(row.cell, row.cell)] = Prepared(row.cell, netlist, path, liberty, [extracted / f"{row.cell}.spice"],
                                               list(logic.outputs), row.output, logic.pairs, 0.0, width * height)
        for reference in row.references:
            if reference.kind == "map":
                found = read_netlist(reference.netlist, reference.cell)
            else:
                found = single(reference.cell, reference.output)
            kit_cells.update(found.cells())
            path = folder / f"{found.name}.v"
            path.write_text(verilog(found))
            sides[(row.cell, reference.label)] = Prepared(reference.label, found, path, kit_liberty,
                                                          [extracted / f"{name}.spice" for name in found.cells()],
                                                          ["Y"], "Y", {}, wire, 0.0)
    areas = kit.areas(sorted(kit_cells | {name for row in rows for name in row.extra_area}))
    for row in rows:
        for reference in row.references:
            side = sides[(row.cell, reference.label)]
            side.area = sum(areas[cell] for cell, _, _ in side.netlist.instances)
            side.area += sum(areas[name] for name in row.extra_area)
    return sides, sorted(kit_cells | {name for row in rows for name in row.extra_area})


def run_all(rows, sides, corners, folder, jobs):
    """Path delays by OpenSTA and one transient a side, corner and load"""
    decks, keys = [], []
    for corner in corners:
        for load in LOADS:
            for row in rows:
                for key in [(row.cell, row.cell)] + [(row.cell, reference.label) for reference in row.references]:
                    side = sides[key]
                    text = deck(corner, side.netlist, side.includes, side.outputs, row.side, side.pairs, load, side.wire)
                    decks.append((text, folder / "runs" / corner.name / f"{load * 1000:g}fF" / side.netlist.name))
                    keys.append((corner, load, key))
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for (corner, load, key), (found, _) in zip(keys, pool.map(characterise.run_job, decks)):
            side = sides[key]
            delays, energy = edges(found[0], side.outputs, side.compared, corner, load)
            inputs = [pin for pin in side.netlist.inputs if not pin.endswith("_N")]
            paths = sta.arrivals([side.liberty[corner.name]], side.verilog, side.netlist.name, inputs,
                                 side.compared, sta.Condition(SLEW, load, side.wire))
            results[(corner.name, load, key)] = {"simulated": delays, "energy_pj": energy, "paths": paths}
    return results


# Report

CROSSCHECK = ("cot_maj3_1", "NOT MAJ3, area map")
LIMIT = 0.10


def crosscheck(table, simulated):
    """Relative difference of a delay from the Liberty tables against a transient; it fails past LIMIT"""
    if not (table > 0 and simulated > 0):
        raise CompareError(f"delays must be positive, got {table!r} from the tables and {simulated!r} simulated")
    error = (table - simulated) / simulated
    return error, abs(error) <= LIMIT


def markdown(rows, sides, results, corners, wire, count):
    lines = [f"Input slew {SLEW * 1000:g} ps, every inner net of a kit map loaded with {wire * 1000:.2f} fF "
             f"(the mean of {count} routed nets of the test block).", ""]
    for corner in corners:
        for load in LOADS:
            lines += [f"{corner.name}, {load * 1000:g} fF on each output", "",
                      "| Cell | Area (um2) | Worst input | Rise (ps) | Fall (ps) | A rise (ps) | A fall (ps) "
                      "| A simulated rise/fall (ps) | Energy (fJ) |", "|---|---|---|---|---|---|---|---|---|"]
            for row in rows:
                for key in [(row.cell, row.cell)] + [(row.cell, reference.label) for reference in row.references]:
                    side, found = sides[key], results[(corner.name, load, key)]
                    paths = found["paths"]
                    worst = {edge: max(value for (pin, moving), value in paths.items() if moving == edge)
                             for edge in sta.EDGES}
                    pin, _, _ = sta.worst(paths)
                    simulated = found["simulated"]
                    lines.append(f"| {side.label} | {side.area:.2f} | {pin} | {worst['rise'] * 1000:.1f} | "
                                 f"{worst['fall'] * 1000:.1f} | {paths[('A', 'rise')] * 1000:.1f} | "
                                 f"{paths[('A', 'fall')] * 1000:.1f} | {simulated['rise'] * 1000:.1f}/"
                                 f"{simulated['fall'] * 1000:.1f} | {found['energy_pj'] * 1000:.2f} |")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the cotally cells with their kit references at equal load")
    parser.add_argument("--out", default=str(ROOT / "build" / "compare"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--kit-lib", default=str(ROOT / "build" / "kit" / "lib"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--spef", default=str(SPEF))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    parser.add_argument("--list-kit-cells", action="store_true", help="print the kit cells that the references use")
    args = parser.parse_args(argv)
    out = Path(args.out)
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    corners = characterise.corners()
    try:
        if args.list_kit_cells:
            _, cells = prepare(ROWS, out / "netlists", 0.0, Path(args.extracted), {}, {}, args.lef, check_files=False)
            print(" ".join(cells))
            return 0
        wire, count = mean_wire(args.spef)
        print(f"equal load: {wire * 1000:.3f} fF mean wire over {count} routed nets", flush=True)
        liberty = {corner.name: Path(args.lib) / f"{LIBRARIES[corner.name]}.lib" for corner in corners}
        kit_liberty = {corner.name: Path(args.kit_lib) / f"{KIT_LIBRARIES[corner.name]}.lib" for corner in corners}
        sides, _ = prepare(ROWS, out / "netlists", wire, Path(args.extracted), liberty, kit_liberty, args.lef)
        results = run_all(ROWS, sides, corners, out, args.jobs)
    except (CompareError, kit.KitError, sta.StaError, characterise.CharacteriseError,
            liberty_module.LibertyError) as error:
        print(f"equal load: {error}", file=sys.stderr)
        return 1

    # Write the tables and hold the one delay to its second simulation
    (out / "equal_load.md").write_text(markdown(ROWS, sides, results, corners, wire, count))
    (out / "equal_load.json").write_text(json.dumps(
        {f"{corner} {load * 1000:g}fF {key[1]}": value | {"paths": {f"{pin} {edge}": delay
                                                                    for (pin, edge), delay in value["paths"].items()}}
         for (corner, load, key), value in results.items()}, indent=1))
    print(f"equal load: wrote {out / 'equal_load.md'}")

    # Print the second simulation at every point; the unit tests hold the one at tt and the lighter load
    for corner in corners:
        for load in LOADS:
            found = results[(corner.name, load, CROSSCHECK)]
            for edge in sta.EDGES:
                error, passed = crosscheck(found["paths"][("A", edge)], found["simulated"][edge])
                print(f"equal load: {CROSSCHECK[1]} from A, output {edge}, {corner.name}, {load * 1000:g} fF: "
                      f"tables {found['paths'][('A', edge)] * 1000:.1f} ps, transient {found['simulated'][edge] * 1000:.1f} ps, "
                      f"{error * 100:+.1f}% ({'within' if passed else 'past'} {LIMIT * 100:g}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
