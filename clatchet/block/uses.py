# Row cells in the block netlist

import collections
import json
import pathlib
import subprocess
import tempfile
import tomllib

FLOW_VARIABLES = ("TAP_CELL_NAME", "FILL_CELLS")


class NetlistError(ValueError):
    pass


def row_cells(config_path):
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{config_path}: not readable as TOML: {error}") from error

    # take the library's list, whose cells are row cells unless a [[cell]] says otherwise
    library = config.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells:
        raise ValueError(f"{config_path}: no [library] cells list")
    if not all(isinstance(cell, str) and cell for cell in cells):
        raise ValueError(f"{config_path}: [library] cells holds something other than cell names")
    row = dict.fromkeys(cells, True)

    # apply each [[cell]] entry
    entries = config.get("cell", [])
    if not isinstance(entries, list):
        raise ValueError(f"{config_path}: cell must be an array of tables ([[cell]])")
    seen = set()
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise ValueError(f"{config_path}: a [[cell]] entry has no name")
        if name in seen:
            raise ValueError(f"{config_path}: [[cell]] {name} is given twice")
        seen.add(name)
        value = entry.get("row", True)
        if not isinstance(value, bool):
            raise ValueError(f"{config_path}: [[cell]] {name} has row = {value!r}, not true or false")
        row[name] = value

    return [name for name, is_row in row.items() if is_row]


def instances(netlist_text):
    """Instances of each cell master in a flat gate-level netlist, as Yosys reads it."""
    with tempfile.TemporaryDirectory() as folder:
        (pathlib.Path(folder) / "netlist.v").write_text(netlist_text)

        # count the cells with Yosys, which keeps unknown masters as cells of their name
        try:
            done = subprocess.run(["yosys", "-q", "-p", "read_verilog netlist.v; tee -q -o stat.json stat -json"],
                                  cwd=folder, capture_output=True, text=True, timeout=300)
        except FileNotFoundError as error:
            raise NetlistError("yosys is not on PATH") from error
        if done.returncode:
            errors = [line for line in (done.stdout + done.stderr).splitlines() if "ERROR" in line]
            raise NetlistError(errors[0] if errors else f"yosys ended with status {done.returncode}")
        modules = json.loads((pathlib.Path(folder) / "stat.json").read_text())["modules"]

    if len(modules) != 1:
        raise NetlistError(f"the netlist must hold one module, not {len(modules)}")
    counts = collections.Counter(next(iter(modules.values())).get("num_cells_by_type", {}))
    internal = sorted(cell for cell in counts if cell.startswith("$"))
    if internal:
        raise NetlistError(f"not a gate-level netlist: it makes {', '.join(internal)}")
    return counts


def missing(cells, counts):
    return sorted(cell for cell in set(cells) if counts.get(cell, 0) == 0)


def flow_cells(config_path):
    """The tap and fill cells that the flow places, as make reads the block's settings."""
    probe = "print-flow-cells:\n" + "".join(f"\t@echo {name} $({name})\n" for name in FLOW_VARIABLES)
    done = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(config_path), "-f", "-",
                           "print-flow-cells"], input=probe, capture_output=True, text=True, timeout=60)
    if done.returncode:
        raise ValueError(f"{config_path}: make cannot read it: {done.stderr.strip()}")
    values = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines() if line.split()}
    for name in FLOW_VARIABLES:
        if not values.get(name):
            raise ValueError(f"{config_path} sets no {name}")
    if len(values["TAP_CELL_NAME"]) != 1:
        raise ValueError(f"{config_path}: TAP_CELL_NAME must name one cell")
    return set(values["TAP_CELL_NAME"]) | set(values["FILL_CELLS"])


def uncovered(cells, counts, placed):
    """Row cells with no instance in the netlist that the flow does not place either."""
    return [cell for cell in missing(cells, counts) if cell not in placed]
