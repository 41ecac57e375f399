# Wiring capacity of slices

import pytest

from clatchet import template as t
from clatchet.capacity import CapacityError, passes, pin_spans
from clatchet.cells import draw_slices
from clatchet.drawing import Drawing
from clatchet.primitives import CElement, Inverter, TransmissionGate
from clatchet.ring import draw_ring

WIDTH = 1.92
LATCH_PASSES = ["m1.1", "m1.2", "m1.9", "m1.10", "m1.11", "middle.0", "middle.1"]

# Field runs of an empty ring: four below the NMOS band limit, five above the PMOS one
EMPTY_PASSES = ([f"m1.{index}" for index in range(1, 12)] + ["middle.0", "middle.1"]
                + [f"nfield.{index}" for index in range(4)] + [f"pfield.{index}" for index in range(5)])

# Middle runs, bottom and top
MIDDLE_0 = (t.INNER_PTAP_TOP + t.GATE_TO_ACT, t.INNER_PTAP_TOP + t.GATE_TO_ACT + t.GATE_LENGTH)
MIDDLE_1 = (MIDDLE_0[0] + t.RUN_PITCH, MIDDLE_0[1] + t.RUN_PITCH)

# Field runs next to the rails, bottom and top
NFIELD_0 = (t.NMOS_FIELD_BOTTOM, t.NMOS_FIELD_BOTTOM + t.GATE_LENGTH)
PFIELD_0 = (t.PMOS_FIELD_TOP - t.GATE_LENGTH, t.PMOS_FIELD_TOP)


def ring_only(width=WIDTH):
    drawing = Drawing(width)
    draw_ring(drawing, width)
    return drawing


def shape_beside(drawing, layer, run, side, gap):
    """A box of the layer at the gap above or below a run, in the middle of the cell."""
    bottom, top = run
    if side == "above":
        drawing.box(layer, 0.6, top + gap, 1.2, top + gap + 0.05)
    else:
        drawing.box(layer, 0.6, bottom - gap - 0.05, 1.2, bottom - gap)


# Pass the latch tracks over the inverter and C-element at latch widths
@pytest.mark.parametrize("made", [
    pytest.param(lambda: Inverter(W="0.3u"), id="inverter"),
    pytest.param(lambda: CElement(W="0.44u"), id="c_element"),
])
def test_latch_slices(made):
    assert passes(draw_slices([made()])) == LATCH_PASSES


# Pass field runs over the transmission gate, which has no ties
def test_transmission_gate():
    drawing = draw_slices([TransmissionGate(W="0.3u")])
    assert passes(drawing) == LATCH_PASSES + ["nfield.0", "nfield.1", "pfield.0", "pfield.1", "pfield.2"]


# Pass everything over an empty ring
@pytest.mark.parametrize("sites", [1, 4])
def test_empty_ring(sites):
    assert passes(draw_slices([], sites=sites)) == EMPTY_PASSES
    assert passes(ring_only(sites * t.SITE_WIDTH)) == EMPTY_PASSES


# Keep M1.b between a wire and the metal beside its track
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("gap, free", [(t.M1_SPACE, True), (t.M1_SPACE - t.GRID, False)])
def test_metal_beside_a_track(side, gap, free):
    drawing = ring_only()
    y = t.track_y(3)
    shape_beside(drawing, "Metal1", (y - t.M1_WIDTH / 2, y + t.M1_WIDTH / 2), side, gap)
    names = passes(drawing)
    assert ("m1.3" in names) is free
    assert "m1.5" in names


# Keep M1.b between the end of a wire and metal past it
@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("gap, free", [(t.M1_SPACE, True), (t.M1_SPACE - t.GRID, False)])
def test_metal_past_a_wire_end(end, gap, free):
    drawing = ring_only()
    left, right = 0.6, 1.2
    y = t.track_y(3)
    if end == "left":
        drawing.box("Metal1", left - gap - 0.2, y - 0.1, left - gap, y + 0.1, net="X")
    else:
        drawing.box("Metal1", right + gap, y - 0.1, right + gap + 0.2, y + 0.1, net="X")
    assert ("m1.3" in passes(drawing, left, right)) is free


# Keep Gat.b to GatPoly and Gat.d to Activ beside a run
@pytest.mark.parametrize("name, run, side, layer, rule", [
    ("middle.0", MIDDLE_0, "above", "GatPoly", t.GATE_SPACE),
    ("middle.0", MIDDLE_0, "above", "Activ", t.GATE_TO_ACT),
    ("middle.0", MIDDLE_0, "below", "Activ", t.GATE_TO_ACT),
    ("middle.1", MIDDLE_1, "below", "GatPoly", t.GATE_SPACE),
    ("middle.1", MIDDLE_1, "below", "Activ", t.GATE_TO_ACT),
    ("middle.1", MIDDLE_1, "above", "Activ", t.GATE_TO_ACT),
    ("nfield.0", NFIELD_0, "above", "GatPoly", t.GATE_SPACE),
    ("nfield.0", NFIELD_0, "above", "Activ", t.GATE_TO_ACT),
    ("pfield.0", PFIELD_0, "below", "GatPoly", t.GATE_SPACE),
    ("pfield.0", PFIELD_0, "below", "Activ", t.GATE_TO_ACT),
])
@pytest.mark.parametrize("step, free", [(0, True), (t.GRID, False)])
def test_run_keeps_its_rule(name, run, side, layer, rule, step, free):
    drawing = ring_only()
    shape_beside(drawing, layer, run, side, round(rule - step, 3))
    assert (name in passes(drawing)) is free


# Block a run with GatPoly across it
@pytest.mark.parametrize("name, run", [("middle.0", MIDDLE_0), ("middle.1", MIDDLE_1), ("nfield.0", NFIELD_0),
                                       ("pfield.0", PFIELD_0)])
def test_poly_across_a_run(name, run):
    drawing = ring_only()
    drawing.box("GatPoly", 0.6, run[0] - 0.02, 1.2, run[1] + 0.02)
    assert name not in passes(drawing)


# Refuse a drawing without Metal1
def test_drawing_without_metal():
    with pytest.raises(CapacityError, match="no Metal1"):
        passes(Drawing(WIDTH))


# Refuse a drawing without its VSS rail
def test_drawing_without_vss_rail():
    drawing = Drawing(WIDTH)
    drawing.box("Metal1", 0, t.HEIGHT - t.RAIL_WIDTH / 2, WIDTH, t.HEIGHT + t.RAIL_WIDTH / 2, net="VDD")
    with pytest.raises(CapacityError, match="rail"):
        passes(drawing)


# Refuse a drawing without its VDD rail
def test_drawing_without_vdd_rail():
    drawing = Drawing(WIDTH)
    drawing.box("Metal1", 0, -t.RAIL_WIDTH / 2, WIDTH, t.RAIL_WIDTH / 2, net="VSS")
    with pytest.raises(CapacityError, match="rail"):
        passes(drawing)


# Refuse a span whose left end lies past its right end
def test_reversed_span():
    with pytest.raises(CapacityError):
        passes(ring_only(), 1.2, 0.6)


# Give the Metal1 of each pin and refuse a missing one
def test_pin_spans():
    drawing = draw_slices([Inverter(W="0.3u")])
    spans = pin_spans(drawing, ["A", "Y"])
    assert sorted(spans) == ["A", "Y"]
    assert all(spans[net] for net in spans)
    with pytest.raises(CapacityError, match="Q"):
        pin_spans(drawing, ["A", "Q"])
