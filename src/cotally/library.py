"""Cell list"""

import tomllib
from pathlib import Path

from cotally import threshold
from cotally.template import ROOT

LIBRARY = ROOT / "cells" / "library.toml"
FUNCTIONS = {"inverter", "buffer", "tie", "tap", "fill", "threshold", "xor"}
NETWORKS = {"threshold", "xor"}


class LibraryError(ValueError):
    pass


class Cell:
    def __init__(self, name, values):
        self.name = name
        self.__dict__.update(values)

    def network(self):
        if self.function == "xor":
            return threshold.xor2()
        weights, limit = threshold.parse_vector(self.vector)
        return threshold.build(weights, limit)


def load(path=LIBRARY):
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"{path}: no such cell list")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None
    cells = {}
    for name, values in data.items():
        if not name.startswith("cot_"):
            raise LibraryError(f"{path}: cell {name} must start with cot_")
        if values.get("function") not in FUNCTIONS:
            raise LibraryError(f"{path}: {name}.function must be one of {sorted(FUNCTIONS)}")
        if "ports" not in values:
            raise LibraryError(f"{path}: {name} has no ports")
        cell = Cell(name, values)
        if cell.function in NETWORKS:
            for key in ("vector", "inputs", "outputs", "latch", "chain_depth", "restoring_stages",
                        "pass_w", "out_wn", "out_wp") if cell.function == "threshold" else (
                        "inputs", "outputs", "latch", "chain_depth", "restoring_stages", "pass_w", "out_wn", "out_wp"):
                if key not in values:
                    raise LibraryError(f"{path}: {name} has no {key}")
            network = cell.network()
            if len(cell.inputs) != network.inputs:
                raise LibraryError(f"{path}: {name} names {len(cell.inputs)} inputs for a vector of {network.inputs}")
            if cell.chain_depth != network.depth:
                raise LibraryError(f"{path}: {name}.chain_depth is {cell.chain_depth}, but its network chains {network.depth} devices")
            if "multiplexers" in values and values["multiplexers"] != len(network.muxes("p")):
                raise LibraryError(f"{path}: {name}.multiplexers is {values['multiplexers']}, "
                                   f"but its network has {len(network.muxes('p'))} a rail")
        cells[name] = cell
    return cells
