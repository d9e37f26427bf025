"""Kit reference areas"""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path
from string import ascii_uppercase

from cotally import library, threshold

LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
TIMEOUT = 300
AREA_LINE = re.compile(r"Chip area for module '(?P<module>[^']*)':\s*(?P<area>\S+)\s*$")
CELL_LINE = re.compile(r"^\s*(?P<count>\d+)\s+(?P<area>[0-9.]+)\s+(?P<cell>[A-Za-z_]\w*)\s*$")


class SynthesisError(RuntimeError):
    pass


class StatError(ValueError):
    pass


def verilog(vector, name="reference"):
    """Module computing NOT f for the vector, inputs A, B, C, ... and output Y"""
    weights, limit = threshold.parse_vector(vector)
    # Reject constant functions
    threshold.build(weights, limit)
    if len(weights) > len(ascii_uppercase):
        raise threshold.VectorError(f"vector {vector!r} has more than {len(ascii_uppercase)} inputs")
    inputs = ascii_uppercase[:len(weights)]
    width = sum(weights).bit_length()

    # Sum the high weights
    terms = " + ".join(f"({pin} ? {width}'d{weight} : {width}'d0)" for pin, weight in zip(inputs, weights))
    ports = ", ".join(f"input {pin}" for pin in inputs)
    return (f"module {name} ({ports}, output Y);\n"
            f"  wire [{width - 1}:0] sum = {terms};\n"
            f"  assign Y = ~(sum >= {width}'d{limit});\n"
            f"endmodule\n")


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SynthesisError("PDK_ROOT is not set, so the IHP SG13G2 Liberty file cannot be found")
    path = Path(root) / LIBERTY
    if not path.is_file():
        raise SynthesisError(f"{path}: no such Liberty file; check PDK_ROOT={root}")
    return path


def parse_stat(text):
    """Chip area and (cell, count) lines from the output of stat -liberty"""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if "Chip area for module" in line]
    if not found:
        raise StatError("the yosys output has no 'Chip area for module' line")
    line = lines[found[-1]]
    match = AREA_LINE.search(line)
    if not match:
        raise StatError(f"cannot read the area line {line.strip()!r}")
    try:
        area = float(match["area"])
    except ValueError:
        raise StatError(f"the area {match['area']!r} in {line.strip()!r} is not a number") from None
    if not math.isfinite(area) or area < 0:
        raise StatError(f"the area {match['area']!r} in {line.strip()!r} is not a usable area")

    # Read the module's cell lines
    start = max((index for index in range(found[-1]) if lines[index].lstrip().startswith("===")), default=0)
    cells = []
    for line in lines[start:found[-1]]:
        match = CELL_LINE.match(line)
        if match and match["cell"] != "cells":
            cells.append((match["cell"], int(match["count"])))
    return area, cells


def run(source, name, timeout=TIMEOUT):
    """Output of yosys mapping the Verilog source onto the kit cells"""
    lib = liberty()
    command = shutil.which("yosys")
    if command is None:
        raise SynthesisError("yosys is not on PATH")
    script = (f'read_verilog {name}.v; synth -top {name} -flatten; abc -liberty "{lib}"; '
              f'opt_clean; stat -liberty "{lib}"')
    # Yosys-abc can hang on a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    with tempfile.TemporaryDirectory(prefix="reference-") as folder:
        (Path(folder) / f"{name}.v").write_text(source)
        # A session of its own lets a time-out end yosys-abc as well.
        process = subprocess.Popen([command, "-p", script], cwd=folder, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            output, _ = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise SynthesisError(f"yosys on {name} took longer than {timeout} s") from None
    if process.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise SynthesisError(f"yosys on {name} exited with {process.returncode}:\n{tail}")
    if "Chip area for module" not in output:
        raise SynthesisError(f"yosys on {name} printed no 'Chip area for module' line")
    return output


def area(vector, name="reference", timeout=TIMEOUT):
    """Kit area in um2 and cells of NOT f for the vector"""
    try:
        total, cells = parse_stat(run(verilog(vector, name), name, timeout))
    except StatError as error:
        raise SynthesisError(f"yosys on {name}: {error}") from None
    if total <= 0 or not cells:
        raise SynthesisError(f"yosys on {name} mapped {vector} onto no kit cells")
    return total, cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit reference areas of the threshold cells")
    parser.add_argument("--library", default=str(library.LIBRARY))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        cells = library.load(args.library)
    except library.LibraryError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    # Check the names
    names = args.cells or [name for name, cell in cells.items() if cell.function == "threshold"]
    for name in names:
        if name not in cells:
            print(f"reference: {args.library} has no cell {name}", file=sys.stderr)
            return 1
        if cells[name].function != "threshold":
            print(f"reference: {name} has function {cells[name].function}, not threshold", file=sys.stderr)
            return 1

    # Map each cell
    for position, name in enumerate(names, 1):
        cell = cells[name]
        print(f"reference: mapping {name} {cell.vector} ({position}/{len(names)})", file=sys.stderr, flush=True)
        try:
            total, used = area(cell.vector, name)
        except (SynthesisError, threshold.VectorError) as error:
            print(f"reference: {error}", file=sys.stderr)
            return 1
        kit = ", ".join(f"{count} x {kit_cell}" for kit_cell, count in used)
        print(f"{name}  {cell.vector}  {total:.2f} um2  {kit}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
