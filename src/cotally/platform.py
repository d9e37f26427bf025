"""OpenROAD platform parts from the template"""

import argparse
import re
import sys
from pathlib import Path

from cotally import template as template_module

ROOT = template_module.ROOT
TOP_METALS = ("make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
              "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n")


class PlatformError(ValueError):
    pass


def make_tracks(template):
    tracks = template.tracks
    layers = sorted(set(tracks.horizontal_layers) | set(tracks.vertical_layers), key=lambda name: int(name[-1]))
    lines = ["# Routing tracks of the cotally7t template, written by src/cotally/platform.py"]
    for layer in layers:
        lines.append(f"make_tracks {layer} -x_offset {tracks.vertical_offset:g} -x_pitch {tracks.vertical_pitch:g} "
                     f"-y_offset {tracks.horizontal_offset:g} -y_pitch {tracks.horizontal_pitch:g}")
    return "\n".join(lines) + "\n" + TOP_METALS


def pdn(template):
    width, pitch = template.rails.width, 2 * template.row.height
    return f"""# Supply grid of the cotally7t template, written by src/cotally/platform.py
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground
global_connect

set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{Metal2 Metal3}}

# Keep the straps in a ring outside the rows, since the cells use Metal2 inside
add_pdn_ring -grid {{grid}} -layers {{Metal3 Metal2}} -widths {{1.2}} -spacings {{0.6}} -core_offsets {{0.6}}
add_pdn_stripe -grid {{grid}} -layer {{{template.rails.layer}}} -width {{{width:g}}} -pitch {{{pitch:g}}} -offset {{0}} \\
  -followpins -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{{template.rails.layer} Metal2}}
add_pdn_connect -grid {{grid}} -layers {{Metal2 Metal3}}
"""


def tap_distance(template):
    """The tapcell -distance: half the pitch of taps in one row, since alternate rows are offset by it"""
    return template.taps.max_pitch / 2 - template.row.site_width


def tapcell(template):
    # The tap also closes both ends of every row, so that a row whose well has no partner still has its own ties.
    distance = tap_distance(template)
    return (f"# Taps of the cotally7t template, written by src/cotally/platform.py\n"
            f"tapcell -distance {distance:g} -tapcell_master {template.taps.cell} -endcap_master {template.taps.cell}\n")


def merged_lef(folder, cells):
    """One LEF with the site and every macro, as the flow reads a single cell LEF"""
    folder = Path(folder)
    site = folder / "cotally7t.lef"
    if not site.is_file():
        raise PlatformError(f"{site}: no site LEF")
    header = site.read_text().split("SITE", 1)[0]
    body = [re.search(r"^SITE.*?^END \S+\s*$", site.read_text(), re.S | re.M)[0]]
    for name in cells:
        path = folder / f"{name}.lef"
        if not path.is_file():
            raise PlatformError(f"{path}: no LEF")
        match = re.search(rf"^MACRO {name}\s*$.*?^END {name}\s*$", path.read_text(), re.S | re.M)
        if not match:
            raise PlatformError(f"{path}: no MACRO {name}")
        body.append(match[0])
    return header + "\n" + "\n\n".join(body) + "\n\nEND LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the generated parts of the OpenROAD platform")
    parser.add_argument("--lef", default=str(ROOT / "lef"))
    parser.add_argument("--out", default=str(ROOT / "build" / "platform"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    template = template_module.load()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        files = {"make_tracks.tcl": make_tracks(template), "pdn.tcl": pdn(template), "tapcell.tcl": tapcell(template),
                 "cotally.lef": merged_lef(args.lef, args.cells)}
    except PlatformError as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    for name, text in files.items():
        (out / name).write_text(text)
        print(f"platform: wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
