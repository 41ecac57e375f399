# Primitive slices of the row

from clatchet.primitives.c_element import CElement
from clatchet.primitives.clocked_inverter import ClockedInverter
from clatchet.primitives.inverter import Inverter
from clatchet.primitives.mos_cap_delay import MosCapDelay
from clatchet.primitives.params import ParameterError, parse_count, parse_width
from clatchet.primitives.slice import Slice
from clatchet.primitives.transmission_gate import TransmissionGate

PRIMITIVES = {
    "inverter": Inverter,
    "transmission_gate": TransmissionGate,
    "clocked_inverter": ClockedInverter,
    "c_element": CElement,
    "mos_cap_delay": MosCapDelay,
}

__all__ = ["PRIMITIVES", "ParameterError", "Slice", "parse_count", "parse_width",
           "Inverter", "TransmissionGate", "ClockedInverter", "CElement", "MosCapDelay"]
