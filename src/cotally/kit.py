"""Kit reference cells"""

import argparse
import os
import re
import sys
from pathlib import Path

from cotally import liberty as liberty_module

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<operator>[!'*&+|^()]))")
SUPPLIES = ("VDD", "VSS")
NAMES = {"tt": "cotally_kit_typ_1p20V_25C", "ss": "cotally_kit_slow_1p08V_125C"}


class KitError(ValueError):
    pass


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's cells cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        raise KitError(f"{path}: no such kit file; check PDK_ROOT={root}")
    return path


# Liberty functions

class Expression:
    """A Liberty function, read with ! and ' before ^, then * or &, then + or |; adjacent terms are ANDed"""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while position < len(text):
            if text[position:].strip() == "":
                break
            match = TOKEN.match(text, position)
            if not match:
                raise KitError(f"function {text!r}: unreadable text at {text[position:]!r}")
            self.tokens.append(match.group("name") or match.group("constant") or match.group("operator"))
            position = match.end()
        if not self.tokens:
            raise KitError(f"function {text!r} is empty")
        self.position = 0
        self.tree = self.union()
        if self.position != len(self.tokens):
            raise KitError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")
        self.names = sorted({token for token in self.tokens if re.match(r"[A-Za-z_]", token)})

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise KitError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def union(self):
        terms = [self.parity()]
        while self.peek() in ("+", "|"):
            self.take()
            terms.append(self.parity())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def parity(self):
        terms = [self.product()]
        while self.peek() == "^":
            self.take()
            terms.append(self.product())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def product(self):
        terms = [self.factor()]
        while self.peek() is not None and self.peek() not in ("+", "|", "^", ")", "'"):
            if self.peek() in ("*", "&"):
                self.take()
            terms.append(self.factor())
        return ("and", terms) if len(terms) > 1 else terms[0]

    def factor(self):
        token = self.take()
        if token == "!":
            node = ("not", [self.factor()])
        elif token == "(":
            node = self.union()
            if self.take() != ")":
                raise KitError(f"function {self.text!r}: unbalanced parentheses")
        elif token in ("0", "1"):
            node = ("constant", int(token))
        elif re.match(r"[A-Za-z_]", token):
            node = ("pin", token)
        else:
            raise KitError(f"function {self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", [node])
        return node

    def __call__(self, bits):
        return self.evaluate(self.tree, bits)

    def evaluate(self, node, bits):
        kind, value = node
        if kind == "pin":
            if value not in bits:
                raise KitError(f"function {self.text!r} reads {value}, which has no level")
            return 1 if bits[value] else 0
        if kind == "constant":
            return value
        values = [self.evaluate(child, bits) for child in value]
        if kind == "not":
            return 1 - values[0]
        if kind == "and":
            return int(all(values))
        if kind == "or":
            return int(any(values))
        return sum(values) % 2


# Cells of the kit

class KitCell:
    """A kit cell as the characteriser sees it: ports in the netlist's order and Liberty functions"""

    function = "kit"

    def __init__(self, name, ports, functions):
        self.name = name
        self.ports = ports
        self.functions = {output: Expression(text) for output, text in functions.items()}
        self.outputs = list(functions)
        self.inputs = [port for port in ports if port not in SUPPLIES and port not in functions]
        for output, expression in self.functions.items():
            unknown = [pin for pin in expression.names if pin not in self.inputs]
            if unknown:
                raise KitError(f"{name}: the function of {output} reads {', '.join(unknown)}, which is no input")


def netlist_ports(path, name):
    """Port order of the subcircuit in a netlist"""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no netlist of {name}; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise KitError(f"{path}: no .subckt {name}")


def liberty_cells(path):
    """{cell: {output: function}} of a Liberty file, read by its cell and pin groups"""
    # The kit's statetables hold strings across lines, which the Liberty reader in verilog.py refuses
    text = Path(path).read_text()
    found = {}
    for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text, re.M):
        name = match.group(1)
        end = text.find("\n  cell (", match.end())
        body = text[match.end():end if end > 0 else len(text)]
        functions = {}
        for pin in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\n\s{4}\}", body, re.S):
            direction = re.search(r"direction\s*:\s*\"?(\w+)\"?\s*;", pin.group(2))
            function = re.search(r"function\s*:\s*\"([^\"]*)\"\s*;", pin.group(2))
            if direction and direction.group(1) == "output" and function:
                functions[pin.group(1)] = function.group(1)
        found[name] = functions
    return found


def load(names, extracted, liberty=None):
    """The named kit cells, with ports from their extracted netlists"""
    liberty = Path(liberty) if liberty else kit_path(LIBERTY)
    known = liberty_cells(liberty)
    cells = {}
    for name in names:
        if name not in known:
            raise KitError(f"{liberty}: no cell {name}")
        if not known[name]:
            raise KitError(f"{liberty}: {name} has no output with a function")
        cells[name] = KitCell(name, netlist_ports(Path(extracted) / f"{name}.spice", name), known[name])
    return cells


def sizes(names, lef=None):
    """{cell: (width, height) in um} from the SIZE lines of the kit's LEF"""
    lef = Path(lef) if lef else kit_path(LEF)
    text = lef.read_text()
    found = {}
    for name in names:
        match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
        size = match and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{lef}: no SIZE of {name}")
        found[name] = (float(size.group(1)), float(size.group(2)))
    return found


def areas(names, lef=None):
    """{cell: area in um2} from the kit's LEF"""
    return {name: width * height for name, (width, height) in sizes(names, lef).items()}


def widths(names, lef=None):
    """{cell: width in um} from the kit's LEF"""
    return {name: width for name, (width, _) in sizes(names, lef).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Liberty tables of the kit reference cells")
    parser.add_argument("--results", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        cells = load(args.cells, args.extracted)
        sizes = areas(args.cells)
        for corner, name in NAMES.items():
            path = liberty_module.write(Path(args.results) / f"{corner}.json", args.out, cells, None, {corner: name},
                                        sizes, "kit reference cells")
            print(f"kit: wrote {path}")
    except (KitError, liberty_module.LibertyError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
