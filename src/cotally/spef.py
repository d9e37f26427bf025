"""SPEF wire capacitance"""

import re
from pathlib import Path

UNITS = {"PF": 1.0, "FF": 1e-3, "F": 1e12, "NF": 1e3}


class SpefError(ValueError):
    pass


def wire_caps(path):
    """Total wire capacitance in pF of every net of a SPEF file, by name"""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such SPEF file")
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise SpefError(f"{path}: no readable *C_UNIT line")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0], re.M))
    found = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        words = line.split()
        try:
            value = float(words[2])
        except (IndexError, ValueError):
            raise SpefError(f"{path}: unreadable line {line!r}") from None
        if value < 0:
            raise SpefError(f"{path}: negative capacitance in {line!r}")
        found[names.get(words[1], words[1]).replace("\\", "")] = value * scale
    if not found:
        raise SpefError(f"{path}: no *D_NET lines")
    return found


def wire_summary(path, nets):
    """Mean, largest and count of the wire capacitance in pF of the named nets of a SPEF file"""
    nets = list(nets)
    if not nets:
        raise SpefError(f"{path}: no nets to sum up")
    found = wire_caps(path)
    missing = [net for net in nets if net not in found]
    if missing:
        raise SpefError(f"{path}: no *D_NET of {', '.join(missing)}")
    values = [found[net] for net in nets]
    return sum(values) / len(values), max(values), len(values)
