"""Verilog views"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cotally import library, logic as logic_module, template as template_module, threshold

ROOT = template_module.ROOT
FILE = "cotally.v"
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"[^"\n]*"|[{}();:,]|[^\s{}();:,"\\]+', re.S)
CONDITION = re.compile(r"[\w!&|() ]+")
POLARITIES = {"positive_unate": "+", "negative_unate": "-"}


class VerilogError(ValueError):
    pass


# Liberty reader

@dataclass
class Group:
    kind: str
    name: str
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    @property
    def entry(self):
        return len(self.slews) // 2, len(self.loads) // 2

    def middle(self):
        row, column = self.entry
        return self.values[row][column]


@dataclass(frozen=True)
class Timing:
    output: str
    pin: str
    sense: str
    when: str
    line: int
    rise: Table
    fall: Table


def words(text, path):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"{path}:{line}: unreadable text {text[position:position + 20]!r}")
        word = match.group()
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            found.append((word, line))
        line += word.count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, path):
        self.path = path
        self.words = words(path.read_text(), path)
        self.position = 0

    def peek(self):
        if self.position >= len(self.words):
            line = self.words[-1][1] if self.words else 0
            raise VerilogError(f"{self.path}:{line}: the file ends inside a group")
        return self.words[self.position][0]

    def take(self, *expected):
        word = self.peek()
        line = self.words[self.position][1]
        if expected and word not in expected:
            raise VerilogError(f"{self.path}:{line}: {' or '.join(map(repr, expected))} expected, found {word!r}")
        self.position += 1
        return word, line

    def arguments(self):
        found = []
        while (word := self.take())[0] != ")":
            if word[0] != ",":
                found.append((word[0].strip('"'), word[1]))
        return found

    def body(self, group):
        while self.peek() != "}":
            name, line = self.take()
            if self.take(":", "(")[0] == ":":
                value, _ = self.take()
                self.take(";")
                group.attributes[name] = (value.strip('"'), line)
                continue
            arguments = self.arguments()
            if self.take(";", "{")[0] == ";":
                group.attributes[name] = (arguments, line)
            else:
                group.groups.append(self.body(Group(name, ",".join(word for word, _ in arguments), line)))
        self.take("}")
        return group

    def library(self):
        if not self.words:
            raise VerilogError(f"{self.path}: empty Liberty file")
        kind, line = self.take()
        self.take("(")
        top = Group(kind, ",".join(word for word, _ in self.arguments()), line)
        self.take("{")
        self.body(top)
        if top.kind != "library":
            raise VerilogError(f"{self.path}:{top.line}: library group expected, found {top.kind}")
        if self.position < len(self.words):
            raise VerilogError(f"{self.path}:{self.words[self.position][1]}: text after the library group")
        return top


def numbers(text, where):
    try:
        found = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise VerilogError(f"{where}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in found):
        raise VerilogError(f"{where}: {text!r} is not a list of finite numbers")
    return found


def lists(path, group, name, where):
    if name not in group.attributes:
        raise VerilogError(f"{path}:{group.line}: {where} has no {name}")
    value, line = group.attributes[name]
    if isinstance(value, str) or not value:
        raise VerilogError(f"{path}:{line}: {where} {name} holds no quoted list")
    return value


def table(path, group, where):
    axes = []
    for name in ("index_1", "index_2"):
        found = lists(path, group, name, where)
        if len(found) != 1:
            raise VerilogError(f"{path}:{found[1][1]}: {where} {name} holds more than one list")
        (text, line), = found
        axes.append(numbers(text, f"{path}:{line}: {where} {name}"))
    slews, loads = axes

    # Check each row against both axes
    rows = []
    for number, (text, line) in enumerate(lists(path, group, "values", where), 1):
        row = numbers(text, f"{path}:{line}: {where} row {number}")
        if len(row) != len(loads):
            raise VerilogError(f"{path}:{line}: {where} row {number} holds {len(row)} values where index_2 has {len(loads)}")
        rows.append(row)
    if len(rows) != len(slews):
        raise VerilogError(f"{path}:{group.line}: {where} has {len(rows)} rows where index_1 has {len(slews)}")
    return Table(slews, loads, tuple(rows))


def timing(path, cell, output, group):
    fields = {}
    for name in ("related_pin", "timing_sense"):
        if name not in group.attributes:
            raise VerilogError(f"{path}:{group.line}: {cell} timing of {output} has no {name}")
        fields[name] = group.attributes[name][0]
    when = group.attributes.get("when", ("", 0))[0].replace(" ", "")
    where = f"{cell} arc from {fields['related_pin']} to {output}" + (f" when {when}" if when else "")
    tables = {}
    for kind in ("cell_rise", "cell_fall"):
        found = group.find(kind)
        if len(found) != 1:
            raise VerilogError(f"{path}:{group.line}: {where} has {len(found)} {kind} tables, not one")
        tables[kind] = table(path, found[0], f"{where}, {kind}")
    return Timing(output, fields["related_pin"], fields["timing_sense"], when, group.line,
                  tables["cell_rise"], tables["cell_fall"])


def read(path):
    """Arcs of every cell of a Liberty file"""
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no such Liberty file")
    top = Parser(path).library()
    unit = top.attributes.get("time_unit", ("", 0))[0]
    if unit != "1ns":
        raise VerilogError(f"{path}: time_unit is {unit or 'missing'}, not 1ns")
    cells = {}
    for cell in top.find("cell"):
        cells[cell.name] = [timing(path, cell.name, pin.name, group)
                            for pin in cell.find("pin") for group in pin.find("timing")]
    return cells


# Module text

def condition(when):
    """Liberty condition in Verilog"""
    if not CONDITION.fullmatch(when):
        raise VerilogError(f"condition {when!r} holds operators other than !, & and |")
    return re.sub(r"\s*\|\s*", " || ", re.sub(r"\s*&\s*", " && ", when)).strip()


def functions(cell, logic):
    kind = cell.function
    if kind in ("inverter", "buffer"):
        (source,), (output,) = logic.inputs, list(logic.outputs)
        return {output: f"~{source}" if kind == "inverter" else source}
    if kind == "tie":
        return {"HI": "1'b1", "LO": "1'b0"}
    if kind == "xor":
        parity = " ^ ".join(logic.inputs)
        return {"Y": parity, "Y_N": f"~({parity})"}
    if kind == "threshold":
        weights, limit = threshold.parse_vector(cell.vector)
        width = sum(weights).bit_length()
        terms = []
        for weight, name in zip(weights, logic.inputs):
            term = f"{{{width - 1}'b0, {name}}}" if width > 1 else name
            terms.append(term if weight == 1 else f"{width}'d{weight} * {term}")
        return {"Y": f"({' + '.join(terms)}) >= {width}'d{limit}", "Y_N": f"({' + '.join(terms)}) < {width}'d{limit}"}
    return {}


def delays(path, cell, arc, timings):
    found = [entry for entry in timings if (entry.output, entry.pin, entry.when) == (arc.output, arc.pin, arc.when)]
    where = f"{cell.name} arc from {arc.pin} to {arc.output}" + (f" when {arc.when}" if arc.when else "")
    if not found:
        raise VerilogError(f"{path}: no {where}")
    if len(found) > 1:
        raise VerilogError(f"{path}:{found[1].line}: {where} stands {len(found)} times")
    entry, = found
    if entry.sense != arc.sense:
        raise VerilogError(f"{path}:{entry.line}: {where} is {entry.sense}, but the cell's function makes it {arc.sense}")
    rise, fall = entry.rise.middle(), entry.fall.middle()
    if rise < 0 or fall < 0:
        raise VerilogError(f"{path}:{entry.line}: {where} has a negative middle delay ({rise:g}, {fall:g})")
    return entry, rise, fall


def module(cell, timings, path):
    """One cell as a Verilog module"""
    logic = logic_module.Logic(cell)
    kinds = {pin: "input" for pin in logic.pins} | {output: "output" for output in logic.outputs}
    missing = [pin for pin in kinds if pin not in cell.ports]
    if missing:
        raise VerilogError(f"{cell.name}: {', '.join(missing)} not among its ports")
    assigns = functions(cell, logic)
    if set(assigns) != set(logic.outputs):
        raise VerilogError(f"{cell.name}: no Verilog function for outputs {sorted(set(logic.outputs) - set(assigns))}")

    # Ports in the cell's order
    lines = [f"module {cell.name} ("]
    lines += [f"  {kinds.get(port, 'inout')} {port}" + ("," if index < len(cell.ports) - 1 else "")
              for index, port in enumerate(cell.ports)]
    lines.append(");")

    # Outputs from the cell's own function
    if logic.pairs:
        complements, pins = ", ".join(logic.pairs.values()), ", ".join(logic.pairs)
        lines.append(f"  // {complements} must carry the complements of {pins} and take no part in the function")
    lines += [f"  assign {output} = {text};" for output, text in assigns.items()]

    # Arcs at middle table entries
    paths, entries = [], set()
    for arc in logic.arcs():
        entry, rise, fall = delays(path, cell, arc, timings)
        entries |= {entry.rise.entry, entry.fall.entry}
        timing_text = f"({rise:.6f}, {fall:.6f});"
        if entry.when:
            paths.append(f"    if ({condition(entry.when)}) ({arc.pin} => {arc.output}) = {timing_text}")
        else:
            # Keep a space before =>, since Yosys reads +=> as += without -specify
            paths.append(f"    ({arc.pin} {POLARITIES[arc.sense]} => {arc.output}) = {timing_text}")
    if paths:
        places = " or ".join(f"[{row}][{column}]" for row, column in sorted(entries))
        lines += ["", "  specify",
                  f"    // Delays in ns: cell_rise and cell_fall at entry {places}, the middle of index_1 and index_2"]
        lines += paths
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines)


def text(modules, source):
    head = [f"// Generated by src/cotally/verilog.py from {Path(source).name} (make verilog); do not edit.",
            "`timescale 1ns/1ps"]
    return "\n".join(head) + "\n\n" + "\n\n".join(modules) + "\n"


def write(liberty_path, out, cells, report=lambda line: None):
    liberty = read(liberty_path)
    report(f"read {len(liberty)} cells from {liberty_path}")
    modules = []
    for cell in cells:
        if cell.name not in liberty:
            raise VerilogError(f"{liberty_path}: no cell {cell.name}")
        modules.append(module(cell, liberty[cell.name], liberty_path))
        report(f"module {cell.name}")
    path = Path(out) / FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(modules, liberty_path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Verilog view")
    parser.add_argument("--lib", default=str(ROOT / "lib" / "cotally_typ_1p20V_25C.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        cells = library.load()
        unknown = [name for name in args.cells if name not in cells]
        if unknown:
            raise VerilogError(f"{library.LIBRARY}: no cell {', '.join(unknown)}")
        path = write(args.lib, args.out, [cells[name] for name in args.cells],
                     report=lambda line: print(f"verilog: {line}"))
        print(f"verilog: wrote {path}")
    except (VerilogError, library.LibraryError, threshold.VectorError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
