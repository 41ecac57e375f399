# Wiring capacity of slices

import pytest

from clatchet import template as t
from clatchet.capacity import CapacityError, free_tracks, middle_runs
from clatchet.cells import draw
from clatchet.drawing import Drawing
from clatchet.ring import draw_ring

WIDTH = 1.92


def ring_only():
    drawing = Drawing(WIDTH)
    draw_ring(drawing, WIDTH)
    return drawing


def test_inverter_passes_no_metal1_track():
    drawing = draw("clatchet_inv_x1")
    assert free_tracks(drawing, 0, drawing.width) == []
    assert middle_runs(drawing, 0, drawing.width) == 1


def test_empty_ring_passes_every_inner_track():
    drawing = draw("clatchet_fill_x4")
    assert free_tracks(drawing, 0, drawing.width) == list(range(1, 12))
    assert middle_runs(drawing, 0, drawing.width) == 1


@pytest.mark.parametrize("gap, free", [(t.M1_SPACE, True), (t.M1_SPACE - t.GRID, False)])
def test_metal_beside_a_track(gap, free):
    drawing = ring_only()
    edge = t.track_y(3) + t.M1_WIDTH / 2 + gap
    drawing.box("Metal1", 0.5, edge, 0.8, edge + 0.3, net="X")
    assert (3 in free_tracks(drawing, 0, WIDTH)) is free


@pytest.mark.parametrize("gap, runs", [(t.GATE_SPACE, 1), (t.GATE_SPACE - t.GRID, 0)])
def test_poly_beside_the_middle_run(gap, runs):
    drawing = ring_only()
    bottom = t.INNER_PTAP_TOP + t.GATE_TO_ACT
    drawing.box("GatPoly", 0.5, bottom - gap - 0.13, 0.8, bottom - gap)
    assert middle_runs(drawing, 0, WIDTH) == runs


def test_poly_in_the_middle_blocks_the_run():
    drawing = ring_only()
    drawing.box("GatPoly", 0.5, 2.2, 0.8, 2.35)
    assert middle_runs(drawing, 0, WIDTH) == 0


def test_drawing_without_metal_fails():
    with pytest.raises(CapacityError, match="no Metal1"):
        free_tracks(Drawing(WIDTH), 0, WIDTH)


def test_drawing_without_rail_fails():
    drawing = Drawing(WIDTH)
    drawing.box("Metal1", 0.5, 2.0, 0.8, 2.3, net="X")
    with pytest.raises(CapacityError, match="rail"):
        free_tracks(drawing, 0, WIDTH)
