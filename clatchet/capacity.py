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


def middle_runs(drawing, left, right):
    """GatPoly runs that fit in the gap between the inner ring strips, 0 or 1."""
    bottom = t.INNER_PTAP_TOP + t.GATE_TO_ACT
    top = t.INNER_NTAP_BOTTOM - t.GATE_TO_ACT
    if top - bottom < t.GATE_LENGTH:
        return 0
    band = db.Region(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))
    poly = drawing.region("GatPoly").sized(dbu(t.GATE_SPACE) - 1)
    active = drawing.region("Activ").sized(dbu(t.GATE_TO_ACT) - 1)
    return 0 if not (band & (poly + active)).is_empty() else 1
