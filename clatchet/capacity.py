# Wiring capacity over a drawn slice

import klayout.db as db

from clatchet import template as t
from clatchet.drawing import dbu


class CapacityError(ValueError):
    pass


def free_tracks(drawing, left, right):
    """Metal1 tracks that a minimum-width wire can run along from left to right."""
    metal = drawing.region("Metal1")
    if metal.is_empty():
        raise CapacityError("the drawing has no Metal1, so it holds no rails")
    rails = metal.interacting(db.Region(db.Box(dbu(left), dbu(-0.01), dbu(right), dbu(0.01))))
    if rails.is_empty():
        raise CapacityError("the drawing has no VSS rail on track 0")
    tracks = []
    for index in range(1, t.TRACKS - 1):
        y = t.track_y(index)
        half = t.M1_WIDTH / 2
        wire = db.Region(db.Box(dbu(left), dbu(y - half), dbu(right), dbu(y + half)))
        keep_out = wire.sized(dbu(t.M1_SPACE) - 1)
        if (metal & keep_out).is_empty():
            tracks.append(index)
    return tracks


def run_is_free(drawing, left, right, bottom):
    """True when a minimum GatPoly run at this height keeps Gat.b and Gat.d over the whole span."""
    run = db.Region(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(bottom + t.GATE_LENGTH)))
    poly = drawing.region("GatPoly")
    active = drawing.region("Activ")
    near_poly = run.sized(dbu(t.GATE_SPACE) - 1) & poly
    near_active = run.sized(dbu(t.GATE_TO_ACT) - 1) & active
    return near_poly.is_empty() and near_active.is_empty()


def middle_runs(drawing, left, right):
    """Indexes of the GatPoly runs that pass in the gap between the inner ring strips."""
    runs = []
    for index in range(t.MIDDLE_RUNS):
        bottom = t.INNER_PTAP_TOP + t.GATE_TO_ACT + index * t.RUN_PITCH
        if bottom + t.GATE_LENGTH + t.GATE_TO_ACT > t.INNER_NTAP_BOTTOM + 1e-9:
            break
        if run_is_free(drawing, left, right, bottom):
            runs.append(index)
    return runs


def field_runs(drawing, left, right, half):
    """Indexes of the GatPoly runs that pass in the field between a band and its outer strip.

    Runs sit at the run pitch from the outer strip inwards, so index 0 is the
    one next to the rail.
    """
    runs = []
    for index in range(20):
        if half == "nmos":
            bottom = t.NMOS_FIELD_BOTTOM + index * t.RUN_PITCH
            if bottom + t.GATE_LENGTH > t.NMOS_TOP:
                break
        else:
            bottom = t.PMOS_FIELD_TOP - t.GATE_LENGTH - index * t.RUN_PITCH
            if bottom < t.PMOS_BOTTOM:
                break
        if run_is_free(drawing, left, right, bottom):
            runs.append(index)
        else:
            break
    return runs


def interior(drawing):
    """The span between the two ring closures of a drawn cell, where a run would need Gat.d."""
    return t.CLOSURE_WIDTH + t.GATE_TO_ACT, drawing.width - t.CLOSURE_WIDTH - t.GATE_TO_ACT


def passes(drawing, left=None, right=None):
    """Every track and run that passes the span, by name."""
    if left is None or right is None:
        left, right = interior(drawing)
    names = [f"m1.{index}" for index in free_tracks(drawing, left, right)]
    names += [f"middle.{index}" for index in middle_runs(drawing, left, right)]
    names += [f"nfield.{index}" for index in field_runs(drawing, left, right, "nmos")]
    names += [f"pfield.{index}" for index in field_runs(drawing, left, right, "pmos")]
    return names


def pin_spans(drawing, nets):
    """Metal1 of each pin net as (left, bottom, right, top) boxes in um."""
    spans = {}
    for net in nets:
        region = drawing.region("Metal1", net=net)
        if region.is_empty():
            raise CapacityError(f"pin {net} has no Metal1")
        spans[net] = sorted(tuple(value * t.DBU for value in (box.left, box.bottom, box.right, box.top))
                            for box in (polygon.bbox() for polygon in region.each()))
    return spans
