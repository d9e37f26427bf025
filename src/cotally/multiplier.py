"""Dual-rail array multiplier"""

import argparse
import sys
import textwrap
from pathlib import Path

from cotally import template as template_module

ROOT = template_module.ROOT
MODULE = "multiplier"
BITS = 8
TIE_FANOUT = 8


class MultiplierError(ValueError):
    pass


def pair(name):
    return name, f"{name}_n"


def bus(name, index):
    return f"{name}[{index}]", f"{name}_n[{index}]"


class Netlist:
    def __init__(self, bits):
        self.bits = bits
        self.groups = []

    def group(self, title):
        self.groups.append({"title": title, "wires": [], "instances": [], "ties": [], "loads": 0})

    def instance(self, cell, name, inputs, outputs):
        group = self.groups[-1]
        pins = {}
        for pin, (net, complement) in inputs.items():
            pins[pin], pins[f"{pin}_N"] = net, complement
        pins.update(outputs)
        for net in outputs.values():
            if "[" not in net:
                group["wires"].append(net)
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        group["instances"].append(f"  {cell} {name} ({connections});")

    def zero(self):
        """Constant 0 as a pair, from a tie shared by up to TIE_FANOUT gates of the group"""
        group = self.groups[-1]
        if group["loads"] % TIE_FANOUT == 0:
            index = len(self.groups) - 1
            name = f"tie_{index}_{len(group['ties'])}"
            group["instances"].insert(len(group["ties"]), f"  cot_tie {name} (.HI({name}_hi), .LO({name}_lo));")
            group["ties"].append(name)
            group["wires"] += [f"{name}_lo", f"{name}_hi"]
        group["loads"] += 1
        name = group["ties"][-1]
        return f"{name}_lo", f"{name}_hi"

    def majority(self, name, a, b, c, y):
        self.instance("cot_maj3_1", name, {"A": a, "B": b, "C": c}, {"Y": y[0], "Y_N": y[1]})
        return y

    def xor(self, name, a, b, y):
        self.instance("cot_xor2_1", name, {"A": a, "B": b}, {"Y": y[0], "Y_N": y[1]})
        return y

    def and2(self, name, a, b, y):
        return self.majority(name, a, b, self.zero(), y)

    def half_adder(self, name, a, b, total, carry):
        return self.xor(f"{name}_sum", a, b, total), self.and2(f"{name}_carry", a, b, carry)

    def full_adder(self, name, a, b, c, half, total, carry):
        self.xor(f"{name}_half", a, b, half)
        return self.xor(f"{name}_sum", half, c, total), self.majority(f"{name}_carry", a, b, c, carry)

    def text(self, header):
        width = self.bits - 1
        ports = [f"  input [{width}:0] {name}" for name in ("a", "a_n", "b", "b_n")]
        ports += [f"  output [{2 * self.bits - 1}:0] {name}" for name in ("p", "p_n")]
        lines = [header, "", f"module {MODULE} (", ",\n".join(ports), ");"]
        for group in self.groups:
            lines += ["", f"  // {group['title']}"]
            if group["wires"]:
                lines += textwrap.wrap(", ".join(group["wires"]) + ";", 100, initial_indent="  wire ",
                                       subsequent_indent="    ")
            lines += group["instances"]
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


def check(bits):
    if not isinstance(bits, int) or isinstance(bits, bool):
        raise MultiplierError(f"the multiplier needs a whole number of bits, not {bits!r}")
    if bits < 2:
        raise MultiplierError(f"the multiplier needs at least 2 bits, not {bits}")


def multiplier(bits=BITS):
    """Verilog of an unsigned bits x bits array multiplier"""
    check(bits)
    netlist = Netlist(bits)
    a = [bus("a", index) for index in range(bits)]
    b = [bus("b", index) for index in range(bits)]
    p = [bus("p", index) for index in range(2 * bits)]

    # Form the partial products of b[0]
    netlist.group("row 0: partial products of b[0]")
    sums = [netlist.and2(f"and_{i}_0", a[i], b[0], p[0] if i == 0 else pair(f"product_{i}_0")) for i in range(bits)]
    carries = []

    # Add each later row's partial products to the previous row's sums and carries
    for row in range(1, bits):
        netlist.group(f"row {row}: partial products of b[{row}] and {'half' if row == 1 else 'full'} adders")
        products = [netlist.and2(f"and_{i}_{row}", a[i], b[row], pair(f"product_{i}_{row}")) for i in range(bits)]
        next_sums, next_carries = [], []
        for column in range(bits - 1):
            name, place = f"add_{row}_{column}", f"{row}_{column}"
            total = p[row] if column == 0 else pair(f"sum_{place}")
            carry = pair(f"carry_{place}")
            if row == 1:
                result = netlist.half_adder(name, products[column], sums[column + 1], total, carry)
            else:
                result = netlist.full_adder(name, products[column], sums[column + 1], carries[column],
                                            pair(f"half_{place}"), total, carry)
            next_sums.append(result[0])
            next_carries.append(result[1])
        sums, carries = next_sums + [products[-1]], next_carries

    # Ripple the last sums and carries into the upper half of the product
    netlist.group("final row: ripple-carry adder")
    ripple = None
    for column in range(bits - 1):
        name = f"ripple_{column}"
        carry = p[2 * bits - 1] if column == bits - 2 else pair(f"ripple_carry_{column}")
        if ripple is None:
            _, ripple = netlist.half_adder(name, sums[column + 1], carries[column], p[bits + column], carry)
        else:
            _, ripple = netlist.full_adder(name, sums[column + 1], carries[column], ripple,
                                           pair(f"ripple_half_{column}"), p[bits + column], carry)
    return netlist.text(f"// Generated by src/cotally/multiplier.py with {bits} bits; do not edit.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a dual-rail array multiplier of library cells")
    parser.add_argument("--bits", type=int, default=BITS, help=f"operand width (default {BITS})")
    parser.add_argument("--out", default=str(ROOT / "build" / "dense" / f"{MODULE}.v"))
    args = parser.parse_args(argv)
    try:
        text = multiplier(args.bits)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (MultiplierError, OSError) as error:
        print(f"multiplier: {error}", file=sys.stderr)
        return 1
    print(f"multiplier: wrote {out} with {args.bits} x {args.bits} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
