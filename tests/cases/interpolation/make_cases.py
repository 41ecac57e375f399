# Liberty cases of the interpolation check
#
# Run from this folder: python make_cases.py

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.02, 0.06]


def plane(offset, per_slew, per_load):
    return [[offset + per_slew * slew + per_load * load for load in INDEX_2] for slew in INDEX_1]


TABLES = {
    "cell_rise": plane(1, 2, 30),
    "rise_transition": plane(0.5, 1, 20),
    "cell_fall": plane(0.8, 1.5, 25),
    "fall_transition": plane(0.4, 0.9, 18),
}


def number(value):
    return f"{value:.6g}"


def table(kind, values, drop=False, garble=False):
    rows = [", ".join(number(value) for value in row) for row in values]

    # Spoil one entry where the case asks for it
    if drop and kind == "cell_rise":
        rows[1] = ", ".join(number(value) for value in values[1][:2])
    if garble and kind == "cell_fall":
        rows[0] = rows[0].replace(number(values[0][0]), "0.1x", 1)

    lines = [f"        {kind} (delay_3x3) {{",
             f'          index_1 ("{", ".join(number(value) for value in INDEX_1)}");',
             f'          index_2 ("{", ".join(number(value) for value in INDEX_2)}");',
             "          values ( \\"]
    lines += [f'            "{row}"' + (", \\" if position < len(rows) - 1 else " \\")
              for position, row in enumerate(rows)]
    return lines + ["          );", "        }"]


def write(path, title, cell="clatchet_inv_x4", drop=False, garble=False, skip=None):
    lines = [f"/* {title}; written by make_cases.py */", "library (interpolation_case) {", f"  cell ({cell}) {{",
             "    area : 14.52;", "    pin (A) {", '      direction : "input";', "      capacitance : 0.012;", "    }",
             "    pin (Y) {", '      direction : "output";', '      function : "!A";', "      timing () {",
             '        related_pin : "A";', "        timing_sense : negative_unate;"]
    for kind, values in TABLES.items():
        if kind != skip:
            lines += table(kind, values, drop, garble)
    lines += ["      }", "    }", "  }", "}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {path}")


write("good.lib", "interpolation case: planes in slew and load, read exactly between points")
write("missing_entry.lib", "interpolation case: the second row of cell_rise lacks its last entry", drop=True)
write("missing_table.lib", "interpolation case: no fall_transition table", skip="fall_transition")
write("garbled_entry.lib", "interpolation case: an entry of cell_fall is no number", garble=True)
write("missing_cell.lib", "interpolation case: the cell is named clatchet_inv_x1", cell="clatchet_inv_x1")
