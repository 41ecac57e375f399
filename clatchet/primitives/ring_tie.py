# Ring tie slice

from clatchet.primitives.params import ParameterError
from clatchet.primitives.slice import closure

HALVES = ("nmos", "pmos")


class RingTie:
    """Ties both inner strips to their rails inside a wide cell.

    In each half the tie is either a closure, Activ from the inner strip to
    the outer strip with no Metal1, so every Metal1 track passes over it and
    no GatPoly run passes its field, or a strap, a contact on the inner strip
    with a Metal1 strap to the rail, which passes the field's GatPoly runs
    but no Metal1 track between the strip and the rail. Either way it keeps
    the inner strip within the latch-up reach of a contact and carries the
    strip's source current to the rail. Both forms take the same width, so a
    row can change the form of a tie without moving its slices.
    """

    name = "ring_tie"
    pins = ()
    joins = {}
    width = pmos_width = None

    def __init__(self, strap=()):
        strap = tuple(strap)
        for half in strap:
            if half not in HALVES:
                raise ParameterError(f"strap = {half!r} is neither 'nmos' nor 'pmos'")
        if len(set(strap)) != len(strap):
            raise ParameterError(f"strap = {list(strap)!r} names a half twice")
        self.strap = tuple(half for half in HALVES if half in strap)

    def columns(self):
        column = closure()
        column.owner = self
        column.strap = self.strap
        return [column]
