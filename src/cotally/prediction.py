"""Ring period from the Liberty tables"""

import bisect
import re
from dataclasses import dataclass
from pathlib import Path

from cotally import rings, verilog



class PredictionError(ValueError):
    pass


# Liberty tables

@dataclass(frozen=True)
class Arc:
    delay: verilog.Table
    slew: verilog.Table


def interpolate(table, slew, load):
    """Bilinear in both axes, and straight past the grid's ends as a timer reads it"""
    def bracket(axis, value):
        if len(axis) < 2:
            raise PredictionError("a table needs at least two points on each axis")
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, across = bracket(table.slews, slew)
    column, down = bracket(table.loads, load)
    values = table.values
    low = values[row][column] + (values[row][column + 1] - values[row][column]) * down
    high = values[row + 1][column] + (values[row + 1][column + 1] - values[row + 1][column]) * down
    return low + (high - low) * across


def read_library(path):
    """Input pin capacitances and rising-output arcs of every cell, as {cell: (caps, arcs)}

    An arc is keyed by (input, output, when) and holds the output's rise delay and rise transition.
    """
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no such Liberty file")
    try:
        top = verilog.Parser(path).library()
    except verilog.VerilogError as error:
        raise PredictionError(str(error)) from None
    cells = {}
    for cell in top.find("cell"):
        caps, arcs = {}, {}
        for pin in cell.find("pin"):
            direction = pin.attributes.get("direction", ("", 0))[0]
            if direction == "input":
                if "capacitance" not in pin.attributes:
                    raise PredictionError(f"{path}:{pin.line}: pin {pin.name} of {cell.name} has no capacitance")
                caps[pin.name] = float(pin.attributes["capacitance"][0])
            for group in pin.find("timing"):
                related = group.attributes.get("related_pin", ("", 0))[0]
                when = group.attributes.get("when", ("", 0))[0].replace(" ", "")
                where = f"{cell.name} arc from {related} to {pin.name}"
                tables = {}
                for kind in ("cell_rise", "rise_transition"):
                    found = group.find(kind)
                    if len(found) != 1:
                        raise PredictionError(f"{path}:{group.line}: {where} has {len(found)} {kind} tables")
                    try:
                        tables[kind] = verilog.table(path, found[0], where)
                    except verilog.VerilogError as error:
                        raise PredictionError(str(error)) from None
                arcs[(related, pin.name, when)] = Arc(tables["cell_rise"], tables["rise_transition"])
        cells[cell.name] = (caps, arcs)
    return cells


# Rings

@dataclass(frozen=True)
class Step:
    """A rising input net of one stage, the arc it starts and the output net that rises"""
    stage: str
    cell: str
    arc: tuple
    source: str
    target: str


def instances(text):
    """Cell and pin connections of every instance of a ring's Verilog"""
    try:
        return rings.instances(text)
    except rings.RingError as error:
        raise PredictionError(str(error)) from None


def steps(text, levels):
    """Rising-output steps of every stage, from the stages' pins and the levels on their side inputs

    levels gives the logic level of each net that is held (ties and the enable). A stage's true input A
    starts the output that follows it, and its complement A_N starts the other one.
    """
    found = []
    for name, (cell, pins) in instances(text).items():
        if "A_N" not in pins:
            continue
        side = {pin: levels[net] for pin, net in pins.items() if pin not in ("A", "A_N", "Y", "Y_N")
                and not pin.endswith("_N")}
        if any(level is None for level in side.values()):
            raise PredictionError(f"{name} has a side input with no level")
        outputs = follows(cell, side)
        found.append(Step(name, cell, ("A", outputs[1], when_of(cell, side)), pins["A"], pins[outputs[1]]))
        found.append(Step(name, cell, ("A", outputs[0], when_of(cell, side)), pins["A_N"], pins[outputs[0]]))
    if not found:
        raise PredictionError("the ring has no dual-rail stages")
    return found


def follows(cell, side):
    """Outputs that rise when A falls and when A rises, in that order"""
    if cell == "cot_xor2_1":
        return ("Y", "Y_N") if side.get("B") else ("Y_N", "Y")
    return ("Y_N", "Y")


def when_of(cell, side):
    """The condition of the arc, for cells whose arcs depend on a side input"""
    if cell == "cot_xor2_1":
        return "B" if side.get("B") else "!B"
    return ""


def period(steps_found, library, loads, start_slew=0.05, rounds=8):
    """Period in ns from following each rising output around the loop twice

    loads gives each net's capacitance in pF, the pins and wire together. The slew of every rising net
    starts at start_slew and settles as the loop is followed round several times.
    """
    by_source = {}
    for step in steps_found:
        if step.source in by_source:
            raise PredictionError(f"{step.source} starts two stages")
        by_source[step.source] = step
    first = steps_found[0].source
    slews = {}
    total = None
    for _ in range(rounds):
        net, total, seen = first, 0.0, 0
        while True:
            step = by_source.get(net)
            if step is None:
                raise PredictionError(f"the loop breaks at {net}, which starts no stage")
            caps, arcs = library.get(step.cell, ({}, {}))
            arc = arcs.get(step.arc)
            if arc is None:
                raise PredictionError(f"{step.cell} has no arc from {step.arc[0]} to {step.arc[1]}"
                                      + (f" when {step.arc[2]}" if step.arc[2] else ""))
            if step.target not in loads:
                raise PredictionError(f"no load for {step.target}")
            slew = slews.get(net, start_slew)
            total += interpolate(arc.delay, slew, loads[step.target])
            slews[step.target] = interpolate(arc.slew, slew, loads[step.target])
            net, seen = step.target, seen + 1
            if net == first:
                break
            if seen > len(steps_found):
                raise PredictionError("the rising outputs never return to where they started")
    return total


def held_levels(text, enable):
    """Levels of the nets that a running ring holds: its ties, its enable and the enable's complement"""
    levels = {enable: 1}
    for name, (cell, pins) in instances(text).items():
        if cell == "cot_tie":
            levels[pins["HI"]], levels[pins["LO"]] = 1, 0
        elif cell == "cot_inv_1" and pins.get("A") == enable:
            levels[pins["Y"]] = 0
    return levels


def loads(text, library, wires):
    """Capacitance in pF of every net: the input pins on it and its routed wire"""
    found = dict(wires)
    for name, (cell, pins) in instances(text).items():
        if cell not in library:
            raise PredictionError(f"the Liberty file has no cell {cell}")
        caps = library[cell][0]
        for pin, net in pins.items():
            if pin in caps:
                found[net] = found.get(net, 0.0) + caps[pin]
    return found


def ring_period(text, enable, liberty, wires):
    """Predicted period in ns of a ring's Verilog, from a Liberty file and its nets' wire in pF"""
    library = read_library(liberty)
    return period(steps(text, held_levels(text, enable)), library, loads(text, library, wires))


# Routed wire from the extracted ring

UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.I)
GROUND = "0"
SUPPLIES = {"0", "VDD", "VSS", "GND"}


def capacitors(path):
    """Every capacitor of a netlist as (net, net, value in pF)"""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no such netlist")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise PredictionError(f"{path}: unreadable capacitor {line.strip()!r}")
        match = VALUE.match(words[3])
        if not match or match.group(2).lower()[:1] not in UNITS:
            raise PredictionError(f"{path}: unreadable value in {line.strip()!r}")
        found.append((words[1], words[2], float(match.group(1)) * UNITS[match.group(2).lower()[:1]] * 1e12))
    return found


def pair(first, second, known):
    """A capacitor's two ends as a sorted key, with supplies and nets outside the ring as ground"""
    ends = [net if net in known and net not in SUPPLIES else GROUND for net in (first, second)]
    return tuple(sorted(ends))


def routed(text, ring_netlist, cell_netlists):
    """Routed capacitance in pF between each pair of the ring's nets, and from each to ground

    The extracted ring less what each cell's own extracted netlist puts between the same pins, because
    the Liberty tables and the cells' netlists already carry it. Supplies and the cells' inner nodes
    count as ground.
    """
    connections = instances(text)
    known = {net for _, pins in connections.values() for net in pins.values()}
    found = {}
    for first, second, value in capacitors(ring_netlist):
        key = pair(first, second, known)
        if key[0] != key[1]:
            found[key] = found.get(key, 0.0) + value
    for name, (cell, pins) in connections.items():
        for first, second, value in capacitors(Path(cell_netlists) / f"{cell}.spice"):
            key = pair(pins.get(first, GROUND), pins.get(second, GROUND), known)
            if key[0] != key[1] and key in found:
                found[key] -= value
    return {key: max(0.0, value) for key, value in found.items()}


def opposite_pairs(text):
    """The two outputs of every dual-rail stage, which switch the opposite way in the same edge"""
    return {frozenset((pins["Y"], pins["Y_N"])) for _, pins in instances(text).values() if "Y" in pins and "Y_N" in pins}


def ring_wires(text, ring_netlist, cell_netlists):
    """Routed wire in pF of every net, as the prediction loads it

    Each coupling counts once on both of its nets, and twice between the two outputs of a stage, which
    switch the opposite way in the same edge.
    """
    opposite = opposite_pairs(text)
    found = {}
    for (first, second), value in routed(text, ring_netlist, cell_netlists).items():
        factor = 2.0 if frozenset((first, second)) in opposite else 1.0
        for net in (first, second):
            if net != GROUND:
                found[net] = found.get(net, 0.0) + factor * value
    return found
