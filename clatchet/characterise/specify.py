# Verilog specify delays from the typical Liberty

import os

from clatchet.characterise import grid, liberty

TYPICAL = os.path.join("lib", "clatchet_typ_1p20V_25C.lib")

# Constraint table entry of the specify checks, as indices (data slew, clock slew)
CONSTRAINT_POINT = (1, 1)

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}


class SpecifyError(ValueError):
    pass


def one_cell(library, cell):
    found = library.find("cell", cell)
    if len(found) != 1:
        raise SpecifyError(f"the Liberty holds {len(found)} cells named {cell}, not one")
    return found[0]


def path_delays(library, cell, point=grid.SPECIFY_POINT):
    """(input, output, rise, fall, slew, load, timing type) of every delay arc of a cell at one grid point."""
    slew_index, load_index = point
    delays = []
    for pin in one_cell(library, cell).find("pin"):
        for timing in pin.find("timing"):
            if "cell_rise" not in {group.kind for group in timing.groups}:
                continue
            related = timing.attributes.get("related_pin")
            figures = {}
            for kind in ("cell_rise", "cell_fall"):
                index_1, index_2, values = liberty.read_table(timing.one(kind))
                figures[kind] = values[slew_index][load_index]
                figures["slew"], figures["load"] = index_1[slew_index], index_2[load_index]
            delays.append((related, pin.arguments[0], figures["cell_rise"], figures["cell_fall"],
                           figures["slew"], figures["load"], timing.attributes.get("timing_type", "combinational")))
    return delays


def checks(library, cell, point=CONSTRAINT_POINT):
    """(kind, clock edge, data edge or None, pin, related pin, value, slews) of every setup, hold and width."""
    found = []
    for pin in one_cell(library, cell).find("pin"):
        name = pin.arguments[0]
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "")
            related = timing.attributes.get("related_pin")
            if kind.startswith(("setup_", "hold_")):
                check, closing = kind.split("_")
                clock = "posedge" if closing == "rising" else "negedge"
                for edge in ("rise", "fall"):
                    index_1, index_2, values = liberty.read_table(timing.one(f"{edge}_constraint"))
                    found.append((check, clock, "posedge" if edge == "rise" else "negedge", name, related,
                                  values[point[0]][point[1]], (index_1[point[0]], index_2[point[1]])))
            elif kind == "min_pulse_width":
                for edge in ("rise", "fall"):
                    tables = timing.find(f"{edge}_constraint")
                    if tables:
                        index_1, values = liberty.read_line_table(tables[0])
                        found.append(("width", "posedge" if edge == "rise" else "negedge", None, name, related,
                                      values[point[1]], (index_1[point[1]],)))
    return found


def data_pin(library, cell):
    """The pin whose value a clock edge passes to the output: the data_in of the latch group."""
    groups = one_cell(library, cell).find("latch")
    if len(groups) != 1 or "data_in" not in groups[0].attributes:
        raise SpecifyError(f"{cell} has an edge arc but no latch group with a data_in")
    return groups[0].attributes["data_in"]


def block(library, cell, source):
    """The lines that stand in for @SPECIFY@ in a cell's Verilog template."""
    delays = path_delays(library, cell)
    if not delays:
        raise SpecifyError(f"{cell} has no timing arc in {source}")
    lines = []
    for related, output, rise, fall, slew, load, kind in delays:
        lines.append(f"    // {source}, input slew {slew:g} ns, load {load:g} pF")
        if kind in EDGES:
            data = data_pin(library, cell)
            lines.append(f"    ({EDGES[kind]} {related} => ({output} : {data})) = ({rise:.4f}, {fall:.4f});")
        else:
            lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")

    found = checks(library, cell)
    pairs = {}
    for check, clock, data, pin, related, value, slews in found:
        if check in ("setup", "hold"):
            pairs.setdefault((clock, data, pin, related), {})[check] = (value, slews)
    for (clock, data, pin, related), both in pairs.items():
        if sorted(both) != ["hold", "setup"]:
            raise SpecifyError(f"{cell}: {pin} against {related} has a {' '.join(both)} but not both")
        slews = both["setup"][1]
        lines.append(f"    // {source}, data slew {slews[0]:g} ns, clock slew {slews[1]:g} ns")
        lines.append(f"    $setuphold({clock} {related}, {data} {pin}, {both['setup'][0]:.4f}, {both['hold'][0]:.4f});")
    for check, clock, _, pin, related, value, slews in found:
        if check == "width":
            lines.append(f"    // {source}, clock slew {slews[0]:g} ns")
            lines.append(f"    $width({clock} {pin}, {value:.4f});")
    return lines
