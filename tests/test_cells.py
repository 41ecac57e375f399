# Row cells as drawn

import pytest

from clatchet import template as t
from clatchet.cells import CELLS, CellError, draw, find_landing
from clatchet.drawing import Drawing
from clatchet.ring import draw_ring

ROW_LAYERS = {"Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "prBoundary"}


# Keep every cell on the row's own layers
@pytest.mark.parametrize("name", sorted(CELLS))
def test_no_metal2_or_via_in_a_cell(name):
    drawing = draw(name)
    assert {layer for layer, _, _ in drawing.shapes} <= ROW_LAYERS


# Land every signal pin on a Metal2 track
@pytest.mark.parametrize("name", [name for name in CELLS if set(CELLS[name]["ports"]) - {"VDD", "VSS"}])
def test_signal_pins_land_on_metal2_tracks(name):
    drawing = draw(name)
    labels = {net: (x, y) for net, x, y in drawing.labels}
    for net in set(CELLS[name]["ports"]) - {"VDD", "VSS"}:
        x, y = labels[net]
        assert (x / t.SITE_WIDTH - 0.5) == pytest.approx(round(x / t.SITE_WIDTH - 0.5)), net
        assert y / t.M1_PITCH == pytest.approx(round(y / t.M1_PITCH)), net
        assert 1 <= round(y / t.M1_PITCH) <= t.TRACKS - 2, net
        half = t.VIA1_SIZE / 2
        pad = drawing.region("Metal1", net=net)
        via = Drawing(drawing.width)
        via.box("Metal1", x - half - t.VIA1_ENCLOSURE, y - half - t.VIA1_ENDCAP,
                x + half + t.VIA1_ENCLOSURE, y + half + t.VIA1_ENDCAP)
        assert (via.region("Metal1") - pad).is_empty(), f"{net} has no full Via1 landing at ({x}, {y})"


# Refuse a landing that would break M1.b
@pytest.mark.parametrize("gap, found", [(t.M1_SPACE, True), (t.M1_SPACE - t.GRID, False)])
def test_landing_beside_other_metal(gap, found):
    width = 0.96
    drawing = Drawing(width)
    draw_ring(drawing, width)
    drawing.box("Metal1", 0.16, 1.0, 0.32, 3.0, net="A")
    pad_right = t.site_centre(0) + t.VIA1_SIZE / 2 + t.VIA1_ENCLOSURE
    drawing.box("Metal1", pad_right + gap, 0.6, pad_right + gap + 0.16, 4.4, net="B")
    landing = find_landing(drawing, "A")
    assert (landing is not None) is found
    if found:
        assert landing[1] == t.site_centre(0)


# Reject an unknown cell and a bad width
def test_unknown_cell():
    with pytest.raises(CellError, match="nocell"):
        draw("nocell")


def test_wiring_of_a_net_no_slice_has(monkeypatch):
    spec = dict(CELLS["clatchet_buf_x2"], wires={"n1": "m1:2", "n9": "m1:1"})
    monkeypatch.setitem(CELLS, "clatchet_buf_x2", spec)
    with pytest.raises(CellError, match="the wiring names net 'n9', which no slice has"):
        draw("clatchet_buf_x2")


def test_pin_map_of_a_pin_the_slice_lacks(monkeypatch):
    spec = dict(CELLS["clatchet_buf_x2"])
    spec["slices"] = [spec["slices"][0][:2] + ({"A": "A", "Z": "n1"},), spec["slices"][1]]
    monkeypatch.setitem(CELLS, "clatchet_buf_x2", spec)
    with pytest.raises(CellError, match="inverter has no pin 'Z'"):
        draw("clatchet_buf_x2")


def test_slices_of_one_cell_keep_their_nets_apart():
    drawing = draw("clatchet_buf_x2")
    nets = {net for _, _, net in drawing.shapes if net}
    assert {"A", "Y", "n1", "VDD", "VSS"} == nets
