"""Characterisation comparison"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

KINDS = ("delay", "slew")


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Difference:
    kind: str
    corner: str
    where: str
    old: float
    new: float

    @property
    def percent(self):
        return 100.0 * abs(self.new - self.old) / abs(self.old)

    @property
    def ps(self):
        return 1000.0 * abs(self.new - self.old)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such characterisation result")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict) or "cells" not in data or "corner" not in data:
        raise CompareError(f"{path}: no corner or cells")
    return data


def tables(data, path):
    """{(cell, output, pin, when, edge, kind): values} of one corner's result"""
    found = {}
    for name, cell in data["cells"].items():
        for arc in cell.get("arcs", []):
            for edge, entry in arc.get("tables", {}).items():
                for kind in KINDS:
                    values = entry.get(kind)
                    if not isinstance(values, list) or not values:
                        raise CompareError(f"{path}: {name} {arc.get('pin')} to {arc.get('output')} {edge} has no {kind}")
                    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
                        raise CompareError(f"{path}: {name} {arc.get('pin')} to {arc.get('output')} {edge} {kind} "
                                           "holds a value that is not a positive number")
                    found[(name, arc["output"], arc["pin"], arc.get("when", ""), edge, kind)] = values
    return found


def differences(old_path, new_path):
    """Every table entry of the new result against the same entry of the old one"""
    old, new = load(old_path), load(new_path)
    corner = old["corner"].get("name")
    if corner != new["corner"].get("name"):
        raise CompareError(f"{old_path} is corner {corner} but {new_path} is {new['corner'].get('name')}")
    before, after = tables(old, old_path), tables(new, new_path)
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise CompareError(f"{old_path} and {new_path} differ in their arcs, first {missing[0]}")
    found = []
    for key in sorted(before):
        if len(before[key]) != len(after[key]):
            raise CompareError(f"{key[0]} {key[2]} to {key[1]} {key[4]} {key[5]}: grids of "
                               f"{len(before[key])} and {len(after[key])} points")
        where = f"{key[0]} {key[2]} to {key[1]}" + (f" when {key[3]}" if key[3] else "") + f" {key[4]}"
        for index, (first, second) in enumerate(zip(before[key], after[key])):
            found.append(Difference(key[5], corner, f"{where} point {index}", first, second))
    return found


def worst(found, kind, measure="percent"):
    """The entry of one kind with the largest difference, in percent or in ps; ties go to the first"""
    chosen = [item for item in found if item.kind == kind]
    if not chosen:
        raise CompareError(f"no {kind} entries to compare")
    return max(chosen, key=lambda item: getattr(item, measure))


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare two characterisation results, table by table")
    parser.add_argument("old", nargs="+", help="old result files, then the new ones in the same order")
    args = parser.parse_args(argv)
    if len(args.old) % 2:
        parser.error("give the old and new result files in pairs")
    half = len(args.old) // 2
    try:
        for old_path, new_path in zip(args.old[:half], args.old[half:]):
            found = differences(old_path, new_path)
            for kind in KINDS:
                for measure in ("percent", "ps"):
                    item = worst(found, kind, measure)
                    print(f"compare: {item.corner} {kind}, worst in {measure}: {item.percent:.2f}% ({item.ps:.2f} ps) "
                          f"at {item.where}, {item.old * 1000:.2f} ps before and {item.new * 1000:.2f} ps now")
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
