"""Figures of the routed block."""

import argparse
import json
import pathlib
import sys

# flow metric of each figure, from OpenROAD-flow-scripts' JSON logs
METRICS = {
    "core_area_um2": ("6_report.json", "finish__design__core__area"),
    "die_area_um2": ("6_report.json", "finish__design__die__area"),
    "utilisation": ("6_report.json", "finish__design__instance__utilization"),
    "cell_area_um2": ("6_report.json", "finish__design__instance__area"),
    "wirelength_um": ("5_2_route.json", "detailedroute__route__wirelength"),
    "vias": ("5_2_route.json", "detailedroute__route__vias"),
    "placed_wirelength_um": ("5_1_grt.json", "globalroute__route__wirelength__estimated"),
    "route_drc_errors": ("5_2_route.json", "detailedroute__route__drc_errors"),
}

PREFIX = "clatchet_"
BUDGET_SECONDS = 6 * 60
MARKERS = ("<!-- block figures: python -m clatchet.block.figures --readme -->", "<!-- end of block figures -->")


class FigureError(Exception):
    pass


def metric(logs, name, key):
    path = pathlib.Path(logs) / name
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FigureError(f"block: cannot read {path}: {error}") from error
    if key not in data:
        raise FigureError(f"block: {path} has no {key}")
    value = data[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FigureError(f"block: {key} in {path} is not a number: {value!r}")
    return value


def flow_seconds(path):
    try:
        text = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise FigureError(f"block: cannot read the flow time {path}: {error}") from error
    if len(text) != 2 or not all(word.isdigit() for word in text):
        raise FigureError(f"block: {path} must hold the flow's seconds and core count")
    return int(text[0]), int(text[1])


def figures(block, counts):
    """Every figure of the block, from its logs and its cell counts."""
    foreign = sorted(cell for cell in counts if not cell.startswith(PREFIX))
    if foreign:
        raise FigureError(f"block: cells from outside the library are placed: {' '.join(foreign)}")
    logs = pathlib.Path(block) / "logs"
    result = {name: metric(logs, *source) for name, source in METRICS.items()}
    result["instances"] = sum(counts.values())
    result["fill_and_tap_instances"] = sum(count for cell, count in counts.items()
                                           if cell.startswith(("clatchet_fill", "clatchet_tap")))
    result["logic_instances"] = result["instances"] - result["fill_and_tap_instances"]
    result["flow_seconds"], result["cores"] = flow_seconds(pathlib.Path(block) / "flow_seconds")
    return result


def table(result, run):
    rows = [
        ("Core area", f"{result['core_area_um2']:.1f} um² (die {result['die_area_um2']:.1f} um²)"),
        ("Utilisation", f"{100 * result['utilisation']:.1f} % (cells and taps, fills excluded)"),
        ("Instances", f"{result['instances']} ({result['logic_instances']} logic, "
                      f"{result['fill_and_tap_instances']} taps and fills)"),
        ("Wirelength", f"{result['wirelength_um']:.0f} um with {result['vias']} vias after detailed routing"),
        ("Flow time", f"{result['flow_seconds']} s on {result['cores']} cores, against a budget of "
                      f"{BUDGET_SECONDS} s"),
    ]
    lines = [MARKERS[0], "", f"The figures below come from {run}.", "", "| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    return "\n".join(lines + ["", MARKERS[1]])


def splice(readme, block):
    start = readme.find(MARKERS[0])
    end = readme.find(MARKERS[1])
    if start < 0 or end < start:
        raise FigureError("block: README has no block figures markers")
    return readme[:start] + block + readme[end + len(MARKERS[1]):]


def main(argv=None):
    from clatchet.block import uses

    parser = argparse.ArgumentParser(description="Figures of the routed block")
    parser.add_argument("--block", default="build/block")
    parser.add_argument("--netlist", default="build/block/cells.v")
    parser.add_argument("--readme", nargs="?", const="README.md")
    parser.add_argument("--run", default="the last run of make block")
    args = parser.parse_args(argv)
    try:
        counts = uses.instances(pathlib.Path(args.netlist).read_text())
        result = figures(args.block, counts)
    except (FigureError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    (pathlib.Path(args.block) / "figures.json").write_text(json.dumps(result, indent=2) + "\n")
    for name, value in result.items():
        print(f"block: {name} = {value}")
    if result["route_drc_errors"]:
        print(f"block: the detailed router left {result['route_drc_errors']} violations", file=sys.stderr)
        return 1
    if args.readme:
        path = pathlib.Path(args.readme)
        path.write_text(splice(path.read_text(), table(result, args.run)))
        print(f"block: figures written into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
