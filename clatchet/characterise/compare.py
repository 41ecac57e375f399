# Comparison with the kit's standard cells

import argparse
import os
import sys

from clatchet.characterise import grid, liberty, library

KIT_LIBERTY = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
OURS = os.path.join("lib", "clatchet_typ_1p20V_25C.lib")

# Nearest kit cell of each clatchet cell; the kit has no tap cell
NEAREST = {
    "clatchet_inv_x1": "sg13g2_inv_1",
    "clatchet_inv_x4": "sg13g2_inv_4",
    "clatchet_buf_x2": "sg13g2_buf_2",
    "clatchet_tiehi": "sg13g2_tiehi",
    "clatchet_tielo": "sg13g2_tielo",
    "clatchet_tap": "sg13g2_fill_1",
    "clatchet_fill_x1": "sg13g2_fill_1",
    "clatchet_fill_x4": "sg13g2_decap_4",
    "clatchet_fill_x16": "sg13g2_decap_8",
}

FIGURES = ("area", "delay", "slew", "capacitance", "leakage", "energy")

# Sequential cells with their data, clock and output pins, and the kit's
# nearest cell with its own; the kit has no C-element, so its row stands alone
SEQUENTIAL = {
    "clatchet_latn_x1": ({"data": "D", "clock": "CK", "output": "Q"},
                         "sg13g2_dllrq_1", {"data": "D", "clock": "GATE_N", "output": "Q"}),
    "clatchet_celem_x1": ({"data": "A", "output": "Y"}, None, None),
}

SEQUENTIAL_FIGURES = ("area", "delay", "clock_delay", "setup", "hold", "width", "leakage", "energy")

FORMATS = {"area": "{:.2f}", "delay": "{:.3f}", "slew": "{:.3f}", "capacitance": "{:.2f}", "leakage": "{:.0f}",
           "energy": "{:.2f}", "clock_delay": "{:.3f}", "setup": "{:.3f}", "hold": "{:.3f}", "width": "{:.3f}"}


class CompareError(ValueError):
    pass


def position(axis, value, name):
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-9:
            return index
    raise CompareError(f"the {name} {value:g} is no grid point of the table ({', '.join(map(str, axis))})")


def lookup(index_1, index_2, values, slew, load, names=("slew", "load")):
    """A table entry at one of its own grid points."""
    row = position(index_1, slew, names[0])
    column = position(index_2, load, names[1])
    return values[row][column]


def one_cell(table, cell):
    found = table.find("cell", cell)
    if len(found) != 1:
        raise CompareError(f"the Liberty holds {len(found)} cells named {cell}, not one")
    return found[0]


def figures(table, cell, slew, load):
    """Area, mean delay and slew, input capacitance, leakage and rise plus fall energy of one cell."""
    group = one_cell(table, cell)
    result = {"area": float(group.attributes["area"]), "leakage": float(group.attributes["cell_leakage_power"])}
    inputs = [pin for pin in group.find("pin") if pin.attributes.get("direction") == "input"]
    if inputs:
        result["capacitance"] = max(float(pin.attributes["capacitance"]) for pin in inputs) * 1e3
    for pin in group.find("pin"):
        timings = pin.find("timing")
        if not timings:
            continue
        timing = timings[0]
        entry = {kind: lookup(*liberty.read_table(timing.one(kind)), slew, load)
                 for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        result["delay"] = (entry["cell_rise"] + entry["cell_fall"]) / 2
        result["slew"] = (entry["rise_transition"] + entry["fall_transition"]) / 2
        power = pin.find("internal_power")[0]
        result["energy"] = sum(lookup(*liberty.read_table(power.one(kind)), slew, load)
                               for kind in ("rise_power", "fall_power")) * 1e3
        break
    return result


def rows(ours, kit, slew=grid.SLEWS[grid.SPECIFY_POINT[0]]):
    found = []
    for cell, nearest in NEAREST.items():
        load = grid.loads(library.drive(cell))[grid.SPECIFY_POINT[1]]
        found.append((cell, nearest, load, figures(ours, cell, slew, load), figures(kit, nearest, slew, load)))
    return found


def one_pin(cell, pin):
    found = cell.find("pin", pin)
    if len(found) != 1:
        raise CompareError(f"{cell.arguments[0]} has {len(found)} pins named {pin}, not one")
    return found[0]


def arc(cell, pin, kind, related, timing_type=None):
    """The one timing or internal_power group of a pin towards its related pin."""
    found = [group for group in one_pin(cell, pin).find(kind)
             if group.attributes.get("related_pin") == related
             and (timing_type is None or group.attributes.get("timing_type", "combinational") == timing_type)]
    if len(found) != 1:
        raise CompareError(f"{cell.arguments[0]} pin {pin} has {len(found)} {timing_type or kind} arcs "
                           f"related to {related}, not one")
    return found[0], f"the {timing_type or kind} arc of {cell.arguments[0]} pin {pin} related to {related}"


def one_table(group, kind, name, axes):
    found = group.find(kind)
    if len(found) != 1:
        raise CompareError(f"{name} has {len(found)} {kind} tables, not one")
    missing = [axis for axis in axes if axis not in found[0].complex]
    if missing:
        raise CompareError(f"the {kind} table of {name} has no {' and no '.join(missing)}")
    return found[0]


def entry(group, kind, name, slew, load, names=("slew", "load")):
    """An entry of a two-dimensional table at one of its grid points."""
    found = one_table(group, kind, name, ("index_1", "index_2", "values"))
    return lookup(*liberty.read_table(found), slew, load, names)


def line_entry(group, kind, name, slew):
    """An entry of a one-dimensional table of the clock slew, such as a pulse width."""
    found = one_table(group, kind, name, ("index_1", "values"))
    try:
        index_1, values = liberty.read_line_table(found)
    except liberty.LibertyError as error:
        raise CompareError(f"{name}: {error}")
    return values[position(index_1, slew, "clock slew")]


def mean_delay(cell, pins, related, timing_type, slew, load):
    timing, name = arc(cell, pins["output"], "timing", related, timing_type)
    return sum(entry(timing, kind, name, slew, load) for kind in ("cell_rise", "cell_fall")) / 2


def sequential_figures(table, cell, pins, slew, load, constraint_slew):
    """Area, delays, setup, hold, pulse width, leakage and data to output energy of one sequential cell."""
    group = one_cell(table, cell)
    missing = [name for name in ("area", "cell_leakage_power") if name not in group.attributes]
    if missing:
        raise CompareError(f"{cell} has no {' and no '.join(missing)}")
    result = {"area": float(group.attributes["area"]), "leakage": float(group.attributes["cell_leakage_power"])}

    # Read the data arc and its energy
    result["delay"] = mean_delay(group, pins, pins["data"], "combinational", slew, load)
    power, name = arc(group, pins["output"], "internal_power", pins["data"])
    result["energy"] = sum(entry(power, kind, name, slew, load) for kind in ("rise_power", "fall_power")) * 1e3
    if "clock" not in pins:
        return result

    # Both latches are transparent while the clock is low, so they open on its
    # falling edge, close on its rising edge and need a least low pulse
    clock = pins["clock"]
    result["clock_delay"] = mean_delay(group, pins, clock, "falling_edge", slew, load)
    for kind in ("setup", "hold"):
        timing, name = arc(group, pins["data"], "timing", clock, f"{kind}_rising")
        result[kind] = max(entry(timing, edge, name, constraint_slew, constraint_slew, ("data slew", "clock slew"))
                           for edge in ("rise_constraint", "fall_constraint"))
    timing, name = arc(group, clock, "timing", clock, "min_pulse_width")
    result["width"] = line_entry(timing, "fall_constraint", name, constraint_slew)
    return result


def sequential_rows(ours, kit, slew=grid.SLEWS[grid.SPECIFY_POINT[0]], constraint_slew=grid.CONSTRAINT_SLEWS[0]):
    found = []
    for cell, (pins, nearest, kit_pins) in SEQUENTIAL.items():
        load = grid.loads(library.drive(cell))[grid.SPECIFY_POINT[1]]
        mine = sequential_figures(ours, cell, pins, slew, load, constraint_slew)
        theirs = sequential_figures(kit, nearest, kit_pins, slew, load, constraint_slew) if nearest else {}
        found.append((cell, nearest or "", mine, theirs))
    return found


def cell_text(name, mine, theirs):
    if name not in mine or name not in theirs:
        return FORMATS[name].format(mine[name]) if name in mine else ""
    ratio = mine[name] / theirs[name] if theirs[name] else None
    text = f"{FORMATS[name].format(mine[name])} / {FORMATS[name].format(theirs[name])}"
    return text + (f" ({ratio:.2f})" if ratio is not None else "")


def table_text(found):
    lines = ["| Cell | Kit cell | Load (pF) | Area (um²) | Delay (ns) | Slew (ns) | Input capacitance (fF) "
             "| Leakage (pW) | Energy (fJ) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, nearest, load, mine, theirs in found:
        shown = f"{load:g}" if "delay" in mine else ""
        lines.append(f"| `{cell}` | {nearest} | {shown} | " + " | ".join(cell_text(name, mine, theirs) for name in FIGURES)
                     + " |")
    return "\n".join(lines) + "\n"


def sequential_text(found):
    lines = ["| Cell | Kit cell | Area (um²) | Data to output (ns) | Clock to output (ns) | Setup (ns) | Hold (ns) "
             "| Pulse width (ns) | Leakage (pW) | Energy (fJ) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, nearest, mine, theirs in found:
        lines.append(f"| `{cell}` | {nearest} | "
                     + " | ".join(cell_text(name, mine, theirs) for name in SEQUENTIAL_FIGURES) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clatchet.characterise.compare",
                                     description="The typical Liberty beside the kit's nearest cells")
    parser.add_argument("--ours", default=OURS)
    options = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("compare: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit_path = os.path.join(root, KIT_LIBERTY)
    try:
        for path in (options.ours, kit_path):
            if not os.path.isfile(path):
                raise CompareError(f"the Liberty {path} is missing")
        ours, kit = liberty.read(options.ours), liberty.read(kit_path)
        text = table_text(rows(ours, kit)) + "\n" + sequential_text(sequential_rows(ours, kit))
        print(text, end="")
    except (CompareError, liberty.LibertyError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
