# Shared test set-up

import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from clatchet import template as t
from clatchet.drawing import dbu
from clatchet.primitives import PRIMITIVES

KINDS = list(PRIMITIVES)

# Gates over Activ in each half, per unit of nf times drive
GATES_PER_UNIT = {
    "inverter": 1,
    "transmission_gate": 1,
    "clocked_inverter": 2,
    "c_element": 2,
    "mos_cap_delay": 3,
}

# Largest nf at W = 0.3u whose slice stays within the inner-contact pitch;
# the clocked inverter stops at its two units first
LARGEST_NF = {
    "inverter": 8,
    "transmission_gate": 3,
    "clocked_inverter": 2,
    "c_element": 4,
    "mos_cap_delay": 2,
}


@pytest.fixture
def root():
    return ROOT


def gate_counts(drawing):
    """Gates over Activ below and above the NWell edge, as (NMOS, PMOS)."""
    gates = drawing.region("GatPoly") & drawing.region("Activ")
    middle = dbu(t.NWELL_EDGE)
    left, right = -dbu(1), dbu(drawing.width) + dbu(1)
    lower = gates & db.Region(db.Box(left, -dbu(1), right, middle))
    upper = gates & db.Region(db.Box(left, middle, right, dbu(t.HEIGHT) + dbu(1)))
    return lower.merged().count(), upper.merged().count()
