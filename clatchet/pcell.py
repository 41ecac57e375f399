# PCell library of clatchet

import klayout.db as db

from clatchet import template as t
from clatchet.cells import draw_slices
from clatchet.primitives import Inverter

LIBRARY_NAME = "clatchet"
TECHNOLOGY = "sg13g2"


def draw_inverter(W="0.74u", nf="1", drive="1"):
    """Drawing of one inverter slice inside its ring, at the slice's natural width."""
    return draw_slices([Inverter(W=W, nf=nf, drive=drive)])


class InverterCell(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("W", self.TypeString, "NMOS finger width", default="0.74u")
        self.param("nf", self.TypeString, "Fingers", default="1")
        self.param("drive", self.TypeString, "Drive", default="1")

    def display_text_impl(self):
        return f"inverter W={self.W} nf={self.nf} drive={self.drive}"

    def produce_impl(self):
        # A bad parameter raises here, before any shape reaches the cell, and
        # KLayout then shows the message as a text on its error layer.
        drawing = draw_inverter(self.W, self.nf, self.drive)
        drawing.write(self.layout, self.cell)


def register():
    """Register the library, replacing one registered before, and return it."""
    library = db.Library()
    library.description = "Guard-ringed row cells for IHP SG13G2"
    # Only a layout whose technology is sg13g2 can see the library.
    library.technology = TECHNOLOGY
    library.layout().dbu = t.DBU
    library.layout().register_pcell("inverter", InverterCell())
    library.register(LIBRARY_NAME)
    return library
