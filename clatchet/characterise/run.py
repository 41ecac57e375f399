# Characterisation runs

import argparse
import concurrent.futures
import os
import shutil
import sys
import time

from clatchet.characterise import corners as corner_file
from clatchet.characterise import decks, grid, liberty, library, logic, ngspice

EXTRACTED = os.path.join("build", "extracted")
RUNS = os.path.join("build", "char")
OUT = os.path.join("build", "lib")


class CharacteriseError(RuntimeError):
    pass


class Job:
    """One deck: what it simulates, where it runs and the results it must give."""

    def __init__(self, kind, cell, corner, folder, text, names, **context):
        self.kind = kind
        self.cell = cell
        self.corner = corner
        self.deck = os.path.join(folder, "deck.sp")
        self.text = text
        self.names = names
        self.context = context

    @property
    def label(self):
        if self.kind == "leakage":
            return f"{self.corner.name} {self.cell} leakage"
        arc = self.context["arc"]
        return (f"{self.corner.name} {self.cell} {arc.pin}->{arc.output} state {self.context['state']} "
                f"slew {self.context['input_slew']:g} ns")


def netlist(name, extracted):
    path = os.path.join(extracted, f"{name}.spice")
    if not os.path.isfile(path):
        raise CharacteriseError(f"the extracted netlist {path} of {name} is missing; run make extract first")
    ports = decks.subcircuit_ports(path, name)
    if ports is None:
        raise CharacteriseError(f"{path} holds no .subckt {name}")
    if sorted(ports) != sorted(library.ports(name)):
        raise CharacteriseError(f"{name} in {path} has ports {' '.join(ports)}, not {' '.join(library.ports(name))}")
    return path, ports


def plan(names, corners, extracted=EXTRACTED, runs=RUNS):
    """Every deck of the named cells at the given corners."""
    jobs = []
    for corner in corners:
        for name in names:
            path, ports = netlist(name, extracted)
            folder = os.path.join(runs, corner.name, name)
            inputs = library.inputs(name)

            states = logic.input_states(inputs)
            text, names_ = decks.leakage_deck(name, corner, os.path.abspath(path), ports, states)
            jobs.append(Job("leakage", name, corner, os.path.join(folder, "leakage"), text, names_, states=states))

            loads = grid.loads(library.drive(name))
            for arc in logic.arcs(inputs, library.outputs(name)):
                for state_index, state in enumerate(arc.states):
                    for slew_index, slew in enumerate(grid.SLEWS):
                        text, names_, timing = decks.transition_deck(
                            name, corner, os.path.abspath(path), ports, arc, state, slew, loads)
                        deck_folder = os.path.join(folder, f"{arc.pin}_{arc.output}_state{state_index}_slew{slew_index}")
                        jobs.append(Job("transition", name, corner, deck_folder, text, names_, arc=arc,
                                        state=state_index, slew=slew_index, input_slew=slew, loads=loads,
                                        timing=timing))
    return jobs


def simulate(job, processes):
    """Write, run and read one deck."""
    started = time.monotonic()
    ngspice.write(job.deck, job.text)
    values = ngspice.read(ngspice.run(job.deck, processes), job.names, job.deck, job.corner.temperature)
    return values, time.monotonic() - started


def run_all(jobs, workers):
    """Results of every job; the first failure ends every run under way and stops."""
    processes = ngspice.Processes()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(simulate, job, processes): index for index, job in enumerate(jobs)}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                index = futures[future]
                values, seconds = future.result()
                results[index] = values
                print(f"char  {done:4d}/{len(jobs)}  {jobs[index].label}  {seconds:.1f} s", flush=True)
        except ngspice.SimulationError as error:
            processes.stop()
            for pending in futures:
                pending.cancel()
            raise CharacteriseError(str(error))
    return [(job, results[index]) for index, job in enumerate(jobs)]


# Figures from the results

def transition_figures(job, values, vdd):
    """Delay, slew, energy and input charge of each copy, by input edge."""
    arc = job.context["arc"]
    window = job.context["timing"]["window"] * 1e-9
    figures = {}
    for edge in ("rise", "fall"):
        out_edge = arc.output_edge(edge)
        rows = []
        for copy, load in enumerate(job.context["loads"]):
            label = f"{edge}_{copy}"
            supply = -values[f"supply_{label}"]
            leakage = -(values[f"leak_before_{label}"] + values[f"leak_after_{label}"]) / 2 * window
            energy = (supply - leakage) * vdd * 1e12
            if out_edge == "rise":
                energy -= load * vdd * vdd
            charge = -values[f"input_{label}"] if edge == "rise" else values[f"input_{label}"]
            delay, slew = values[f"delay_{label}"] * 1e9, values[f"slew_{label}"] * 1e9
            if delay <= 0 or slew <= 0:
                raise CharacteriseError(f"{job.deck}: copy {copy} gives a {edge} delay of {delay:g} ns "
                                        f"and a slew of {slew:g} ns")
            rows.append({"delay": delay, "slew": slew, "energy": energy, "capacitance": charge / vdd * 1e12})
        figures[edge] = {"output": out_edge, "copies": rows}
    return figures


def cell_result(name, corner, jobs):
    """Everything the Liberty says of one cell at one corner."""
    entry = library.entry(name)
    result = {"name": name, "area": library.area(name)}
    if "physical" in entry:
        result["physical"] = entry["physical"]
    else:
        result["footprint"] = entry["footprint"]

    leakage_job, leakage_values = next((job, values) for job, values in jobs if job.kind == "leakage")
    leakages = []
    for copy, state in enumerate(leakage_job.context["states"]):
        leakages.append((logic.when(state), leakage_values[f"leakage_{copy}"] * 1e12))
    result["leakage"] = leakages

    if "outputs" not in entry:
        return result
    loads = grid.loads(library.drive(name))
    capacitances = {}
    outputs = {pin: {"function": function, "loads": loads, "arcs": []}
               for pin, function in library.outputs(name).items()}
    for arc in logic.arcs(library.inputs(name), library.outputs(name)):
        mine = [(job, values) for job, values in jobs
                if job.kind == "transition" and job.context["arc"].pin == arc.pin
                and job.context["arc"].output == arc.output]
        per_state = {}
        for job, values in mine:
            per_state.setdefault(job.context["state"], {})[job.context["slew"]] = \
                transition_figures(job, values, corner.vdd)
        tables = {kind: [] for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                        "rise_power", "fall_power")}
        for state, by_slew in sorted(per_state.items()):
            if sorted(by_slew) != list(range(len(grid.SLEWS))):
                raise CharacteriseError(f"{name} {arc.pin}->{arc.output} state {state} lacks a slew")
            for edge in ("rise", "fall"):
                out_edge = by_slew[0][edge]["output"]
                tables[f"cell_{out_edge}"].append(
                    [[copy["delay"] for copy in by_slew[slew][edge]["copies"]] for slew in sorted(by_slew)])
                tables[f"{out_edge}_transition"].append(
                    [[copy["slew"] for copy in by_slew[slew][edge]["copies"]] for slew in sorted(by_slew)])
                tables[f"{out_edge}_power"].append(
                    [[copy["energy"] for copy in by_slew[slew][edge]["copies"]] for slew in sorted(by_slew)])

            # pin capacitance at the stated grid point
            slew, load = grid.CAPACITANCE_POINT
            pin = capacitances.setdefault(arc.pin, {"rise": [], "fall": []})
            for edge in ("rise", "fall"):
                pin[edge].append(by_slew[slew][edge]["copies"][load]["capacitance"])

        written = {"pin": arc.pin, "timing_sense": arc.timing_sense}
        written.update({kind: logic.slowest(found) for kind, found in tables.items()})
        outputs[arc.output]["arcs"].append(written)

    result["inputs"] = {}
    for pin in library.inputs(name):
        if pin not in capacitances:
            raise CharacteriseError(f"{name}: input {pin} switches no output, so it has no capacitance")
        rise, fall = max(capacitances[pin]["rise"]), max(capacitances[pin]["fall"])
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{name}: input {pin} draws no charge ({rise:g} pF rising, {fall:g} pF falling)")
        result["inputs"][pin] = {"rise": rise, "fall": fall, "capacitance": logic.worst(rise, fall)}
    result["outputs"] = outputs
    return result


def cores():
    """The cores this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))


def characterise(names, corners, extracted=EXTRACTED, runs=RUNS, out=OUT, workers=None):
    """Simulate every deck, then write one Liberty file for each corner; nothing is written on a failure."""
    ngspice.kit_files()
    jobs = plan(names, corners, extracted, runs)
    workers = workers or cores()
    print(f"char  {len(jobs)} decks of {len(names)} cells at {len(corners)} corners on {workers} workers", flush=True)
    done = run_all(jobs, workers)

    texts = {}
    for corner in corners:
        results = [cell_result(name, corner, [(job, values) for job, values in done
                                              if job.cell == name and job.corner is corner])
                   for name in names]
        texts[corner.name] = liberty.text(corner, results, f"the netlists of signoff extract in {extracted}")

    os.makedirs(out, exist_ok=True)
    written = []
    for corner_name, text in texts.items():
        path = os.path.join(out, f"clatchet_{corner_name}.lib")
        with open(path + ".new", "w") as handle:
            handle.write(text)
        written.append(path)
    for path in written:
        os.replace(path + ".new", path)
        print(f"lib   {path}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clatchet.characterise",
                                     description="Liberty of the clatchet cells from their extracted netlists")
    parser.add_argument("--cell", action="append", help="one cell; every characterised cell when left out")
    parser.add_argument("--corner", action="append", help="one corner; every corner of the limits file when left out")
    parser.add_argument("--limits", default=corner_file.LIMITS, help="the file that defines the corners")
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders")
    parser.add_argument("--out", default=OUT, help="folder of the Liberty files")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores that nproc gives)")
    options = parser.parse_args(argv)
    try:
        names = options.cell or list(library.LIBRARY)
        for name in names:
            library.entry(name)
        corners = corner_file.select(options.corner, options.limits)
        if options.runs and os.path.isdir(options.runs):
            shutil.rmtree(options.runs)
        characterise(names, corners, options.extracted, options.runs, options.out, options.workers)
    except (CharacteriseError, ngspice.SimulationError, corner_file.CornerError, library.LibraryError,
            logic.FunctionError, grid.GridError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        print("char: nothing was written", file=sys.stderr)
        return 1
    return 0
