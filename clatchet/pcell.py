# PCell library of clatchet

import klayout.db as db

from clatchet import template as t
from clatchet.cells import draw_slices
from clatchet.primitives import PRIMITIVES

LIBRARY_NAME = "clatchet"
TECHNOLOGY = "sg13g2"
DEFAULTS = {"W": "0.74u", "nf": "1", "drive": "1"}


def draw_primitive(kind, W="0.74u", nf="1", drive="1"):
    """Drawing of one primitive slice inside its ring, at the slice's natural width."""
    return draw_slices([PRIMITIVES[kind](W=W, nf=nf, drive=drive)])


def draw_inverter(W="0.74u", nf="1", drive="1"):
    return draw_primitive("inverter", W, nf, drive)


class PrimitiveCell(db.PCellDeclarationHelper):
    """One primitive slice; W, nf and drive are strings, as in the kit's own PCells."""

    def __init__(self, kind):
        super().__init__()
        self.kind = kind
        self.param("W", self.TypeString, "NMOS finger width", default=DEFAULTS["W"])
        self.param("nf", self.TypeString, "Fingers", default=DEFAULTS["nf"])
        self.param("drive", self.TypeString, "Drive", default=DEFAULTS["drive"])

    def display_text_impl(self):
        return f"{self.kind} W={self.W} nf={self.nf} drive={self.drive}"

    def produce_impl(self):
        # A bad parameter raises here, before any shape reaches the cell, and
        # KLayout then shows the message as a text on its error layer.
        drawing = draw_primitive(self.kind, self.W, self.nf, self.drive)
        drawing.write(self.layout, self.cell)


def register():
    """Register the library, replacing one registered before, and return it."""
    library = db.Library()
    library.description = "Guard-ringed row cells for IHP SG13G2"
    # Only a layout whose technology is sg13g2 can see the library.
    library.technology = TECHNOLOGY
    library.layout().dbu = t.DBU
    for kind in PRIMITIVES:
        library.layout().register_pcell(kind, PrimitiveCell(kind))
    library.register(LIBRARY_NAME)
    return library
