# Shared test set-up

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from clatchet.cells import draw_slices
from clatchet.primitives import Inverter


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def inverter_drawing():
    """Inverter slice in its ring at the natural width, drawn as clatchet.cells draws a cell."""

    def draw(W, nf, drive):
        return draw_slices([Inverter(W=W, nf=nf, drive=drive)])

    return draw
