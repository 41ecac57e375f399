# Characterisation runs

import argparse
import concurrent.futures
import os
import shutil
import sys
import time

from clatchet.characterise import corners as corner_file
from clatchet.characterise import constraint, decks, grid, liberty, library, logic, ngspice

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
        if self.kind == "sequence":
            sequence = self.context["sequence"]
            return (f"{self.corner.name} {self.cell} {sequence.pin}->{sequence.output or 'no output'} "
                    f"slew {self.context['input_slew']:g} ns")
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


def labelled(name, path):
    """Every storage node of a sequential cell must be a named net on a device of its extracted netlist."""
    nets = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0].upper() in "XM":
                nets.update(word for word in words[1:] if "=" not in word)
    missing = [node for node in library.storage(name) if node not in nets]
    if library.sequential(name) and not library.storage(name):
        raise CharacteriseError(f"{name} names no storage node, so its constraints and leakage cannot be judged")
    if missing:
        raise CharacteriseError(f"the storage node {', '.join(missing)} of {name} is not labelled in {path}, "
                                f"so its constraints cannot be judged")


def plan(names, corners, extracted=EXTRACTED, runs=RUNS):
    """Every deck of the named cells at the given corners."""
    jobs = []
    for corner in corners:
        for name in names:
            path, ports = netlist(name, extracted)
            folder = os.path.join(runs, corner.name, name)
            inputs = library.inputs(name)
            if library.sequential(name):
                jobs += sequential_jobs(name, corner, path, ports, folder)
                continue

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


def sequential_jobs(name, corner, path, ports, folder):
    """Leakage in every state and stored value, and every sequence at every slew."""
    labelled(name, path)
    jobs = []
    states = library.leakage_states(name)
    output = list(library.outputs(name))[0]
    text, names = decks.stored_leakage_deck(name, corner, os.path.abspath(path), ports, states, output,
                                            library.storage(name))
    jobs.append(Job("leakage", name, corner, os.path.join(folder, "leakage"), text, names, states=states,
                    output=output))
    for number, sequence in enumerate(library.sequences(name)):
        # an edge that switches nothing loads the output with the first load only
        loads = grid.loads(library.drive(name)) if sequence.output else grid.loads(library.drive(name))[:1]
        for slew_index, slew in enumerate(grid.SLEWS):
            text, names, timing = decks.sequence_deck(name, corner, os.path.abspath(path), ports, sequence,
                                                      slew, loads)
            deck_folder = os.path.join(folder, f"{sequence.pin}_{sequence.output or 'none'}_{number}_slew{slew_index}")
            jobs.append(Job("sequence", name, corner, deck_folder, text, names, sequence=sequence, number=number,
                            slew=slew_index, input_slew=slew, loads=loads, timing=timing))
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


# Sequential cells

def sequence_figures(job, values, vdd):
    """Delay, slew, energy and input charge of each copy at every measured edge of a sequence deck."""
    sequence = job.context["sequence"]
    figures = {}
    for index in sequence.measured:
        event, slot = sequence.events[index], job.context["timing"]["slots"][index]
        rows = []
        for copy, load in enumerate(job.context["loads"]):
            label = f"{index}_{copy}"
            leakage = -(values[f"leak_before_{label}"] + values[f"leak_after_{label}"]) / 2 * slot["length"] * 1e-9
            energy = (-values[f"supply_{label}"] - leakage) * vdd * 1e12
            if event["output"] == "rise":
                energy -= load * vdd * vdd
            charge = -values[f"input_{label}"] if event["edge"] == "rise" else values[f"input_{label}"]
            row = {"energy": energy, "capacitance": charge / vdd * 1e12}
            if event["output"]:
                row["delay"], row["slew"] = values[f"delay_{label}"] * 1e9, values[f"slew_{label}"] * 1e9
                if row["delay"] <= 0 or row["slew"] <= 0:
                    raise CharacteriseError(f"{job.deck}: copy {copy} gives a delay of {row['delay']:g} ns "
                                            f"and a slew of {row['slew']:g} ns at event {index}")
            rows.append(row)
        figures[index] = {"edge": event["edge"], "output": event["output"], "copies": rows}
    return figures


def leakage_result(name, job, values, vdd):
    """(when, pW) of every state; a state whose output is not the stored value stops the run."""
    found = []
    for copy, (pins, stored) in enumerate(job.context["states"]):
        held = values[f"held_{copy}"]
        if abs(held - (vdd if stored else 0.0)) > grid.BAND * vdd:
            raise CharacteriseError(f"{job.deck}: copy {copy} of {name} settles with {job.context['output']} "
                                    f"at {held:.3f} V, not at the stored {int(stored)}")
        when = logic.when(pins)
        if library.State(name).holds(pins):
            when += "&" + ("" if stored else "!") + job.context["output"]
        found.append((when, values[f"leakage_{copy}"] * 1e12))
    return found


def sequential_result(name, corner, jobs):
    """Leakage, arcs, edge energies and pin capacitances of a sequential cell; constraints follow."""
    entry = library.entry(name)
    result = {"name": name, "area": library.area(name), "footprint": entry["footprint"],
              "state": entry["state"]}
    leakage_job, leakage_values = next((job, values) for job, values in jobs if job.kind == "leakage")
    result["leakage"] = leakage_result(name, leakage_job, leakage_values, corner.vdd)

    loads = grid.loads(library.drive(name))
    by_sequence = {}
    for job, values in jobs:
        if job.kind == "sequence":
            by_sequence.setdefault(job.context["number"], {})[job.context["slew"]] = \
                (job.context["sequence"], sequence_figures(job, values, corner.vdd))

    charges = {pin: {"rise": [], "fall": []} for pin in library.inputs(name)}
    outputs = {pin: {"function": function, "loads": loads, "arcs": []}
               for pin, function in library.outputs(name).items()}
    passive = []
    for number, by_slew in sorted(by_sequence.items()):
        if sorted(by_slew) != list(range(len(grid.SLEWS))):
            raise CharacteriseError(f"{name} sequence {number} lacks a slew")
        sequence = by_slew[0][0]
        for index, figure in by_slew[grid.CAPACITANCE_POINT[0]][1].items():
            charges[sequence.pin][figure["edge"]].append(figure["copies"][0]["capacitance"])
        if sequence.output is None:
            tables = {}
            for index in sequence.measured:
                edge = sequence.events[index]["edge"]
                tables[f"{edge}_power"] = [by_slew[slew][1][index]["copies"][0]["energy"] for slew in sorted(by_slew)]
            passive.append({"pin": sequence.pin, "when": sequence.when, **tables})
            continue
        written = {"pin": sequence.pin, "timing_type": sequence.timing,
                   "timing_sense": {"positive": "positive_unate", "negative": "negative_unate",
                                    "non": "non_unate"}[sequence.sense]}
        for index in sequence.measured:
            out_edge = sequence.events[index]["output"]
            rows = [by_slew[slew][1][index]["copies"] for slew in sorted(by_slew)]
            written[f"cell_{out_edge}"] = [[copy["delay"] for copy in row] for row in rows]
            written[f"{out_edge}_transition"] = [[copy["slew"] for copy in row] for row in rows]
            written[f"{out_edge}_power"] = [[copy["energy"] for copy in row] for row in rows]
        missing = [kind for kind in ("cell_rise", "cell_fall") if kind not in written]
        if missing:
            raise CharacteriseError(f"{name}: the sequence of {sequence.pin} gives no {' or '.join(missing)}")
        outputs[sequence.output]["arcs"].append(written)

    result["inputs"] = {}
    for pin, found in charges.items():
        if not found["rise"] or not found["fall"]:
            raise CharacteriseError(f"{name}: no sequence moves {pin} both ways, so it has no capacitance")
        rise, fall = max(found["rise"]), max(found["fall"])
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{name}: input {pin} draws no charge ({rise:g} pF rising, {fall:g} pF falling)")
        result["inputs"][pin] = {"rise": rise, "fall": fall, "capacitance": logic.worst(rise, fall)}
    result["outputs"] = outputs
    result["passive"] = passive
    return result


def delay_at(result, pin, out_edge, slew, load_index=grid.CONSTRAINT_LOAD):
    """A delay of the cell's own table at a slew of the index."""
    for output in result["outputs"].values():
        for arc in output["arcs"]:
            if arc["pin"] == pin:
                return arc[f"cell_{out_edge}"][grid.SLEWS.index(slew)][load_index]
    raise CharacteriseError(f"{result['name']} has no arc from {pin}")


def constraint_settings(name, corner, result):
    """Every search of a cell at one corner, with the delays that judge its push-out."""
    entry = library.entry(name).get("constraints")
    if entry is None:
        return []
    settings = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for slew in grid.CONSTRAINT_SLEWS:
                references = {None: delay_at(result, entry["data"], edge, slew)} if kind == "setup" else {}
                settings.append(constraint.Setting(name, corner, kind, edge, slew, references))
    for edge in ("rise", "fall"):
        references = {slew: delay_at(result, entry["clock"], edge, slew) for slew in grid.CONSTRAINT_SLEWS}
        settings.append(constraint.Setting(name, corner, "pulse", edge, grid.PREPARE_SLEW, references))
    return settings


def find_constraints(settings, extracted, runs, workers):
    """The value of every search, with the first failure ending the others."""
    processes = ngspice.Processes()
    found = {}

    def one(setting):
        started = time.monotonic()
        path, ports = netlist(setting.name, extracted)
        folder = os.path.join(runs, setting.corner.name, setting.name,
                              f"{setting.kind}_{setting.edge}_slew{grid.SLEWS.index(setting.slew)}")
        values = constraint.search(setting, grid.CONSTRAINT_SLEWS, os.path.abspath(path), ports, folder, processes)
        return values, time.monotonic() - started

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(one, setting): setting for setting in settings}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                setting = futures[future]
                values, seconds = future.result()
                found[id(setting)] = values
                print(f"char  {done:4d}/{len(settings)}  {setting.corner.name} {setting.name} {setting.kind} "
                      f"{setting.data} {setting.edge} slew {setting.slew:g} ns: "
                      + ", ".join(f"{value:.4f}" for value in values) + f" ns  {seconds:.1f} s", flush=True)
        except (ngspice.SimulationError, constraint.ConstraintError) as error:
            processes.stop()
            for pending in futures:
                pending.cancel()
            raise CharacteriseError(str(error))
    return found


def constraint_tables(result, settings, found):
    """Setup and hold tables (data slew by clock slew) for each data edge, and the greatest pulse width."""
    tables = {"setup": {}, "hold": {}}
    pulses = []
    for setting in settings:
        values = found[id(setting)]
        if setting.kind == "pulse":
            pulses.append(values)
            continue
        rows = tables[setting.kind].setdefault(setting.edge, [None] * len(grid.CONSTRAINT_SLEWS))
        rows[grid.CONSTRAINT_SLEWS.index(setting.slew)] = values
    entry = library.entry(result["name"])["constraints"]
    result["constraints"] = {
        "data": entry["data"], "clock": entry["clock"], "closing": entry["closing"],
        "setup": tables["setup"], "hold": tables["hold"],
        "pulse": [constraint.greatest([values[column] for values in pulses])
                  for column in range(len(grid.CONSTRAINT_SLEWS))],
    }


def cores():
    """The cores this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))


def characterise(names, corners, extracted=EXTRACTED, runs=RUNS, out=OUT, workers=None, update=False):
    """Simulate every deck, then write one Liberty file for each corner; nothing is written on a failure.

    With update, the named cells replace their groups in the Liberty files
    already in out, and every other cell there is kept as it is.
    """
    ngspice.kit_files()
    kept = {}
    if update:
        for corner in corners:
            path = os.path.join(out, f"clatchet_{corner.name}.lib")
            if not os.path.isfile(path):
                raise CharacteriseError(f"there is no Liberty {path} to update")
            with open(path) as handle:
                kept[corner.name] = handle.read()
    jobs = plan(names, corners, extracted, runs)
    workers = workers or cores()
    print(f"char  {len(jobs)} decks of {len(names)} cells at {len(corners)} corners on {workers} workers", flush=True)
    done = run_all(jobs, workers)

    results = {}
    for corner in corners:
        for name in names:
            mine = [(job, values) for job, values in done if job.cell == name and job.corner is corner]
            make = sequential_result if library.sequential(name) else cell_result
            results[corner.name, name] = make(name, corner, mine)

    # constraints, judged against the delays just found
    settings = [setting for corner in corners for name in names
                for setting in constraint_settings(name, corner, results[corner.name, name])]
    if settings:
        print(f"char  {len(settings)} constraint searches of {grid.BISECTION_STEPS} steps on {workers} workers",
              flush=True)
        found = find_constraints(settings, extracted, runs, workers)
        for corner in corners:
            for name in names:
                mine = [setting for setting in settings if setting.name == name and setting.corner is corner]
                if mine:
                    constraint_tables(results[corner.name, name], mine, found)

    texts = {}
    for corner in corners:
        texts[corner.name] = liberty.text(corner, [results[corner.name, name] for name in names],
                                          f"the netlists of signoff extract in {extracted}")

    if update:
        texts = {corner_name: liberty.splice(kept[corner_name], text, names) for corner_name, text in texts.items()}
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
    parser.add_argument("--update", action="store_true",
                        help="replace only the named cells in the Liberty files already in --out")
    options = parser.parse_args(argv)
    try:
        names = options.cell or list(library.LIBRARY)
        for name in names:
            library.entry(name)
        corners = corner_file.select(options.corner, options.limits)
        if options.runs and os.path.isdir(options.runs):
            shutil.rmtree(options.runs)
        characterise(names, corners, options.extracted, options.runs, options.out, options.workers, options.update)
    except (CharacteriseError, ngspice.SimulationError, corner_file.CornerError, library.LibraryError,
            logic.FunctionError, grid.GridError, constraint.ConstraintError, liberty.LibertyError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        print("char: nothing was written", file=sys.stderr)
        return 1
    return 0
