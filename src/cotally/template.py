"""Row template"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "spec" / "template.toml"

KEYS = {
    "row": ["height", "site", "site_width", "symmetry"],
    "tracks": ["horizontal_layers", "horizontal_pitch", "horizontal_offset",
               "vertical_layers", "vertical_pitch", "vertical_offset"],
    "rails": ["layer", "width"],
    "nwell": ["bottom", "top", "overhang"],
    "psd": ["bottom", "top"],
    "nmos": ["bottom", "top"],
    "pmos": ["bottom", "top"],
    "gate_contact": ["bottom", "top"],
    "edges": ["active_to_side", "metal_to_side"],
    "devices": ["nmos", "pmos", "length"],
    "taps": ["cell", "max_pitch", "ptie_bottom", "ptie_top", "ptie_psd_bottom", "ptie_psd_top",
             "ntie_bottom", "ntie_top", "ntie_psd_margin", "ntie_inset"],
    "rules": ["grid", "active_width", "active_space", "poly_width", "poly_space", "poly_endcap",
              "poly_to_active", "contact_size", "contact_space", "contact_in_active", "contact_in_poly",
              "poly_contact_to_active", "contact_to_gate", "active_extension", "metal1_width", "metal1_space",
              "metal1_contact_endcap", "metal1_area", "metal2_area", "metal3_area", "contact_pad_width", "via1_size", "via1_in_metal", "via1_endcap", "metal2_width",
              "metal2_space", "metal2_via1_enclosure", "via2_size", "via2_endcap", "via2_in_metal", "metal3_width",
              "metal3_space", "nwell_to_nactive", "nwell_over_pactive",
              "psd_over_pactive", "psd_to_nactive", "psd_width", "nwell_over_ntie", "nwell_to_ptie", "latchup_tie_distance"],
    "pin_access": ["router_pitch", "jog", "drawn_before"],
    "channel": ["pin_row", "strap"],
    "layers": ["Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Metal1_pin", "Metal1_text",
               "Via1", "Metal2", "Via2", "Metal3", "prBoundary"],
}

TEXT_KEYS = {("row", "site"), ("row", "symmetry"), ("rails", "layer"), ("devices", "nmos"),
             ("devices", "pmos"), ("taps", "cell")}


class TemplateError(ValueError):
    pass


class Section:
    def __init__(self, name, values):
        self._name = name
        self.__dict__.update(values)

    def __repr__(self):
        return f"<{self._name}>"


@dataclass
class Template:
    path: Path
    sections: dict

    def __getattr__(self, name):
        try:
            return self.__dict__["sections"][name]
        except KeyError:
            raise AttributeError(name) from None

    def layer(self, name):
        return tuple(getattr(self.layers, name))

    def snap(self, value):
        grid = self.rules.grid
        return round(round(value / grid) * grid, 6)


def load(path=TEMPLATE):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such template file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None

    # Read every key, typed
    sections = {}
    for section, keys in KEYS.items():
        if not isinstance(data.get(section), dict):
            raise TemplateError(f"{path}: missing table [{section}]")
        values = {}
        for key in keys:
            if key not in data[section]:
                raise TemplateError(f"{path}: missing key {section}.{key}")
            value = data[section][key]
            if (section, key) in TEXT_KEYS:
                if not isinstance(value, str) or not value:
                    raise TemplateError(f"{path}: {section}.{key} must be a name, not {value!r}")
            elif section == "layers":
                if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) and v >= 0 for v in value)):
                    raise TemplateError(f"{path}: layers.{key} must be [layer, datatype], not {value!r}")
            elif (section, key) == ("pin_access", "drawn_before"):
                if not (isinstance(value, list) and all(isinstance(v, str) and v.endswith(".stick") for v in value)):
                    raise TemplateError(f"{path}: pin_access.drawn_before must be a list of stick file names")
            elif key.endswith("_layers"):
                if not (isinstance(value, list) and value and all(isinstance(v, str) for v in value)):
                    raise TemplateError(f"{path}: {section}.{key} must be a list of layer names")
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TemplateError(f"{path}: {section}.{key} must be a number, not {value!r}")
            values[key] = value
        extra = set(data[section]) - set(keys)
        if extra:
            raise TemplateError(f"{path}: unknown key {section}.{sorted(extra)[0]}")
        sections[section] = Section(section, values)
    template = Template(path, sections)
    check(template)
    return template


def check(template):
    """Hold the template's numbers to the kit's rules"""
    t, r = template, template.rules
    problems = []

    def need(condition, text):
        if not condition:
            problems.append(text)

    # Grid and row
    for section in ("row", "tracks", "rails", "nwell", "psd", "nmos", "pmos", "gate_contact", "edges", "taps", "pin_access",
                    "channel"):
        for key, value in vars(getattr(t, section)).items():
            if isinstance(value, float) and abs(t.snap(value) - value) > 1e-9:
                problems.append(f"{section}.{key} = {value} is off the {r.grid} um grid")
    need(t.row.height > 0 and t.row.site_width > 0, "row.height and row.site_width must be positive")
    need(abs(t.row.height / t.tracks.horizontal_pitch - round(t.row.height / t.tracks.horizontal_pitch)) < 1e-6,
         "row.height must be a whole number of horizontal tracks")
    need(abs(t.tracks.vertical_pitch - t.row.site_width) < 1e-9, "tracks.vertical_pitch must equal the site width")

    # Rails against the first horizontal track
    need(t.rails.width >= r.metal1_width, f"rails.width {t.rails.width} is under the Metal1 width {r.metal1_width}")
    need(t.rails.width / 2 + r.metal1_space + r.metal1_width / 2 <= t.tracks.horizontal_pitch + 1e-9,
         f"rails.width {t.rails.width} leaves less than the Metal1 space {r.metal1_space} to a wire on the first track")

    # Wells, implants and actives
    need(0 < t.nmos.bottom < t.nmos.top < t.gate_contact.bottom < t.gate_contact.top < t.pmos.bottom < t.pmos.top < t.row.height,
         "nmos, gate_contact and pmos zones must stack from the bottom rail to the top one")
    need(t.nwell.bottom - t.nmos.top >= r.nwell_to_nactive - 1e-9,
         f"nwell.bottom is {t.nwell.bottom - t.nmos.top:.3f} from the nMOS active, under {r.nwell_to_nactive}")
    need(t.pmos.bottom - t.nwell.bottom >= r.nwell_over_pactive - 1e-9,
         f"the NWell encloses the pMOS active by {t.pmos.bottom - t.nwell.bottom:.3f}, under {r.nwell_over_pactive}")
    need(t.nwell.top - t.pmos.top >= r.nwell_over_pactive - 1e-9, "nwell.top does not enclose the pMOS active")
    need(t.nwell.overhang >= r.nwell_over_pactive - 1e-9, "nwell.overhang is under the NWell enclosure")
    need(t.psd.bottom - t.nmos.top >= r.psd_to_nactive - 1e-9,
         f"psd.bottom is {t.psd.bottom - t.nmos.top:.3f} from the nMOS active, under {r.psd_to_nactive}")
    need(t.pmos.bottom - t.psd.bottom >= r.psd_over_pactive - 1e-9, "psd.bottom does not enclose the pMOS active")
    need(t.psd.top >= t.pmos.top + r.psd_over_pactive - 1e-9, "psd.top does not enclose the pMOS active")
    need(t.psd.top <= t.row.height + 1e-9, "psd.top crosses the cell's top edge")
    need(t.edges.active_to_side >= max(r.psd_over_pactive, r.psd_to_nactive) - 1e-9,
         f"edges.active_to_side {t.edges.active_to_side} is under the pSD enclosure and space {r.psd_over_pactive}")
    need(2 * t.edges.metal_to_side >= r.metal1_space - 1e-9, "edges.metal_to_side leaves abutted Metal1 too close")
    need(t.gate_contact.top - t.gate_contact.bottom >= r.contact_size - 1e-9, "gate_contact zone is narrower than a contact")
    need(r.contact_pad_width >= r.contact_size + 2 * r.metal1_contact_endcap - 1e-9,
         "rules.contact_pad_width leaves no Metal1 endcap beside a contact")
    need(t.gate_contact.bottom - t.nmos.top >= r.poly_contact_to_active - 1e-9, "gate_contact.bottom is too near the nMOS active")
    need(t.pmos.bottom - t.gate_contact.top >= r.poly_contact_to_active - 1e-9, "gate_contact.top is too near the pMOS active")

    # Pin access and the channel between two nMOS rows
    access = t.pin_access
    need(access.router_pitch > 0, "pin_access.router_pitch must be positive")
    need(access.jog >= 0, "pin_access.jog must not be negative")
    need(t.channel.pin_row >= r.via1_size + 2 * r.via1_in_metal - 1e-9,
         "channel.pin_row is lower than the Metal1 of a Via1")
    need(t.channel.strap >= r.metal1_width - 1e-9, "channel.strap is under the Metal1 width")

    # Taps
    need(t.taps.max_pitch / 2 <= r.latchup_tie_distance + 1e-9,
         f"taps.max_pitch {t.taps.max_pitch} puts an active more than {r.latchup_tie_distance} from a tie")
    need(t.taps.ptie_psd_bottom <= t.taps.ptie_bottom and t.taps.ptie_psd_top >= t.taps.ptie_top, "the P+ tie is outside its pSD")
    need(t.taps.ntie_bottom - t.nwell.bottom >= r.nwell_over_ntie - 1e-9, "the N+ tie is too near the NWell edge")
    margin = t.taps.ntie_psd_margin
    need(margin > 0, "taps.ntie_psd_margin must keep the pSD off the N+ tie")
    need(t.taps.ntie_bottom - margin - t.psd.bottom >= r.psd_width - 1e-9,
         "the pSD below the N+ tie is narrower than its minimum width")
    need(t.psd.top - t.taps.ntie_top - margin >= r.psd_width - 1e-9,
         "the pSD above the N+ tie is narrower than its minimum width")
    need(t.nwell.bottom - t.taps.ptie_top >= r.nwell_to_ptie - 1e-9, "the P+ tie is too near the NWell")
    need(t.taps.ntie_inset - margin >= r.psd_width - 1e-9,
         "taps.ntie_inset leaves the pSD beside the N+ tie narrower than its minimum width")
    need(t.taps.ntie_inset >= t.edges.active_to_side - 1e-9, "taps.ntie_inset puts the N+ tie too near the cell side")

    if problems:
        raise TemplateError(f"{template.path}: " + "; ".join(problems))
