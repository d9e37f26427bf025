"""Hdl21 schematic netlister"""

import argparse
import io
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ

from cotally import library, template as template_module

COMMAND = "make spice"


def mos(kind, width, length):
    return h.Mos(tp=h.MosType.NMOS if kind == "n" else h.MosType.PMOS, family=h.MosFamily.CORE,
                 w=round(width, 4) * µ, l=round(length, 4) * µ)


class Builder:
    def __init__(self, name, ports, length):
        self.module = h.Module(name=name)
        self.length = length
        self.signals = {}
        for port in ports:
            self.signals[port] = self.module.add(h.Port(name=port))
        self.count = 0

    def signal(self, name):
        if name not in self.signals:
            self.signals[name] = self.module.add(h.Signal(name=name))
        return self.signals[name]

    def device(self, name, kind, width, gate, drain, source, length=None):
        bulk = "VSS" if kind == "n" else "VDD"
        instance = mos(kind, width, length or self.length)(g=self.signal(gate), d=self.signal(drain),
                                                           s=self.signal(source), b=self.signal(bulk))
        self.module.add(instance, name=name)


def inverter(cell, length):
    builder = Builder(cell.name, cell.ports, length)
    builder.device("mp", "p", cell.wp, "A", "Y", "VDD")
    builder.device("mn", "n", cell.wn, "A", "Y", "VSS")
    return builder.module


def buffer(cell, length):
    builder = Builder(cell.name, cell.ports, length)
    builder.device("mpa", "p", cell.wp_in, "A", "X", "VDD")
    builder.device("mna", "n", cell.wn_in, "A", "X", "VSS")
    builder.device("mpy", "p", cell.wp, "X", "Y", "VDD")
    builder.device("mny", "n", cell.wn, "X", "Y", "VSS")
    return builder.module


def tie(cell, length):
    builder = Builder(cell.name, cell.ports, length)
    builder.device("mphi", "p", cell.wp, "LO", "HI", "VDD")
    builder.device("mnlo", "n", cell.wn, "HI", "LO", "VSS")
    return builder.module


def empty(cell, length):
    return Builder(cell.name, cell.ports, length).module


def binding(cell):
    """Input pairs in vector order: x1 is the first input and its complement"""
    return [(name, f"{name}_N") for name in cell.inputs]


def threshold_cell(cell, length):
    network = cell.network()
    builder = Builder(cell.name, cell.ports, length)
    names = binding(cell)

    # Tie the first input pair straight into the second column (Practical Low-Cost CPL Implementations of
    # Threshold Logic Functions, section 3)
    driven = {}
    if getattr(cell, "first_column", "gated") == "input":
        true, complement = names[0]
        for rail in ("p", "q"):
            for mux in network.muxes(rail):
                if mux.column == 1:
                    driven[mux.output] = true if (mux.input_on, mux.input_off) == ("VDD", "VSS") else complement

    # Pass network on both rails
    for rail in ("p", "q"):
        for mux in network.muxes(rail):
            if mux.output in driven:
                continue
            true, complement = names[mux.column - 1]
            stem = f"m{rail}{mux.column}_{mux.level}"
            builder.device(f"{stem}_on", "n", cell.pass_w, true, driven.get(mux.input_on, mux.input_on), mux.output)
            builder.device(f"{stem}_off", "n", cell.pass_w, complement, driven.get(mux.input_off, mux.input_off),
                           mux.output)

    # Output inverters: Y from Q, Y_N from P
    out, out_n = cell.outputs[0], cell.outputs[0] + "_N"
    builder.device("mpy", "p", cell.out_wp, "Q", out, "VDD")
    builder.device("mny", "n", cell.out_wn, "Q", out, "VSS")
    builder.device("mpyn", "p", cell.out_wp, "P", out_n, "VDD")
    builder.device("mnyn", "n", cell.out_wn, "P", out_n, "VSS")

    # Cross-coupled pMOS latch
    if cell.latch:
        latch_l = getattr(cell, "latch_l", length)
        builder.device("mlp", "p", cell.latch_w, "Q", "P", "VDD", latch_l)
        builder.device("mlq", "p", cell.latch_w, "P", "Q", "VDD", latch_l)
    return builder.module


def restored(cell, length, after):
    """The threshold cell with a pMOS latch on every node pair of one column, for the restoring study"""
    module = threshold_cell(cell, length)
    module.name = f"{cell.name}_restored"
    builder = Builder.__new__(Builder)
    builder.module, builder.length, builder.signals = module, length, dict(module.ports) | dict(module.signals)
    network = cell.network()
    levels = sorted(mux.level for mux in network.muxes("p") if mux.column == after)
    if not levels:
        raise ValueError(f"{cell.name} has no column {after} to restore")
    for level in levels:
        true, complement = f"p{after}_{level}", f"q{after}_{level}"
        builder.device(f"mrp{after}_{level}", "p", cell.latch_w, complement, true, "VDD")
        builder.device(f"mrq{after}_{level}", "p", cell.latch_w, true, complement, "VDD")
    return module


BUILDERS = {"inverter": inverter, "buffer": buffer, "tie": tie, "tap": empty, "fill": empty,
            "threshold": threshold_cell, "xor": threshold_cell}


def write(cell, folder, template, restore_after=None):
    if restore_after:
        module = restored(cell, template.devices.length, restore_after)
    else:
        module = BUILDERS[cell.function](cell, template.devices.length)
    ihp_hdl21.compile(module)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    body = text.getvalue()
    body = body[body.index(".SUBCKT"):]
    header = (f"* {module.name} schematic\n"
              f"* Generated by src/cotally/netlist.py from cells/library.toml ({COMMAND}); do not edit.\n\n")
    path = Path(folder) / f"{module.name}.spice"
    path.write_text(header + body)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the schematic netlists")
    parser.add_argument("--out", default=str(template_module.ROOT / "spice"))
    parser.add_argument("--library", default=str(library.LIBRARY))
    parser.add_argument("--restore-after", type=int, help="add a latch on every node pair of this column")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    template = template_module.load()
    cells = library.load(args.library)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells or list(cells):
        path = write(cells[name], args.out, template, args.restore_after)
        print(f"netlist: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
