# C-element slice

from clatchet import template as t
from clatchet.primitives.slice import Slice, drain, gate, tie


class CElement(Slice):
    """Inverting C-element without keeper: Y = !A while A = B, held otherwise."""

    name = "c_element"
    pins = ("A", "B", "Y")
    ratio = t.C_ELEMENT_RATIO
    joins = {"A": "m1:2", "B": "m1:9", "Y": "poly:middle"}

    def unit(self):
        return [tie(), gate("A"), gate("B"), drain("Y")]
