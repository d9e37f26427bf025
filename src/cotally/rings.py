"""Ring oscillator test block"""

import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from cotally import liberty, platform, template as template_module

ROOT = template_module.ROOT
MODULE = "cotally_block"
FILE = f"{MODULE}.v"
STAGES = 7
OUTPUTS = {"Y", "Y_N", "HI", "LO"}
WAITING = {"cot_inv_1": "its enable is a cot_nand2_1 stage, which the library does not have yet"}


class RingError(ValueError):
    pass


def short_name(cell):
    return cell.removeprefix("cot_").rsplit("_", 1)[0]


class Netlist:
    def __init__(self, module=MODULE):
        self.module = module
        self.inputs = []
        self.outputs = []
        self.groups = []

    def group(self, title):
        self.groups.append((title, [], []))

    def instance(self, cell, name, **pins):
        _, wires, instances = self.groups[-1]
        ports = set(self.inputs + self.outputs)
        for port, net in pins.items():
            if port in OUTPUTS and net not in ports and net not in wires:
                wires.append(net)
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        instances.append(f"  {cell} {name} ({connections});")

    def text(self, header):
        ports = [f"  input {name}" for name in self.inputs] + [f"  output {name}" for name in self.outputs]
        lines = [header, "", f"module {self.module} (", ",\n".join(ports), ");"]
        for title, wires, instances in self.groups:
            lines += ["", f"  // {title}"]
            lines += textwrap.wrap(", ".join(wires) + ";", 100, initial_indent="  wire ", subsequent_indent="    ")
            lines += instances
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


# Shared parts of a ring

def support(netlist, ring):
    """Tie and enable complement of one ring"""
    enable = f"en_{ring}"
    netlist.inputs.append(enable)
    netlist.outputs.append(f"out_{ring}")
    netlist.instance("cot_tie", f"{ring}_tie", HI=f"{ring}_hi", LO=f"{ring}_lo")
    netlist.instance("cot_inv_1", f"{ring}_enable_inverter", A=enable, Y=f"{enable}_n")
    return enable, f"{enable}_n", f"{ring}_hi", f"{ring}_lo"


def output(netlist, ring, net):
    netlist.instance("cot_buf_1", f"{ring}_output_buffer", A=net, Y=f"out_{ring}")


# Rings by cell

def crossed_ring(netlist, cell, ring, stages, sides):
    """Stages of one majority-type cell with their rails crossed, enabled through B of the first stage"""
    enable, enable_n, hi, lo = support(netlist, ring)
    levels = {1: (hi, lo), 0: (lo, hi)}
    for stage in range(stages):
        last = (stage - 1) % stages
        pins = {"A": f"{ring}_y_n_{last}", "A_N": f"{ring}_y_{last}"}
        for pin, level in sides.items():
            pins[pin], pins[f"{pin}_N"] = (enable, enable_n) if pin == "B" and stage == 0 else levels[level]
        pins.update(Y=f"{ring}_y_{stage}", Y_N=f"{ring}_y_n_{stage}")
        netlist.instance(cell, f"{ring}_stage_{stage}", **pins)
    output(netlist, ring, f"{ring}_y_{stages - 1}")


INPUTS = ROOT / "benches" / "ring_inputs.toml"


def side_state(ring, path=INPUTS):
    """The side inputs of a CPL ring, from the study's slowest side state of its live input A"""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no table of ring inputs")
    try:
        chosen = tomllib.loads(path.read_text())[ring]["cell"]
        sides = {pin: int(level) for pin, level in chosen["sides"].items()}
        live = chosen["pin"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RingError(f"{path}: no readable cell entry for {ring} ({error})") from None
    # The enable drives B of the first stage, so the ring needs A live and B high
    if live != "A" or sides.get("B") != 1:
        raise RingError(f"{path}: the {ring} ring needs A live and B = 1 for its enable, not {live} with {sides}")
    return sides


def maj3_ring(netlist, stages):
    crossed_ring(netlist, "cot_maj3_1", "maj3", stages, side_state("maj3"))


def xor2_ring(netlist, stages):
    enable, enable_n, hi, lo = support(netlist, "xor2")
    # Close the loop through a non-inverting majority stage
    netlist.instance("cot_maj3_1", "xor2_enable_stage",
                     A=f"xor2_y_{stages - 1}", A_N=f"xor2_y_n_{stages - 1}",
                     B=enable, B_N=enable_n, C=lo, C_N=hi, Y="xor2_enable_y", Y_N="xor2_enable_y_n")
    for stage in range(stages):
        rails = ("xor2_enable_y", "xor2_enable_y_n") if stage == 0 else (f"xor2_y_{stage - 1}", f"xor2_y_n_{stage - 1}")
        netlist.instance("cot_xor2_1", f"xor2_stage_{stage}", A=rails[0], A_N=rails[1], B=hi, B_N=lo,
                         Y=f"xor2_y_{stage}", Y_N=f"xor2_y_n_{stage}")
    output(netlist, "xor2", "xor2_enable_y")


def th35_ring(netlist, stages):
    crossed_ring(netlist, "cot_th35_1", "th35", stages, side_state("th35"))


RINGS = {"cot_maj3_1": maj3_ring, "cot_xor2_1": xor2_ring, "cot_th35_1": th35_ring}
DEFAULT = [(cell, STAGES) for cell in RINGS]


def listing(words):
    words = list(words)
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 1 else words)


def check(rings):
    if not rings:
        raise RingError("the block needs at least one ring")
    seen = set()
    for cell, stages in rings:
        if cell not in RINGS:
            known = listing(RINGS)
            reason = f": {WAITING[cell]}" if cell in WAITING else ""
            raise RingError(f"no ring for {cell}{reason}; the generator rings {known}")
        if cell in seen:
            raise RingError(f"{cell} is listed twice; the block holds one ring per cell")
        seen.add(cell)
        if not isinstance(stages, int) or isinstance(stages, bool):
            raise RingError(f"the {cell} ring needs a whole number of stages, not {stages!r}")
        if stages < 3:
            raise RingError(f"the {cell} ring needs at least 3 stages, not {stages}")
        if stages % 2 == 0:
            raise RingError(f"the {cell} ring needs an odd stage count to oscillate, not {stages}")


def summary(rings):
    return listing(f"{stages} {cell}" for cell, stages in rings) + " stages"


def block(rings=DEFAULT):
    """Verilog of the block, one ring for each (cell, stages)"""
    rings = list(rings)
    check(rings)
    netlist = Netlist()
    for cell, stages in rings:
        netlist.group(f"{cell} ring, {stages} stages")
        RINGS[cell](netlist, stages)
    return netlist.text(f"// Generated by src/cotally/rings.py with {summary(rings)}; do not edit.")


def standalone(cell, stages=STAGES):
    """Verilog of one ring on its own, as the block builds it"""
    check([(cell, stages)])
    netlist = Netlist(f"ring_{short_name(cell)}")
    netlist.group(f"{cell} ring, {stages} stages")
    RINGS[cell](netlist, stages)
    return netlist.module, netlist.text(f"// Generated by src/cotally/rings.py with {stages} {cell} stages; do not edit.")


def write(folder, rings=DEFAULT, lef=ROOT / "lef"):
    text = block(rings)
    folder = Path(folder)
    files = {folder / FILE: text, **layout(folder, MODULE, text, lef)}
    folder.mkdir(parents=True, exist_ok=True)
    for path, content in files.items():
        path.write_text(content)
    return folder / FILE


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the ring oscillator test block")
    parser.add_argument("--out", default=str(ROOT / "build" / "block"))
    parser.add_argument("--standalone", metavar="CELL", help="write this cell's ring alone, with its floorplan")
    parser.add_argument("--lef", default=str(ROOT / "lef"))
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    for cell in RINGS:
        parser.add_argument(f"--{short_name(cell)}", type=int, default=STAGES, metavar="STAGES",
                            help=f"{cell} stages, odd (default {STAGES})")
    args = parser.parse_args(argv)
    if args.standalone:
        try:
            module = write_standalone(args.standalone, args.out, args.lef, args.spice)
        except (RingError, OSError) as error:
            print(f"rings: {error}", file=sys.stderr)
            return 1
        print(f"rings: wrote {module} in {args.out}")
        return 0
    rings = [(cell, getattr(args, short_name(cell))) for cell in RINGS]
    try:
        path = write(args.out, rings, args.lef)
    except (RingError, OSError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    print(f"rings: wrote {path} with {summary(rings)}")
    return 0


# Ring layouts

MARGIN = 6.72
ROWS_BELOW = 3
LOOP_SHARE = 0.8


INSTANCE = re.compile(r"^\s*(?P<cell>cot_\w+)\s+(?P<name>\w+)\s*\((?P<pins>.*)\);\s*$", re.M)


def instances(text):
    """Cell and pin connections of every instance of a ring's Verilog, in the file's order"""
    found = {}
    for match in INSTANCE.finditer(text):
        found[match["name"]] = (match["cell"], dict(re.findall(r"\.(\w+)\((\w+)\)", match["pins"])))
    if not found:
        raise RingError("the ring's Verilog has no instances")
    return found


def width(cell, lef):
    """Width in um of a cell, from its LEF"""
    try:
        return liberty.cell_size(cell, lef)[0]
    except liberty.LibertyError as error:
        raise RingError(str(error)) from None


def loops(text):
    """Stage instances of every ring of a Verilog text in loop order, by ring"""
    found = {}
    for name in instances(text):
        if "_stage" in name:
            found.setdefault(name.split("_")[0], []).append(name)
    if not found:
        raise RingError("the Verilog has no ring stages")
    return found


def stage_nets(text):
    """Nets that the stages of every ring drive, by ring"""
    found = instances(text)
    return {ring: [net for name in names for pin, net in found[name][1].items() if pin in OUTPUTS]
            for ring, names in loops(text).items()}


def halves(groups, widths):
    """A loop's groups split into the lower row, run east, and the row above, run back west"""
    if len(groups) < 2:
        raise RingError("a loop over two rows needs at least two groups")
    total = sum(widths)
    # Balance the rows by width, and give the lower row the extra group when they tie
    count = min(range(1, len(groups)), key=lambda split: (abs(2 * sum(widths[:split]) - total), -split))
    return groups[:count], groups[count:]


def loops_text(title, source, rows):
    """Loops file of a design: each ring's lower row and its east and west groups, as Tcl lists"""
    tcl = lambda groups: "{" + " ".join("{" + " ".join(group) + "}" for group in groups) + "}"
    lines = [f"# {title} stage loops, written by {source}",
             "# lower row, groups running east along it, groups running west along the row above"]
    lines += [f"{row} {tcl(east)} {tcl(west)}" for row, east, west in rows]
    return "\n".join(lines) + "\n"


def stage_rows(text, lef, lower_rows):
    """Each ring's lower row with its stages split between that row and the row above"""
    found = instances(text)
    rows = []
    for lower, names in zip(lower_rows, loops(text).values()):
        east, west = halves([[name] for name in names], [width(found[name][0], lef) for name in names])
        rows.append((lower, east, west))
    return rows


def packs(widths, span, taps, site):
    """Whether cells fit a row in order from its left end, each pushed past the taps in its way"""
    x = 0.0
    for cell in widths:
        moved = True
        while moved:
            moved = False
            for start, end in taps:
                if x < end - 1e-9 and x + cell > start + 1e-9:
                    x = math.ceil(end / site - 1e-9) * site
                    moved = True
        if x + cell > span + 1e-9:
            return False
        x += cell
    return True


def row_taps(span, tap, pitch, offset):
    """End caps and taps of a row, the taps a pitch apart from an offset"""
    taps = [(0.0, tap), (span - tap, span)]
    x = offset
    while x + tap <= span - tap + 1e-9:
        if x >= tap - 1e-9:
            taps.append((x, x + tap))
        x += pitch
    return taps


def fits_between_taps(widths, span, row, lef, template):
    """Whether a half-loop fits its row between that row's taps"""
    site = template.row.site_width
    tap = width(template.taps.cell, lef)
    # OpenROAD's tapcell puts the taps of an inner row twice its distance apart, the first one its distance in
    # for an even row and twice its distance in for an odd one, each rounded down to whole sites
    distance = platform.tap_distance(template)
    pitch = math.floor(2 * distance / site + 1e-9) * site
    offset = pitch if row % 2 else math.floor(distance / site + 1e-9) * site
    return packs(widths, span, row_taps(span, tap, pitch, offset), site)


def floorplan(text, lef, template):
    """Die, core and stage rows of a design of rings: a spare row, then each ring's row pair followed by a
    spare row, with rows wide enough for the longest half-loop and its taps"""
    site, height = template.row.site_width, template.row.height
    found = instances(text)
    rows = stage_rows(text, lef, [3 * index + 1 for index in range(len(loops(text)))])
    halves_widths = [(row, [width(found[name][0], lef) for group in half for name in group])
                     for lower, east, west in rows for row, half in ((lower, east), (lower + 1, west))]
    longest = max(sum(widths) for _, widths in halves_widths)
    span = math.ceil(longest / LOOP_SHARE / site) * site
    # Widen the rows until every half-loop fits between its row's taps, which a wide stage cannot straddle
    while not all(fits_between_taps(widths, span, row, lef, template) for row, widths in halves_widths):
        span += site
    # Start the core on a whole row, where the floorplan would snap it anyway
    bottom = ROWS_BELOW * height
    top = bottom + (3 * len(rows) + 1) * height
    core = (MARGIN, bottom, MARGIN + span, top)
    die = (0, 0, 2 * MARGIN + span, top + bottom)
    return die, core, rows


def numbers(box):
    return " ".join(f"{value:.2f}" for value in box)


def layout(folder, module, text, lef):
    """Floorplan and loops files of a design of rings, which the flow includes, by path"""
    die, core, rows = floorplan(text, lef, template_module.load())
    loops_path = (folder / f"{module}.loops").resolve()
    return {loops_path: loops_text(module, "src/cotally/rings.py", rows),
            folder / f"{module}.mk": f"# {module} floorplan, written by src/cotally/rings.py\n"
                                     f"export DIE_AREA = {numbers(die)}\nexport CORE_AREA = {numbers(core)}\n"
                                     f"export RING_LOOPS = {loops_path}\n"}


def write_standalone(cell, folder, lef, spice, stages=STAGES):
    module, text = standalone(cell, stages)
    folder = Path(folder)
    files = {folder / f"{module}.v": text, folder / f"{module}.spice": schematic(text, spice),
             **layout(folder, module, text, lef)}
    folder.mkdir(parents=True, exist_ok=True)
    for path, content in files.items():
        path.write_text(content)
    return module


def subcircuit(path, cell):
    """Text and port order of one cell's schematic subcircuit"""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no schematic of {cell}")
    text = path.read_text()
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b(?P<ports>(?:[^\n]*\n\+[^\n]*)*[^\n]*)\n.*?^\.ENDS\b[^\n]*$",
                      text, re.M | re.S | re.I)
    if not match:
        raise RingError(f"{path}: no .SUBCKT {cell}")
    return match.group(0), match["ports"].replace("+", " ").split()


def schematic(text, spice):
    """SPICE of a ring's Verilog, with the schematics of its cells"""
    module = re.search(r"^module\s+(\w+)\s*\((?P<ports>[^)]*)\)", text, re.M)
    if not module:
        raise RingError("the ring's Verilog has no module line")
    ports = [word.split()[-1] for word in module["ports"].split(",")]
    bodies, lines = {}, []
    for name, (cell, connections) in instances(text).items():
        if cell not in bodies:
            bodies[cell] = subcircuit(Path(spice) / f"{cell}.spice", cell)
        order = bodies[cell][1]
        missing = [port for port in order if port not in connections and port not in ("VDD", "VSS")]
        if missing:
            raise RingError(f"{name} leaves {', '.join(missing)} of {cell} open")
        lines.append(f"x{name} {' '.join(connections.get(port, port) for port in order)} {cell}")
    top = [f".SUBCKT {module[1]} {' '.join(ports)} VDD VSS", *lines, ".ENDS"]
    header = [f"* {module[1]} schematic", "* Generated by src/cotally/rings.py from the ring's Verilog and the cells' "
              "schematics; do not edit.", ""]
    return "\n".join(header + [body for body, _ in bodies.values()] + [""] + top) + "\n"


if __name__ == "__main__":
    sys.exit(main())
