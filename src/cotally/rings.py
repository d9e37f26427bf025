"""Ring oscillator test block"""

import argparse
import sys
import textwrap
from pathlib import Path

from cotally import template as template_module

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
    def __init__(self):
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
        lines = [header, "", f"module {MODULE} (", ",\n".join(ports), ");"]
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


def maj3_ring(netlist, stages):
    crossed_ring(netlist, "cot_maj3_1", "maj3", stages, {"B": 1, "C": 0})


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
    crossed_ring(netlist, "cot_th35_1", "th35", stages, {"B": 1, "C": 1, "D": 0, "E": 0})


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


def write(folder, rings=DEFAULT):
    text = block(rings)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / FILE
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the ring oscillator test block")
    parser.add_argument("--out", default=str(ROOT / "build" / "block"))
    for cell in RINGS:
        parser.add_argument(f"--{short_name(cell)}", type=int, default=STAGES, metavar="STAGES",
                            help=f"{cell} stages, odd (default {STAGES})")
    args = parser.parse_args(argv)
    rings = [(cell, getattr(args, short_name(cell))) for cell in RINGS]
    try:
        path = write(args.out, rings)
    except (RingError, OSError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    print(f"rings: wrote {path} with {summary(rings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
