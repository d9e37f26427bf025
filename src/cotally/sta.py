"""Path delays with OpenSTA"""

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

TIMEOUT = 120
ARRIVAL = re.compile(r"^\s*(?P<time>-?[0-9.]+(?:e[-+]?\d+)?)\s+data arrival time\s*$", re.M)
EDGES = ("rise", "fall")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    """Input slew in ns, output load in pF, and the wire load in pF on every inner net"""
    slew: float
    load: float
    wire: float = 0.0


def script(liberty, netlist, top, inputs, output, condition):
    lines = [f"read_liberty {path}" for path in liberty]
    lines += [f"read_verilog {netlist}", f"link_design {top}",
              f"set_input_transition {condition.slew} [all_inputs]",
              f"set_load {condition.load} [get_ports {output}]"]

    # Load every net that no port names with the stated wire
    if condition.wire:
        lines += [f"foreach net [get_nets *] {{",
                  f"  if {{[llength [get_ports -quiet [get_full_name $net]]] == 0}} {{ set_load {condition.wire} $net }}",
                  "}"]
    for pin in inputs:
        for edge in EDGES:
            lines += [f'puts "PATH {pin} {edge}"',
                      f"report_checks -unconstrained -from [get_ports {pin}] -{edge}_to [get_ports {output}] "
                      "-format full -digits 5"]
    return "\n".join(lines) + "\n"


def parse(text, inputs):
    """{(input, edge): arrival in ns} from the reports, one for every input and output edge"""
    found = {}
    parts = re.split(r"^PATH (\S+) (rise|fall)\s*$", text, flags=re.M)
    for index in range(1, len(parts), 3):
        pin, edge, body = parts[index], parts[index + 1], parts[index + 2]
        if "No paths found" in body:
            raise StaError(f"no path from {pin} makes the output {edge}")
        arrivals = ARRIVAL.findall(body)
        if len(arrivals) != 1:
            raise StaError(f"the report from {pin} ({edge} at the output) holds {len(arrivals)} arrival times")
        value = float(arrivals[0])
        if value <= 0:
            raise StaError(f"the path from {pin} ({edge} at the output) arrives at {value} ns")
        found[(pin, edge)] = value
    for pin in inputs:
        for edge in EDGES:
            if (pin, edge) not in found:
                raise StaError(f"no report from {pin} for the output {edge}")
    return found


def arrivals(liberty, netlist, top, inputs, output, condition, timeout=TIMEOUT):
    """Arrival of the output's rise and fall from every input, by OpenSTA"""
    command = shutil.which("sta")
    if command is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    liberty, netlist = [Path(path).resolve() for path in liberty], Path(netlist).resolve()
    for path in [*liberty, netlist]:
        if not path.is_file():
            raise StaError(f"{path}: no such file")
    with tempfile.TemporaryDirectory(prefix="sta-") as folder:
        deck = Path(folder) / "paths.tcl"
        deck.write_text(script(liberty, netlist, top, inputs, output, condition))
        try:
            done = subprocess.run([command, "-no_init", "-no_splash", "-exit", str(deck)], cwd=folder,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise StaError(f"OpenSTA on {top} took longer than {timeout} s") from None
    output_text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^Error", output_text, re.M):
        tail = "\n".join(output_text.splitlines()[-5:])
        raise StaError(f"OpenSTA on {top} failed:\n{tail}")
    found = parse(done.stdout, inputs)
    if not found:
        raise StaError(f"OpenSTA on {top} found no path to {output}")
    return found


def worst(found):
    """(input, edge, arrival) of the latest arrival; ties go to the first input in name order"""
    if not found:
        raise StaError("no paths to choose from")
    key = max(sorted(found), key=lambda item: found[item])
    return key[0], key[1], found[key]
