# Primitive slices

import math
import re

from clatchet import template as t

NUMBER = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*(u|um|n|nm)?\s*$")


class ParameterError(ValueError):
    pass


def parse_width(name, text):
    match = NUMBER.match(str(text))
    if not match:
        raise ParameterError(f"{name} = {text!r} is not a width such as '0.74u'")
    value = float(match.group(1))
    if match.group(2) in ("n", "nm"):
        value /= 1000
    if not t.on_grid(value):
        raise ParameterError(f"{name} = {text!r} is off the {t.GRID * 1000:.0f} nm grid")
    value = t.snap(value)
    if value < t.KIT_MIN_WIDTH:
        raise ParameterError(f"{name} = {text!r} is below the kit minimum of {t.KIT_MIN_WIDTH}u")
    return value


def parse_count(name, text):
    match = re.match(r"^\s*([+-]?[0-9]+)\s*$", str(text))
    if not match:
        raise ParameterError(f"{name} = {text!r} is not a whole number")
    value = int(match.group(1))
    if value < 1:
        raise ParameterError(f"{name} = {text!r} is below one")
    return value


class Mos:
    """One row of fingers in one half of the cell, sharing diffusion."""

    def __init__(self, width, fingers, kind, pitch=None):
        self.width = width
        self.fingers = fingers
        self.kind = kind
        self.dogbone = width < t.STRIP_WIDTH
        self.column_pitch = pitch

    @property
    def contact_offset(self):
        # a narrow finger keeps its wide contact Activ a poly spacing from the gate
        if self.dogbone:
            return t.GATE_LENGTH / 2 + t.GATE_TO_ACT + t.CONT_ACT_ENCLOSURE + t.CONT_SIZE / 2
        return t.SD_CONT_OFFSET

    @property
    def pitch(self):
        if self.column_pitch is not None:
            return self.column_pitch
        return 2 * self.contact_offset

    def span(self):
        return self.fingers * self.pitch + t.STRIP_WIDTH

    def band(self):
        if self.kind == "nmos":
            return t.NMOS_TOP - self.width, t.NMOS_TOP
        return t.PMOS_BOTTOM, t.PMOS_BOTTOM + self.width

    def contacts(self):
        """Contact rows (bottom, top), packed from the edge next to the gate heads."""
        bottom, top = self.band()
        size, space, enclosure = t.CONT_SIZE, t.CONT_SPACE, t.CONT_ACT_ENCLOSURE
        if self.dogbone:
            count = 1
        else:
            count = int(math.floor((self.width - 2 * enclosure - size) / (size + space) + 1e-9)) + 1
        rows = []
        for index in range(count):
            step = index * (size + space)
            if self.kind == "nmos":
                rows.append((top - enclosure - size - step, top - enclosure - step))
            else:
                rows.append((bottom + enclosure + step, bottom + enclosure + size + step))
        return rows

    def draw(self, drawing, x0):
        """Draw the fingers with the first column at x0, columns alternating source and drain."""
        bottom, top = self.band()
        half = t.STRIP_WIDTH / 2
        contact = t.CONT_SIZE / 2
        columns = [x0 + index * self.pitch for index in range(self.fingers + 1)]
        gates = [x0 + (index + 0.5) * self.pitch for index in range(self.fingers)]

        # diffusion
        if self.dogbone:
            wide_bottom, wide_top = (top - t.STRIP_WIDTH, top) if self.kind == "nmos" else (bottom, bottom + t.STRIP_WIDTH)
            drawing.box("Activ", columns[0], bottom, columns[-1], top)
            for x in columns:
                drawing.box("Activ", x - half, wide_bottom, x + half, wide_top)
        else:
            drawing.box("Activ", columns[0] - half, bottom, columns[-1] + half, top)

        # p+ implant
        if self.kind == "pmos":
            drawing.box("pSD", columns[0] - half - t.PSD_PACT_NWELL, bottom - t.PSD_PGATE,
                        columns[-1] + half + t.PSD_PACT_NWELL, top + t.PSD_PGATE)

        # gates and the head bar that joins them
        length = t.GATE_LENGTH / 2
        if self.kind == "nmos":
            gate_bottom, gate_top = bottom - t.GATE_ENDCAP, top + t.GATE_TO_ACT
            bar_bottom = top + t.GATE_TO_ACT
            bar_top = bar_bottom + t.HEAD_SIZE
            head_y = t.NMOS_HEAD_Y
        else:
            gate_bottom, gate_top = bottom - t.GATE_TO_ACT, top + t.GATE_ENDCAP
            bar_top = bottom - t.GATE_TO_ACT
            bar_bottom = bar_top - t.HEAD_SIZE
            head_y = t.PMOS_HEAD_Y
        for x in gates:
            drawing.box("GatPoly", x - length, gate_bottom, x + length, gate_top)
        drawing.box("GatPoly", columns[0] - half, bar_bottom, gates[-1] + length, bar_top)
        drawing.box("Cont", columns[0] - contact, head_y - contact, columns[0] + contact, head_y + contact)

        # source and drain contacts
        rows = self.contacts()
        for x in columns:
            for row_bottom, row_top in rows:
                drawing.box("Cont", x - contact, row_bottom, x + contact, row_top)
        return columns, rows


class Inverter:
    """Inverter slice: NMOS and PMOS rows, gates joined across the middle on Metal1."""

    pins = ("A", "Y")

    def __init__(self, W="0.74u", nf="1", drive="1"):
        self.width = parse_width("W", W)
        self.nf = parse_count("nf", nf)
        self.drive = parse_count("drive", drive)
        pmos_width = t.snap(self.width * t.INVERTER_RATIO)
        if not self.fits(self.width):
            raise ParameterError(f"W = {W!r} is above the row's largest inverter width of {self.largest_width()}u")
        fingers = self.nf * self.drive

        # both halves share their columns, at the wider pitch of the two
        pitch = max(Mos(self.width, 1, "nmos").pitch, Mos(pmos_width, 1, "pmos").pitch)
        self.nmos = Mos(self.width, fingers, "nmos", pitch)
        self.pmos = Mos(pmos_width, fingers, "pmos", pitch)

    @staticmethod
    def fits(width):
        return width <= t.NMOS_MAX_WIDTH and t.snap(width * t.INVERTER_RATIO) <= t.PMOS_MAX_WIDTH

    @classmethod
    def largest_width(cls):
        width = t.NMOS_MAX_WIDTH
        while not cls.fits(width):
            width = t.snap(width - t.GRID)
        return width

    def span(self):
        return max(self.nmos.span(), self.pmos.span())

    def first_column(self, left, packed):
        """Column 0 sits on a site centre so that A lands on a Metal2 track, unless packed."""
        lowest = left + t.EDGE_TO_ACT + t.STRIP_WIDTH / 2
        if packed:
            return lowest
        site = math.ceil((lowest - t.SITE_WIDTH / 2) / t.SITE_WIDTH - 1e-9)
        return t.site_centre(site)

    def extent(self, left, packed):
        """Right edge that the cell needs, from a slice placed at left."""
        x0 = self.first_column(left, packed)
        return x0 - t.STRIP_WIDTH / 2 + self.span() + t.EDGE_TO_ACT

    def draw(self, drawing, left, packed=False):
        x0 = self.first_column(left, packed)
        strap = t.STRAP_WIDTH / 2
        columns, nmos_rows = self.nmos.draw(drawing, x0)
        _, pmos_rows = self.pmos.draw(drawing, x0)
        sources = columns[0::2]
        drains = columns[1::2]

        # input strap between the two gate heads
        contact = t.CONT_SIZE / 2
        drawing.box("Metal1", x0 - strap, t.NMOS_HEAD_Y - contact, x0 + strap, t.PMOS_HEAD_Y + contact, net="A")
        drawing.label("A", x0, t.track_y(5))

        # source straps to the rails
        for x in sources:
            drawing.box("Metal1", x - strap, 0, x + strap, max(top for _, top in nmos_rows), net="VSS")
            drawing.box("Metal1", x - strap, min(bottom for bottom, _ in pmos_rows), x + strap, t.HEIGHT, net="VDD")

        # drain straps across the middle
        low = min(bottom for bottom, _ in nmos_rows)
        high = max(top for _, top in pmos_rows)
        for x in drains:
            drawing.box("Metal1", x - strap, low, x + strap, high, net="Y")
        track = t.track_y(6)
        if len(drains) > 1:
            drawing.box("Metal1", drains[0], track - strap, drains[-1], track + strap, net="Y")

        # landing for a Via1 on the next Metal2 track
        if not packed:
            via = t.VIA1_SIZE / 2
            x = x0 + t.SITE_WIDTH
            drawing.box("Metal1", x - via - t.VIA1_ENCLOSURE, track - via - t.VIA1_ENDCAP,
                        drains[0] + strap, track + via + t.VIA1_ENDCAP, net="Y")
            drawing.label("Y", x, track)
        else:
            drawing.label("Y", drains[0], track)


PRIMITIVES = {"inverter": Inverter}
