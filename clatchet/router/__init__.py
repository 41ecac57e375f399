# Cell router on Metal1 and GatPoly

from clatchet import template as t
from clatchet.router.grid import Grid, RouteError
from clatchet.router.search import Search
from clatchet.router.writer import check, write

__all__ = ["Grid", "RouteError", "Search", "route"]


def route(drawing, placed, nets, iterations=t.ROUTER_ITERATIONS, weights=None, sides=True):
    """Route the nets over the placed slices and draw them into the drawing; return the routes.

    With sides false, as in a cell drawn below its natural width, wires may
    reach the cell's sides.
    """
    if not nets:
        return {}
    grid = Grid(drawing, placed, sides=sides)
    routes = Search(grid, nets, iterations=iterations, weights=weights).run()
    write(drawing, grid, routes)
    check(drawing, sorted(nets))
    return routes
