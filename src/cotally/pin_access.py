"""OpenROAD pin access of the cells"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cotally import template as template_module

TEMPLATE = template_module.load()
LEF = Path("lef")
OUT = Path("build/pin_access")
TECH_LEF = Path("platforms/ihp-sg13g2/lef/sg13g2_tech.lef")
SITE = TEMPLATE.row.site
LAYERS = ("Metal1", "Metal2", "Metal3")
VERTICAL_TRACKS = (round(TEMPLATE.tracks.vertical_offset * 1000), round(TEMPLATE.tracks.vertical_pitch * 1000))
HORIZONTAL_TRACKS = (round(TEMPLATE.tracks.horizontal_offset * 1000), round(TEMPLATE.tracks.horizontal_pitch * 1000))
MARGIN_SITES = 2
SUPPLIES = ("POWER", "GROUND")

# Orientation: (row orientation, OpenDB orientation)
ORIENTATIONS = {"N": ("N", "R0"), "FS": ("FS", "MX"), "FN": ("N", "MY"), "S": ("FS", "R180")}
INSTANCES = {f"cell_{orientation}": orientation for orientation in ORIENTATIONS}

PIN_LINE = re.compile(r"pin (\S+) (\S+) (\S+) (\d+)")
STOPPED = re.compile(r"^stopped: (.*)$", re.M)
NO_ACCESS = re.compile(r"^\[ERROR DRT-0073\] No access point for (\w+)/(\S+?)(?: \(\S+\))?\.\s*$", re.M)


class PinAccessError(RuntimeError):
    pass


@dataclass(frozen=True)
class Access:
    """Instance pins checked, (orientation, pin) pairs without an access point, and whether drt saw every pin"""
    pins: int
    missing: tuple
    complete: bool = True


# LEF reading

def block(text, keyword, name, path):
    match = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise PinAccessError(f"{path} holds no {keyword} {name}")
    return match.group(1)


def size(body, name, path):
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if not match:
        raise PinAccessError(f"{path}: {name} has no SIZE")
    return round(float(match.group(1)) * 1000), round(float(match.group(2)) * 1000)


def read_site(path, name=SITE):
    """(width, height) in DBU of a site LEF"""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such site LEF")
    return size(block(path.read_text(), "SITE", name, path), name, path)


def read_cell(path, name):
    """(width, height) in DBU and the signal pins of a cell LEF, in LEF order"""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such LEF file")
    body = block(path.read_text(), "MACRO", name, path)
    pins = []
    for pin, pin_body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\w+)\s*;", pin_body, re.M)
        if not use or use.group(1).upper() not in SUPPLIES:
            pins.append(pin)
    if not pins:
        raise PinAccessError(f"{path}: {name} has no signal pins to reach")
    return size(body, name, path), pins


# DEF and Tcl

def design(cell, cell_size, pins, site_size):
    """A DEF of four rows, N, FS, N, FS, holding the cell once in each orientation with a net on every signal pin"""
    (width, height), (site_width, site_height) = cell_size, site_size
    if height != site_height or width % site_width:
        raise PinAccessError(f"{cell} is {width / 1000} x {height / 1000} um, off the {SITE} grid")
    sites = width // site_width + 2 * MARGIN_SITES
    die_width, die_height = sites * site_width, len(ORIENTATIONS) * height
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {cell}_pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die_width} {die_height} ) ;"]
    for index, (row, _) in enumerate(ORIENTATIONS.values()):
        lines.append(f"ROW row_{index} {SITE} 0 {index * height} {row} DO {sites} BY 1 STEP {site_width} 0 ;")

    # Add both directions on every layer, as the platform's make_tracks does
    (x_offset, x_pitch), (y_offset, y_pitch) = VERTICAL_TRACKS, HORIZONTAL_TRACKS
    for layer in LAYERS:
        lines.append(f"TRACKS X {x_offset} DO {(die_width - x_offset) // x_pitch + 1} STEP {x_pitch} LAYER {layer} ;")
        lines.append(f"TRACKS Y {y_offset} DO {(die_height - y_offset) // y_pitch + 1} STEP {y_pitch} LAYER {layer} ;")

    lines.append(f"COMPONENTS {len(INSTANCES)} ;")
    for index, (instance, orientation) in enumerate(INSTANCES.items()):
        lines.append(f"- {instance} {cell} + PLACED ( {MARGIN_SITES * site_width} {index * height} ) {orientation} ;")
    lines += ["END COMPONENTS", f"NETS {len(INSTANCES) * len(pins)} ;"]
    for instance in INSTANCES:
        lines += [f"- {instance}_{pin} ( {instance} {pin} ) ;" for pin in pins]
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def script(lefs, def_path):
    lines = [f"read_lef {{{path}}}" for path in lefs]
    lines += [f"read_def {{{def_path}}}", "",
              "# Catch the stop at a pin without access points: drt raises DRT-0073 for the first such pin of",
              "# each orientation and writes nothing to the block, so the log holds the only answer.",
              "if {[catch {pin_access -verbose 1} message]} {",
              '  puts "stopped: $message"',
              "  exit",
              "}",
              "",
              "# Count the chosen access points of every signal pin",
              "foreach inst [[ord::get_db_block] getInsts] {",
              "  foreach iterm [$inst getITerms] {",
              "    set mterm [$iterm getMTerm]",
              "    if {[$mterm getSigType] in {POWER GROUND}} { continue }",
              '    puts "pin [$inst getName] [$inst getOrient] [$mterm getName] [llength [$iterm getPrefAccessPoints]]"',
              "  }",
              "}"]
    return "\n".join(lines) + "\n"


# Report reading

def summary(text, name):
    lines = re.findall(rf"^#{name}\b.*$", text, re.M)
    if len(lines) != 1:
        raise PinAccessError(f"the report holds {len(lines)} #{name} lines, not one")
    match = re.fullmatch(rf"#{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise PinAccessError(f"unreadable summary line {lines[0]!r}")
    return int(match.group(1))


def stopped(text, pins, message):
    missing = []
    for instance, pin in NO_ACCESS.findall(text):
        if instance not in INSTANCES or pin not in pins:
            raise PinAccessError(f"DRT-0073 names {instance}/{pin}, which is no signal pin of the check")
        missing.append((INSTANCES[instance], pin))
    if not missing:
        raise PinAccessError(f"pin access stopped with {message!r} and named no pin without access points")
    return missing


def parse(text, pins):
    """The Access of an OpenROAD report, for the signal pins of the cell"""
    pins = list(pins)
    expected = len(pins) * len(INSTANCES)
    order = {(orientation, pin): (pins.index(pin), list(ORIENTATIONS).index(orientation))
             for orientation in ORIENTATIONS for pin in pins}

    # Name the pins drt stopped at
    stop = STOPPED.search(text)
    if stop:
        missing = stopped(text, pins, stop.group(1).strip())
        return Access(expected, tuple(sorted(set(missing), key=order.get)), complete=False)

    # Read a line per instance pin
    counts = {}
    for line in re.findall(r"^pin\b.*$", text, re.M):
        match = PIN_LINE.fullmatch(line.strip())
        if not match:
            raise PinAccessError(f"unreadable pin line {line!r}")
        instance, odb_orientation, pin, count = match.groups()
        orientation = INSTANCES.get(instance)
        if orientation is None or pin not in pins:
            raise PinAccessError(f"pin line {line!r} names no signal pin of the check")
        if odb_orientation != ORIENTATIONS[orientation][1]:
            raise PinAccessError(f"{instance} sits in {odb_orientation}, not {ORIENTATIONS[orientation][1]}")
        if (orientation, pin) in counts:
            raise PinAccessError(f"two pin lines for {pin} in {orientation}")
        counts[(orientation, pin)] = int(count)
    absent = [f"{pin} in {orientation}" for orientation, pin in sorted(set(order) - set(counts), key=order.get)]
    if absent:
        raise PinAccessError(f"{len(counts)} pin lines for {expected} pins; none for {', '.join(absent[:4])}")

    # Hold drt's summary to the pin lines
    missing = tuple(sorted((key for key, count in counts.items() if count == 0), key=order.get))
    total, without = summary(text, "stdCellPinCnt"), summary(text, "stdCellPinNoAp")
    if total != expected or without != len(missing):
        raise PinAccessError(f"drt counts {without} of {total} pins without access points, "
                             f"the pin lines {len(missing)} of {expected}")
    return Access(expected, missing)


# Running

def tech_lef():
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise PinAccessError("FLOW_HOME is not set, so the kit's technology LEF cannot be found")
    path = Path(root) / TECH_LEF
    if not path.is_file():
        raise PinAccessError(f"{path}: no such technology LEF; check FLOW_HOME={root}")
    return path


def check(cell, lef=LEF, out=OUT):
    """The Access of one cell, from one OpenROAD run in out/cell"""
    command = shutil.which("openroad")
    if command is None:
        raise PinAccessError("openroad is not on PATH")
    lef = Path(lef).resolve()
    site_lef, cell_lef = lef / f"{SITE}.lef", lef / f"{cell}.lef"
    site_size = read_site(site_lef)
    cell_size, pins = read_cell(cell_lef, cell)
    lefs = [tech_lef().resolve(), site_lef, cell_lef]

    # Write the run folder
    folder = Path(out).resolve() / cell
    folder.mkdir(parents=True, exist_ok=True)
    def_path, tcl_path, log_path = folder / f"{cell}.def", folder / "pin_access.tcl", folder / "openroad.log"
    def_path.write_text(design(cell, cell_size, pins, site_size))
    tcl_path.write_text(script(lefs, def_path))

    done = subprocess.run([command, "-no_init", "-exit", str(tcl_path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log_path.write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise PinAccessError(f"{cell}: OpenROAD exited with {done.returncode}, see {log_path}:\n{tail}")
    try:
        return parse(text, pins)
    except PinAccessError as error:
        raise PinAccessError(f"{cell}: {error}, see {log_path}") from None


def verdict(cell, access):
    if not access.missing:
        return f"{cell}: {access.pins} pins in {len(ORIENTATIONS)} orientations, every pin reached"
    by_pin = {}
    for orientation, pin in access.missing:
        by_pin.setdefault(pin, []).append(orientation)
    named = "; ".join(f"{pin} in {', '.join(orientations)}" for pin, orientations in by_pin.items())
    text = f"{cell}: no access point for {named}"
    if not access.complete:
        text += " (drt stops at the first such pin of each orientation, so later pins went unchecked)"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that OpenROAD reaches every signal pin in four orientations")
    parser.add_argument("--lef", default=str(LEF), help="folder of the cell and site LEF files")
    parser.add_argument("--out", default=str(OUT), help="folder for the run folders, one per cell")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        try:
            access = check(cell, args.lef, args.out)
        except PinAccessError as error:
            print(f"pin_access: {error}", file=sys.stderr, flush=True)
            failed = True
            continue
        print(f"pin_access: {verdict(cell, access)}", flush=True)
        failed = failed or bool(access.missing)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
