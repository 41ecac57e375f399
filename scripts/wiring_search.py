# Wiring search of the DNU latch
#
# Writes cells/clatchet_dnulatn_x1.wiring.toml. Run it from the repository
# root with the project's Python after any change to the slices.

import argparse
import math
import os
import random
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from clatchet import template as t
from clatchet.wiring import (RING_TIE, Element, Net, Plan, check, closure_positions, estimate, measure)

CELL = "clatchet_dnulatn_x1"
OUTPUT = os.path.join(ROOT, "cells", f"{CELL}.wiring.toml")
PORTS = ("D", "CK", "Q")
PAIRS = ((1, 2), (2, 3), (3, 1))

SIZES = [
    ("C-elements", "c_element", "0.44u",
     "a series pair in each half, widened so that the stack drives about three quarters of a 0.3u inverter"),
    ("internal inverters", "inverter", "0.3u",
     "each drives one feedback switch; 0.3u is the narrowest finger whose drain takes a full contact pad"),
    ("clock inverters", "inverter", "0.3u",
     "each drives the two switch gates of its own copy, at the same narrowest full-pad width"),
    ("transmission gates", "transmission_gate", "0.3u",
     "each passes one node whose load is two C-element gates, at the narrowest full-pad width"),
    ("output inverter", "inverter", "0.44u",
     "drives the routed load on Q and loads D3 no more than a C-element input does"),
]


def latch_elements():
    """The 22 elements of figure 2, three copies of each part of a copy."""
    elements = []
    for source, target in (("A", "B"), ("B", "C"), ("C", "D")):
        for index, (first, second) in enumerate(PAIRS, start=1):
            elements.append(Element(f"celement_{target.lower()}{index}", "c_element", "0.44u",
                                    {"A": f"{source}{first}", "B": f"{source}{second}", "Y": f"{target}{index}"}))
    for index in (1, 2, 3):
        elements.append(Element(f"inverter_f{index}", "inverter", "0.3u", {"A": f"D{index}", "Y": f"F{index}"}))
        elements.append(Element(f"feedback_gate{index}", "transmission_gate", "0.3u",
                                {"A": f"F{index}", "B": f"A{index}", "EN": "CK", "ENB": f"NCK{index}"}))
        elements.append(Element(f"input_gate{index}", "transmission_gate", "0.3u",
                                {"A": "D", "B": f"A{index}", "EN": f"NCK{index}", "ENB": "CK"}))
        elements.append(Element(f"clock_inverter{index}", "inverter", "0.3u", {"A": "CK", "Y": f"NCK{index}"}))
    elements.append(Element("output_inverter", "inverter", "0.44u", {"A": "D3", "Y": "Q"}))
    return elements


def usable_tracks(elements):
    """Tracks that every slice passes and whose nets can reach a pin: Metal1 and the middle runs."""
    common = None
    for element in elements:
        passed = set(measure(element.kind, element.width).passes)
        common = passed if common is None else common & passed
    return sorted(name for name in common if name.startswith(("m1.", "middle.")))


def plan_of(order, tracks):
    """Plan of an order, with every net's first and last element read from it."""
    ends = {}
    for element in order:
        for net in element.pins.values():
            first, _ = ends.get(net, (element.name, None))
            ends[net] = (first, element.name)
    nets = {}
    for net, (first, last) in ends.items():
        nets[net] = Net(net, tracks.get(net), first, last, net in PORTS)
    sizes = [{"role": role, "kind": kind, "W": width, "reason": reason} for role, kind, width, reason in SIZES]
    return Plan(CELL, list(order), nets, sizes)


def cost(order, tracks):
    """Conflicts first, then the sum of every element's shortfall against one spare."""
    report = check(plan_of(order, tracks), row=False)
    conflicts = sum(load.conflicts for load in report.loads)
    shortfall = sum(max(0, 1 - load.spare) for load in report.loads)
    return conflicts, shortfall


def anneal(elements, nets, choices, seed, steps):
    generator = random.Random(seed)
    order = list(elements)
    generator.shuffle(order)
    tracks = {net: generator.choice(choices) for net in nets}
    current = cost(order, tracks)
    best = (current, list(order), dict(tracks))
    for step in range(steps):
        temperature = 2.0 * (1 - step / steps) + 0.05
        trial_order, trial_tracks = list(order), dict(tracks)
        move = generator.random()
        if move < 0.35:
            first, second = generator.sample(range(len(order)), 2)
            trial_order[first], trial_order[second] = trial_order[second], trial_order[first]
        elif move < 0.6:
            item = trial_order.pop(generator.randrange(len(trial_order)))
            trial_order.insert(generator.randrange(len(trial_order) + 1), item)
        else:
            trial_tracks[generator.choice(nets)] = generator.choice(choices)
        trial = cost(trial_order, trial_tracks)
        change = (10 * trial[0] + trial[1]) - (10 * current[0] + current[1])
        if change <= 0 or generator.random() < math.exp(-change / temperature):
            order, tracks, current = trial_order, trial_tracks, trial
            if current < best[0]:
                best = (current, list(order), dict(tracks))
    return best


def with_ring_ties(order, tracks):
    """Ring ties as late as the pitch allows, each in the gap before the element that would exceed it."""
    order = list(order)
    count = 0
    while True:
        positions = closure_positions(plan_of(order, tracks))
        gaps = [index for index, ((_, x1), (_, x2)) in enumerate(zip(positions, positions[1:]))
                if x2 - x1 > t.INNER_CONTACT_PITCH + 1e-9]
        if not gaps:
            return order
        start_name, start_x = positions[gaps[0]]
        start = 0
        if start_name.startswith("ring tie "):
            start = next(i for i, item in enumerate(order) if item.name == start_name[len("ring tie "):]) + 1
        count += 1
        tie = Element(f"ring_tie{count}", RING_TIE, None, {})
        chosen = None
        for slot in range(start + 1, len(order)):
            trial = order[:slot] + [tie] + order[slot:]
            x = dict(closure_positions(plan_of(trial, tracks)))[f"ring tie {tie.name}"]
            if x - start_x > t.INNER_CONTACT_PITCH + 1e-9:
                break
            chosen = trial
        if chosen is None:
            raise SystemExit(f"no gap after {start_name} keeps the next ring tie within {t.INNER_CONTACT_PITCH} um")
        order = chosen
        renumber(order)


def renumber(order):
    count = 0
    for item in order:
        if item.kind == RING_TIE:
            count += 1
            item.name = f"ring_tie{count}"


# TOML output

def quoted(value):
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def write(path, plan, summary):
    lines = [f"# Wiring plan of {plan.cell}",
             "#",
             "# Generated by scripts/wiring_search.py, a seeded search over the element",
             "# order and the net tracks, checked against the measured slice capacities.",
             "# Check it with python -m clatchet.wiring.",
             "#"]
    lines += [f"# {line}" for line in summary]
    lines += ["", f"cell = {quoted(plan.cell)}", ""]
    for size in plan.sizes:
        lines += ["[[size]]", f"role = {quoted(size['role'])}", f"kind = {quoted(size['kind'])}",
                  f"W = {quoted(size['W'])}", f"reason = {quoted(size['reason'])}", ""]
    for element in plan.order:
        lines += ["[[element]]", f"name = {quoted(element.name)}", f"kind = {quoted(element.kind)}"]
        if element.kind != RING_TIE:
            pins = ", ".join(f"{pin} = {quoted(net)}" for pin, net in element.pins.items())
            lines += [f"W = {quoted(element.width)}", f"pins = {{ {pins} }}"]
        lines.append("")
    for name in sorted(plan.nets, key=net_key):
        net = plan.nets[name]
        lines.append(f"[nets.{name}]")
        if net.track is not None:
            lines.append(f"track = {quoted(net.track)}")
        lines += [f"from = {quoted(net.first)}", f"to = {quoted(net.last)}"]
        if net.port:
            lines.append("port = true")
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def net_key(name):
    return (name.rstrip("0123456789"), name)


def main():
    parser = argparse.ArgumentParser(description="search the DNU latch's order and tracks")
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--steps", type=int, default=20000)
    parser.add_argument("--out", default=OUTPUT)
    options = parser.parse_args()

    # elements, nets and the tracks a net may take
    elements = latch_elements()
    nets = sorted({net for element in elements for net in element.pins.values()} - {"Q"})
    choices = usable_tracks(elements)
    print(f"{len(elements)} elements, {len(nets)} wired nets, tracks {' '.join(choices)}", flush=True)

    # order and tracks, from several seeds
    best = None
    for seed in range(options.seeds):
        found = anneal(elements, nets, choices, seed, options.steps)
        print(f"seed {seed}: {found[0][0]} conflicts, shortfall {found[0][1]}", flush=True)
        if best is None or found[0] < best[0]:
            best = found
    _, order, tracks = best

    # ring ties, then the whole check
    order = with_ring_ties(order, tracks)
    plan = plan_of(order, tracks)
    report = check(plan)
    sites, width, area, ratio = estimate(plan)
    busiest = report.busiest
    summary = [f"Search: {options.seeds} seeds of {options.steps} steps.",
               f"Result: {len(report.errors)} faults; busiest element {busiest.element}, "
               f"spare {busiest.spare}; {sites} sites."]
    write(options.out, plan, summary)
    print("\n".join(summary))
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
