# ==============================================================================
# wiring.py
# Nets traced from their labels through a cell's GDS
# ==============================================================================

import gdstk

from toss.tech.layers import gds_layer

CONDUCTORS = ("poly", "li1", "met1", "met2")

# contact layer: the two conductors that it joins
CONTACTS = {
    "licon1": ("poly", "li1"),
    "mcon":   ("li1", "met1"),
    "via":    ("met1", "met2"),
}

# A shortfall is at least one 0.005 um grid step, so a fifth of that counts as touching.
SLACK = 0.001


class WiringError(ValueError):
    pass


def _rects(cell, layer):
    """Boxes (x0, y0, x1, y1) of the drawn shapes of one layer, each of which must be a rectangle."""
    lay, dt = gds_layer([layer, "drawing"])
    boxes = []
    for poly in cell.get_polygons(layer=lay, datatype=dt):
        (x0, y0), (x1, y1) = poly.bounding_box()
        if len(poly.points) != 4 or abs(poly.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
            raise WiringError(f"{layer}: a shape at ({x0:.3f}, {y0:.3f}) is not a rectangle")
        boxes.append((x0, y0, x1, y1))
    return boxes


def _touch(a, b):
    """Two boxes share area or a length of edge."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx > -SLACK and dy > -SLACK and max(dx, dy) > SLACK


def _overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]) > SLACK and min(a[3], b[3]) - max(a[1], b[1]) > SLACK


class Nets:
    """Connectivity of the conductors and contacts of one cell, found by union over touching shapes."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = [(layer, box) for layer in (*CONDUCTORS, *CONTACTS) for box in _rects(cell, layer)]
        self.parent = list(range(len(self.shapes)))

        # shapes of one layer that touch, and contacts with what they overlap on their two layers
        by_layer = {}
        for i, (layer, box) in enumerate(self.shapes):
            by_layer.setdefault(layer, []).append(i)
        for layer in CONDUCTORS:
            self._join_touching(by_layer.get(layer, []), by_layer.get(layer, []), _touch)
        for contact, layers in CONTACTS.items():
            for layer in layers:
                self._join_touching(by_layer.get(contact, []), by_layer.get(layer, []), _overlap)

    def _find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def _join_touching(self, first, second, test):
        # sweep along x, so that only boxes that meet in x are compared
        events = sorted((self.shapes[i][1][0], i) for i in second)
        for i in first:
            a = self.shapes[i][1]
            for x0, j in events:
                if x0 > a[2] + SLACK:
                    break
                if i != j and test(a, self.shapes[j][1]):
                    self.parent[self._find(i)] = self._find(j)

    def net(self, label):
        """Indices of the shapes on the net of a met1 label, which must lie on met1."""
        lay, dt = gds_layer(["met1", "label"])
        points = [lb.origin for lb in self.cell.labels
                  if lb.text == label and (lb.layer, lb.texttype) == (lay, dt)]
        if len(points) != 1:
            raise WiringError(f"{label}: {len(points)} met1 labels")
        x, y = points[0]
        roots = {self._find(i) for i, (layer, (x0, y0, x1, y1)) in enumerate(self.shapes)
                 if layer == "met1" and x0 <= x <= x1 and y0 <= y <= y1}
        if not roots:
            raise WiringError(f"{label}: the label is on no met1")
        return [i for i in range(len(self.shapes)) if self._find(i) in roots]

    def wiring(self, label):
        """{conductor: drawn area in um2, contact: count} of the net of a label."""
        members = self.net(label)
        out = {}
        for layer in CONDUCTORS:
            boxes = [gdstk.rectangle(box[:2], box[2:]) for i in members
                     for kind, box in [self.shapes[i]] if kind == layer]
            out[layer] = round(sum(p.area() for p in gdstk.boolean(boxes, [], "or")), 6)
        for contact in CONTACTS:
            out[contact] = sum(1 for i in members if self.shapes[i][0] == contact)
        return out
