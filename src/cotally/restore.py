"""Restoring study of a long chain"""

import argparse
import sys
from pathlib import Path

from cotally import characterise, library, template as template_module

ROOT = template_module.ROOT
SLEW, LOAD = 0.05, 0.004


def deck(cell, full, restored, corner, side):
    """A deck that drives A of both netlists with the same edges and the same side inputs"""
    ramp = SLEW / (characterise.UPPER - characterise.LOWER)
    rise, fall, stop = 0.5, 10.5, 20.5
    vdd = corner.vdd
    lines = [f"* {cell.name} full chain against restored, {corner.name}",
             f".lib {characterise.kit() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".include {full}", f".include {restored}", f".temp {corner.temp}",
             f".option {characterise.OPTIONS}", f"vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"v_A A 0 pwl(0 0 {rise}n 0 {rise + ramp}n {vdd} {fall}n {vdd} {fall + ramp}n 0)",
             f"v_A_N A_N 0 pwl(0 {vdd} {rise}n {vdd} {rise + ramp}n 0 {fall}n 0 {fall + ramp}n {vdd})"]
    for name, level in side.items():
        lines.append(f"v_{name} {name} 0 {vdd if level else 0}")
        lines.append(f"v_{name}_N {name}_N 0 {0 if level else vdd}")
    ports = list(cell.ports)
    for suffix, subckt in (("full", cell.name), ("restored", f"{cell.name}_restored")):
        nets = [f"{port}_{suffix}" if port in ("Y", "Y_N") else port for port in ports]
        lines += [f"x_{suffix} {' '.join(nets)} {subckt}", f"c_y_{suffix} Y_{suffix} 0 {LOAD}p",
                  f"c_yn_{suffix} Y_N_{suffix} 0 {LOAD}p"]
    lines += [".control", "set noaskquit", f"tran 1p {stop}n 0 {characterise.largest_step(LOAD)}n"]
    middle = vdd / 2
    for suffix in ("full", "restored"):
        for tag, edge, start in (("rise", "RISE", 0), ("fall", "FALL", fall)):
            lines.append(f"meas tran d_{suffix}_{tag} TRIG v(A) VAL={middle} TD={start}n {edge}=1 "
                         f"TARG v(Y_{suffix}) VAL={middle} TD={start}n {edge}=1")
            lines.append(f'echo "RESULT 0 d_{suffix}_{tag} $&d_{suffix}_{tag}"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(cell, full, restored, corner, folder):
    """A to Y delays in ps of both netlists, {'full': (rise, fall), 'restored': (rise, fall)}"""
    for path in (full, restored):
        if not Path(path).is_file():
            raise characterise.CharacteriseError(f"{path}: no netlist")
    side = {"B": 1, "C": 1, "D": 0, "E": 0}
    values = characterise.run_deck(deck(cell, full, restored, corner, side), folder).get(0, {})
    found = {}
    for suffix in ("full", "restored"):
        found[suffix] = tuple(characterise.require(values, f"d_{suffix}_{tag}") * 1e12 for tag in ("rise", "fall"))
        if min(found[suffix]) <= 0:
            raise characterise.CharacteriseError(f"a delay of the {suffix} chain is not positive: {found[suffix]}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare a full chain with a restored one")
    parser.add_argument("--spice", default=str(ROOT / "build" / "spice"))
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", default=str(ROOT / "build" / "restore"))
    parser.add_argument("cell", nargs="?", default="cot_th35_1")
    args = parser.parse_args(argv)
    cell = library.load()[args.cell]
    corner = next(one for one in characterise.corners() if one.name == args.corner)
    full = Path(args.spice).resolve() / f"{cell.name}.spice"
    restored = Path(args.spice).resolve() / f"{cell.name}_restored.spice"
    print(f"restore: {cell.name} at {corner.name}, slew {SLEW * 1000:g} ps, load {LOAD * 1000:g} fF, schematic netlists")
    try:
        found = measure(cell, full, restored, corner, Path(args.out) / corner.name)
    except characterise.CharacteriseError as error:
        print(f"restore: {error}", file=sys.stderr)
        return 1
    for suffix, (rise, fall) in found.items():
        print(f"restore: {suffix} chain A to Y rise {rise:.1f} ps, fall {fall:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
