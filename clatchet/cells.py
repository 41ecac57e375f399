# Row cells of the library

import math
import os

import klayout.db as db

from clatchet import template as t
from clatchet.drawing import Drawing
from clatchet.primitives import PRIMITIVES
from clatchet.ring import draw_ring

CELLS = {
    "clatchet_inv_x1": {
        "slices": [("inverter", {"W": "0.74u", "nf": "1", "drive": "1"})],
        "ports": ["A", "Y", "VDD", "VSS"],
        "function": "inverter",
    },
    "clatchet_tap": {
        "sites": 1,
        "solid": True,
        "taps": "every",
        "ports": ["VDD", "VSS"],
        "function": "tap",
    },
    "clatchet_fill_x1": {"sites": 1, "solid": True, "taps": "none", "ports": ["VDD", "VSS"], "function": "fill"},
    "clatchet_fill_x4": {"sites": 4, "ports": ["VDD", "VSS"], "function": "fill"},
    "clatchet_fill_x16": {"sites": 16, "ports": ["VDD", "VSS"], "function": "fill"},
}


class CellError(ValueError):
    pass


def slices_of(name):
    spec = CELLS[name]
    return [PRIMITIVES[kind](**params) for kind, params in spec.get("slices", [])]


def required_width(slices, packed):
    """Width in um from the left edge to the right ring closure, slices side by side."""
    edge = 0.0
    for item in slices:
        edge = item.extent(edge, packed) - t.EDGE_TO_ACT
    return edge + t.EDGE_TO_ACT if slices else 0.0


def slice_sites(slices):
    """Least whole number of sites that holds the slices at their natural places."""
    width = required_width(slices, packed=False)
    return max(1, math.ceil(width / t.SITE_WIDTH - 1e-9))


def natural_sites(name):
    spec = CELLS[name]
    if "sites" in spec:
        return spec["sites"]
    return slice_sites(slices_of(name))


def draw(name, sites=None):
    """Drawing of a cell at its natural width, or at a given width in sites."""
    if name not in CELLS:
        raise CellError(f"unknown cell {name!r}")
    spec = CELLS[name]
    inner = {"every": "every", "none": []}.get(spec.get("taps"))
    return draw_slices(slices_of(name), sites, natural=natural_sites(name),
                       solid=spec.get("solid", False), inner_contacts=inner)


def draw_slices(slices, sites=None, natural=None, solid=False, inner_contacts=None):
    """Slices side by side inside both rings.

    Below the natural width the slices are packed to the rule minimum and the
    ring is closed at the given width, so that the kit's DRC decides.
    """
    if natural is None:
        natural = slice_sites(slices)
    if sites is None:
        sites = natural
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise CellError(f"sites = {sites!r} is below one")
    packed = sites < natural
    width = round(sites * t.SITE_WIDTH, 3)
    drawing = Drawing(width)

    # ring and rails
    if inner_contacts == "every":
        inner_contacts = [t.site_centre(index) for index in range(sites)]
    draw_ring(drawing, width, solid=solid, inner_contacts=inner_contacts)

    # slices from left to right
    edge = 0.0
    for item in slices:
        item.draw(drawing, edge, packed=packed)
        edge = item.extent(edge, packed) - t.EDGE_TO_ACT
    return drawing


def write_gds(name, path, sites=None):
    drawing = draw(name, sites)
    layout = db.Layout()
    layout.dbu = t.DBU
    cell = layout.create_cell(name)
    drawing.write(layout, cell)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    return drawing
