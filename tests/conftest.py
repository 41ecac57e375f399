# Shared test set-up

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from clatchet import template as t
from clatchet.cells import required_width
from clatchet.drawing import Drawing
from clatchet.primitives import Inverter
from clatchet.ring import draw_ring


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def inverter_drawing():
    """Inverter slice in its ring at the natural width, drawn as clatchet.cells draws a cell."""

    def draw(W, nf, drive):
        inverter = Inverter(W=W, nf=nf, drive=drive)
        sites = max(1, math.ceil(required_width([inverter], packed=False) / t.SITE_WIDTH - 1e-9))
        width = round(sites * t.SITE_WIDTH, 3)
        drawing = Drawing(width)
        draw_ring(drawing, width)
        inverter.draw(drawing, 0.0)
        return drawing

    return draw
