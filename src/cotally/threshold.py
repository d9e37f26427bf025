"""Threshold steering networks"""

from dataclasses import dataclass, field
from itertools import product

HIGH, LOW = "VDD", "VSS"


class VectorError(ValueError):
    pass


@dataclass(frozen=True)
class Mux:
    """Two nMOS into one node: input_on passes when x_i is high, input_off when it is low."""
    rail: str
    column: int
    level: int
    output: str
    input_on: str
    input_off: str


@dataclass
class Network:
    weights: tuple
    threshold: int
    rails: dict = field(default_factory=dict)
    parity: bool = False

    @property
    def inputs(self):
        return len(self.weights)

    @property
    def depth(self):
        """Longest chain of pass devices from a supply to the output"""
        return self.inputs

    def muxes(self, rail="p"):
        return self.rails[rail]

    def output(self, rail="p"):
        return self.rails[rail][-1].output

    def function(self, bits):
        if self.parity:
            return sum(bits) % 2
        return int(sum(w for w, x in zip(self.weights, bits) if x) >= self.threshold)

    def evaluate(self, bits, rail="p"):
        """Logic level that the rail's output node takes for the input bits"""
        if len(bits) != self.inputs:
            raise VectorError(f"{self.inputs} inputs expected, got {len(bits)}")
        # Both rails, column by column, since an XOR column reads the other rail
        level = {HIGH: 1, LOW: 0}
        for mux in sorted((mux for muxes in self.rails.values() for mux in muxes), key=lambda mux: mux.column):
            source = mux.input_on if bits[mux.column - 1] else mux.input_off
            level[mux.output] = level[source]
        return level[self.output(rail)]

    def patterns(self):
        return list(product((0, 1), repeat=self.inputs))


def node_name(rail, column, level):
    return f"{rail}{column}_{level}"


def parse_vector(text):
    """'[1,1,2,3,5;5]' as (weights, threshold)"""
    body = text.strip()
    if not (body.startswith("[") and body.endswith("]")) or body.count(";") != 1:
        raise VectorError(f"vector {text!r} must read [w1,...,wn;T]")
    weights, threshold = body[1:-1].split(";")
    try:
        return tuple(int(w) for w in weights.split(",") if w.strip()), int(threshold)
    except ValueError:
        raise VectorError(f"vector {text!r} holds a value that is not a whole number") from None


def build(weights, threshold, output_names=("P", "Q")):
    """The pruned steering network of [w1..wn; T] on both rails"""
    weights = tuple(weights)
    if not weights:
        raise VectorError("the vector has no weights")
    for position, weight in enumerate(weights, 1):
        if not isinstance(weight, int) or isinstance(weight, bool) or weight < 1:
            raise VectorError(f"weight w{position} = {weight!r} must be a whole number of at least 1")
    if not isinstance(threshold, int) or isinstance(threshold, bool):
        raise VectorError(f"threshold {threshold!r} must be a whole number")
    if threshold < 1:
        raise VectorError(f"threshold {threshold} is below 1, so the function is constant 1")
    if threshold > sum(weights):
        raise VectorError(f"threshold {threshold} is above the weight sum {sum(weights)}, so the function is constant 0")

    count = len(weights)
    prefix = [sum(weights[:i]) for i in range(count + 1)]

    def constant(column, level):
        if level <= 0:
            return 1
        if level > prefix[column]:
            return 0
        return None

    # Walk back from the output, keeping only the nodes that reach it
    needed, frontier = set(), {(count, threshold)}
    while frontier:
        column, level = frontier.pop()
        if (column, level) in needed or constant(column, level) is not None:
            continue
        needed.add((column, level))
        for source in ((column - 1, level - weights[column - 1]), (column - 1, level)):
            if source[0] >= 1:
                frontier.add(source)

    network = Network(weights, threshold)
    for rail, names in (("p", (HIGH, LOW)), ("q", (LOW, HIGH))):

        def net(column, level):
            fixed = constant(column, level)
            if fixed is not None:
                return names[0] if fixed else names[1]
            if (column, level) == (count, threshold):
                return output_names[0] if rail == "p" else output_names[1]
            return node_name(rail, column, level)

        muxes = []
        for column, level in sorted(needed, key=lambda node: (node[0], node[1])):
            muxes.append(Mux(rail, column, level, net(column, level),
                             net(column - 1, level - weights[column - 1]), net(column - 1, level)))
        # Keep the output last
        muxes.sort(key=lambda mux: (mux.output in output_names, mux.column, mux.level))
        network.rails[rail] = muxes
    return network



def xor2(output_names=("P", "Q")):
    """Two-column XOR with a gated first column: P = B q1 + B' p1 and Q = B p1 + B' q1"""
    network = Network((1, 1), 1, parity=True)
    network.rails["p"] = [Mux("p", 1, 1, node_name("p", 1, 1), HIGH, LOW),
                          Mux("p", 2, 1, output_names[0], node_name("q", 1, 1), node_name("p", 1, 1))]
    network.rails["q"] = [Mux("q", 1, 1, node_name("q", 1, 1), LOW, HIGH),
                          Mux("q", 2, 1, output_names[1], node_name("p", 1, 1), node_name("q", 1, 1))]
    return network
