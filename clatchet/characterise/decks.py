# ngspice decks of the characteriser

from clatchet.characterise import grid
from clatchet.characterise.library import RAILS


def subcircuit_ports(path, name):
    """Port order of a subcircuit in a netlist file."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                return words[2:]
    return None


def header(title, corner, netlist):
    return [
        f"* {title}, {corner.name}",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {netlist}",
        f".temp {corner.temperature:g}",
    ]


def instance(copy, name, ports, nodes):
    """One copy of the cell; rails and pins on that copy's own nodes."""
    return f"X{copy} " + " ".join(nodes[port] for port in ports) + f" {name}"


def copy_nodes(copy, ports):
    nodes = {}
    for port in ports:
        nodes[port] = f"{port.lower()}{copy}"
    return nodes


def supplies(copy, nodes, vdd):
    return [f"Vvdd{copy} {nodes['VDD']} 0 {vdd:g}", f"Vvss{copy} {nodes['VSS']} 0 0"]


def control(step, stop, measures, echoes):
    lines = [".control", "set num_threads=1"]
    if stop is None:
        lines.append("op")
    else:
        lines.append(f"tran {step:g}n {stop:.6g}n 0 {step:g}n")
    lines += measures
    lines += [f'echo "clatchet {name} ${echo}"' for name, echo in echoes]
    lines += ["quit", ".endc", ".end", ""]
    return lines


def transition_names(copies):
    names = []
    for copy in range(copies):
        for edge in ("rise", "fall"):
            for quantity in ("delay", "slew", "supply", "input", "leak_before", "leak_after"):
                names.append(f"{quantity}_{edge}_{copy}")
    return names


def transition_deck(name, corner, netlist, ports, arc, state, slew, loads, step=grid.STEP):
    """One input slew and every load, each load on its own copy, the pin rising then falling."""
    vdd = corner.vdd
    ramp = grid.ramp(slew)
    window = grid.window(slew)
    starts = {"rise": grid.LEAD, "fall": grid.LEAD + window}
    stop = 2 * grid.LEAD + 2 * window

    # Refuse a ramp corner between time steps
    for start in starts.values():
        for time in (start, start + ramp):
            grid.whole_steps(time, step)

    title = (f"{name} {arc.pin} to {arc.output}, "
             + (", ".join(f"{pin}={int(value)}" for pin, value in state.items()) or "no side input")
             + f", input slew {slew:g} ns")
    lines = header(title, corner, netlist)

    measures, echoes = [], []
    for copy, load in enumerate(loads):
        nodes = copy_nodes(copy, ports)
        pin, output = nodes[arc.pin], nodes[arc.output]
        lines.append(f"* copy {copy}, load {load:g} pF")
        lines += supplies(copy, nodes, vdd)
        rise, fall = starts["rise"], starts["fall"]
        lines.append(f"Vin{copy} {pin} 0 pwl(0 0 {rise:.6g}n 0 {rise + ramp:.6g}n {vdd:g} "
                     f"{fall:.6g}n {vdd:g} {fall + ramp:.6g}n 0)")
        for side, value in state.items():
            lines.append(f"Vside{copy}{side} {nodes[side]} 0 {vdd if value else 0:g}")
        lines.append(instance(copy, name, ports, nodes))
        lines.append(f"Cload{copy} {output} {nodes['VSS']} {load:g}p")

        # delay, slew, supply and input charge, and leakage on each side of every edge
        for edge, start in starts.items():
            out_edge = arc.output_edge(edge)
            end = start + window
            half = grid.DELAY_THRESHOLD * vdd
            low, high = grid.SLEW_LOW * vdd, grid.SLEW_HIGH * vdd
            first, last = (low, high) if out_edge == "rise" else (high, low)
            label = f"{edge}_{copy}"
            measures += [
                f"meas tran delay_{label} trig v({pin}) val={half:.6g} td={start:.6g}n {edge}=1 "
                f"targ v({output}) val={half:.6g} td={start:.6g}n {out_edge}=1",
                f"meas tran slew_{label} trig v({output}) val={first:.6g} td={start:.6g}n {out_edge}=1 "
                f"targ v({output}) val={last:.6g} td={start:.6g}n {out_edge}=1",
                f"meas tran supply_{label} integ i(Vvdd{copy}) from={start:.6g}n to={end:.6g}n",
                f"meas tran input_{label} integ i(Vin{copy}) from={start:.6g}n to={end:.6g}n",
                f"meas tran leak_before_{label} find i(Vvdd{copy}) at={start - grid.QUIET:.6g}n",
                f"meas tran leak_after_{label} find i(Vvdd{copy}) at={end - grid.QUIET:.6g}n",
            ]
    echoes = [(measure, f"&{measure}") for measure in transition_names(len(loads))]
    lines += control(step, stop, measures, echoes)
    return "\n".join(lines), transition_names(len(loads)), {"starts": starts, "window": window}


def leakage_names(count):
    return [f"leakage_{copy}" for copy in range(count)]


def leakage_deck(name, corner, netlist, ports, states):
    """Supply current at the operating point, one copy for each input state."""
    vdd = corner.vdd
    lines = header(f"{name} leakage in every input state", corner, netlist)
    for copy, state in enumerate(states):
        nodes = copy_nodes(copy, ports)
        lines.append(f"* copy {copy}, " + (", ".join(f"{pin}={int(value)}" for pin, value in state.items())
                                           or "no input"))
        lines += supplies(copy, nodes, vdd)
        for pin, value in state.items():
            lines.append(f"Vin{copy}{pin} {nodes[pin]} 0 {vdd if value else 0:g}")
        lines.append(instance(copy, name, ports, nodes))
    # power of every source of the copy, its inputs' gate leakage included
    measures = []
    for copy, state in enumerate(states):
        terms = [f"{vdd:g} * i(Vvdd{copy})"] + [f"{vdd:g} * i(Vin{copy}{pin})" for pin, value in state.items() if value]
        measures.append(f"let leakage_{copy} = -({' + '.join(terms)})")
    echoes = [(measure, f"&{measure}") for measure in leakage_names(len(states))]
    lines += control(None, None, measures, echoes)
    return "\n".join(lines), leakage_names(len(states))


# Sequential cells

def slots(sequence, slew):
    """Start, ramp and length in ns of each event's slot; measured edges take the table's slew."""
    found, time = [], grid.LEAD
    for index in range(len(sequence.events)):
        if index in sequence.measured:
            found.append({"start": time, "ramp": grid.ramp(slew), "length": grid.window(slew)})
        else:
            found.append({"start": time, "ramp": grid.ramp(grid.PREPARE_SLEW), "length": grid.PREPARE_TIME})
        time += found[-1]["length"]
    return found, time + grid.LEAD


def level_source(name, node, start, events, times, vdd, step):
    """A pwl source that holds its start level and ramps at each of its events."""
    level = vdd if start else 0.0
    points = [(0.0, level)]
    for event, slot in zip(events, times):
        target = vdd if event["level"] else 0.0
        for time in (slot["start"], slot["start"] + slot["ramp"]):
            grid.whole_steps(time, step)
        points += [(slot["start"], level), (slot["start"] + slot["ramp"], target)]
        level = target
    if len(points) == 1:
        return f"{name} {node} 0 {level:g}"
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6g}n {value:g}" for time, value in points) + ")"


def sequence_names(sequence, copies):
    names = []
    for copy in range(copies):
        for index in sequence.measured:
            quantities = ["supply", "input", "leak_before", "leak_after"]
            if sequence.events[index]["output"]:
                quantities = ["delay", "slew"] + quantities
            names += [f"{quantity}_{index}_{copy}" for quantity in quantities]
    return names


def sequence_deck(name, corner, netlist, ports, sequence, slew, loads, step=grid.STEP):
    """One input slew and every load, each on its own copy, through the sequence of one arc."""
    vdd = corner.vdd
    times, stop = slots(sequence, slew)
    title = (f"{name} {sequence.pin} to {sequence.output or 'no output'}, from "
             + ", ".join(f"{pin}={int(value)}" for pin, value in sequence.start.items())
             + f", input slew {slew:g} ns")
    lines = header(title, corner, netlist)

    measures = []
    for copy, load in enumerate(loads):
        nodes = copy_nodes(copy, ports)
        lines.append(f"* copy {copy}, load {load:g} pF")
        lines += supplies(copy, nodes, vdd)
        for pin, start in sequence.start.items():
            mine = [(dict(event, level=event["edge"] == "rise"), slot)
                    for event, slot in zip(sequence.events, times) if event["pin"] == pin]
            source = f"Vin{copy}" if pin == sequence.pin else f"Vside{copy}{pin}"
            lines.append(level_source(source, nodes[pin], start, [event for event, _ in mine],
                                      [slot for _, slot in mine], vdd, step))
        lines.append(instance(copy, name, ports, nodes))
        output = nodes[sequence.loaded]
        lines.append(f"Cload{copy} {output} {nodes['VSS']} {load:g}p")

        # delay and slew where the output switches; charges and leakage at every edge of the pin
        pin = nodes[sequence.pin]
        half = grid.DELAY_THRESHOLD * vdd
        low, high = grid.SLEW_LOW * vdd, grid.SLEW_HIGH * vdd
        for index in sequence.measured:
            event, slot = sequence.events[index], times[index]
            start, end = slot["start"], slot["start"] + slot["length"]
            label = f"{index}_{copy}"
            out_edge = event["output"]
            if out_edge:
                first, last = (low, high) if out_edge == "rise" else (high, low)
                measures += [
                    f"meas tran delay_{label} trig v({pin}) val={half:.6g} td={start:.6g}n {event['edge']}=1 "
                    f"targ v({output}) val={half:.6g} td={start:.6g}n {out_edge}=1",
                    f"meas tran slew_{label} trig v({output}) val={first:.6g} td={start:.6g}n {out_edge}=1 "
                    f"targ v({output}) val={last:.6g} td={start:.6g}n {out_edge}=1",
                ]
            measures += [
                f"meas tran supply_{label} integ i(Vvdd{copy}) from={start:.6g}n to={end:.6g}n",
                f"meas tran input_{label} integ i(Vin{copy}) from={start:.6g}n to={end:.6g}n",
                f"meas tran leak_before_{label} find i(Vvdd{copy}) at={start - grid.QUIET:.6g}n",
                f"meas tran leak_after_{label} find i(Vvdd{copy}) at={end - grid.QUIET:.6g}n",
            ]
    names = sequence_names(sequence, len(loads))
    lines += control(step, stop, measures, [(measure, f"&{measure}") for measure in names])
    return "\n".join(lines), names, {"slots": times}


def stored_leakage_deck(name, corner, netlist, ports, states, output, storage):
    """Supply current at the operating point of each state, the stored value set by node sets."""
    vdd = corner.vdd
    lines = header(f"{name} leakage in every input state and stored value", corner, netlist)
    for copy, (pins, stored) in enumerate(states):
        nodes = copy_nodes(copy, ports)
        lines.append(f"* copy {copy}, " + ", ".join(f"{pin}={int(value)}" for pin, value in pins.items())
                     + f", stored {int(stored)}")
        lines += supplies(copy, nodes, vdd)
        for pin, value in pins.items():
            lines.append(f"Vin{copy}{pin} {nodes[pin]} 0 {vdd if value else 0:g}")
        lines.append(instance(copy, name, ports, nodes))
        held = {nodes[output]: stored}
        held.update({f"x{copy}.{node}": stored == polarity for node, polarity in storage.items()})
        lines.append(".nodeset " + " ".join(f"v({node})={vdd if value else 0:g}" for node, value in held.items()))
    measures = []
    for copy, (pins, _) in enumerate(states):
        terms = [f"{vdd:g} * i(Vvdd{copy})"] + [f"{vdd:g} * i(Vin{copy}{pin})" for pin, value in pins.items() if value]
        measures.append(f"let leakage_{copy} = -({' + '.join(terms)})")
    names = leakage_names(len(states))
    probes = [f"let held_{copy} = v({copy_nodes(copy, ports)[output]})" for copy in range(len(states))]
    held_names = [f"held_{copy}" for copy in range(len(states))]
    lines += control(None, None, measures + probes,
                     [(measure, f"&{measure}") for measure in names + held_names])
    return "\n".join(lines), names + held_names
