# Ring tie slice

from clatchet.primitives.slice import closure


class RingTie:
    """Closes both rings inside a wide cell, tying each inner strip to its outer strip through Activ.

    It carries no Metal1, so every track passes over it, and it keeps the
    inner strips within the latch-up reach of the outer strips' contacts.
    """

    name = "ring_tie"
    pins = ()
    joins = {}
    width = pmos_width = None

    def columns(self):
        column = closure()
        column.owner = self
        return [column]
