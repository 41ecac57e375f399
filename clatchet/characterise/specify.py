# Verilog specify delays from the typical Liberty

import os

from clatchet.characterise import grid, liberty

TYPICAL = os.path.join("lib", "clatchet_typ_1p20V_25C.lib")


class SpecifyError(ValueError):
    pass


def path_delays(library, cell, point=grid.SPECIFY_POINT):
    """(input, output, rise, fall, slew, load) of every timing arc of a cell at one grid point."""
    found = library.find("cell", cell)
    if len(found) != 1:
        raise SpecifyError(f"the Liberty holds {len(found)} cells named {cell}, not one")
    slew_index, load_index = point
    delays = []
    for pin in found[0].find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            figures = {}
            for kind in ("cell_rise", "cell_fall"):
                index_1, index_2, values = liberty.read_table(timing.one(kind))
                figures[kind] = values[slew_index][load_index]
                figures["slew"], figures["load"] = index_1[slew_index], index_2[load_index]
            delays.append((related, pin.arguments[0], figures["cell_rise"], figures["cell_fall"],
                           figures["slew"], figures["load"]))
    return delays


def block(library, cell, source):
    """The lines that stand in for @SPECIFY@ in a cell's Verilog template."""
    delays = path_delays(library, cell)
    if not delays:
        raise SpecifyError(f"{cell} has no timing arc in {source}")
    lines = []
    for related, output, rise, fall, slew, load in delays:
        lines.append(f"    // {source}, input slew {slew:g} ns, load {load:g} pF")
        lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    return lines
