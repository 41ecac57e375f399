# Wiring search of the DNU latch

import argparse
import math
import multiprocessing
import os
import random
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from clatchet import template as t
from clatchet.cells import required_width
from clatchet.wiring import (RING_TIE, load, TRACK, Element, Net, Piece, Plan, Segment, build_slice, check, element_load,
                             estimate, measure, reach_or_reason)

CELL = "clatchet_dnulatn_x1"
OUTPUT = os.path.join(ROOT, "cells", f"{CELL}.wiring.toml")
PORTS = ("D", "CK", "Q")
PAIRS = ((1, 2), (2, 3), (3, 1))
INNER_TIE = ("The PMOS sources tie to the inner ntap strip and the NMOS sources to the inner ptap strip, at "
             "0.17 um more width than outer ties, so both fields pass runs that reach the gates of their half. "
             "The option takes one unit, and the ring ties of the row keep the strips' source current within "
             "5 um of a closure.")
INNER = {"pmos_tie": "inner", "nmos_tie": "inner"}

SIZES = [
    ("C-elements", "c_element", "0.44u", INNER,
     "Two devices in series in each half, so it is wider than the 0.3u inverters "
     "(its NMOS stack drives 0.73 of theirs). " + INNER_TIE),
    ("internal inverters", "inverter", "0.3u", INNER,
     "Each drives one feedback switch, at the narrowest finger whose drain needs no dogbone pad. " + INNER_TIE),
    ("clock inverters", "inverter", "0.3u", INNER,
     "Each drives the two switch gates of its own copy, at the same narrowest finger without a dogbone pad. "
     + INNER_TIE),
    ("transmission gates", "transmission_gate", "0.3u", None,
     "Each passes a node loaded by two C-element inputs, at the narrowest finger without a dogbone pad. "
     "It has no ties, so both of its fields pass runs as drawn."),
    ("output inverter", "inverter", "0.44u", INNER,
     "Drives the routed load on Q, so it is wider than the internal inverters, "
     "and its NMOS gate matches a C-element input. " + INNER_TIE),
]


def size_ties():
    """(pmos_tie, nmos_tie) of each kind and W in SIZES."""
    ties = {}
    for _, kind, width, options, _ in SIZES:
        options = options or {}
        tie = tuple(options.get(name, "outer") for name in ("pmos_tie", "nmos_tie"))
        if ties.setdefault((kind, width), tie) != tie:
            raise SystemExit(f"the sizes give {kind} at {width} two sets of ties")
    return ties


TIES = size_ties()

# Forms of ring tie: closures in both halves first, then a Metal1 strap in one half or both
FORMS = ((), ("nmos",), ("pmos",), ("nmos", "pmos"))
FORM_PASSES = {form: set(measure(RING_TIE, None, form).passes) for form in FORMS}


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


def measured(element):
    return measure(element.kind, element.width, TIES[(element.kind, element.width)])


def usable_tracks(elements):
    """Every track or run that some slice of the latch passes."""
    names = set()
    for element in elements:
        names |= set(measured(element).passes)
    family_order = {"m1": 0, "middle": 1, "pfield": 2, "nfield": 3}
    return sorted(names, key=lambda name: (family_order[TRACK.match(name).group(1)], int(name.split(".")[1])))


def field(track):
    return track.startswith(("nfield.", "pfield."))


# Ring ties

class Widths:
    """Spans of the latch's slices and the joints between them, measured on rows of one and two slices.

    The row's width is taken as the sum of the spans and joints, and
    check_sums compares that sum with a few drawn rows before the search
    relies on it.
    """

    def __init__(self, elements):
        self.placed = {}
        self.slices = {}
        for element in elements:
            key = (element.kind, element.width)
            self.slices[key] = build_slice(element.kind, element.width, TIES[key])
        self.slices[RING_TIE] = build_slice(RING_TIE, None)
        self.span = {key: self.row_span([item]) for key, item in self.slices.items()}
        self.joint = {(a, b): self.row_span([self.slices[a], self.slices[b]]) - self.span[a] - self.span[b]
                      for a in self.slices for b in self.slices}

    @staticmethod
    def row_span(items):
        return required_width(items) - 2 * t.EDGE_TO_ACT

    def key(self, element):
        return RING_TIE if element.kind == RING_TIE else (element.kind, element.width)

    def ties(self, order, cuts):
        """Ring tie slots of an order, remembered for the search's repeated orders."""
        key = (tuple(element.name for element in order), tuple(cuts))
        if key not in self.placed:
            if len(self.placed) > 100000:
                self.placed.clear()
            self.placed[key] = place_ring_ties(order, cuts, self)
        return self.placed[key]

    def sum_span(self, keys):
        return sum(self.span[key] for key in keys) + sum(self.joint[pair] for pair in zip(keys, keys[1:]))

    def check_sums(self, elements, seed=0):
        generator = random.Random(seed)
        for count in (3, 9, 17):
            trial = generator.sample(elements, count)
            trial.insert(count // 2, Element("tie", RING_TIE))
            keys = [self.key(element) for element in trial]
            drawn = self.row_span([self.slices[key] for key in keys])
            if abs(drawn - self.sum_span(keys)) > 1e-6:
                raise SystemExit(f"row of {count + 1} slices spans {drawn:.4f} um, not the {self.sum_span(keys):.4f} "
                                 f"um that its slices and joints add up to, so the ring tie placement cannot use them")


def place_ring_ties(order, cuts, widths):
    """Slots of the ring ties, each slot k before order[k], with the fewest field pieces cut, then the fewest ties.

    cuts[k] counts the field pieces that a ring tie in slot k would cut.
    Closure positions follow closure_positions, from the measured spans and
    joints. Counts up to two above the least that keeps the pitch are tried.
    The result is (slots, pieces cut), or (None, None) when no set of ties
    keeps every closure within the pitch.
    """
    keys = [widths.key(element) for element in order]
    count = len(keys)
    tie = RING_TIE
    right = [0.0] * (count + 1)
    for k in range(1, count + 1):
        right[k] = right[k - 1] + widths.span[keys[k - 1]] + (widths.joint[(keys[k - 2], keys[k - 1])] if k > 1 else 0)
    base = right[count]
    extra = {k: widths.joint[(keys[k - 1], tie)] + widths.span[tie] + widths.joint[(tie, keys[k])]
             - widths.joint[(keys[k - 1], keys[k])] for k in range(1, count)}
    offset = {k: right[k] + widths.joint[(keys[k - 1], tie)] + widths.span[tie] / 2 for k in range(1, count)}
    pitch = t.INNER_CONTACT_PITCH + 1e-9
    least = max(0, math.ceil((base + 2 * t.EDGE_TO_ACT) / t.INNER_CONTACT_PITCH) - 1)
    found = None
    feasible = None
    for ties in range(least, count):
        if found is not None and (found[1] == 0 or ties > feasible + 2):
            break
        largest = max(extra.values()) if extra else 0.0
        for guess in sorted({round(ties * value, 4) for value in extra.values()} | {round(ties * largest, 4)}):
            slots = best_slots(count, ties, guess, base, offset, extra, cuts, pitch)
            if slots is None:
                continue
            total = base + sum(extra[k] for k in slots)
            positions = closure_xs(total, slots, offset, extra)
            if all(b - a <= pitch for a, b in zip(positions, positions[1:])):
                pieces = sum(cuts[k] for k in slots)
                feasible = ties if feasible is None else feasible
                if found is None or pieces < found[1]:
                    found = (slots, pieces)
    return found or (None, None)


def row_frame(total):
    """Left edge of the first slice and the cell width for a row of the given span."""
    required = total + 2 * t.EDGE_TO_ACT
    sites = max(1, math.ceil(required / t.SITE_WIDTH - 1e-9))
    width = sites * t.SITE_WIDTH
    left = t.EDGE_TO_ACT + math.floor((width - required) / 2 / t.GRID + 1e-9) * t.GRID
    return left, width


def closure_xs(total, slots, offset, extra):
    left, width = row_frame(total)
    xs = [t.CLOSURE_WIDTH / 2]
    added = 0.0
    for k in slots:
        xs.append(left + offset[k] + added)
        added += extra[k]
    xs.append(width - t.CLOSURE_WIDTH / 2)
    return xs


def best_slots(count, ties, guess, base, offset, extra, cuts, pitch):
    """Dynamic programme over the slots for a number of ties, with the row's added width taken as guess."""
    left, width = row_frame(base + guess)
    if ties == 0:
        return [] if width - t.CLOSURE_WIDTH <= pitch else None
    slots = list(range(1, count))
    best = {}
    for k in slots:
        if left + offset[k] - t.CLOSURE_WIDTH / 2 <= pitch:
            best[(1, k)] = (cuts[k], [k])
    for number in range(2, ties + 1):
        for k in slots:
            choice = None
            for j in range(k - 1, 0, -1):
                if offset[k] - offset[j] > pitch:
                    break
                if (number - 1, j) not in best or offset[k] + extra[j] - offset[j] > pitch:
                    continue
                value = best[(number - 1, j)]
                if choice is None or value[0] < choice[0]:
                    choice = value
            if choice is not None:
                best[(number, k)] = (choice[0] + cuts[k], choice[1] + [k])
    final = None
    for k in slots:
        if (ties, k) not in best:
            continue
        last_x = left + offset[k] + guess - extra[k]
        if width - t.CLOSURE_WIDTH / 2 - last_x > pitch:
            continue
        if final is None or best[(ties, k)][0] < final[0]:
            final = best[(ties, k)]
    return None if final is None else final[1]


# Plans

def pieces_of(order, wiring):
    """Segments of every net as (track, first, last) positions in an order without ring ties."""
    positions = {element.name: k for k, element in enumerate(order)}
    touched = {}
    for k, element in enumerate(order):
        for net in element.pins.values():
            touched.setdefault(net, []).append(k)
    result = {}
    for net, (base, junctions) in wiring.items():
        spots = touched[net]
        first, last = spots[0], spots[-1]
        inner = sorted((positions[name], track) for name, track in junctions.items()
                       if first < positions[name] < last)
        parts = [[base, first, None]]
        for k, track in inner:
            if track == parts[-1][0]:
                continue
            parts[-1][2] = k
            parts.append([track, k, None])
        parts[-1][2] = last
        result[net] = [tuple(part) for part in parts]
    return result


def tie_forms(pieces, count):
    """Pieces that a ring tie in each slot would cut, and the form of tie that cuts the fewest there.

    A piece from element low to element high passes every slot from low + 1
    to high. Of the forms that cut equally few, the first in FORMS is taken.
    """
    over = [[] for _ in range(count + 1)]
    for parts in pieces.values():
        for track, low, high in parts:
            for k in range(low + 1, high + 1):
                over[k].append(track)
    cuts, forms = [], []
    for tracks in over:
        found = min((sum(1 for track in tracks if track not in FORM_PASSES[form]), number, form)
                    for number, form in enumerate(FORMS))
        cuts.append(found[0])
        forms.append(found[2])
    return cuts, forms


def tie_slots(order, wiring, widths):
    """Pieces of every net, the ring tie slots of the order with the form of each, and 1 when no slots keep
    the pitch."""
    pieces = pieces_of(order, wiring)
    cuts, forms = tie_forms(pieces, len(order))
    slots, _ = widths.ties(order, cuts)
    if slots is None:
        return pieces, {}, 1
    return pieces, {k: forms[k] for k in slots}, 0


def build_plan(order, wiring, widths):
    """Plan of an order with its ring ties placed, and the ring tie fault count (0 when the pitch holds)."""
    pieces, slots, tie_fault = tie_slots(order, wiring, widths)
    full = []
    number = 0
    for k, element in enumerate(order):
        if k in slots:
            number += 1
            full.append(Element(f"ring_tie{number}", RING_TIE, None, {}, slots[k]))
        full.append(element)
    names = [element.name for element in order]
    nets = {}
    for net, parts in pieces.items():
        first, last = names[parts[0][1]], names[parts[-1][2]]
        if len(parts) == 1:
            nets[net] = Net(net, parts[0][0], first, last, net in PORTS)
        else:
            segments = [Segment(track, names[low], names[high]) for track, low, high in parts]
            nets[net] = Net(net, None, first, last, net in PORTS, segments)
    nets["Q"] = Net("Q", None, "output_inverter", "output_inverter", True)
    sizes = []
    for role, kind, width, options, reason in SIZES:
        size = {"role": role, "kind": kind, "W": width}
        size.update(options or {})
        size["reason"] = reason
        sizes.append(size)
    return Plan(CELL, full, nets, sizes), tie_fault


class Loads:
    """Conflicts and spare of each element for the pieces over it, kept for the layouts that recur."""

    def __init__(self, elements):
        self.slices = {element.name: measured(element) for element in elements}
        for form in FORMS:
            self.slices[(RING_TIE, form)] = measure(RING_TIE, None, form)
        self.ties = {element.name: TIES[(element.kind, element.width)] for element in elements}
        self.kept = {}

    def of(self, element, index, present):
        """present holds (net, track, low, high) of the pieces over the element at index."""
        key = (element.name if element.kind != RING_TIE else (RING_TIE, element.strap),
               tuple(sorted((net, track, low < index, index < high) for net, track, low, high in present)))
        if key not in self.kept:
            if len(self.kept) > 500000:
                self.kept.clear()
            pieces = {}
            for net, track, low, high in present:
                label = f"{net}/{track}" if any(other[0] == net and other[1] != track for other in present) else net
                pieces[label] = Piece(net, track, index - 1 if low < index else index,
                                      index + 1 if index < high else index)
            slice_ = self.slices[(RING_TIE, element.strap) if element.kind == RING_TIE else element.name]
            load, _ = element_load(element, slice_, self.ties.get(element.name, "outer"), pieces, index)
            self.kept[key] = (load.conflicts, load.spare)
        return self.kept[key]


def cost(order, wiring, widths, loads):
    """Conflicts, then the sum of every element's shortfall against one spare, as check counts them.

    The third item names the elements with a conflict or no spare, and every
    net over them, for the search to work on first.
    """
    pieces, slots, conflicts = tie_slots(order, wiring, widths)

    # number the elements of the row with its ring ties
    place = []
    shift = 0
    for k in range(len(order)):
        if k in slots:
            shift += 1
        place.append(k + shift)
    row = [None] * (len(order) + len(slots))
    for k, element in enumerate(order):
        row[place[k]] = element
        if k in slots:
            row[place[k] - 1] = RING_TIE_ELEMENTS[slots[k]]
    over = [[] for _ in row]
    for net, parts in pieces.items():
        for track, low, high in parts:
            first, last = place[low], place[high]
            for index in range(first, last + 1):
                over[index].append((net, track, first, last))
    shortfall = 0
    hot = set()
    for index, element in enumerate(row):
        element = element
        found, spare = loads.of(element, index, over[index])
        conflicts += found
        shortfall += max(0, 1 - spare)
        if found or spare < 1:
            hot.add(element.name)
            hot.update(net for net, _, _, _ in over[index])
    return conflicts, shortfall, hot


RING_TIE_ELEMENTS = {form: Element("ring_tie", RING_TIE, None, {}, form) for form in FORMS}


# Order and tracks

def covering(order, wiring, net, element_name):
    """Key of the segment of a net that holds it at an element: None for the first, else its junction."""
    positions = {element.name: k for k, element in enumerate(order)}
    spot = positions[element_name]
    base, junctions = wiring[net]
    earlier = [(positions[name], name) for name in junctions if positions[name] <= spot]
    return max(earlier)[1] if earlier else None


class Fit:
    """Tracks that each element passes and that reach each of its pins, for proposing likely tracks."""

    def __init__(self, elements):
        self.passes = {}
        self.reach = {}
        for element in elements:
            slice_ = measured(element)
            tie = TIES[(element.kind, element.width)]
            self.passes[element.name] = set(slice_.passes)
            for pin, net in element.pins.items():
                self.reach[(element.name, net)] = self.reach.get((element.name, net), set()) | {
                    track for track in slice_.passes
                    if not reach_or_reason(element.kind, element.width, tie, pin, track)[2]}

    def tracks(self, order, net, low, high):
        """Tracks that pass every element from low to high and reach the net's pins there."""
        found = None
        for k in range(low, high + 1):
            name = order[k].name
            allowed = self.passes[name]
            if (name, net) in self.reach:
                allowed = allowed & self.reach[(name, net)]
            found = allowed if found is None else found & allowed
            if not found:
                return []
        return sorted(found)


def anneal(start, nets, choices, seed, steps, widths, loads, wiring=None, reorder=0.35, heat=30.0, fixed=0):
    """Seeded annealing over the order, the tracks and the track changes, from a start order and random tracks.

    reorder is the share of moves that change the order, and heat the
    starting temperature, which falls a hundredfold over the steps. The
    first fixed elements of the start keep their places.
    """
    generator = random.Random(seed)
    order = list(start)
    fit = Fit(order)
    if wiring is None:
        wiring = {net: (generator.choice(choices), {}) for net in nets}
    touched = {net: [element.name for element in order if net in element.pins.values()] for net in nets}
    current = cost(order, wiring, widths, loads)
    best = (current[:2], list(order), {net: (base, dict(junctions)) for net, (base, junctions) in wiring.items()})

    def some_net():
        hot = [net for net in nets if net in current[2]]
        return generator.choice(hot) if hot and generator.random() < 0.7 else generator.choice(nets)

    def some_place():
        hot = [k for k, element in enumerate(order) if element.name in current[2]]
        return generator.choice(hot) if hot and generator.random() < 0.5 else generator.randrange(len(order))

    def propose(net, low, high):
        fitting = fit.tracks(order, net, low, high)
        if fitting and generator.random() < 0.9:
            return generator.choice(fitting)
        return generator.choice(choices)

    for step in range(steps):
        temperature = heat * (0.01 ** (step / steps))
        trial_order, trial_wiring = order, wiring
        move = generator.random()
        if move < reorder:
            move = 0.35 * move / reorder
        else:
            move = 0.35 + 0.65 * (move - reorder) / (1 - reorder)
        if move < 0.35 and len(order) - fixed < 2:
            continue
        if move < 0.2:
            trial_order = list(order)
            first = some_place()
            while first < fixed:
                first = generator.randrange(fixed, len(order))
            second = generator.choice([k for k in range(fixed, len(order)) if k != first])
            trial_order[first], trial_order[second] = trial_order[second], trial_order[first]
        elif move < 0.35:
            trial_order = list(order)
            first = some_place()
            while first < fixed:
                first = generator.randrange(fixed, len(order))
            item = trial_order.pop(first)
            trial_order.insert(generator.randrange(fixed, len(trial_order) + 1), item)
        elif move < 0.65:
            # move one segment of a net to another track
            net = some_net()
            base, junctions = wiring[net]
            track, low, high = generator.choice(pieces_of(order, {net: wiring[net]})[net])
            key = None if low == min(k for k, element in enumerate(order) if net in element.pins.values()) \
                else order[low].name
            track = propose(net, low, high)
            trial_wiring = dict(wiring)
            if key is None:
                trial_wiring[net] = (track, junctions)
            else:
                trial_wiring[net] = (base, dict(junctions, **{key: track}))
        elif move < 0.75:
            # change track at one of the net's pins
            net = some_net()
            base, junctions = wiring[net]
            spots = [name for name in touched[net] if name not in junctions]
            if not spots:
                continue
            spot = generator.choice(spots)
            reach = sorted(fit.reach[(spot, net)])
            track = generator.choice(reach) if reach and generator.random() < 0.9 else generator.choice(choices)
            trial_wiring = dict(wiring)
            trial_wiring[net] = (base, dict(junctions, **{spot: track}))
        elif move < 0.85:
            # drop one track change
            net = some_net()
            base, junctions = wiring[net]
            if not junctions:
                continue
            trial_wiring = dict(wiring)
            remaining = dict(junctions)
            del remaining[generator.choice(sorted(remaining))]
            trial_wiring[net] = (base, remaining)
        else:
            # put two nets of one element on one track, so that a meeting pair can share it
            element = order[some_place()]
            touching = sorted({net for net in element.pins.values() if net in wiring})
            if len(touching) < 2:
                continue
            first, second = generator.sample(touching, 2)
            source = covering(order, wiring, first, element.name)
            track = wiring[first][0] if source is None else wiring[first][1][source]
            target = covering(order, wiring, second, element.name)
            base, junctions = wiring[second]
            trial_wiring = dict(wiring)
            if target is None:
                trial_wiring[second] = (track, junctions)
            else:
                trial_wiring[second] = (base, dict(junctions, **{target: track}))
        trial = cost(trial_order, trial_wiring, widths, loads)
        change = (10 * trial[0] + trial[1]) - (10 * current[0] + current[1])
        if change <= 0 or generator.random() < math.exp(-change / temperature):
            order, wiring, current = trial_order, trial_wiring, trial
            if current[:2] < best[0]:
                best = (current[:2], list(order),
                        {net: (base, dict(junctions)) for net, (base, junctions) in wiring.items()})
                if best[0] == (0, 0):
                    break
    return best


def anneal_seed(arguments):
    nets, choices, seed, steps, reorder, heat, begin, fixed = arguments
    elements = latch_elements()
    widths = Widths(elements)
    began = time.time()
    if begin is None:
        start, wiring = start_order(elements, seed), None
    else:
        start, wiring = begin
    found = anneal(start, nets, choices, seed, steps, widths, Loads(elements), wiring=wiring, reorder=reorder,
                   heat=heat, fixed=fixed)
    return seed, found, time.time() - began


def named_order(names, elements):
    """Elements in the order their names give, every element once."""
    by_name = {element.name: element for element in elements}
    if sorted(names) != sorted(by_name):
        raise SystemExit(f"the order must name each of {', '.join(sorted(by_name))} once")
    return [by_name[name] for name in names]


def plan_start(path, elements):
    """Order and tracks of an earlier plan, to anneal further from it."""
    plan = load(path)
    by_name = {element.name: element for element in elements}
    order = [by_name[element.name] for element in plan.order if element.kind != RING_TIE]
    if sorted(element.name for element in order) != sorted(by_name):
        raise SystemExit(f"{path} does not hold the latch's elements")
    wiring = {}
    for name, net in plan.nets.items():
        if name == "Q":
            continue
        if net.segments:
            wiring[name] = (net.segments[0].track, {part.first: part.track for part in net.segments[1:]})
        else:
            wiring[name] = (net.track, {})
    return order, wiring


def crowding(order, capacities):
    """Nets over each element less its passes, from a net's first element to its last."""
    spans = {}
    for k, element in enumerate(order):
        for net in set(element.pins.values()) - {"Q"}:
            low, _ = spans.get(net, (k, k))
            spans[net] = (low, k)
    return [sum(1 for low, high in spans.values() if low <= k <= high) - capacities[element.name]
            for k, element in enumerate(order)]


def start_order(elements, seed, steps=100000):
    """An order with few nets over each element against its passes, annealed from a seeded shuffle.

    Every net is counted over the whole of its span, as if it took one
    track, and an element is charged the square of what it lacks for one
    spare, so the start spreads the crowding before the full search.
    """
    generator = random.Random(1000 + seed)
    capacities = {element.name: len(measured(element).passes) for element in elements}

    def score(order):
        return sum(max(0, excess + 1) ** 2 for excess in crowding(order, capacities))

    order = list(elements)
    generator.shuffle(order)
    current = score(order)
    best = (current, list(order))
    for step in range(steps):
        temperature = 5.0 * (0.002 ** (step / steps))
        trial = list(order)
        if generator.random() < 0.5:
            first, second = generator.sample(range(len(trial)), 2)
            trial[first], trial[second] = trial[second], trial[first]
        else:
            item = trial.pop(generator.randrange(len(trial)))
            trial.insert(generator.randrange(len(trial) + 1), item)
        value = score(trial)
        if value <= current or generator.random() < math.exp(-(value - current) / temperature):
            order, current = trial, value
            if current < best[0]:
                best = (current, list(order))
    return best[1]


# TOML output

def quoted(value):
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def write(path, plan, summary):
    lines = [f"# Wiring plan of {plan.cell}",
             "#",
             "# Generated by scripts/wiring_search.py, a seeded search over the element",
             "# order, the net tracks and the pins where a net changes track, checked",
             "# against the measured slice capacities. Check it with python -m clatchet.wiring.",
             "#"]
    lines += [f"# {line}" for line in summary]
    lines += ["", f"cell = {quoted(plan.cell)}", ""]
    for size in plan.sizes:
        lines += ["[[size]]"] + [f"{key} = {quoted(value)}" for key, value in size.items()] + [""]
    for element in plan.order:
        lines += ["[[element]]", f"name = {quoted(element.name)}", f"kind = {quoted(element.kind)}"]
        if element.kind != RING_TIE:
            pins = ", ".join(f"{pin} = {quoted(net)}" for pin, net in element.pins.items())
            lines += [f"W = {quoted(element.width)}", f"pins = {{ {pins} }}"]
        elif element.strap:
            lines.append(f"strap = [{', '.join(quoted(half) for half in element.strap)}]")
        lines.append("")
    for name in sorted(plan.nets, key=net_key):
        net = plan.nets[name]
        lines.append(f"[nets.{name}]")
        if net.track is not None:
            lines.append(f"track = {quoted(net.track)}")
        if net.segments:
            lines.append("segments = [")
            lines += [f"  {{ track = {quoted(part.track)}, from = {quoted(part.first)}, to = {quoted(part.last)} }},"
                      for part in net.segments]
            lines.append("]")
        lines += [f"from = {quoted(net.first)}", f"to = {quoted(net.last)}"]
        if net.port:
            lines.append("port = true")
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def net_key(name):
    return (name.rstrip("0123456789"), name)


def main():
    parser = argparse.ArgumentParser(description="Search the DNU latch's element order, net tracks and track "
                                                 "changes and write its wiring plan. Run it again after any change "
                                                 "to the slices.")
    parser.add_argument("--seeds", type=int, default=12)
    parser.add_argument("--first-seed", type=int, default=0)
    parser.add_argument("--steps", type=int, default=200000)
    parser.add_argument("--reorder", type=float, default=0.35, help="share of the moves that change the order")
    parser.add_argument("--heat", type=float, default=30.0, help="starting temperature, a conflict counting 10")
    parser.add_argument("--jobs", type=int, default=1, help="seeds annealed at once, each in its own process")
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--start", help="an earlier plan whose order and tracks every seed starts from")
    parser.add_argument("--order", help="element names, comma-separated, of an order every seed starts from")
    parser.add_argument("--note", help="how the plan given by --start was found, for the written plan's header")
    parser.add_argument("--fixed", type=int, default=0, help="elements at the start of the order that keep "
                                                             "their places")
    options = parser.parse_args()
    began = time.time()

    # list the elements, nets and the tracks a net may take
    elements = latch_elements()
    nets = sorted({net for element in elements for net in element.pins.values()} - {"Q"})
    choices = usable_tracks(elements)
    widths = Widths(elements)
    widths.check_sums(elements)
    print(f"{len(elements)} elements, {len(nets)} wired nets, tracks {' '.join(choices)}", flush=True)

    # anneal the order and tracks from several seeds
    seeds = list(range(options.first_seed, options.first_seed + options.seeds))
    begin = plan_start(options.start, elements) if options.start else None
    if options.order:
        begin = (named_order(options.order.split(","), elements), None)
    work = [(nets, choices, seed, options.steps, options.reorder, options.heat, begin, options.fixed)
            for seed in seeds]
    if options.jobs > 1:
        with multiprocessing.Pool(options.jobs) as pool:
            results = pool.map(anneal_seed, work)
    else:
        results = [anneal_seed(item) for item in work]
    best = None
    for seed, found, seconds in results:
        print(f"seed {seed}: {found[0][0]} conflicts, shortfall {found[0][1]}, {seconds:.0f} s", flush=True)
        if best is None or found[0] < best[0]:
            best = found
    _, order, wiring = best

    # place the ring ties, then check the whole row
    plan, _ = build_plan(order, wiring, widths)
    report = check(plan)
    sites, width, area, ratio = estimate(plan)
    busiest = report.busiest
    failing = [load for load in report.loads if load.capacity is not None and (load.conflicts or load.spare < 1)]
    changes = sum(1 for net in plan.nets.values() if net.segments for _ in net.segments[1:])
    if options.start:
        source = f"from {options.note}" if options.note else f"from the plan {os.path.relpath(options.start, ROOT)}"
    elif options.order:
        source = f"from the order {options.order} with random tracks"
    else:
        source = "from seeded orders"
    if options.fixed:
        source += f", the first {options.fixed} elements kept in place"
    summary = [f"Seeds {seeds[0]} to {seeds[-1]}, {options.steps} steps each, over the {len(elements)} elements and "
               f"the tracks {', '.join(choices)}, starting at heat {options.heat} with {options.reorder} of the "
               f"moves reordering, {source}.",
               f"The best plan has {len(report.errors)} fault{'' if len(report.errors) == 1 else 's'} and changes "
               f"track {changes} time{'' if changes == 1 else 's'}.",
               f"Its busiest element is {busiest.element} with {busiest.demand} of {busiest.capacity} passes, "
               f"a spare of {busiest.spare}, in {sites} sites ({width:.2f} um, {area:.2f} um2)."]
    if failing:
        summary.append("Elements with a conflict or less than one spare, in row order:")
    summary += [f"  {load.element} ({load.kind}): {load.conflicts} conflict{'' if load.conflicts == 1 else 's'}, "
                f"spare {load.spare}" for load in failing]
    write(options.out, plan, summary)
    print("\n".join(summary))
    for error in report.errors:
        print(f"  {error}")
    print(f"wrote {options.out} in {time.time() - began:.0f} s")


if __name__ == "__main__":
    main()
