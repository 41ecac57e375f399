# Transmission gate slice

from clatchet import template as t
from clatchet.primitives.slice import Slice, drain, gate


class TransmissionGate(Slice):
    """A to B through an NMOS on EN and a PMOS on ENB in parallel.

    The two heads of the gate column sit 0.34 um apart, so EN and ENB each
    get a strap across the middle and can be reached from either side.
    """

    name = "transmission_gate"
    pins = ("A", "B", "EN", "ENB")
    ratio = t.TRANSMISSION_GATE_RATIO
    joins = {"A": "m1:2", "B": "m1:9"}

    def unit(self):
        return [drain("A"), gate("EN", "ENB", split=True), drain("B")]
