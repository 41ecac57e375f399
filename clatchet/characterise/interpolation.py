# Table readings between index points against ngspice

import argparse
import os
import sys

from clatchet.characterise import corners as corner_file
from clatchet.characterise import decks, grid, liberty, library, logic, ngspice, run

# Largest relative error of a table reading against ngspice
LIMIT = 0.02

KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
LIBERTY = "lib"
RUNS = os.path.join("build", "interpolation")


class InterpolationError(ValueError):
    pass


class Point:
    """One table reading half-way between index points, beside the simulated figure."""

    def __init__(self, cell, corner, kind, slew, load, simulated, read, place):
        self.cell = cell
        self.corner = corner
        self.kind = kind
        self.slew = slew
        self.load = load
        self.simulated = simulated
        self.read = read
        self.place = place

    @property
    def key(self):
        """The corner, the cell and the slew and load intervals that the point lies in."""
        return f"{self.corner} {self.cell} slew{self.place[0]} load{self.place[1]}"

    @property
    def error(self):
        return relative_error(self.simulated, self.read)

    def __str__(self):
        return (f"{self.corner} {self.cell} {self.kind} slew {self.slew:g} ns load {self.load:g} pF: "
                f"table {self.read:.5f} ns, ngspice {self.simulated:.5f} ns, {self.error * 100:+.2f} %")


def bracket(index, value):
    """The index position just below a value and the share of the way to the next point."""
    if len(index) < 2 or any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise InterpolationError(f"the index {list(index)} does not rise through two points or more")
    if not index[0] <= value <= index[-1]:
        raise InterpolationError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    position = 0
    while value > index[position + 1]:
        position += 1
    return position, (value - index[position]) / (index[position + 1] - index[position])


def reading(index_1, index_2, values, slew, load):
    """Straight-line reading of a table in both indices, as a timing tool makes it."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InterpolationError(f"a table of {[len(row) for row in values]} values does not fill its "
                                 f"{len(index_1)} by {len(index_2)} index")
    row, down = bracket(index_1, slew)
    column, across = bracket(index_2, load)
    near = values[row][column] * (1 - across) + values[row][column + 1] * across
    far = values[row + 1][column] * (1 - across) + values[row + 1][column + 1] * across
    return near * (1 - down) + far * down


def midpoints(index):
    """The points half-way between neighbours of an index."""
    return [(lower + upper) / 2 for lower, upper in zip(index, index[1:])]


def slew_midpoints():
    """Input slews half-way between the slew index points, each moved onto a ramp of whole time steps."""
    return [grid.on_steps(slew) for slew in midpoints(grid.SLEWS)]


def relative_error(simulated, read):
    """How far the table reads from ngspice, as a share of ngspice; positive reads long."""
    if not simulated > 0:
        raise InterpolationError(f"a simulated figure of {simulated:g} ns gives no relative error")
    return read / simulated - 1


def within(simulated, read, limit=LIMIT):
    return abs(relative_error(simulated, read)) <= limit


def worst(points):
    """The point whose table reading lies furthest from ngspice, either way."""
    if not points:
        raise InterpolationError("no point was checked")
    return max(points, key=lambda point: abs(point.error))


def tables(path, cells):
    """The delay and transition tables of one-arc cells in a Liberty file, by cell."""
    try:
        top = liberty.read(path)
    except OSError as error:
        raise InterpolationError(f"the Liberty {path} cannot be read: {error.strerror}")
    except liberty.LibertyError as error:
        raise InterpolationError(f"{path}: {error}")
    found = {}
    for cell in cells:
        try:
            output, = library.outputs(cell)
            timing = top.one("cell", cell).one("pin", output).one("timing")
            found[cell] = {kind: liberty.read_table(timing.one(kind)) for kind in KINDS}
        except (liberty.LibertyError, KeyError, ValueError) as error:
            raise InterpolationError(f"{path}, {cell}: {error}")
    return found


# Decks at the midpoints

def one_arc(cell):
    """The arc and side state of a cell that has exactly one of each."""
    arcs = logic.arcs(library.inputs(cell), library.outputs(cell))
    if len(arcs) != 1 or len(arcs[0].states) != 1:
        raise InterpolationError(f"{cell} has {len(arcs)} arcs and {sum(len(arc.states) for arc in arcs)} side "
                                 "states; the check takes cells of one arc and one side state")
    return arcs[0], arcs[0].states[0]


def checkable(cell):
    """True for a combinational timed cell of one arc and one side state."""
    if not library.timed(cell) or library.sequential(cell):
        return False
    try:
        one_arc(cell)
    except InterpolationError:
        return False
    return True


def plan(cell, corner, netlist, ports, runs):
    """One deck for each slew midpoint, with a copy for each load midpoint."""
    arc, state = one_arc(cell)
    loads = midpoints(grid.loads(library.drive(cell)))
    jobs = []
    for position, slew in enumerate(slew_midpoints()):
        text, names, timing = decks.transition_deck(cell, corner, netlist, ports, arc, state, slew, loads)
        folder = os.path.join(runs, corner.name, cell, f"slew{position}")
        jobs.append(run.Job("transition", cell, corner, folder, text, names, arc=arc, state=0, input_slew=slew,
                            loads=loads, timing=timing, position=position))
    return jobs


def points(results, read):
    """Table readings beside ngspice for every load copy of every job, with the tables of each cell."""
    found = []
    for job, values in results:
        figures = run.transition_figures(job, values, job.corner.vdd)
        for edge in ("rise", "fall"):
            out_edge = figures[edge]["output"]
            for position, (load, copy) in enumerate(zip(job.context["loads"], figures[edge]["copies"])):
                for kind, quantity in ((f"cell_{out_edge}", "delay"), (f"{out_edge}_transition", "slew")):
                    slew = job.context["input_slew"]
                    found.append(Point(job.cell, job.corner.name, kind, slew, load, copy[quantity],
                                       reading(*read[job.cell][kind], slew, load),
                                       (job.context["position"], position)))
    return found


def misses(found, limit=LIMIT):
    """Every point with a reading past the limit, each with its worst reading, in a fixed order."""
    over = {}
    for point in found:
        if not within(point.simulated, point.read, limit):
            over.setdefault(point.key, []).append(point)
    return [worst(points) for _, points in sorted(over.items())]


def misses_text(found, command):
    lines = [f"# Points whose straight-line table reading lies more than {LIMIT * 100:g} % from ngspice,",
             f"# written by {command}", ""]
    for point in misses(found):
        lines += ["[[miss]]", f'point = "{point.key}"', f'kind = "{point.kind}"',
                  f"error_percent = {point.error * 100:.2f}", f"slew = {point.slew:g}", f"load = {point.load:g}", ""]
    return "\n".join(lines)


def liberty_path(folder, corner):
    return os.path.join(folder, f"clatchet_{corner.name}.lib")


def check(cells, corners, folder=LIBERTY, extracted=run.EXTRACTED, runs=RUNS, workers=None):
    """Every midpoint of the named cells at the given corners, simulated and read from the Liberty."""
    ngspice.kit_files()
    read = {corner.name: tables(liberty_path(folder, corner), cells) for corner in corners}
    jobs = []
    for corner in corners:
        for cell in cells:
            path, ports = run.netlist(cell, extracted)
            jobs += plan(cell, corner, os.path.abspath(path), ports, runs)
    print(f"interp  {len(jobs)} decks of {len(cells)} cells at {len(corners)} corners", flush=True)
    results = run.run_all(jobs, workers or run.cores())
    found = []
    for corner in corners:
        found += points([(job, values) for job, values in results if job.corner is corner], read[corner.name])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clatchet.characterise.interpolation",
                                     description="Liberty delays and transitions read half-way between index "
                                                 "points, against ngspice")
    parser.add_argument("--cell", action="append", help="one cell; every one-arc characterised cell when left out")
    parser.add_argument("--corner", action="append", help="one corner; every corner of the limits file when left out")
    parser.add_argument("--limits", default=corner_file.LIMITS, help="the file that defines the corners")
    parser.add_argument("--liberty", default=LIBERTY, help="folder of the Liberty files")
    parser.add_argument("--extracted", default=run.EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores that nproc gives)")
    parser.add_argument("--misses", help="write the points past the limit to this TOML file")
    options = parser.parse_args(argv)
    try:
        cells = options.cell or [name for name in library.LIBRARY if checkable(name)]
        corners = corner_file.select(options.corner, options.limits)
        found = check(cells, corners, options.liberty, options.extracted, options.runs, options.workers)
    except (InterpolationError, run.CharacteriseError, ngspice.SimulationError, corner_file.CornerError,
            library.LibraryError, logic.FunctionError, grid.GridError) as error:
        print(f"interp: error: {error}", file=sys.stderr)
        return 1

    # Report every point past the limit, then the worst
    over = [point for point in found if not within(point.simulated, point.read)]
    for point in sorted(over, key=lambda point: -abs(point.error)):
        print(f"over  {point}")
    print(f"worst {worst(found)}")
    for label, part in (("first load interval", [point for point in found if point.place[1] == 0]),
                        ("other points", [point for point in found if point.place[1] != 0])):
        past = [point for point in part if point in over]
        print(f"interp  {label}: {len(past)} of {len(part)} readings past {LIMIT * 100:g} %"
              + (f", worst {worst(part).error * 100:+.2f} %" if part else ""))
    print(f"interp  {len(found)} readings, {len(over)} past {LIMIT * 100:g} %")

    # Write the points past the limit, with the command that wrote them
    if options.misses:
        command = " ".join(["python -m clatchet.characterise.interpolation"] + (argv or sys.argv[1:]))
        with open(options.misses, "w") as handle:
            handle.write(misses_text(found, command))
        print(f"interp  {len(misses(found))} points written to {options.misses}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
