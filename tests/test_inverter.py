# Inverter slice geometry

import pytest

from clatchet import template as t
from clatchet.cells import draw_slices
from clatchet.primitives import Inverter


def contact_columns(drawing, bottom, top):
    columns = set()
    for layer, (x1, y1, x2, y2), _ in drawing.shapes:
        if layer == "Cont" and y1 >= bottom and y2 <= top:
            columns.add(round((x1 + x2) / 2, 3))
    return columns


@pytest.mark.parametrize("W", ["0.15u", "0.2u", "0.295u", "0.3u", "0.74u", "0.93u"])
@pytest.mark.parametrize("nf", ["1", "2", "3"])
def test_halves_share_their_columns(W, nf):
    drawing = draw_slices([Inverter(W=W, nf=nf)])
    nmos = contact_columns(drawing, 0.3, t.NMOS_TOP)
    pmos = contact_columns(drawing, t.PMOS_BOTTOM, t.PMOS_TOP_LIMIT)
    assert len(nmos) == int(nf) + 1
    assert nmos == pmos


@pytest.mark.parametrize("W, nf", [("0.74u", "1"), ("0.15u", "2"), ("0.5u", "3")])
def test_pins_land_on_metal2_tracks(W, nf):
    drawing = draw_slices([Inverter(W=W, nf=nf)])
    labels = {net: (x, y) for net, x, y in drawing.labels}
    for net in ("A", "Y"):
        x, y = labels[net]
        assert (x / t.SITE_WIDTH - 0.5) == pytest.approx(round(x / t.SITE_WIDTH - 0.5)), net
        assert y / t.M1_PITCH == pytest.approx(round(y / t.M1_PITCH)), net
