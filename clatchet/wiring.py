# Wiring plan of a row cell

import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from clatchet import template as t
from clatchet.capacity import passes, pin_spans
from clatchet.cells import draw_slices, required_width, slice_sites
from clatchet.drawing import dbu
from clatchet.primitives import PRIMITIVES, ParameterError
from clatchet.primitives.ring_tie import RingTie
from clatchet.primitives.slice import layout
from clatchet.ring import closure_gaps

RING_TIE = "ring_tie"
KINDS = sorted(PRIMITIVES) + [RING_TIE]
TRACK = re.compile(r"^(m1|middle|nfield|pfield)\.([0-9]+)$")
FIELDS = {"nfield": "nmos", "pfield": "pmos"}
ELEMENT_KEYS = {"name", "kind", "W", "pins", "strap"}
NET_KEYS = {"track", "segments", "from", "to", "port"}
SEGMENT_KEYS = {"track", "from", "to"}
SIZE_KEYS = {"role", "kind", "W", "reason"}
TIE_OPTIONS = ("pmos_tie", "nmos_tie")
SIZE_OPTIONS = set(TIE_OPTIONS)
OUTER = "outer"
OUTERS = (OUTER, OUTER)    # (pmos_tie, nmos_tie)
DEFAULT_PLAN = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                            "cells", "clatchet_dnulatn_x1.wiring.toml")

# sg13g2_dllrq_1 is 7.68 um by 3.78 um in the kit's LEF
KIT_LATCH = "sg13g2_dllrq_1"
KIT_LATCH_AREA = 7.68 * 3.78


class WiringError(ValueError):
    pass


@dataclass
class Element:
    name: str
    kind: str
    width: str = None
    pins: dict = field(default_factory=dict)
    strap: tuple = ()


@dataclass
class Segment:
    track: str
    first: str
    last: str


@dataclass
class Net:
    name: str
    track: str = None
    first: str = None
    last: str = None
    port: bool = False
    segments: list = None


@dataclass
class Plan:
    cell: str
    order: list
    nets: dict
    sizes: list = field(default_factory=list)
    problems: list = field(default_factory=list)


@dataclass
class Piece:
    """One track of a net over a run of elements, by position in the order."""
    net: str
    track: str
    low: int
    high: int


@dataclass
class Load:
    element: str
    kind: str
    passing: list
    touching: list
    blocked: list
    capacity: int
    conflicts: int = 0
    shared: list = field(default_factory=list)
    junctions: list = field(default_factory=list)

    @property
    def demand(self):
        return len(self.passing) + len(self.touching) - len(self.shared) + len(self.blocked)

    @property
    def spare(self):
        return self.capacity - self.demand


@dataclass
class Report:
    cell: str
    errors: list
    loads: list

    @property
    def busiest(self):
        """The element with the least spare, the first of them in the order when several tie."""
        measured = [load for load in self.loads if load.capacity is not None]
        if not measured:
            return None
        return min(measured, key=lambda load: load.spare)


# Plan file

def load(path):
    """Read a plan; a missing or garbled file raises WiringError naming the file."""
    if not os.path.isfile(path):
        raise WiringError(f"wiring plan {path} is missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"wiring plan {path} does not parse: {error}") from error
    return parse(data, path)


def parse(data, source="plan"):
    """Plan from parsed TOML; shape faults that later checks can name are kept as problems."""
    problems = []
    if not isinstance(data.get("cell"), str):
        raise WiringError(f"{source} names no cell")
    elements = data.get("element")
    if not isinstance(elements, list) or not elements:
        raise WiringError(f"{source} has no [[element]] order")
    nets = data.get("nets")
    if not isinstance(nets, dict):
        raise WiringError(f"{source} has no [nets] table")

    # read the elements in their order
    order = []
    for index, item in enumerate(elements):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise WiringError(f"{source}: element {index + 1} has no name")
        name = item["name"]
        for key in sorted(set(item) - ELEMENT_KEYS):
            problems.append(f"element {name} has an unknown key {key!r}")
        pins = item.get("pins", {})
        if not isinstance(pins, dict) or not all(isinstance(value, str) for value in pins.values()):
            raise WiringError(f"{source}: element {name} has pins that are not a table of net names")
        strap = item.get("strap", [])
        if not isinstance(strap, list) or not all(isinstance(value, str) for value in strap):
            raise WiringError(f"{source}: element {name} has a strap that is not a list of half names")
        order.append(Element(name, str(item.get("kind")), item.get("W"), dict(pins), tuple(strap)))

    # read the sizes, each with its reason
    sizes = data.get("size", [])
    if not isinstance(sizes, list) or not all(isinstance(item, dict) for item in sizes):
        raise WiringError(f"{source}: [[size]] entries are not tables")
    for item in sizes:
        role = item.get("role", "?")
        for key in sorted(SIZE_KEYS - set(item)):
            problems.append(f"size {role} has no {key}")
        for key in sorted(set(item) - SIZE_KEYS - SIZE_OPTIONS):
            problems.append(f"size {role} has an unknown key {key!r}")
        for option in TIE_OPTIONS:
            if option in item and not isinstance(item[option], str):
                problems.append(f"size {role} has {option} = {item[option]!r}, which is not a name")

    # read the nets with their tracks or segments
    table = {}
    for name, item in nets.items():
        if not isinstance(item, dict):
            raise WiringError(f"{source}: net {name} is not a table")
        for key in sorted(set(item) - NET_KEYS):
            problems.append(f"net {name} has an unknown key {key!r}")
        segments = item.get("segments")
        if segments is not None:
            if not isinstance(segments, list) or not segments or not all(isinstance(part, dict) for part in segments):
                raise WiringError(f"{source}: net {name} has segments that are not a list of tables")
            for number, part in enumerate(segments, start=1):
                for key in sorted(set(part) - SEGMENT_KEYS):
                    problems.append(f"segment {number} of net {name} has an unknown key {key!r}")
            segments = [Segment(part.get("track"), part.get("from"), part.get("to")) for part in segments]
        table[name] = Net(name, item.get("track"), item.get("from"), item.get("to"), bool(item.get("port", False)),
                          segments)
    return Plan(data["cell"], order, table, sizes, problems)


# Measured slices

@dataclass
class Finger:
    """A gate finger over Activ in one half: its net, its x span and the y of its outer endcap edge."""
    net: str
    left: float
    right: float
    end: float


@dataclass
class Measured:
    kind: str
    width: float
    passes: tuple
    pins: tuple
    spans: dict
    drawing: object
    fingers: dict = field(default_factory=dict)


def build_slice(kind, width, ties=None):
    """One unit of a primitive at W, with its (pmos_tie, nmos_tie), or a ring tie with its strapped halves."""
    if kind == RING_TIE:
        return RingTie(ties or ())
    pmos_tie, nmos_tie = ties or OUTERS
    return PRIMITIVES[kind](W=width, nf="1", drive="1", pmos_tie=pmos_tie, nmos_tie=nmos_tie)


@lru_cache(maxsize=None)
def measure(kind, width, ties=None):
    """Passes, pin straps and gate fingers of one slice drawn alone in its ring."""
    item = build_slice(kind, width, ties)
    drawing = draw_slices([item], inner_contacts=[])
    spans = pin_spans(drawing, item.pins) if item.pins else {}
    fingers = {half: gate_fingers(drawing, half) for half in ("nmos", "pmos")}
    return Measured(kind, item.width, tuple(passes(drawing)), tuple(item.pins), spans, drawing, fingers)


def region_of(left, bottom, right, top):
    return db.Region(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))


def half_window(drawing, half):
    """The NMOS half below the inner ptap strip or the PMOS half above the inner ntap strip."""
    if half == "nmos":
        return region_of(-1.0, -t.HEIGHT, drawing.width + 1.0, t.INNER_PTAP_BOTTOM)
    return region_of(-1.0, t.INNER_NTAP_TOP, drawing.width + 1.0, 2 * t.HEIGHT)


def gate_fingers(drawing, half):
    """Gate fingers of a half, found as GatPoly over Activ, each named by the Metal1 on its head contact.

    The outer end is the edge of the finger's GatPoly furthest from the
    middle, so the endcap past the band. A finger whose GatPoly carries no
    contact with Metal1 of one net is left out.
    """
    window = half_window(drawing, half)
    poly = drawing.region("GatPoly")
    channels = (poly & drawing.region("Activ") & window).merged()
    contacts = drawing.region("Cont")
    fingers = []
    for channel in channels.each():
        box = channel.bbox()
        polygon = poly.interacting(db.Region(channel))
        nets = set()
        for contact in (contacts & polygon).each():
            for metal, net in drawing.metal():
                if net and not (region_of(*metal) & db.Region(contact)).is_empty():
                    nets.add(net)
        if len(nets) != 1:
            continue
        column = (polygon & db.Region(db.Box(box.left, -dbu(2 * t.HEIGHT), box.right, dbu(3 * t.HEIGHT)))).bbox()
        end = column.bottom if half == "nmos" else column.top
        fingers.append(Finger(nets.pop(), round(box.left * t.DBU, 4), round(box.right * t.DBU, 4),
                              round(end * t.DBU, 4)))
    return tuple(sorted(fingers, key=lambda finger: finger.left))


def track_height(track):
    """Bottom and top of a track or run in um."""
    family, index = TRACK.match(track).groups()
    index = int(index)
    if family == "m1":
        y = t.track_y(index)
        return y - t.M1_WIDTH / 2, y + t.M1_WIDTH / 2
    if family == "middle":
        bottom = t.INNER_PTAP_TOP + t.GATE_TO_ACT + index * t.RUN_PITCH
    elif family == "nfield":
        bottom = t.NMOS_FIELD_BOTTOM + index * t.RUN_PITCH
    else:
        bottom = t.PMOS_FIELD_TOP - t.GATE_LENGTH - index * t.RUN_PITCH
    return round(bottom, 4), round(bottom + t.GATE_LENGTH, 4)


@lru_cache(maxsize=None)
def reach_or_reason(kind, width, ties, pin, track):
    """Tracks blocked and the strap reached where a net on the track reaches the pin, or the reason it cannot.

    A Metal1 net extends the strap vertically to its track and crosses every
    track between. A middle-run net needs a strap across the whole middle gap,
    and its contact pad blocks the other middle run. A field run reaches a
    gate of its own half through a GatPoly stub from the finger's endcap,
    and the stub crosses every run between. The result is (blocked, strap,
    None) or (None, None, reason).
    """
    measured = measure(kind, width, ties)
    family = TRACK.match(track).group(1)
    if family in FIELDS:
        return field_reach(measured, pin, track)
    best = None
    reasons = []
    for box in measured.spans[pin]:
        left, bottom, right, top = box
        if family == "middle":
            if bottom > t.INNER_PTAP_TOP or top < t.INNER_NTAP_BOTTOM:
                reasons.append(f"the strap of pin {pin} does not cross the middle")
                continue
            blocked = [name for name in measured.passes if name.startswith("middle.") and name != track]
        else:
            low, high = track_height(track)
            if high > bottom and low < top:
                reasons.append(f"{track} runs across the strap of pin {pin}")
                continue
            extension = (left, high, right, bottom) if high <= bottom else (left, top, right, low)
            hit = strap_conflict(measured.drawing, pin, extension)
            if hit:
                reasons.append(f"the strap of pin {pin} would meet the Metal1 of {hit} on the way to {track}")
                continue
            lower, upper = sorted((extension[1], extension[3]))
            blocked = []
            for name in measured.passes:
                if not name.startswith("m1."):
                    continue
                y = t.track_y(int(name[3:]))
                if lower < y < upper:
                    blocked.append(name)
        if best is None or len(blocked) < len(best[0]):
            best = (blocked, box)
    if best is None:
        return None, None, "; ".join(reasons)
    return tuple(best[0]), best[1], None


def field_reach(measured, pin, track):
    """Runs that a stub from one of the pin's gate fingers to a field run crosses, the stub, or the reason."""
    family = TRACK.match(track).group(1)
    half = FIELDS[family]
    side = "NMOS" if half == "nmos" else "PMOS"
    if track not in measured.passes:
        return None, None, f"{track} does not pass the slice, whose {side} field is blocked"
    fingers = [finger for finger in measured.fingers[half] if finger.net == pin]
    if not fingers:
        return None, None, f"a field run reaches only a gate of its own half, and pin {pin} has no {side} gate"
    low, high = track_height(track)
    best = None
    reasons = []
    for finger in fingers:
        if half == "pmos":
            if low < finger.end:
                reasons.append(f"{track} lies across the {side} gate of pin {pin}")
                continue
            stub = (finger.left, finger.end, finger.right, high)
        else:
            if high > finger.end:
                reasons.append(f"{track} lies across the {side} gate of pin {pin}")
                continue
            stub = (finger.left, low, finger.right, finger.end)
        fault = stub_fault(measured.drawing, finger, stub)
        if fault:
            reasons.append(f"the stub from the {side} gate of pin {pin} to {track} {fault}")
            continue
        blocked = []
        for name in measured.passes:
            if TRACK.match(name).group(1) != family or name == track:
                continue
            bottom, top = track_height(name)
            if bottom < stub[3] and top > stub[1]:
                blocked.append(name)
        if best is None or len(blocked) < len(best[0]):
            best = (blocked, stub)
    if best is None:
        return None, None, "; ".join(reasons)
    return tuple(best[0]), best[1], None


def stub_fault(drawing, finger, stub):
    """Why a GatPoly stub from a finger's endcap breaks Gat.b or Gat.d in the drawn slice, or None."""
    stub_region = region_of(*stub)
    poly = drawing.region("GatPoly")
    own = poly.interacting(region_of(finger.left, finger.end - t.GRID, finger.right, finger.end + t.GRID))
    others = poly - own
    if not (stub_region.sized(dbu(t.GATE_SPACE) - 1) & others).is_empty():
        return f"comes closer than Gat.b ({t.GATE_SPACE} um) to another gate's GatPoly"
    if not (stub_region.sized(dbu(t.GATE_TO_ACT) - 1) & drawing.region("Activ")).is_empty():
        return f"comes closer than Gat.d ({t.GATE_TO_ACT} um) to Activ"
    return None


def strap_conflict(drawing, pin, extension):
    """Net whose Metal1 lies closer than M1.b to a strap extension, or None."""
    left, bottom, right, top = extension
    bottom, top = sorted((bottom, top))
    region = db.Region(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))).sized(dbu(t.M1_SPACE) - 1)
    nets = sorted({net for _, net in drawing.metal() if net and net != pin})
    for net in nets:
        if not (drawing.region("Metal1", net=net) & region).is_empty():
            return net
    return None


# Sizes

def size_tie(plan, element):
    """(pmos_tie, nmos_tie) that the size entries of the element's kind and W give, and a fault when they disagree."""
    chosen = []
    for option in TIE_OPTIONS:
        ties = sorted({str(size.get(option, OUTER)) for size in plan.sizes
                       if size.get("kind") == element.kind and size.get("W") == element.width})
        if len(ties) > 1:
            return None, (f"element {element.name} ({element.kind}) has W = {element.width!r}, for which the size "
                          f"entries give {option} {' and '.join(ties)}")
        chosen.append(ties[0] if ties else OUTER)
    return tuple(chosen), None


def measure_element(plan, element):
    """Measured slice of an element, drawn as the plan's sizes give it, or the fault that stops it."""
    if element.kind == RING_TIE:
        try:
            return measure(RING_TIE, None, element.strap), None
        except ParameterError as error:
            return None, f"ring tie {element.name}: {error}"
    tie, fault = size_tie(plan, element)
    if fault:
        return None, fault
    try:
        return measure(element.kind, str(element.width), tie), None
    except ParameterError as error:
        return None, f"element {element.name} ({element.kind}): {error}"


# Checks

def check(plan, row=True):
    """Check a plan against the measured slices; every fault found is listed in the report.

    A net runs on one track, or on segments of several tracks that meet at
    an element where both reach one pin. A track holds one segment over a
    whole element, and a strap or stub that crosses a track to reach its pin
    takes that track for the whole element, unless the track holds the same
    net. Two segments that meet at an element, one ending there from the
    left and one leaving to the right, may share a Metal1 track there when
    share_fault allows it. With row False the ring closures are not checked
    against their pitch, for a search that places the ties itself.
    """
    errors = list(plan.problems)
    positions = {}
    measured = {}
    ties = {}

    # measure every element and match its pins
    for index, element in enumerate(plan.order):
        if element.name in positions:
            errors.append(f"element {element.name} appears twice in the order")
            continue
        positions[element.name] = index
        if element.kind not in KINDS:
            errors.append(f"element {element.name} has unknown kind {element.kind!r}")
            continue
        if element.kind == RING_TIE:
            if element.width is not None or element.pins:
                errors.append(f"ring tie {element.name} takes no W and no pins")
            slice_, fault = measure_element(plan, element)
            if fault:
                errors.append(fault)
            else:
                measured[element.name] = slice_
            continue
        if element.strap:
            errors.append(f"element {element.name} ({element.kind}) takes no strap; only a ring tie has one")
        slice_, fault = measure_element(plan, element)
        if fault:
            errors.append(fault)
            continue
        measured[element.name] = slice_
        ties[element.name] = size_tie(plan, element)[0]
        if not any(size.get("kind") == element.kind and size.get("W") == element.width for size in plan.sizes):
            errors.append(f"element {element.name} ({element.kind}) has W = {element.width!r}, "
                          f"which no size entry of its kind gives")
        pins = slice_.pins
        for pin in pins:
            if pin not in element.pins:
                errors.append(f"pin {pin} of element {element.name} ({element.kind}) has no net")
        for pin, net in sorted(element.pins.items()):
            if pin not in pins:
                errors.append(f"net {net} touches element {element.name} ({element.kind}), which has no pin {pin}")

    # find the ends of every net and lay out its segments
    touches = {}
    for element in plan.order:
        for pin, net in element.pins.items():
            touches.setdefault(net, []).append((positions.get(element.name), element, pin))
    for net in sorted(set(touches) - set(plan.nets)):
        errors.append(f"net {net} of element {touches[net][0][1].name} is not in the nets table")
    pieces = {}
    for name, net in sorted(plan.nets.items()):
        for end in (net.first, net.last):
            if end is not None and end not in positions:
                errors.append(f"net {name} names element {end}, which is not in the order")
        elements = sorted({position for position, _, _ in touches.get(name, []) if position is not None})
        if not elements:
            errors.append(f"net {name} touches no element")
            continue
        if net.track is None and not net.segments:
            if not net.port or len(elements) > 1:
                errors.append(f"net {name} has no track")
            continue
        if net.track is not None and net.segments:
            errors.append(f"net {name} gives both a track and segments")
            continue
        if net.track is not None and (not isinstance(net.track, str) or not TRACK.match(net.track)):
            errors.append(f"net {name} has an unknown track {net.track!r}")
            continue
        if len(elements) < 2:
            errors.append(f"net {name} has one end only, at element {plan.order[elements[0]].name}")
            continue
        first, last = plan.order[elements[0]].name, plan.order[elements[-1]].name
        if net.first in positions and net.first != first:
            errors.append(f"net {name} enters at element {first}, not at {net.first} as the plan says")
        if net.last in positions and net.last != last:
            errors.append(f"net {name} leaves at element {last}, not at {net.last} as the plan says")
        if net.first is None or net.last is None:
            errors.append(f"net {name} does not name its first and last element")
        if net.segments:
            found, faults = segment_pieces(name, net.segments, positions, elements, plan.order)
            errors += faults
            pieces.update(found)
        else:
            pieces[name] = Piece(name, net.track, elements[0], elements[-1])

    # count the tracks over every element
    loads = []
    for index, element in enumerate(plan.order):
        present = [label for label, piece in sorted(pieces.items()) if piece.low <= index <= piece.high]
        load_, faults = element_load(element, measured.get(element.name), ties.get(element.name, OUTERS),
                                     {label: pieces[label] for label in present}, index)
        errors += faults
        loads.append(load_)

    if row:
        errors += check_ring_ties(plan, measured)
    return Report(plan.cell, errors, loads)


def element_load(element, slice_, tie, present, index):
    """Load of one element at a place in the order, and the faults found there.

    present holds the pieces over the element by label. The result depends
    only on the element, its tie and each piece's net, track and whether it
    ends or starts here, so a search may keep it for repeated layouts.
    """
    errors = []
    spans = {label: (piece.low, piece.high) for label, piece in present.items()}
    nets_here = set(element.pins.values())
    labels_here = sorted(present)
    touching = [label for label in labels_here if present[label].net in nets_here]
    passing = [label for label in labels_here if label not in touching]
    if slice_ is None:
        return Load(element.name, element.kind, passing, touching, [], None), errors
    conflicts = 0

    # reach every touched pin, and join the two segments of a net that changes track here
    straps = {}
    crossings = {}
    junctions = []
    for net in sorted({present[label].net for label in touching}):
        labels = sorted((label for label in touching if present[label].net == net), key=lambda label: spans[label])
        pins = sorted(pin for pin, value in element.pins.items() if value == net and pin in slice_.spans)
        reached, faults, junction = reach_pins(element, tie, net, labels, pins, present)
        conflicts += len(faults)
        errors += faults
        if junction:
            junctions.append((net, junction))
        for label, pin, crossed, box in reached:
            straps.setdefault(label, []).append((pin, box))
            for name in crossed:
                crossings.setdefault(name, []).append((label, pin, box))

    # hold one segment on each track, or two that meet here
    holders = {}
    for label in labels_here:
        track = present[label].track
        holders.setdefault(track, []).append(label)
        if track not in slice_.passes:
            conflicts += 1
            errors.append(f"net {label} on {track} over element {element.name} ({element.kind}), "
                          f"which passes only {', '.join(slice_.passes)}")
    shared = []
    for track, labels in sorted(holders.items()):
        if len(labels) < 2:
            continue
        pair = meeting(labels, spans, index)
        if pair is None:
            errors.append(f"nets {' and '.join(labels)} are both on {track} over element {element.name}")
        else:
            fault = share_fault(track, *pair, straps, crossings)
            if fault is None:
                shared.append((track, *pair))
                continue
            errors.append(f"nets {pair[0]} and {pair[1]} meet on {track} at element {element.name} "
                          f"but cannot share it: {fault}")
        conflicts += len(labels) - 1

    # keep every crossed track free, except where the same net holds it
    blocked = []
    for name, items in sorted(crossings.items()):
        crossers = list(dict.fromkeys(label for label, _, _ in items))
        held = holders.get(name, [])
        crossing_nets = {present[label].net for label in crossers}
        if held and len(crossing_nets) == 1 and all(present[holder].net in crossing_nets for holder in held):
            continue
        blocked.append(name)
        for holder in held:
            others = [label for label in crossers if present[label].net != present[holder].net]
            if not others:
                continue
            conflicts += 1
            subject = f"net {others[0]} blocks" if len(others) == 1 else f"nets {' and '.join(others)} block"
            errors.append(f"{subject} {name} at element {element.name}, which holds net {holder}")
    load_ = Load(element.name, element.kind, passing, touching, blocked, len(slice_.passes), conflicts, shared,
                 junctions)
    if load_.spare < 0:
        errors.append(f"element {element.name} ({element.kind}) needs {load_.demand} tracks and passes "
                      f"{load_.capacity}, over by {-load_.spare}")
    return load_, errors


def segment_pieces(name, segments, positions, touched, order):
    """Pieces of a net given as segments, and the faults that stop it; a faulty net gets no pieces."""
    faults = []
    tracks = []
    ends = []
    for number, part in enumerate(segments, start=1):
        if not isinstance(part.track, str) or not TRACK.match(part.track):
            faults.append(f"segment {number} of net {name} has an unknown track {part.track!r}")
        elif tracks and part.track == tracks[-1]:
            faults.append(f"segments {number - 1} and {number} of net {name} are both on {part.track}")
        tracks.append(part.track)
        span = []
        for end in (part.first, part.last):
            if end not in positions:
                faults.append(f"segment {number} of net {name} names element {end}, which is not in the order")
            elif positions[end] not in touched:
                faults.append(f"segment {number} of net {name} ends at element {end}, which the net does not touch")
            else:
                span.append(positions[end])
        if len(span) == 2 and span[0] >= span[1]:
            faults.append(f"segment {number} of net {name} runs from {part.first} to {part.last}, "
                          f"which is not to the right")
        ends.append(span)
    if faults:
        return {}, faults

    # chain the segments from the net's first element to its last
    if ends[0][0] != touched[0]:
        faults.append(f"segment 1 of net {name} starts at {segments[0].first}, not at the net's first element "
                      f"{order[touched[0]].name}")
    if ends[-1][1] != touched[-1]:
        faults.append(f"segment {len(segments)} of net {name} ends at {segments[-1].last}, not at the net's last "
                      f"element {order[touched[-1]].name}")
    for number in range(1, len(segments)):
        if ends[number - 1][1] != ends[number][0]:
            faults.append(f"segments {number} and {number + 1} of net {name} do not meet at one element")
    if faults:
        return {}, faults
    if len(segments) == 1:
        return {name: Piece(name, segments[0].track, *ends[0])}, []
    pieces = {}
    for number, (part, span) in enumerate(zip(segments, ends), start=1):
        label = f"{name}/{part.track}"
        if label in pieces:
            label = f"{label}/{number}"
        pieces[label] = Piece(name, part.track, *span)
    return pieces, []


def reach_pins(element, tie, net, labels, pins, pieces):
    """Reaches of a net's pins at an element from its one or two segments there.

    With one segment every pin is reached from it. Where a net changes track,
    one pin is reached from both segments, and every other pin from the one
    that blocks fewer tracks. The result is ([(label, pin, blocked, box)],
    faults, junction pin or None).
    """
    kind, width = element.kind, str(element.width)
    found = {(label, pin): reach_or_reason(kind, width, tie, pin, pieces[label].track)
             for label in labels for pin in pins}
    reached, faults = [], []
    if len(labels) == 1:
        label = labels[0]
        for pin in pins:
            crossed, box, reason = found[(label, pin)]
            if reason:
                faults.append(f"net {net} on {pieces[label].track} cannot reach pin {pin} of element "
                              f"{element.name}: {reason}")
            else:
                reached.append((label, pin, crossed, box))
        return reached, faults, None

    # the pin that both segments reach, with the fewest tracks crossed
    left, right = labels
    both = [pin for pin in pins if not found[(left, pin)][2] and not found[(right, pin)][2]]
    if not both:
        reasons = [f"{pieces[label].track}: {found[(label, pin)][2]}" for pin in pins for label in labels
                   if found[(label, pin)][2]]
        faults.append(f"net {net} cannot change from {pieces[left].track} to {pieces[right].track} at element "
                      f"{element.name}, where no pin is reached from both ({'; '.join(reasons)})")
        junction = None
    else:
        junction = min(both, key=lambda pin: (len(found[(left, pin)][0]) + len(found[(right, pin)][0]), pin))
        for label in labels:
            crossed, box, _ = found[(label, junction)]
            reached.append((label, junction, crossed, box))
    for pin in pins:
        if pin == junction:
            continue
        choices = [(len(found[(label, pin)][0]), number, label) for number, label in enumerate(labels)
                   if not found[(label, pin)][2]]
        if not choices:
            faults.append(f"net {net} cannot reach pin {pin} of element {element.name} from "
                          f"{pieces[left].track} ({found[(left, pin)][2]}) or {pieces[right].track} "
                          f"({found[(right, pin)][2]})")
            continue
        label = min(choices)[2]
        crossed, box, _ = found[(label, pin)]
        reached.append((label, pin, crossed, box))
    return reached, faults, junction


def meeting(nets, spans, index):
    """The net that ends at the element from the left and the one that leaves it to the right, or None."""
    if len(nets) != 2:
        return None
    ending = [net for net in nets if spans[net][0] < index == spans[net][1]]
    leaving = [net for net in nets if spans[net][0] == index < spans[net][1]]
    if len(ending) != 1 or len(leaving) != 1:
        return None
    return ending[0], leaving[0]


def share_fault(track, left, right, straps, crossings):
    """Why two nets that meet at an element cannot share a track there, or None when they can.

    The net from the left runs to the right edge of its last strap and the net
    to the right starts at the left edge of its first strap. The two wire ends
    keep M1.b, and no other net's reach crosses the track between them.
    """
    if not track.startswith("m1."):
        return "only a Metal1 track is shared"
    for net in (left, right):
        if net not in straps:
            return f"net {net} reaches none of its pins there"
    end, end_pin = max((box[2], pin) for pin, box in straps[left])
    start, start_pin = min((box[0], pin) for pin, box in straps[right])
    gap = dbu(start) - dbu(end)
    if gap <= 0:
        return (f"net {right}, which leaves to the right, starts at pin {start_pin}, not to the right of where "
                f"net {left}, which arrives from the left, ends at pin {end_pin}")
    if gap < dbu(t.M1_SPACE):
        return (f"net {left} ends at pin {end_pin} {gap * t.DBU:.3f} um before net {right} starts at pin "
                f"{start_pin}, less than M1.b ({t.M1_SPACE} um)")
    for net, pin, box in crossings.get(track, []):
        if net not in (left, right) and box[2] > end and box[0] < start:
            return f"net {net} crosses {track} between them on its way to pin {pin}"
    return None


def row_slices(plan):
    slices = []
    for element in plan.order:
        if element.kind == RING_TIE:
            slices.append(build_slice(RING_TIE, None, element.strap))
        else:
            slices.append(build_slice(element.kind, str(element.width), size_tie(plan, element)[0] or OUTERS))
    return slices


def closure_positions(plan):
    """Centres of the ring closures in the drawn row, with the two at the cell's edges, by name."""
    slices = row_slices(plan)
    width = slice_sites(slices) * t.SITE_WIDTH
    spare = width - required_width(slices)
    left = t.EDGE_TO_ACT + math.floor(spare / 2 / t.GRID + 1e-9) * t.GRID
    columns = []
    for element, item in zip(plan.order, slices):
        columns += [(element.name, column) for column in item.columns()]
    placed = layout([column for _, column in columns], left)
    positions = [("the left ring closure", t.CLOSURE_WIDTH / 2)]
    for (name, _), column in zip(columns, placed):
        if column.kind == "closure":
            positions.append((f"ring tie {name}", column.x))
    positions.append(("the right ring closure", width - t.CLOSURE_WIDTH / 2))
    return positions


def check_ring_ties(plan, measured):
    if len(measured) != len(plan.order):
        return ["the row cannot be measured for its ring ties while an element is unknown"]
    return closure_gaps(closure_positions(plan))


def verify(path):
    """Report of a plan that passes every check; WiringError listing every fault otherwise."""
    report = check(load(path))
    if report.errors:
        raise WiringError(f"wiring plan {path} fails:\n  " + "\n  ".join(report.errors))
    return report


def estimate(plan):
    """Sites, width and area of the row drawn between two ring closures, and its ratio to the kit's latch."""
    sites = slice_sites(row_slices(plan))
    width = round(sites * t.SITE_WIDTH, 3)
    area = width * t.HEIGHT
    return sites, width, area, area / KIT_LATCH_AREA


# Printed report

def describe(report, plan):
    lines = [f"Wiring of {report.cell}", "",
             f"{'element':<20} {'kind':<18} {'capacity':>8} {'demand':>6} {'spare':>5}  "
             f"passing / touching / blocked / shared / track changes"]
    for load_ in report.loads:
        capacity = "-" if load_.capacity is None else str(load_.capacity)
        spare = "-" if load_.capacity is None else str(load_.spare)
        demand = "-" if load_.capacity is None else str(load_.demand)
        shared = " ".join(f"{left}+{right}@{track}" for track, left, right in load_.shared)
        changes = " ".join(f"{net}@{pin}" for net, pin in load_.junctions)
        lines.append(f"{load_.element:<20} {load_.kind:<18} {capacity:>8} {demand:>6} {spare:>5}  "
                     f"{' '.join(load_.passing) or '-'} / {' '.join(load_.touching) or '-'} / "
                     f"{' '.join(load_.blocked) or '-'} / {shared or '-'} / {changes or '-'}")
    busiest = report.busiest
    lines.append("")
    if busiest is not None:
        lines.append(f"Busiest element: {busiest.element} ({busiest.kind}), {busiest.demand} of {busiest.capacity} "
                     f"passes used, spare {busiest.spare}")
    try:
        sites, width, area, ratio = estimate(plan)
        lines.append(f"Width: {sites} sites, {width:.2f} um; area {area:.2f} um2, "
                     f"{ratio:.2f} times the {KIT_LATCH_AREA:.2f} um2 of {KIT_LATCH}")
    except (KeyError, ParameterError, TypeError) as error:
        lines.append(f"Width: not measured ({error})")
    lines.append("")
    if report.errors:
        lines.append(f"{len(report.errors)} fault{'' if len(report.errors) == 1 else 's'}:")
        lines += [f"  {error}" for error in report.errors]
    else:
        lines.append("No faults.")
    return "\n".join(lines)


def main(arguments):
    path = arguments[0] if arguments else DEFAULT_PLAN
    try:
        plan = load(path)
    except WiringError as error:
        print(error, file=sys.stderr)
        return 2
    report = check(plan)
    print(describe(report, plan))
    return 1 if report.errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
