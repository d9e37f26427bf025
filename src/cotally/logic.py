"""Cell functions and timing arcs"""

from dataclasses import dataclass
from itertools import combinations, product

from cotally import threshold


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str
    states: tuple
    when: str = ""


class Logic:
    """What a cell computes, from its cell-list entry alone"""

    def __init__(self, cell):
        self.cell = cell
        kind = cell.function
        self.inputs = list(getattr(cell, "inputs", []))
        self.pairs = {pin: f"{pin}_N" for pin in self.inputs} if kind in ("threshold", "xor") else {}
        self.outputs = {}
        self.expressions = {}
        if kind == "inverter":
            self.outputs["Y"] = lambda bits: 1 - bits["A"]
            self.expressions["Y"] = "!A"
        elif kind == "buffer":
            self.outputs["Y"] = lambda bits: bits["A"]
            self.expressions["Y"] = "A"
        elif kind == "tie":
            self.outputs["HI"] = lambda bits: 1
            self.outputs["LO"] = lambda bits: 0
            self.expressions.update(HI="1", LO="0")
        elif kind == "xor":
            self.outputs["Y"] = lambda bits: bits["A"] ^ bits["B"]
            self.outputs["Y_N"] = lambda bits: 1 - (bits["A"] ^ bits["B"])
            self.expressions.update(Y="(A^B)", Y_N="!(A^B)")
        elif kind == "kit":
            for output, expression in cell.functions.items():
                self.outputs[output] = expression
                self.expressions[output] = expression.text
        elif kind == "threshold":
            weights, limit = threshold.parse_vector(cell.vector)
            names = self.inputs

            def reached(bits, weights=weights, limit=limit, names=names):
                return int(sum(weight for weight, name in zip(weights, names) if bits[name]) >= limit)

            self.outputs["Y"] = reached
            self.outputs["Y_N"] = lambda bits, reached=reached: 1 - reached(bits)
            terms = minimal_terms(weights, limit, names)
            sum_of_products = " | ".join("(" + "&".join(term) + ")" for term in terms)
            self.expressions.update(Y=sum_of_products, Y_N=f"!({sum_of_products})")

    @property
    def pins(self):
        """Every input pin, complements included"""
        found = []
        for pin in self.inputs:
            found.append(pin)
            if pin in self.pairs:
                found.append(self.pairs[pin])
        return found

    def levels(self, bits):
        """Levels of every input pin for the true inputs' bits"""
        found = {}
        for pin in self.inputs:
            found[pin] = bits[pin]
            if pin in self.pairs:
                found[self.pairs[pin]] = 1 - bits[pin]
        return found

    def states(self):
        return [dict(zip(self.inputs, bits)) for bits in product((0, 1), repeat=len(self.inputs))]

    def arcs(self):
        """One arc for each output and input, or one for each side state where the sense changes with it"""
        found = []
        for output, function in self.outputs.items():
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                by_sense = {}
                for bits in product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low, high = function({**side, pin: 0}), function({**side, pin: 1})
                    if low != high:
                        sense = "positive_unate" if high else "negative_unate"
                        by_sense.setdefault(sense, []).append(tuple(sorted(side.items())))
                if len(by_sense) == 1:
                    (sense, states), = by_sense.items()
                    found.append(Arc(output, pin, sense, tuple(states)))
                else:
                    for sense, states in by_sense.items():
                        for state in states:
                            when = "&".join(name if level else f"!{name}" for name, level in state) or "1"
                            found.append(Arc(output, pin, sense, (state,), when))
        return found


def minimal_terms(weights, limit, names):
    """Smallest sets of inputs whose weights reach the threshold"""
    terms = []
    for size in range(1, len(names) + 1):
        for chosen in combinations(range(len(names)), size):
            if sum(weights[index] for index in chosen) >= limit and not any(set(term) <= set(chosen) for term in terms):
                terms.append(chosen)
    return [[names[index] for index in term] for term in terms]
