# Cells that the characteriser writes into the Liberty

from clatchet import template as t
from clatchet.cells import CELLS, natural_sites

RAILS = ("VDD", "VSS")

# Output functions in Liberty syntax, the drive that scales the load index,
# and the footprint. Fills and taps are written with area and leakage only.
LIBRARY = {
    "clatchet_inv_x1": {"outputs": {"Y": "!A"}, "drive": 1, "footprint": "inv"},
    "clatchet_inv_x4": {"outputs": {"Y": "!A"}, "drive": 4, "footprint": "inv"},
    "clatchet_buf_x2": {"outputs": {"Y": "A"}, "drive": 2, "footprint": "buf"},
    "clatchet_tiehi": {"outputs": {"H": "1"}, "footprint": "tiehi"},
    "clatchet_tielo": {"outputs": {"L": "0"}, "footprint": "tielo"},
    "clatchet_tap": {"physical": "tap"},
    "clatchet_fill_x1": {"physical": "filler"},
    "clatchet_fill_x4": {"physical": "decap"},
    "clatchet_fill_x16": {"physical": "decap"},
}


class LibraryError(ValueError):
    pass


def entry(name):
    if name not in LIBRARY:
        raise LibraryError(f"{name} is not a characterised cell; the characteriser knows {', '.join(LIBRARY)}")
    return LIBRARY[name]


def ports(name):
    return CELLS[name]["ports"]


def outputs(name):
    return dict(entry(name).get("outputs", {}))


def inputs(name):
    """Signal pins that are not outputs, in the schematic's order."""
    driven = outputs(name)
    return [port for port in ports(name) if port not in RAILS and port not in driven]


def area(name):
    return round(natural_sites(name) * t.SITE_WIDTH * t.HEIGHT, 4)


def drive(name):
    return entry(name).get("drive", 1)


def timed(name):
    """True for a characterised cell with timing arcs, so with inputs and outputs."""
    return name in LIBRARY and bool(outputs(name)) and bool(inputs(name))
