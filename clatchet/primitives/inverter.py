# Inverter slice

from clatchet import template as t
from clatchet.primitives.slice import Slice, drain, gate, tie


class Inverter(Slice):
    """Y = !A; the drains of several fingers join on track 6."""

    name = "inverter"
    pins = ("A", "Y")
    ratio = t.INVERTER_RATIO
    joins = {"Y": "m1:6"}

    def unit(self):
        return [tie(), gate("A"), drain("Y")]
