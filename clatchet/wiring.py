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

RING_TIE = "ring_tie"
KINDS = sorted(PRIMITIVES) + [RING_TIE]
TRACK = re.compile(r"^(m1|middle|nfield|pfield)\.([0-9]+)$")
ELEMENT_KEYS = {"name", "kind", "W", "pins"}
NET_KEYS = {"track", "from", "to", "port"}
SIZE_KEYS = {"role", "kind", "W", "reason"}
DEFAULT_PLAN = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                            "cells", "clatchet_dnulatn_x1.wiring.toml")

# sg13g2_dllrq_1 is 7.68 um by 3.78 um in the kit's LEF
KIT_LATCH = "sg13g2_dllrq_1"
KIT_LATCH_AREA = 7.68 * 3.78


class WiringError(ValueError):
    pass


class Unreachable(Exception):
    pass


@dataclass
class Element:
    name: str
    kind: str
    width: str = None
    pins: dict = field(default_factory=dict)


@dataclass
class Net:
    name: str
    track: str = None
    first: str = None
    last: str = None
    port: bool = False


@dataclass
class Plan:
    cell: str
    order: list
    nets: dict
    sizes: list = field(default_factory=list)
    problems: list = field(default_factory=list)


@dataclass
class Load:
    element: str
    kind: str
    passing: list
    touching: list
    blocked: list
    capacity: int
    conflicts: int = 0

    @property
    def demand(self):
        return len(self.passing) + len(self.touching) + len(self.blocked)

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
        order.append(Element(name, str(item.get("kind")), item.get("W"), dict(pins)))

    # read the sizes, each with its reason
    sizes = data.get("size", [])
    if not isinstance(sizes, list) or not all(isinstance(item, dict) for item in sizes):
        raise WiringError(f"{source}: [[size]] entries are not tables")
    for item in sizes:
        for key in sorted(SIZE_KEYS - set(item)):
            problems.append(f"size {item.get('role', '?')} has no {key}")
        for key in sorted(set(item) - SIZE_KEYS):
            problems.append(f"size {item.get('role', '?')} has an unknown key {key!r}")

    # read the nets with their tracks
    table = {}
    for name, item in nets.items():
        if not isinstance(item, dict):
            raise WiringError(f"{source}: net {name} is not a table")
        for key in sorted(set(item) - NET_KEYS):
            problems.append(f"net {name} has an unknown key {key!r}")
        table[name] = Net(name, item.get("track"), item.get("from"), item.get("to"), bool(item.get("port", False)))
    return Plan(data["cell"], order, table, sizes, problems)


# Measured slices

@dataclass
class Measured:
    kind: str
    width: float
    passes: tuple
    pins: tuple
    spans: dict
    drawing: object


def build_slice(kind, width):
    if kind == RING_TIE:
        return RingTie()
    return PRIMITIVES[kind](W=width, nf="1", drive="1")


@lru_cache(maxsize=None)
def measure(kind, width):
    """Passes and pin straps of one slice drawn alone in its ring."""
    item = build_slice(kind, width)
    drawing = draw_slices([item], inner_contacts=[])
    spans = pin_spans(drawing, item.pins) if item.pins else {}
    return Measured(kind, item.width, tuple(passes(drawing)), tuple(item.pins), spans, drawing)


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
    return bottom, bottom + t.GATE_LENGTH


def reach(kind, width, pin, track):
    """Tracks that a net on the track blocks where it reaches the pin's strap.

    A Metal1 net extends the strap vertically to its track and crosses every
    track between. A middle-run net needs a strap across the whole middle gap,
    and its contact pad blocks the other middle run. A field run never reaches
    a pin: its strap would cross every Metal1 track of its half, and a
    transmission gate, the only slice a field run passes, needs those tracks
    for its EN or ENB pin.
    """
    blocked, reason = reach_or_reason(kind, width, pin, track)
    if reason:
        raise Unreachable(reason)
    return blocked


@lru_cache(maxsize=None)
def reach_or_reason(kind, width, pin, track):
    measured = measure(kind, width)
    family = TRACK.match(track).group(1)
    if family in ("nfield", "pfield"):
        return None, "a field run only passes a slice and never reaches a pin"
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
        if best is None or len(blocked) < len(best):
            best = blocked
    if best is None:
        return None, "; ".join(reasons)
    return tuple(best), None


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


# Checks

def check(plan, row=True):
    """Check a plan against the measured slices; every fault found is listed in the report.

    A track holds one net over a whole element, and a strap that crosses a
    track to reach its pin takes that track for the whole element. With row
    False the ring ties are not measured, for a search that tries many
    orders before the ties go in.
    """
    errors = list(plan.problems)
    positions = {}
    measured = {}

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
            measured[element.name] = measure(RING_TIE, None)
            continue
        try:
            measured[element.name] = measure(element.kind, str(element.width))
        except ParameterError as error:
            errors.append(f"element {element.name} ({element.kind}): {error}")
            continue
        if not any(size.get("kind") == element.kind and size.get("W") == element.width for size in plan.sizes):
            errors.append(f"element {element.name} ({element.kind}) has W = {element.width!r}, "
                          f"which no size entry of its kind gives")
        pins = measured[element.name].pins
        for pin in pins:
            if pin not in element.pins:
                errors.append(f"pin {pin} of element {element.name} ({element.kind}) has no net")
        for pin, net in sorted(element.pins.items()):
            if pin not in pins:
                errors.append(f"net {net} touches element {element.name} ({element.kind}), which has no pin {pin}")

    # find the ends of every net
    touches = {}
    for element in plan.order:
        for pin, net in element.pins.items():
            touches.setdefault(net, []).append((positions.get(element.name), element, pin))
    for net in sorted(set(touches) - set(plan.nets)):
        errors.append(f"net {net} of element {touches[net][0][1].name} is not in the nets table")
    spans = {}
    for name, net in sorted(plan.nets.items()):
        for end in (net.first, net.last):
            if end is not None and end not in positions:
                errors.append(f"net {name} names element {end}, which is not in the order")
        elements = sorted({position for position, _, _ in touches.get(name, []) if position is not None})
        if not elements:
            errors.append(f"net {name} touches no element")
            continue
        if net.track is None:
            if not net.port or len(elements) > 1:
                errors.append(f"net {name} has no track")
            continue
        if not isinstance(net.track, str) or not TRACK.match(net.track):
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
        spans[name] = (elements[0], elements[-1])

    # count the tracks over every element
    loads = []
    for index, element in enumerate(plan.order):
        slice_ = measured.get(element.name)
        present = sorted(name for name, (low, high) in spans.items() if low <= index <= high)
        touching = sorted({net for net in element.pins.values() if net in present})
        passing = [net for net in present if net not in touching]
        if slice_ is None:
            loads.append(Load(element.name, element.kind, passing, touching, [], None))
            continue
        holders = {}
        conflicts = 0
        for net in present:
            track = plan.nets[net].track
            holders.setdefault(track, []).append(net)
            if track not in slice_.passes:
                conflicts += 1
                errors.append(f"net {net} on {track} over element {element.name} ({element.kind}), "
                              f"which passes only {', '.join(slice_.passes)}")
        for track, nets in sorted(holders.items()):
            if len(nets) > 1:
                conflicts += len(nets) - 1
                errors.append(f"nets {' and '.join(nets)} are both on {track} over element {element.name}")

        # reach every touched pin
        blocked = {}
        for pin, net in sorted(element.pins.items()):
            if net not in touching or pin not in slice_.spans:
                continue
            track = plan.nets[net].track
            try:
                crossed = reach(element.kind, str(element.width), pin, track)
            except Unreachable as reason:
                conflicts += 1
                errors.append(f"net {net} on {track} cannot reach pin {pin} of element {element.name}: {reason}")
                continue
            for name in crossed:
                blocked.setdefault(name, []).append(net)
        for name, nets in sorted(blocked.items()):
            for holder in holders.get(name, []):
                conflicts += 1
                subject = f"net {nets[0]} blocks" if len(nets) == 1 else f"nets {' and '.join(nets)} block"
                errors.append(f"{subject} {name} at element {element.name}, which holds net {holder}")
        load_ = Load(element.name, element.kind, passing, touching, sorted(blocked), len(slice_.passes), conflicts)
        if load_.spare < 0:
            errors.append(f"element {element.name} ({element.kind}) needs {load_.demand} tracks and passes "
                          f"{load_.capacity}, over by {-load_.spare}")
        loads.append(load_)

    if row:
        errors += check_ring_ties(plan, measured)
    return Report(plan.cell, errors, loads)


def row_slices(plan):
    return [build_slice(element.kind, None if element.kind == RING_TIE else str(element.width))
            for element in plan.order]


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


def closure_gaps(positions):
    """Faults for consecutive ring closures, given as (name, x) from left to right, beyond the pitch."""
    errors = []
    for (first, x1), (second, x2) in zip(positions, positions[1:]):
        if x2 - x1 > t.INNER_CONTACT_PITCH + 1e-9:
            errors.append(f"{first} and {second} are {x2 - x1:.3f} um apart, "
                          f"above the {t.INNER_CONTACT_PITCH} um that the inner strips allow")
    return errors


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
             f"{'element':<20} {'kind':<18} {'capacity':>8} {'demand':>6} {'spare':>5}  passing / touching / blocked"]
    for load_ in report.loads:
        capacity = "-" if load_.capacity is None else str(load_.capacity)
        spare = "-" if load_.capacity is None else str(load_.spare)
        demand = "-" if load_.capacity is None else str(load_.demand)
        lines.append(f"{load_.element:<20} {load_.kind:<18} {capacity:>8} {demand:>6} {spare:>5}  "
                     f"{' '.join(load_.passing) or '-'} / {' '.join(load_.touching) or '-'} / "
                     f"{' '.join(load_.blocked) or '-'}")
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
