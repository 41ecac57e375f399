# Clocked inverter slice

from clatchet import template as t
from clatchet.primitives.slice import Slice, drain, gate, tie


class ClockedInverter(Slice):
    """Y = !A while CK = 1 and CKB = 0, the clock devices next to the rails.

    Three units would need a fourth join channel in the row, so two is the
    largest count.
    """

    name = "clocked_inverter"
    pins = ("A", "CK", "CKB", "Y")
    ratio = t.CLOCKED_INVERTER_RATIO
    largest_units = 2
    joins = {"CK": "m1:2", "CKB": "m1:9"}

    def unit(self):
        return [tie(), gate("CK", "CKB"), gate("A"), drain("Y")]
