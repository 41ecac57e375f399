# Cells that the characteriser writes into the Liberty

from clatchet import template as t
from clatchet.cells import CELLS, natural_sites
from clatchet.characterise.logic import Function, input_states

RAILS = ("VDD", "VSS")

# Output functions in Liberty syntax, the drive that scales the load index,
# and the footprint. Fills and taps are written with area and leakage only.
# A sequential cell names its state node, when the node holds and what it
# takes otherwise, its storage nodes (labelled in the layout) with the level
# each holds for a stored 1, and the input sequence of every arc; a sequence
# with no output gives the energy of its pin's edges that switch nothing.
LIBRARY = {
    "clatchet_inv_x1": {"outputs": {"Y": "!A"}, "drive": 1, "footprint": "inv"},
    "clatchet_inv_x4": {"outputs": {"Y": "!A"}, "drive": 4, "footprint": "inv"},
    "clatchet_buf_x2": {"outputs": {"Y": "A"}, "drive": 2, "footprint": "buf"},
    "clatchet_tiehi": {"outputs": {"H": "1"}, "footprint": "tiehi"},
    "clatchet_tielo": {"outputs": {"L": "0"}, "footprint": "tielo"},
    "clatchet_celem_x1": {
        "outputs": {"Y": "IQ"}, "drive": 1, "footprint": "celem",
        "state": {"node": "IQ", "holds": "A^B", "next": "A",
                  "statetable": ("A B", "L L : - : L, H H : - : H, L H : - : N, H L : - : N")},
        "storage": {"s": False},
        "sequences": [
            {"pin": "A", "output": "Y", "timing": "combinational", "sense": "positive",
             "start": "A=0 B=0", "events": "B=1 A=1 B=0 A=0"},
            {"pin": "B", "output": "Y", "timing": "combinational", "sense": "positive",
             "start": "A=0 B=0", "events": "A=1 B=1 A=0 B=0"},
            {"pin": "A", "when": "!B&!Y", "start": "A=0 B=0", "events": "A=1 A=0"},
            {"pin": "A", "when": "B&Y", "start": "A=1 B=1", "events": "A=0 A=1"},
            {"pin": "B", "when": "!A&!Y", "start": "A=0 B=0", "events": "B=1 B=0"},
            {"pin": "B", "when": "A&Y", "start": "A=1 B=1", "events": "B=0 B=1"},
        ],
    },
    "clatchet_latn_x1": {
        "outputs": {"Q": "IQ"}, "drive": 1, "footprint": "latn",
        "state": {"node": "IQ", "holds": "CK", "next": "D", "latch": {"enable": "!CK", "data_in": "D"}},
        "storage": {"s": True, "sb": False},
        "constraints": {"data": "D", "clock": "CK", "closing": "rise"},
        "sequences": [
            {"pin": "D", "output": "Q", "timing": "combinational", "sense": "positive",
             "start": "CK=0 D=0", "events": "D=1 D=0"},
            {"pin": "CK", "output": "Q", "timing": "falling_edge", "sense": "non",
             "start": "CK=0 D=0", "events": "CK=1 D=1 CK=0 CK=1 D=0 CK=0"},
            {"pin": "CK", "start": "CK=0 D=0", "events": "CK=1 CK=0"},
            {"pin": "D", "when": "CK", "start": "CK=0 D=0", "events": "CK=1 D=1 D=0"},
        ],
    },
    "clatchet_tap": {"physical": "tap"},
    "clatchet_fill_x1": {"physical": "filler"},
    "clatchet_fill_x4": {"physical": "decap"},
    "clatchet_fill_x16": {"physical": "decap"},
}


class LibraryError(ValueError):
    pass


def entry(name):
    if name not in LIBRARY:
        raise LibraryError(f"{name} is not a characterised cell; the characteriser knows {', '.join(LIBRARY)}")
    return LIBRARY[name]


def ports(name):
    return CELLS[name]["ports"]


def outputs(name):
    return dict(entry(name).get("outputs", {}))


def inputs(name):
    """Signal pins that are not outputs, in the schematic's order."""
    driven = outputs(name)
    return [port for port in ports(name) if port not in RAILS and port not in driven]


def area(name):
    return round(natural_sites(name) * t.SITE_WIDTH * t.HEIGHT, 4)


def drive(name):
    return entry(name).get("drive", 1)


def timed(name):
    """True for a characterised cell with timing arcs, so with inputs and outputs."""
    return name in LIBRARY and bool(outputs(name)) and bool(inputs(name))


def sequential(name):
    return "state" in entry(name)


def storage(name):
    return dict(entry(name).get("storage", {}))


def levels(text, name):
    """Pin levels written as "A=0 B=1", as a dictionary of booleans."""
    found = {}
    for word in text.split():
        pin, _, level = word.partition("=")
        if pin not in inputs(name) or level not in ("0", "1") or pin in found:
            raise LibraryError(f"{name}: {word!r} in {text!r} is no level of an input")
        found[pin] = level == "1"
    return found


class State:
    """How the state node of a sequential cell moves with its inputs."""

    def __init__(self, name):
        state = entry(name)["state"]
        self.holds = Function(state["holds"])
        self.next = Function(state["next"])

    def after(self, stored, pins):
        return stored if self.holds(pins) else self.next(pins)


class Sequence:
    """Input edges of one arc from a known state; the arc's own pin moves with the table's slew."""

    def __init__(self, name, text):
        self.cell = name
        self.pin = text["pin"]
        self.output = text.get("output")
        driven = list(outputs(name))
        if len(driven) != 1:
            raise LibraryError(f"{name} has {len(driven)} outputs; the characteriser times cells of one")
        self.loaded = driven[0]
        self.timing = text.get("timing")
        self.sense = text.get("sense")
        self.when = text.get("when")
        if self.output is not None:
            if self.output not in driven:
                raise LibraryError(f"{name}: the sequence of {self.pin} times {self.output}, which is no output")
            if self.sense not in ("positive", "negative", "non"):
                raise LibraryError(f"{name}: the sequence of {self.pin} has the unknown sense {self.sense!r}")
            if self.timing not in ("combinational", "rising_edge", "falling_edge"):
                raise LibraryError(f"{name}: the sequence of {self.pin} has the unknown timing type {self.timing!r}")
        self.start = levels(text["start"], name)
        if sorted(self.start) != sorted(inputs(name)):
            raise LibraryError(f"{name}: the sequence of {self.pin} starts without every input level")
        state = State(name)
        stored = state.next(self.start)
        if state.holds(self.start):
            raise LibraryError(f"{name}: the sequence of {self.pin} starts in a state that holds, so unknown")
        self.events = []
        pins = dict(self.start)
        for word in text["events"].split():
            change = levels(word, name)
            pin, level = next(iter(change.items()))
            if pins[pin] == level:
                raise LibraryError(f"{name}: {word} in the sequence of {self.pin} moves nothing")
            pins[pin] = level
            before, stored = stored, state.after(stored, pins)
            self.events.append({"pin": pin, "edge": "rise" if level else "fall",
                                "output": None if before == stored else ("rise" if stored else "fall"),
                                "levels": dict(pins), "stored": stored})
        for event in self.events:
            if event["output"] and (event["pin"] != self.pin or self.output is None):
                raise LibraryError(f"{name}: {event['pin']} switches the output in the sequence of {self.pin}")

        # a sequence that switches nothing must hold its when at both sides of each measured edge
        if self.when:
            condition = Function(self.when)
            states = [(self.start, state.next(self.start))] + [(event["levels"], event["stored"])
                                                                 for event in self.events]
            for index in self.measured:
                for pins, stored in states[index:index + 2]:
                    others = {pin: value for pin, value in pins.items() if pin != self.pin}
                    if not condition({**others, self.loaded: stored}):
                        raise LibraryError(f"{name}: the when {self.when!r} of the sequence of {self.pin} "
                                           f"does not hold at its edge {index + 1}")

    @property
    def measured(self):
        """Indices of the events that the tables read: the arc's own pin switching the output, or
        every edge of the pin in a sequence with no output."""
        return [index for index, event in enumerate(self.events)
                if event["pin"] == self.pin and (event["output"] or self.output is None)]


def sequences(name):
    return [Sequence(name, text) for text in entry(name).get("sequences", [])]


def leakage_states(name):
    """(input levels, stored value or None) of every state, both stored values where the cell holds."""
    states = []
    for pins in input_states(inputs(name)):
        if not sequential(name):
            states.append((pins, None))
            continue
        state = State(name)
        if state.holds(pins):
            states += [(pins, False), (pins, True)]
        else:
            states.append((pins, state.next(pins)))
    return states
