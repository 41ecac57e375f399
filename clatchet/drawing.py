# Shape recording and layers

import klayout.db as db

from clatchet import template as t

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def dbu(value):
    return int(round(value / t.DBU))


class Drawing:
    """Shapes of one cell in um, with the net of every Metal1 shape kept for the LEF."""

    def __init__(self, width):
        self.width = width
        self.shapes = []
        self.labels = []
        self.node_labels = []
        self.placed = []
        self.routes = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.shapes.append((layer, (round(left, 4), round(bottom, 4), round(right, 4), round(top, 4)), net))

    def label(self, net, x, y):
        self.labels.append((net, round(x, 4), round(y, 4)))

    def node_label(self, net, x, y):
        """A text that names an inner node for benches; it is no pin."""
        self.node_labels.append((net, round(x, 4), round(y, 4)))

    def metal(self, net=None):
        return [(box, shape_net) for layer, box, shape_net in self.shapes
                if layer == "Metal1" and (net is None or shape_net == net)]

    def region(self, layer, net=None, exclude=None):
        """Merged shapes of a layer, of one net only or of every net but one."""
        region = db.Region()
        for shape_layer, (x1, y1, x2, y2), shape_net in self.shapes:
            if shape_layer != layer or (net is not None and shape_net != net):
                continue
            if exclude is not None and shape_net == exclude:
                continue
            region.insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
        return region.merged()

    def pins(self):
        return sorted({net for net, _, _ in self.labels})

    def write(self, layout, cell):
        # merge each layer so that the GDS holds no overlapping boxes
        for layer, (number, datatype) in LAYERS.items():
            if layer in ("Metal1.pin", "Metal1.text"):
                continue
            region = self.region(layer)
            if not region.is_empty():
                cell.shapes(layout.layer(number, datatype)).insert(region)

        # pins and labels on every port net
        pin_layer = layout.layer(*LAYERS["Metal1.pin"])
        text_layer = layout.layer(*LAYERS["Metal1.text"])
        for net in self.pins():
            pin = db.Region()
            for (x1, y1, x2, y2), _ in self.metal(net):
                pin.insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
            cell.shapes(pin_layer).insert(pin.merged())
        for net, x, y in self.labels + self.node_labels:
            cell.shapes(text_layer).insert(db.Text(net, db.Trans(dbu(x), dbu(y))))
