# Delay slice with a MOS capacitor on its middle node

from clatchet import template as t
from clatchet.primitives.slice import Slice, drain, gate, merge, tie


class MosCapDelay(Slice):
    """A to Y through two inverters, with an NMOS and a PMOS gate capacitor on M.

    Each device has nf times drive fingers. The first inverter's drains, the
    capacitor gates and the second inverter's gates join on track 5, the
    output drains on track 6.
    """

    name = "mos_cap_delay"
    pins = ("A", "Y")
    ratio = t.MOS_CAP_DELAY_RATIO
    joins = {"M": "m1:5", "Y": "m1:6"}

    @classmethod
    def fits(cls, width):
        # the capacitor fingers hold Act.e in the field between their ties
        return (super().fits(width) and width <= t.NMOS_CAP_MAX_WIDTH
                and t.snap(width * cls.ratio) <= t.PMOS_CAP_MAX_WIDTH)

    def unit(self):
        return []

    def columns(self):
        columns = []
        for finger in (lambda: [tie(), gate("A"), drain("M")],
                       lambda: capacitor_finger("M", "M"),
                       lambda: [tie(), gate("M"), drain("Y")]):
            columns = merge(columns, fingers(finger, self.units))
        for column in columns:
            column.owner = self
        return columns


class Capacitor:
    """NMOS and PMOS gate capacitors with their sources and drains tied to the rails.

    The NMOS gate is on nmos_gate and the PMOS gate on pmos_gate: M in the
    delay slice, VDD and VSS in a decoupling fill.
    """

    def __init__(self, width, pmos_width, count, nmos_gate, pmos_gate):
        self.width = width
        self.pmos_width = pmos_width
        self.count = count
        self.nmos_gate = nmos_gate
        self.pmos_gate = pmos_gate

    def columns(self):
        columns = fingers(lambda: capacitor_finger(self.nmos_gate, self.pmos_gate), self.count)
        for column in columns:
            column.owner = self
        return columns


def capacitor_finger(nmos_gate, pmos_gate):
    return [tie(), gate(nmos_gate, pmos_gate), tie()]


def fingers(finger, count):
    columns = []
    for index in range(count):
        unit = finger()
        columns = merge(columns, unit if index % 2 == 0 else unit[::-1])
    return columns
