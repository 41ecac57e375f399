# Shapes of the routed nets and a rule check of the result

import klayout.db as db

from clatchet import template as t
from clatchet.drawing import dbu
from clatchet.router.grid import RouteError


def write(drawing, grid, routes):
    """Draw every resource of every route into the drawing, Metal1 and GatPoly on their nets."""
    for net in sorted(routes):
        for key in routes[net]:
            for layer, box in grid.resources[key].boxes:
                drawing.box(layer, *box, net=None if layer == "Cont" else net)
        for layer, space in (("Metal1", t.M1_SPACE), ("GatPoly", t.GATE_SPACE)):
            fill_notches(drawing, layer, net, space)


def fill_notches(drawing, layer, net, space):
    """Fill the gaps under the space inside one net's shapes, where a run meets a wider pad beside a turn.

    The filled corners lie inside the net's own outline, and the check below
    still judges their distance to every other net.
    """
    shapes = drawing.region(layer, net=net)
    half = dbu(space) // 2 - 1
    closed = shapes.sized(half).sized(-half).merged()
    for polygon in (closed - shapes).each():
        for part in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = part.bbox()
            if not part.is_box():
                raise RouteError(f"{layer} of {net}: a notch at x = {box.center().x * t.DBU:.3f} um, "
                                 f"y = {box.center().y * t.DBU:.3f} um cannot be filled with boxes")
            drawing.box(layer, box.left * t.DBU, box.bottom * t.DBU, box.right * t.DBU, box.top * t.DBU, net=net)


def region(boxes):
    shapes = db.Region()
    for x1, y1, x2, y2 in boxes:
        shapes.insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    return shapes.merged()


def first_place(edges):
    for pair in edges.each():
        box = pair.first.bbox() + pair.second.bbox()
        return f"x = {box.center().x * t.DBU:.3f} um, y = {box.center().y * t.DBU:.3f} um"
    return None


def check(drawing, nets):
    """Spacing of the routed layers: between the routed nets and every other net, inside each routed net,
    and of routed GatPoly to Activ. A break stops the build with its place."""
    faults = []
    for layer, space, width in (("Metal1", t.M1_SPACE, t.M1_WIDTH), ("GatPoly", t.GATE_SPACE, t.GATE_LENGTH)):
        for net in nets:
            own = drawing.region(layer, net=net)
            others = drawing.region(layer, exclude=net)
            if own.is_empty():
                continue
            if not (own & others).is_empty():
                faults.append(f"{layer} of {net} overlaps another net")
            place = first_place(own.separation_check(others, dbu(space)))
            if place:
                faults.append(f"{layer} of {net} is closer than {space} um to another net at {place}")
            place = first_place(own.space_check(dbu(space)))
            if place:
                faults.append(f"{layer} of {net} has a gap under {space} um at {place}")
        place = first_place(drawing.region(layer).width_check(dbu(width)))
        if place:
            faults.append(f"{layer} narrower than {width} um at {place}")
    conts = drawing.region("Cont")
    place = first_place(conts.space_check(dbu(t.CONT_SPACE)))
    if place:
        faults.append(f"Cont closer than {t.CONT_SPACE} um at {place}")
    if faults:
        raise RouteError("; ".join(faults))
