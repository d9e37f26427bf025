"""Stick compiler"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cotally import template as template_module

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
TERM = re.compile(r"^(?:v(?P<track>\d+)(?P<across>\^)?|"
                  r"(?P<column>\d+)(?:@(?P<at>\d+))?(?:(?P<metal2>\+)|(?P<rail>!)|(?P<riser>\|))?)$")
RAILS = ("VSS", "VDD")
KEYWORDS = ("cell", "sites", "pins", "labels", "n", "p", "n2", "wire", "join", "tie", "step", "shift", "length", "pads")


class StickError(ValueError):
    pass


@dataclass
class Row:
    kind: str
    width: float
    tokens: list
    line: int


@dataclass
class Wire:
    net: str
    y: float
    layer: str
    terms: list
    line: int


@dataclass
class Stick:
    path: Path
    name: str = ""
    sites: int = 0
    pins: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    joins: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)
    step: tuple = None
    shifts: list = field(default_factory=list)
    lengths: dict = field(default_factory=dict)
    narrow: bool = False
    lines: dict = field(default_factory=dict)

    def fail(self, line, text):
        raise StickError(f"{self.path}:{line}: {text}")

    def nets(self):
        found = set()
        for row in self.rows:
            found.update(token for token in row.tokens if NAME.match(token))
        found.update(net for _, net, _ in self.ties)
        found.update(RAILS)
        return found


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}:0: no such stick file")
    stick = Stick(path)
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        keyword = words[0]
        if keyword == "cell" and len(words) == 2 and NAME.match(words[1]):
            stick.name = words[1]
        elif keyword == "sites" and len(words) == 2 and words[1].isdigit() and int(words[1]) > 0:
            stick.sites = int(words[1])
        elif keyword in ("pins", "labels") and len(words) > 1:
            for word in words[1:]:
                if not NAME.match(word):
                    stick.fail(number, f"{word!r} is no net name")
            getattr(stick, keyword).extend(words[1:])
            for word in words[1:]:
                stick.lines[word] = number
        elif keyword in ("n", "p", "n2") and len(words) >= 4 and words[2] == ":":
            width = number_of(stick, number, words[1])
            tokens = words[3:]
            for token in tokens:
                if token not in (".", "~") and not NAME.match(token):
                    stick.fail(number, f"unknown token {token!r}")
            if stick.rows and len(tokens) != len(stick.rows[0].tokens):
                stick.fail(number, f"ragged column: {len(tokens)} tokens where line {stick.rows[0].line} has {len(stick.rows[0].tokens)}")
            if len(tokens) % 2 == 0:
                stick.fail(number, "a row must start and end on a diffusion column (an odd number of tokens)")
            stick.rows.append(Row(keyword, width, tokens, number))
        elif keyword == "wire" and len(words) >= 5 and ":" in words:
            colon = words.index(":")
            head, terms = words[1:colon], words[colon + 1:]
            if len(head) not in (2, 3) or not NAME.match(head[0]):
                stick.fail(number, "a wire reads: wire NET Y [poly|metal2|metal3] : TERM ...")
            layer = head[2] if len(head) == 3 else "metal1"
            if layer not in ("metal1", "metal2", "metal3", "poly"):
                stick.fail(number, f"unknown wire layer {layer!r}")
            parsed = []
            for term in terms:
                match = TERM.match(term)
                if not match:
                    stick.fail(number, f"unknown token {term!r}")
                parsed.append(match.groupdict())
            stick.wires.append(Wire(head[0], number_of(stick, number, head[1]), layer, parsed, number))
        elif keyword == "join" and len(words) == 3 and words[2] == "metal2" and NAME.match(words[1]):
            stick.joins[words[1]] = number
        elif keyword == "step" and len(words) == 3:
            left, right = number_of(stick, number, words[1]), number_of(stick, number, words[2])
            if right <= left:
                stick.fail(number, "a step reads: step LEFT RIGHT, with LEFT below RIGHT")
            stick.step = (left, right, number)
        elif keyword == "tie" and len(words) == 3 and words[1] in ("n", "p") and words[2] in RAILS:
            stick.ties.append((words[1], words[2], number))
        elif keyword == "pads" and words[1:] == ["narrow"]:
            stick.narrow = True
        elif keyword == "shift" and len(words) == 3 and words[1].isdigit():
            stick.shifts.append((int(words[1]), number_of(stick, number, words[2]), number))
        elif keyword == "length" and len(words) == 3 and words[1].isdigit() and int(words[1]) % 2 == 1:
            stick.lengths[int(words[1])] = (number_of(stick, number, words[2]), number)
        else:
            stick.fail(number, f"unknown token {keyword!r}" if keyword not in KEYWORDS else f"garbled {keyword} line")
    if not stick.name:
        stick.fail(1, "no cell line")
    if not stick.sites:
        stick.fail(1, "no sites line")
    for row in stick.rows:
        if row.kind == "n2" and not stick.step:
            stick.fail(row.line, "an n2 row needs a step line")

    # A shift stands in a break of every row, and a longer gate in a gate column
    columns = len(stick.rows[0].tokens) if stick.rows else 0
    for column, _, line in stick.shifts:
        if column >= columns or any(row.tokens[column] != "." for row in stick.rows):
            stick.fail(line, f"column {column} is no break in every row, so the columns cannot shift there")
    for column, (_, line) in stick.lengths.items():
        if column >= columns:
            stick.fail(line, f"column {column} is past the last column")

    # Nets that wires, pins and labels name must exist
    nets = stick.nets()
    for wire in stick.wires:
        if wire.net not in nets:
            stick.fail(wire.line, f"undefined net {wire.net!r}: no device or tie carries it")
    for net in stick.pins + stick.labels:
        if net not in nets:
            stick.fail(stick.lines[net], f"undefined net {net!r}: no device or tie carries it")
    for net, line in stick.joins.items():
        if net not in nets:
            stick.fail(line, f"undefined net {net!r}: no device or tie carries it")
    return stick


def number_of(stick, line, text):
    try:
        value = float(text)
    except ValueError:
        stick.fail(line, f"{text!r} is not a length in um")
    if value <= 0:
        stick.fail(line, f"{text!r} must be positive")
    return value


class Drawing:
    """Shapes by layer, each with the net it belongs to"""

    def __init__(self, template):
        self.template = template
        self.shapes = []

    def box(self, layer, left, bottom, right, top, net=None):
        snap = self.template.snap
        self.shapes.append((layer, (snap(min(left, right)), snap(min(bottom, top)),
                                    snap(max(left, right)), snap(max(bottom, top))), net))

    def region(self, layer, net=None):
        region = db.Region()
        for name, (left, bottom, right, top), owner in self.shapes:
            if name == layer and (net is None or owner == net):
                region.insert(db.Box(um(left), um(bottom), um(right), um(top)))
        return region.merged()


def um(value):
    return int(round(value * 1000))


class Compiler:
    def __init__(self, stick, template):
        self.stick, self.t, self.r = stick, template, template.rules
        self.drawing = Drawing(template)
        r = self.r
        self.half_pitch = r.contact_size / 2 + r.contact_to_gate + r.poly_width / 2
        self.origin = template.edges.active_to_side + r.contact_in_active + r.contact_size / 2
        self.width = stick.sites * template.row.site_width
        self.pads = {}
        self.gate_contacts = {}
        self.actives = []
        self.rule = stick.path.name not in template.pin_access.drawn_before
        self.drops = []
        self.landings = []
        self.spans = {}
        self.tracks = int(round(self.width / template.tracks.vertical_pitch))

    def x(self, column):
        """Centre of a column: the grid, moved by every shift before it and by the longer gates beside it"""
        x = self.origin + column * self.half_pitch
        for start, distance, _ in self.stick.shifts:
            if column >= start:
                x += distance
        for gate, (length, _) in self.stick.lengths.items():
            extra = length - self.r.poly_width
            if column == gate:
                x += extra / 2
            elif column > gate:
                x += extra
        return x

    def gate_length(self, column):
        return self.stick.lengths.get(column, (self.r.poly_width, 0))[0]

    def row_span(self, row):
        if row.kind == "n":
            bottom = self.t.nmos.bottom
            top = bottom + row.width
            if top > self.t.nmos.top + 1e-9:
                self.stick.fail(row.line, f"nMOS width {row.width} does not fit the zone {self.t.nmos.bottom} to {self.t.nmos.top}")
        elif row.kind == "n2":
            # The upper band keeps its space to the flipped row's NWell and is as wide as the lower band
            top = self.t.row.height - self.t.nwell.overhang - self.r.nwell_to_nactive
            bottom = top - row.width
            zone = top - (self.t.nmos.top - self.t.nmos.bottom)
            if bottom < zone - 1e-9:
                self.stick.fail(row.line, f"upper nMOS width {row.width} does not fit the zone {zone:.2f} to {top:.2f}")
        else:
            top = self.t.pmos.top
            bottom = top - row.width
            if bottom < self.t.pmos.bottom - 1e-9:
                self.stick.fail(row.line, f"pMOS width {row.width} does not fit the zone {self.t.pmos.bottom} to {self.t.pmos.top}")
        return bottom, top

    def compile(self):
        t, d = self.t, self.drawing
        for column, (length, line) in self.stick.lengths.items():
            if length < self.r.poly_width - 1e-9:
                self.stick.fail(line, f"a gate must be at least {self.r.poly_width} um long")
        width, height = self.width, t.row.height

        # Outline, rails, well and implant
        d.box("prBoundary", 0, 0, width, height)
        d.box("Metal1", 0, -t.rails.width / 2, width, t.rails.width / 2, "VSS")
        d.box("Metal1", 0, height - t.rails.width / 2, width, height + t.rails.width / 2, "VDD")
        if self.stick.step:
            self.stepped_well()
        else:
            d.box("NWell", -t.nwell.overhang, t.nwell.bottom, width + t.nwell.overhang, t.nwell.top)
            if not any(kind == "n" for kind, _, _ in self.stick.ties):
                d.box("pSD", 0, t.psd.bottom, width, t.psd.top)

        for kind, net, line in self.stick.ties:
            self.tie(kind, net, line)
        self.devices()
        for wire in self.stick.wires:
            self.wire(wire)
        if self.rule:
            self.extend_drops()
        self.labels()
        self.bounds()
        if self.rule:
            self.check_rule()
        return d

    def stepped_well(self):
        """NWell and pSD raised over the pass region, with a pSD strip along the VDD edge"""
        t, d = self.t, self.drawing
        left, right, line = self.stick.step
        margin = 2 * t.nwell.overhang
        if left < margin - 1e-9 or right > self.width - margin + 1e-9:
            self.stick.fail(line, f"the step must stay {margin:.2f} um from each side of the cell")
        # Step up to where the flipped row's NWell ends, so that the two wells meet across the VDD edge.
        low = t.row.height - t.nwell.overhang
        d.box("NWell", -t.nwell.overhang, t.nwell.bottom, left, t.nwell.top)
        d.box("NWell", left, low, right, t.nwell.top)
        d.box("NWell", right, t.nwell.bottom, self.width + t.nwell.overhang, t.nwell.top)
        # Keep pSD along the whole VDD edge, so that it meets the flipped row's band wherever its step stands
        d.box("pSD", 0, t.psd.bottom, left, t.psd.top)
        d.box("pSD", left, low, right, t.psd.top)
        d.box("pSD", right, t.psd.bottom, self.width, t.psd.top)

    def check_step(self):
        """Upper nMOS inside the step, pMOS outside it, each with the kit's NWell distance"""
        if not self.stick.step:
            return
        r = self.r
        left, right, _ = self.stick.step
        for kind, low, high, line in self.actives:
            if kind == "n2" and (low < left + r.nwell_to_nactive - 1e-9 or high > right - r.nwell_to_nactive + 1e-9):
                self.stick.fail(line, f"upper nMOS at {low:.3f} to {high:.3f} is closer than {r.nwell_to_nactive} "
                                f"to the step at {left} to {right}")
            if kind == "p" and high > left - r.nwell_over_pactive + 1e-9 and low < right + r.nwell_over_pactive - 1e-9:
                self.stick.fail(line, f"pMOS at {low:.3f} to {high:.3f} is closer than {r.nwell_over_pactive} "
                                f"to the step at {left} to {right}")

    def devices(self):
        r = self.r
        rows = self.stick.rows
        columns = len(rows[0].tokens) if rows else 0
        last = self.x(columns - 1) + r.contact_size / 2 + r.contact_in_active if columns else 0
        if last + self.t.edges.active_to_side > self.width + 1e-9:
            self.stick.fail(rows[0].line, f"the devices need {last + self.t.edges.active_to_side:.3f} um, "
                            f"more than {self.stick.sites} sites")
        self.gates = {}
        for kind in ("n", "p", "n2"):
            lines = [row for row in rows if row.kind == kind]
            for column in range(columns):
                used = [row for row in lines if row.tokens[column] != "."]
                nets = {row.tokens[column] for row in used}
                if len(nets) > 1:
                    self.stick.fail(used[1].line, f"column {column} holds {sorted(nets)} in two {kind} rows")
            for row in lines:
                self.active(row)
        self.check_step()
        self.poly()
        self.joins()

    def active(self, row):
        r, d, tokens = self.r, self.drawing, row.tokens
        bottom, top = self.row_span(row)
        edge = r.contact_size / 2 + r.contact_in_active
        column = 0
        while column < len(tokens):
            if tokens[column] == ".":
                column += 2
                continue
            start = column
            while column + 2 < len(tokens) and tokens[column + 1] != "." and tokens[column + 2] != ".":
                column += 2
            if start == column:
                self.stick.fail(row.line, f"diffusion at column {start} has no gate")
            if tokens[start] == "~" or tokens[column] == "~":
                self.stick.fail(row.line, f"an active strip must end on a contacted diffusion (columns {start} to {column})")
            left, right = self.x(start) - edge, self.x(column) + edge
            # A wider strip that shares its end contact with a narrower one stops at the contact's middle.
            stub = r.active_extension - (self.half_pitch - r.poly_width / 2)
            if self.shared_end(row, start, -1):
                left = self.x(start) - stub
            if self.shared_end(row, column, +1):
                right = self.x(column) + stub
            d.box("Activ", left, bottom, right, top)
            self.actives.append((row.kind, left, right, row.line))
            for position in range(start, column + 1):
                token = tokens[position]
                if position % 2 == 0 and token != "~":
                    self.contacts(row, position, token, bottom, top)
                elif position % 2 == 1:
                    self.gates.setdefault(position, []).append((row, token, bottom, top))
            column += 2

    def shared_end(self, row, column, direction):
        """A narrower row line of the same kind that carries this diffusion on into the next gate"""
        for other in self.stick.rows:
            if other is row or other.kind != row.kind or other.width >= row.width:
                continue
            gate = column + direction
            if other.tokens[column] == row.tokens[column] and 0 <= gate < len(other.tokens) and other.tokens[gate] != ".":
                return True
        return False

    def contacts(self, row, column, net, bottom, top):
        r, d = self.r, self.drawing
        # Place the contacts of the narrowest line that shares this column
        for other in self.stick.rows:
            if other.kind == row.kind and other.tokens[column] == net and other.width < row.width:
                return
        if row.kind == "n2" and not self.stick.narrow:
            self.upper_contact(row, column, net, bottom, top)
            return
        pitch = r.contact_size + r.contact_space
        count = int((top - bottom - 2 * r.contact_in_active - r.contact_size) // pitch + 1e-9) + 1
        if count < 1:
            self.stick.fail(row.line, f"width {row.width} is too narrow for a contact")
        span = count * r.contact_size + (count - 1) * r.contact_space

        # Sit the contacts at the rail side of the active, which keeps the middle of the cell free for wires.
        # A column of several contacts takes its Metal1 endcaps along y, so it stands one grid step further in.
        tall = (span + 2 * r.metal1_contact_endcap) * r.contact_size >= r.metal1_area - 1e-9 and count > 1
        inset = r.contact_in_active + (self.t.rules.grid * 2 if tall or self.stick.narrow else 0)
        if span + inset + r.contact_in_active > top - bottom + 1e-9:
            inset = ((top - bottom) - span) / 2
        first = bottom + inset if row.kind == "n" else top - inset - span
        x = self.x(column)
        for index in range(count):
            low = first + index * pitch
            d.box("Cont", x - r.contact_size / 2, low, x + r.contact_size / 2, low + r.contact_size)
        if tall or self.stick.narrow:
            # Narrow pads let a drop's Via1 jog off the column by the same amount in every row, and a short one
            # grows away from its rail
            half = r.contact_size / 2
            low, high = first - r.metal1_contact_endcap, first + span + r.metal1_contact_endcap
            railed = (net == "VSS") if row.kind == "n" else (net == "VDD")
            clear = r.metal1_space + self.t.rails.width / 2
            if not railed and (low < clear - 1e-9 if row.kind == "n" else high > self.t.row.height - clear + 1e-9):
                # Too near the rail for endcaps along y, so take them along x
                half = r.contact_size / 2 + r.metal1_contact_endcap
                low, high = first, first + span
            least = -(-r.metal1_area / (2 * half) // self.t.rules.grid) * self.t.rules.grid
            if high - low < least - 1e-9:
                low, high = (low, low + least) if row.kind == "n" else (high - least, high)
        else:
            half = r.contact_pad_width / 2
            grid = self.t.rules.grid
            height = max(span, -(-r.metal1_area / (2 * half) // grid) * grid)
            low, high = (first, first + height) if row.kind == "n" else (first + span - height, first + span)
        low, high = self.t.snap(low), self.t.snap(high)
        d.box("Metal1", x - half, low, x + half, high, net)
        self.pads[(row.kind, column)] = (net, low, high, self.t.snap((low + high) / 2))
        if net == "VSS" and row.kind == "n":
            d.box("Metal1", x - r.contact_size / 2, 0, x + r.contact_size / 2, high, net)
        if net == "VDD" and row.kind in ("p", "n2"):
            d.box("Metal1", x - r.contact_size / 2, low, x + r.contact_size / 2, self.t.row.height, net)

    def upper_contact(self, row, column, net, bottom, top):
        """One contact on the highest Metal1 track inside the upper active, with a pad along x"""
        r, d, t = self.r, self.drawing, self.t
        reach = r.contact_in_active + r.contact_size / 2
        pitch, offset = t.tracks.horizontal_pitch, t.tracks.horizontal_offset
        middle = t.snap(offset + int((top - reach - offset) / pitch + 1e-9) * pitch)
        if middle < bottom + reach - 1e-9:
            self.stick.fail(row.line, f"width {row.width} holds no contact on a Metal1 track")
        x, half = self.x(column), r.contact_pad_width / 2
        step = 2 * t.rules.grid
        height = max(r.contact_size, -(-r.metal1_area / (2 * half) // step) * step)
        low, high = t.snap(middle - height / 2), t.snap(middle + height / 2)
        d.box("Cont", x - r.contact_size / 2, middle - r.contact_size / 2, x + r.contact_size / 2, middle + r.contact_size / 2)
        d.box("Metal1", x - half, low, x + half, high, net)
        self.pads[("n2", column)] = (net, low, high, middle)
        if net == "VDD":
            d.box("Metal1", x - r.contact_size / 2, low, x + r.contact_size / 2, t.row.height, net)

    def poly(self):
        r, d = self.r, self.drawing
        self.gate_spans = {}
        for column, entries in self.gates.items():
            x = self.x(column)
            by_net = {}
            for row, net, bottom, top in entries:
                low, high = by_net.get(net, (bottom, top))
                by_net[net] = (min(low, bottom), max(high, top))
            if len(by_net) > 1:
                (low_net, (_, low_top)), (high_net, (high_bottom, _)) = sorted(by_net.items(), key=lambda item: item[1][0])
                if high_bottom - low_top < 2 * r.poly_endcap + r.poly_space - 1e-9:
                    self.stick.fail(entries[0][0].line, f"gates {low_net} and {high_net} of column {column} are too close")
            half = self.gate_length(column) / 2
            for net, (bottom, top) in by_net.items():
                self.gate_spans[(column, net)] = [bottom - r.poly_endcap, top + r.poly_endcap]
                d.box("GatPoly", x - half, bottom - r.poly_endcap, x + half, top + r.poly_endcap)

    def joins(self):
        r, d = self.r, self.drawing
        for (kind, column), (net, low, high, middle) in list(self.pads.items()):
            if kind != "n" or ("p", column) not in self.pads or self.pads[("p", column)][0] != net:
                continue
            upper = self.pads[("p", column)]
            x = self.x(column)
            if net in self.stick.joins and self.rule:
                self.drop(x, middle, upper[3], net, self.stick.joins[net], "via1")
            elif net in self.stick.joins:
                self.via(x, middle, net, along="x")
                self.via(x, upper[3], net, along="x")
                self.metal2(x, middle, upper[3], net, landing=False)
                d.box("Metal2", x - r.metal2_width / 2, middle - r.via1_size / 2 - r.via1_endcap,
                      x + r.metal2_width / 2, upper[3] + r.via1_size / 2 + r.via1_endcap, net)
            else:
                d.box("Metal1", x - r.contact_size / 2, low, x + r.contact_size / 2, upper[2], net)

    def via(self, x, y, net, along):
        """Via1 with its Metal1 landing; along is the direction of the 0.05 um endcaps"""
        r, d = self.r, self.drawing
        half = r.via1_size / 2
        long, short = half + r.via1_endcap, half + r.via1_in_metal
        d.box("Via1", x - half, y - half, x + half, y + half)
        if along == "x":
            d.box("Metal1", x - long, y - short, x + long, y + short, net)
        else:
            d.box("Metal1", x - short, y - long, x + short, y + long, net)

    def metal2(self, x, pad, track, net, landing=True):
        """Metal2 from a diffusion via up or down to a track, with a pad along x at the track's via"""
        r, d = self.r, self.drawing
        half = r.via1_size / 2
        reach, side = half + r.via1_endcap, half + r.metal2_via1_enclosure
        if track > pad:
            d.box("Metal2", x - r.metal2_width / 2, pad - reach, x + r.metal2_width / 2, track + side, net)
        else:
            d.box("Metal2", x - r.metal2_width / 2, track - side, x + r.metal2_width / 2, pad + reach, net)
        if landing:
            d.box("Metal2", x - reach, track - side, x + reach, track + side, net)

    def track_x(self, index):
        return self.t.tracks.vertical_offset + index * self.t.tracks.vertical_pitch

    def wire(self, wire):
        r, d = self.r, self.drawing
        spans = []
        if self.rule and wire.layer == "metal2":
            self.stick.fail(wire.line, "a Metal2 strap breaks the pin-access rule: the cell's Metal2 stands only on "
                            "vertical tracks, so run the strap on Metal1 or Metal3")
        if self.rule and wire.layer == "metal3" and not any(abs(wire.y - line) < 1e-6 for line in self.metal3_lines()):
            self.stick.fail(wire.line, f"Metal3 at {wire.y} is off the horizontal tracks inside the cell "
                            f"({', '.join(f'{line:g}' for line in self.metal3_lines())})")
        if wire.layer == "poly":
            # An empty gate column under the strap can take the strap's contact
            columns = [int(term["column"]) for term in wire.terms if term["column"] is not None]
            for column in range(min(columns, default=0), max(columns, default=-1) + 1, 2):
                if column not in self.gates:
                    self.gate_spans[(column, wire.net)] = [wire.y - r.poly_width / 2, wire.y + r.poly_width / 2]
        for term in wire.terms:
            if term["track"] is not None:
                x = self.track_x(int(term["track"]))
                if wire.layer != "metal1":
                    self.stick.fail(wire.line, "only a Metal1 wire lands on a routing track")
                along = "y" if term["across"] else "x"
                self.via_landing(x, wire.y, wire.net, along)
                reach = r.via1_size / 2 + (r.via1_in_metal if term["across"] else r.via1_endcap)
                spans.append((x - reach, x + reach))
                continue
            column = int(term["column"])
            if column >= len(self.stick.rows[0].tokens):
                self.stick.fail(wire.line, f"column {column} is past the last column")
            if term["rail"]:
                spans.append(self.rail_term(wire, column))
            elif term["riser"]:
                spans.append(self.riser_term(wire, column, term))
            elif column % 2 == 1:
                spans.append(self.gate_term(wire, column, term))
            else:
                if wire.layer == "poly":
                    self.stick.fail(wire.line, f"a poly wire cannot reach the diffusion of column {column}")
                spans.append(self.diffusion_term(wire, column, term))
        left, right = min(s[0] for s in spans), max(s[1] for s in spans)
        self.spans[wire.line] = (left, right)
        if wire.layer == "metal1":
            # Lengthen a short wire to the least Metal1 area, keeping the landings' height
            pieces = db.Region(db.Box(um(left), um(wire.y - r.metal1_width / 2), um(right), um(wire.y + r.metal1_width / 2)))
            pieces += d.region("Metal1", wire.net) & db.Region(db.Box(um(left), um(wire.y - 0.5), um(right), um(wire.y + 0.5)))
            missing = r.metal1_area - pieces.merged().area() / 1e6
            if missing > 0:
                grow = self.t.snap(missing / r.metal1_width + 2 * self.t.rules.grid)
                room_left, room_right = self.room(wire, left, right)
                toward_left = max(0.0, min(grow / 2, room_left))
                toward_right = max(0.0, min(grow - toward_left, room_right))
                toward_left = grow - toward_right
                left, right = left - toward_left, right + toward_right
        if wire.layer == "metal2":
            side = r.metal2_width / 2
            d.box("Metal2", left, wire.y - side, right, wire.y + side, wire.net)
        elif wire.layer == "metal3":
            side = r.metal3_width / 2
            d.box("Metal3", left, wire.y - side, right, wire.y + side, wire.net)
        elif wire.layer == "poly":
            d.box("GatPoly", left, wire.y - r.poly_width / 2, right, wire.y + r.poly_width / 2)
        else:
            d.box("Metal1", left, wire.y - r.metal1_width / 2, right, wire.y + r.metal1_width / 2, wire.net)
            self.close_notches(wire, spans)

    def room(self, wire, left, right):
        """Free length on each side of a wire, clear of other nets' Metal1 and the cell sides"""
        r, margin = self.r, self.t.edges.metal_to_side
        low, high = wire.y - r.via1_size / 2 - r.via1_in_metal - r.metal1_space, wire.y + r.via1_size / 2 + r.via1_in_metal + r.metal1_space
        room_left, room_right = left - margin, self.width - margin - right
        for name, (x0, y0, x1, y1), owner in self.drawing.shapes:
            if name != "Metal1" or owner == wire.net or y1 <= low or y0 >= high:
                continue
            if x1 <= left:
                room_left = min(room_left, left - x1 - r.metal1_space)
            elif x0 >= right:
                room_right = min(room_right, x0 - right - r.metal1_space)
        return max(0.0, room_left), max(0.0, room_right)

    def close_notches(self, wire, spans):
        """Bridge a landing and a neighbouring term closer than the Metal1 space, at the landing's height"""
        r = self.r
        half = r.via1_size / 2 + r.via1_in_metal
        for term, (low, high) in zip(wire.terms, spans):
            if term["track"] is None or term["across"]:
                continue
            for other, (start, end) in zip(wire.terms, spans):
                if other is term:
                    continue
                if 0 < start - high < r.metal1_space:
                    self.drawing.box("Metal1", high, wire.y - half, start, wire.y + half, wire.net)
                if 0 < low - end < r.metal1_space:
                    self.drawing.box("Metal1", end, wire.y - half, low, wire.y + half, wire.net)

    def via_landing(self, x, y, net, along):
        """Metal1 room for a Via1 from above, on a routing track"""
        r = self.r
        long, short = r.via1_size / 2 + r.via1_endcap, r.via1_size / 2 + r.via1_in_metal
        if along == "x":
            self.drawing.box("Metal1", x - long, y - short, x + long, y + short, net)
        else:
            self.drawing.box("Metal1", x - short, y - long, x + short, y + long, net)

    def gate_term(self, wire, column, term):
        r, d = self.r, self.drawing
        key = (column, wire.net)
        if key not in self.gate_spans:
            self.stick.fail(wire.line, f"column {column} has no gate of {wire.net}")
        if term["metal2"] or wire.layer in ("metal2", "metal3"):
            self.stick.fail(wire.line, "a gate is reached in poly, not Metal2 or Metal3")
        x = self.x(column)
        span = self.gate_spans[key]
        if wire.layer == "poly":
            low, high = min(span[0], wire.y - r.poly_width / 2), max(span[1], wire.y + r.poly_width / 2)
            d.box("GatPoly", x - r.poly_width / 2, low, x + r.poly_width / 2, high)
            return (x - r.poly_width / 2, x + r.poly_width / 2)
        pad = r.contact_size / 2 + r.contact_in_poly
        low, high = min(span[0], wire.y - pad), max(span[1], wire.y + pad)
        d.box("GatPoly", x - r.poly_width / 2, low, x + r.poly_width / 2, high)
        at = self.x(int(term["at"])) if term["at"] is not None else x
        d.box("GatPoly", min(x, at) - pad, wire.y - pad, max(x, at) + pad, wire.y + pad)
        d.box("Cont", at - r.contact_size / 2, wire.y - r.contact_size / 2, at + r.contact_size / 2, wire.y + r.contact_size / 2)
        reach = r.contact_size / 2 + r.metal1_contact_endcap
        d.box("Metal1", at - reach, wire.y - r.contact_size / 2, at + reach, wire.y + r.contact_size / 2, wire.net)
        self.gate_contacts.setdefault((column, wire.net), (at, wire.y))
        return (at - reach, at + reach)

    def riser_term(self, wire, column, term):
        """Metal1 from the wire to the gate's contact, placed mid-band unless an earlier wire placed it"""
        r, t = self.r, self.t
        if wire.layer != "metal1":
            self.stick.fail(wire.line, "only a Metal1 wire rises to a gate contact")
        if column % 2 == 0:
            self.stick.fail(wire.line, f"column {column} is no gate column")
        if (column, wire.net) not in self.gate_contacts:
            middle = t.snap((t.gate_contact.bottom + t.gate_contact.top) / 2)
            self.gate_term(Wire(wire.net, middle, "metal1", [], wire.line), column, term)
        x, y = self.gate_contacts[(column, wire.net)]
        half = r.metal1_width / 2
        self.drawing.box("Metal1", x - half, min(y, wire.y), x + half, max(y, wire.y), wire.net)
        return (x - half, x + half)

    def rail_term(self, wire, column):
        """A drop from the wire to its own rail, beside the devices"""
        r, d, t = self.r, self.drawing, self.t
        if wire.net not in RAILS:
            self.stick.fail(wire.line, f"only VSS and VDD drop to a rail, not {wire.net}")
        x = self.x(column)
        rail = 0 if wire.net == "VSS" else t.row.height
        if wire.layer == "metal1":
            half = r.metal1_width / 2
            d.box("Metal1", x - half, min(rail, wire.y), x + half, max(rail, wire.y), wire.net)
            return (x - half, x + half)
        if wire.layer != "metal2":
            self.stick.fail(wire.line, f"a {wire.layer} wire cannot drop to a rail")
        # Land Metal2 on a Via1 that keeps its half space from the edge, where Metal1 meets the rail
        side = r.via1_size / 2 + r.metal2_via1_enclosure
        land = r.metal2_space / 2 + side
        y = land if wire.net == "VSS" else t.row.height - land
        self.via(x, y, wire.net, along="x")
        self.metal2(x, wire.y, y, wire.net)
        return (x - r.metal2_width / 2, x + r.metal2_width / 2)

    def diffusion_term(self, wire, column, term):
        r, d = self.r, self.drawing
        if term["at"] is not None:
            self.stick.fail(wire.line, "only a gate can be contacted away from its column")
        pads = [(kind, self.pads[(kind, column)]) for kind in ("n", "p", "n2")
                if (kind, column) in self.pads and self.pads[(kind, column)][0] == wire.net]
        if not pads:
            self.stick.fail(wire.line, f"column {column} has no contacted diffusion of {wire.net}")
        kind, (net, low, high, middle) = min(pads, key=lambda item: abs(item[1][3] - wire.y))
        x = self.x(column)
        if wire.layer in ("metal2", "metal3") and not term["metal2"]:
            self.stick.fail(wire.line, f"a {wire.layer} wire reaches column {column} only through Metal2 (write {column}+)")
        if term["metal2"] and self.rule:
            return self.drop(x, middle, wire.y, net, wire.line, "via2" if wire.layer == "metal3" else "via1")
        if term["metal2"]:
            self.via(x, middle, net, along="x")
            if wire.layer == "metal2":
                self.metal2(x, middle, wire.y, net, landing=False)
                return (x - r.metal2_width / 2, x + r.metal2_width / 2)
            if wire.layer == "metal3":
                self.metal2(x, middle, wire.y, net)
                half = r.via2_size / 2
                reach = half + r.via2_endcap
                d.box("Via2", x - half, wire.y - half, x + half, wire.y + half)
                d.box("Metal3", x - reach, wire.y - half - r.via2_in_metal, x + reach, wire.y + half + r.via2_in_metal, net)
                return (x - reach, x + reach)
            self.metal2(x, middle, wire.y, net)
            self.via(x, wire.y, net, along="x")
            return (x - r.via1_size / 2 - r.via1_endcap, x + r.via1_size / 2 + r.via1_endcap)
        half = r.contact_size / 2
        d.box("Metal1", x - half, min(low, wire.y - r.metal1_width / 2), x + half, max(high, wire.y + r.metal1_width / 2), net)
        return (x - half, x + half)

    # Pin-access rule

    def metal3_lines(self):
        pitch, offset = self.t.tracks.horizontal_pitch, self.t.tracks.horizontal_offset
        count = int(round((self.t.row.height - offset) / pitch))
        return [self.t.snap(offset + index * pitch) for index in range(1, count)
                if 0 < offset + index * pitch < self.t.row.height - 1e-9]

    def nearest_track(self, x, net, line):
        pitch, offset = self.t.tracks.vertical_pitch, self.t.tracks.vertical_offset
        index = int(round((x - offset) / pitch))
        jog = abs(self.track_x(index) - x)
        if jog > self.t.pin_access.jog + 1e-9:
            self.stick.fail(line, f"the drop of {net} at x {x:.3f} is {jog:.3f} um from track {index}, more than the "
                            f"{self.t.pin_access.jog} um that its Via1 may jog off the column; shift the columns")
        return index, self.track_x(index)

    def drop(self, x, pad, target, net, line, top):
        """Via1 on the pad, Metal2 along the nearest vertical track, and a Via1 or Via2 at the target"""
        r, d = self.r, self.drawing
        index, track = self.nearest_track(x, net, line)
        end = r.via1_size / 2 + r.via1_endcap
        self.via(track, pad, net, along="y")
        low, high = min(pad, target) - end, max(pad, target) + end
        d.box("Metal2", track - r.metal2_width / 2, low, track + r.metal2_width / 2, high, net)
        self.drops.append([index, net, low, high, line])
        if top == "via1":
            self.via(track, target, net, along="x")
            return (track - end, track + end)
        half2 = r.via2_size / 2
        reach = half2 + r.via2_endcap
        d.box("Via2", track - half2, target - half2, track + half2, target + half2)
        d.box("Metal3", track - reach, target - half2 - r.via2_in_metal, track + reach, target + half2 + r.via2_in_metal, net)
        self.landings.append((index, net, target, line))
        return (track - reach, track + reach)

    def extend_drops(self):
        """Lengthen each short drop to the least Metal2 area, away from its neighbours on the same track"""
        r, t = self.r, self.t
        least = -(-r.metal2_area / r.metal2_width // t.rules.grid) * t.rules.grid
        floor, ceiling = r.metal2_space / 2, t.row.height - r.metal2_space / 2
        for drop in self.drops:
            index, net, low, high, line = drop
            missing = t.snap(least - (high - low))
            if missing <= 1e-9:
                continue
            below, above = low - floor, ceiling - high
            for other in self.drops:
                if other is drop or other[0] != index:
                    continue
                gap = 0 if other[1] == net else r.metal2_space
                if other[3] <= low + 1e-9:
                    below = min(below, low - other[3] - gap)
                elif other[2] >= high - 1e-9:
                    above = min(above, other[2] - high - gap)
            if below + above < missing - 1e-9:
                self.stick.fail(line, f"the drop of {net} on track {index} has no room for the least Metal2 area "
                                f"({r.metal2_area} um2)")
            up = min(above, missing) if above >= below else max(0.0, missing - below)
            down = missing - up
            drop[2], drop[3] = t.snap(low - down), t.snap(high + up)
            x = self.track_x(index)
            self.drawing.box("Metal2", x - r.metal2_width / 2, drop[2], x + r.metal2_width / 2, drop[3], net)

    def own_tracks(self):
        """Vertical tracks that hold the cell's own Metal2, each with the stick lines that put it there"""
        found = {}
        for index, _, _, _, line in self.drops:
            found.setdefault(index, []).append(line)
        return found

    def check_rule(self):
        r, t = self.r, self.t
        metal2 = self.drawing.region("Metal2")
        pitch = t.tracks.vertical_pitch

        # Own Metal2 only as straight lines centred on a track
        for polygon in metal2.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_vtrapezoids):
                box = piece.bbox()
                middle = (box.left + box.right) / 2000
                index = (middle - t.tracks.vertical_offset) / pitch
                if box.width() != um(r.metal2_width) or abs(index - round(index)) > 1e-6:
                    self.stick.fail(self.line_at("Metal2", box), f"Metal2 at {box.left / 1000:.3f},{box.bottom / 1000:.3f} is not a "
                                    f"{r.metal2_width} um line centred on a vertical track")

        # Spacing on Metal2 and Metal3, which neighbouring drops and straps can break
        for layer, space in (("Metal2", r.metal2_space), ("Metal3", r.metal3_space)):
            region = self.drawing.region(layer)
            pairs = region.space_check(um(space))
            if not pairs.is_empty():
                box = next(pairs.each()).bbox()
                self.stick.fail(self.line_at(layer, box), f"{layer} at {box.left / 1000:.3f},{box.bottom / 1000:.3f} "
                                f"is closer than {space} um to other {layer}")
        self.check_channel()
        self.check_access()

    def line_at(self, layer, box):
        """The stick line of the drop or landing nearest a place, for error messages"""
        x = (box.left + box.right) / 2000
        index = int(round((x - self.t.tracks.vertical_offset) / self.t.tracks.vertical_pitch))
        lines = [line for track, _, _, _, line in self.drops if track == index]
        return min(lines) if lines else 1

    def check_channel(self):
        """The Metal1 lines between two nMOS rows must stack into the channel that their pads leave"""
        r, t = self.r, self.t
        lower = [high for (kind, _), (_, _, high, _) in self.pads.items() if kind == "n"]
        upper = [low for (kind, _), (_, low, _, _) in self.pads.items() if kind == "n2"]
        if not upper or not lower:
            return
        bottom, top = max(lower), min(upper)
        left, right, _ = self.stick.step
        levels = {}
        for wire in self.stick.wires:
            start, end = self.spans[wire.line]
            if wire.layer == "metal1" and bottom < wire.y < top and start < right and end > left:
                pin = any(term["track"] is not None or (term["column"] is not None and int(term["column"]) % 2 == 1
                                                       and not term["riser"]) for term in wire.terms)
                height = t.channel.pin_row if pin else t.channel.strap
                levels[wire.y] = (max(height, levels.get(wire.y, (0, 0))[0]), wire.line)
        for x, y in self.gate_contacts.values():
            if bottom < y < top and left < x < right and y not in levels:
                levels[y] = (t.channel.pin_row, self.stick.step[2])
        need = sum(height for height, _ in levels.values()) + (len(levels) + 1) * r.metal1_space
        if need > top - bottom + 1e-9:
            line = max(line for _, line in levels.values())
            rows = ", ".join(f"{y:g}" for y in sorted(levels))
            self.stick.fail(line, f"the channel between the nMOS rows is {top - bottom:.3f} um high, but its "
                            f"{len(levels)} Metal1 lines (at {rows}) need {need:.3f} um")

    def check_access(self):
        """Every signal pin has a Via1 on a free track, two where its Metal1 crosses two free tracks"""
        r, t, d = self.r, self.t, self.drawing
        metal2 = d.region("Metal2")
        reach = um(r.metal2_width / 2 + r.metal2_space)
        free = []
        for index in range(self.tracks):
            x = um(self.track_x(index))
            lane = db.Region(db.Box(x - reach + 1, um(-1), x + reach - 1, um(t.row.height + 1)))
            free.append((lane & metal2).is_empty())
        landings = {index: (net, line) for index, net, _, line in self.landings}
        hops = self.own_tracks()

        # Tracks that the stick file names for a pin stay free
        for wire in self.stick.wires:
            if wire.net not in self.stick.pins or wire.net in RAILS:
                continue
            for term in wire.terms:
                if term["track"] is None:
                    continue
                index = int(term["track"])
                if index >= self.tracks:
                    self.stick.fail(wire.line, f"track {index} is past the cell's last track")
                if index in landings:
                    net, line = landings[index]
                    self.stick.fail(line, f"the Via2 landing of {net} stands on track {index}, which pin {wire.net} "
                                    f"needs (line {wire.line})")
                if index in hops:
                    self.stick.fail(min(hops[index]), f"Metal2 of the cell stands on track {index}, which pin "
                                    f"{wire.net} needs (line {wire.line})")

        pitch = t.pin_access.router_pitch
        heights = [t.snap(k * pitch) for k in range(1, int(t.row.height / pitch + 1e-9) + 1)]
        half, long = um(r.via1_size / 2 + r.via1_in_metal), um(r.via1_size / 2 + r.via1_endcap)
        for net in self.stick.pins:
            if net in RAILS:
                continue
            metal = d.region("Metal1", net)
            others = d.region("Metal1") - metal
            crossed, points = 0, 0
            for index in range(self.tracks):
                if not free[index]:
                    continue
                x = um(self.track_x(index))
                inside = [um(y) for y in heights if metal.interacting(db.Region(db.Box(x - 1, um(y) - 1, x + 1, um(y) + 1))).count()]
                if not inside:
                    continue
                crossed += 1
                clear = False
                for y in inside:
                    for dx, dy in ((long, half), (half, long)):
                        keep = db.Region(db.Box(x - dx, y - dy, x + dx, y + dy)).sized(um(r.metal1_space) - 1)
                        if (keep & others).is_empty():
                            clear = True
                points += clear
            need = 2 if crossed >= 2 else 1
            if points < need:
                if crossed == 0:
                    text = f"pin {net} has no access point: its Metal1 crosses no vertical track free of the cell's Metal2"
                else:
                    text = (f"pin {net} has {points} access point(s) for a Via1, but its Metal1 crosses {crossed} free "
                            f"tracks, so it needs {need}")
                self.stick.fail(self.stick.lines[net], text)

    def tie(self, kind, net, line):
        r, d, t = self.r, self.drawing, self.t
        if kind == "p":
            left, right = t.edges.active_to_side, self.width - t.edges.active_to_side
            bottom, top = t.taps.ptie_bottom, t.taps.ptie_top
            d.box("pSD", 0, t.taps.ptie_psd_bottom, self.width, t.taps.ptie_psd_top)
        else:
            left, right = t.taps.ntie_inset, self.width - t.taps.ntie_inset
            bottom, top = t.taps.ntie_bottom, t.taps.ntie_top
            # Keep the pSD band whole along the cell's edges, with a hole around the tie, so that it meets the
            # bands of the neighbours and of the flipped row wherever they stand.
            margin = t.taps.ntie_psd_margin
            d.box("pSD", 0, t.psd.bottom, self.width, bottom - margin)
            d.box("pSD", 0, top + margin, self.width, t.psd.top)
            d.box("pSD", 0, bottom - margin, left - margin, top + margin)
            d.box("pSD", right + margin, bottom - margin, self.width, top + margin)
        if right - left < r.active_width:
            self.stick.fail(line, "the cell is too narrow for a tie")
        d.box("Activ", left, bottom, right, top)
        usable = (right - left) - 2 * r.contact_in_active
        count = int((usable - r.contact_size) // (r.contact_size + r.contact_space) + 1e-9) + 1
        if count < 1:
            self.stick.fail(line, "the cell is too narrow for a tie contact")
        span = count * r.contact_size + (count - 1) * r.contact_space
        first = (left + right) / 2 - span / 2
        y = (bottom + top) / 2
        for index in range(count):
            low = first + index * (r.contact_size + r.contact_space)
            d.box("Cont", low, y - r.contact_size / 2, low + r.contact_size, y + r.contact_size / 2)
        reach = r.metal1_contact_endcap
        rail = 0 if net == "VSS" else t.row.height
        d.box("Metal1", first - reach, min(rail, y - r.contact_size / 2), first + span + reach,
              max(rail, y + r.contact_size / 2), net)

    def labels(self):
        d = self.drawing
        self.label_points = {}
        blocked = []
        for net in self.stick.pins + self.stick.labels:
            metal = d.region("Metal1", net)
            if metal.is_empty():
                self.stick.fail(self.stick.lines[net], f"net {net} has no Metal1 to label")
            if net in self.stick.pins and net not in RAILS:
                pieces = list(metal.each())
                if len(pieces) > 1 and net not in self.stick.joins:
                    self.stick.fail(self.stick.lines[net], f"pin {net} is in {len(pieces)} Metal1 pieces")
                if not self.rule and not self.accessible(metal):
                    blocked.append(net)
            if net in RAILS:
                rail = um(0 if net == "VSS" else self.t.row.height)
                pieces = [piece for piece in metal.each() if piece.bbox().bottom <= rail <= piece.bbox().top]
            elif net in self.stick.pins:
                pieces = list(metal.each())
            else:
                pieces = [next(metal.each())]
            self.label_points[net] = [(self.inside_point(piece), piece) for piece in pieces]
        if blocked:
            self.stick.fail(self.stick.lines[blocked[0]], f"pins {', '.join(blocked)} have no room for a Via1 on a "
                            "vertical track clear of the cell's Metal2")

    def inside_point(self, polygon):
        """A point well inside the piece, for its label"""
        best = None
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if best is None or box.area() > best.area():
                best = box
        return best.center()

    def accessible(self, metal):
        """A Via1 on a vertical track fits the pin, with room for its Metal2 pad beside the cell's own Metal2"""
        r = self.r
        long, short = r.via1_size / 2 + r.via1_endcap, r.via1_size / 2 + r.via1_in_metal
        pad_x, pad_y = r.metal2_width / 2, r.via1_size / 2 + r.via1_endcap
        metal2 = self.drawing.region("Metal2")
        band = r.metal2_space / 2
        index = 0
        while self.track_x(index) < self.width:
            x = self.track_x(index)
            for polygon in metal.each():
                box = polygon.bbox()
                for y in range(box.bottom, box.top + 1, 5):
                    if not band * 1000 + pad_y * 1000 <= y <= (self.t.row.height - band - pad_y) * 1000:
                        continue
                    pad = db.Region(db.Box(um(x - pad_x - r.metal2_space), y - um(pad_y + r.metal2_space),
                                           um(x + pad_x + r.metal2_space), y + um(pad_y + r.metal2_space)))
                    if not (pad & metal2).is_empty():
                        continue
                    for dx, dy in ((short, long), (long, short)):
                        probe = db.Region(db.Box(um(x - dx), y - um(dy), um(x + dx), y + um(dy)))
                        if (probe - metal).is_empty():
                            return True
            index += 1
        return False

    def bounds(self):
        margin = self.t.edges.metal_to_side
        inner = db.Region(db.Box(um(margin), um(-1), um(self.width - margin), um(self.t.row.height + 1)))
        rails = self.drawing.region("Metal1", "VSS") + self.drawing.region("Metal1", "VDD")
        for layer in ("Metal1", "Metal2", "Metal3"):
            region = self.drawing.region(layer)
            outside = (region - inner) - (rails if layer == "Metal1" else db.Region())
            if layer == "Metal1":
                outside -= db.Region(db.Box(0, um(-self.t.rails.width / 2), um(self.width), um(self.t.rails.width / 2)))
                outside -= db.Region(db.Box(0, um(self.t.row.height - self.t.rails.width / 2), um(self.width),
                                            um(self.t.row.height + self.t.rails.width / 2)))
            if layer in ("Metal2", "Metal3"):
                # Keep Metal2 and Metal3 their half space from the top and bottom edges, where the flipped row has its own
                band = self.r.metal2_space / 2
                outside += region - db.Region(db.Box(um(-1), um(band), um(self.width + 1), um(self.t.row.height - band)))
            if not outside.is_empty():
                box = next(outside.each()).bbox()
                raise StickError(f"{self.stick.path}:1: {layer} at {box.left / 1000:.3f},{box.bottom / 1000:.3f} "
                                 f"leaves a neighbouring cell less than its space")


def write_gds(stick, drawing, template, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(stick.name)
    for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "prBoundary"):
        region = drawing.region(name)
        if not region.is_empty():
            cell.shapes(layout.layer(*template.layer(name))).insert(region)
    pin_layer = layout.layer(*template.layer("Metal1_pin"))
    text_layer = layout.layer(*template.layer("Metal1_text"))
    for net, points in drawing.label_points.items():
        for point, piece in points:
            cell.shapes(text_layer).insert(db.Text(net, db.Trans(point)))
            if net in stick.pins:
                cell.shapes(pin_layer).insert(piece)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def summary(compiler):
    """The vertical tracks that the cell's own Metal2 takes and the Metal3 lines it uses"""
    if not compiler.rule:
        return f"{compiler.stick.name} is drawn before the pin-access rule"
    own = sorted(compiler.own_tracks())
    lines = sorted({wire.y for wire in compiler.stick.wires if wire.layer == "metal3"})
    return (f"{compiler.stick.name} takes {len(own)} of {compiler.tracks} vertical tracks for its own Metal2 "
            f"({' '.join(map(str, own)) or 'none'}) and {len(lines)} Metal3 lines ({' '.join(f'{y:g}' for y in lines) or 'none'})")


def build(path, template, out, report=None):
    stick = parse(path)
    compiler = Compiler(stick, template)
    drawing = compiler.compile()
    drawing.label_points = compiler.label_points
    target = Path(out) / f"{stick.name}.gds"
    write_gds(stick, drawing, template, target)
    if report is not None:
        report.append(summary(compiler))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="compile stick diagrams to GDS")
    parser.add_argument("--out", default=str(template_module.ROOT / "build" / "gds"))
    parser.add_argument("sticks", nargs="+")
    args = parser.parse_args(argv)
    template = template_module.load()
    try:
        for path in args.sticks:
            report = []
            print(f"stick: wrote {build(path, template, args.out, report)}")
            print(f"stick: {report[0]}")
    except (StickError, template_module.TemplateError) as error:
        print(f"stick: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
