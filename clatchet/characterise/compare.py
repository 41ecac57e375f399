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


class CompareError(ValueError):
    pass


def lookup(index_1, index_2, values, slew, load):
    """A table entry at one of its own grid points."""
    for axis, value, name in ((index_1, slew, "slew"), (index_2, load, "load")):
        if not any(abs(point - value) <= 1e-9 for point in axis):
            raise CompareError(f"the {name} {value:g} is no grid point of the table ({', '.join(map(str, axis))})")
    row = next(index for index, point in enumerate(index_1) if abs(point - slew) <= 1e-9)
    column = next(index for index, point in enumerate(index_2) if abs(point - load) <= 1e-9)
    return values[row][column]


def figures(table, cell, slew, load):
    """Area, mean delay and slew, input capacitance, leakage and rise plus fall energy of one cell."""
    found = table.find("cell", cell)
    if len(found) != 1:
        raise CompareError(f"the Liberty holds {len(found)} cells named {cell}, not one")
    group = found[0]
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


def cell_text(name, mine, theirs):
    formats = {"area": "{:.2f}", "delay": "{:.3f}", "slew": "{:.3f}", "capacitance": "{:.2f}",
               "leakage": "{:.0f}", "energy": "{:.2f}"}
    if name not in mine or name not in theirs:
        return formats[name].format(mine[name]) if name in mine else ""
    ratio = mine[name] / theirs[name] if theirs[name] else None
    text = f"{formats[name].format(mine[name])} / {formats[name].format(theirs[name])}"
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
        print(table_text(rows(liberty.read(options.ours), liberty.read(kit_path))), end="")
    except (CompareError, liberty.LibertyError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
