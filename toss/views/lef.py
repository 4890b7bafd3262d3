# ==============================================================================
# lef.py
# LEF abstract of a row cell from its GDS
# ==============================================================================

import sys
from pathlib import Path

import gdstk

from toss.tech.layers import gds_layer

METALS = ("li1", "met1", "met2")
RAILS  = {"VPWR": "POWER", "VGND": "GROUND"}


class LefError(ValueError):
    """A layout that cannot be abstracted; the message names the cell."""


def _rects(cell, layer):
    """Axis-aligned rectangles of one drawing layer in um, each once (a pin is drawn over its metal)."""
    lay, dt = gds_layer([layer, "drawing"])
    rects = []
    for poly in cell.get_polygons(layer=lay, datatype=dt):
        (x0, y0), (x1, y1) = poly.bounding_box()
        if len(poly.points) != 4 or abs(poly.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
            raise LefError(f"{cell.name}: a {layer} shape that is not a rectangle at ({x0}, {y0})")
        rects.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(set(rects))


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _pieces(rects):
    """Rectangles grouped into pieces of touching metal, as lists of indices."""
    group = list(range(len(rects)))

    def root(i):
        while group[i] != i:
            i = group[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i):
            if _touch(a, rects[j]):
                group[root(i)] = root(j)
    pieces = {}
    for i in range(len(rects)):
        pieces.setdefault(root(i), []).append(i)
    return list(pieces.values())


def _labels(cell):
    """{net: (layer, (x, y))} of the labels on the metals' label purpose."""
    found = {}
    for label in cell.labels:
        for layer in METALS:
            if (label.layer, label.texttype) == gds_layer([layer, "label"]):
                if label.text in found:
                    raise LefError(f"{cell.name}: net {label.text} is labelled twice")
                found[label.text] = (layer, tuple(label.origin))
    return found


def _size(cell):
    lay, dt = gds_layer(["prBoundary", "drawing"])
    boxes = cell.get_polygons(layer=lay, datatype=dt)
    if len(boxes) != 1:
        raise LefError(f"{cell.name}: {len(boxes)} prBoundary shapes, not one")
    (x0, y0), (x1, y1) = boxes[0].bounding_box()
    if abs(x0) > 1e-9 or abs(y0) > 1e-9:
        raise LefError(f"{cell.name}: the boundary does not start at the origin")
    return x1, y1


def _rect_line(r):
    return f"        RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;"


def abstract(gds_path, pins, cell_class="CORE", site="unithd"):
    """LEF text of the one top cell in `gds_path`; `pins` maps every labelled net to its direction."""
    try:
        lib = gdstk.read_gds(str(gds_path))
    except (OSError, RuntimeError) as e:
        raise LefError(f"{gds_path}: not a readable GDS: {e}") from None
    tops = lib.top_level()
    if len(tops) != 1:
        raise LefError(f"{gds_path}: {len(tops)} top cells, not one")
    cell = tops[0]
    width, height = _size(cell)

    labels = _labels(cell)
    if set(labels) != set(pins):
        raise LefError(f"{cell.name}: labelled nets {sorted(labels)} are not the pins {sorted(pins)}")

    # pieces of metal under each label; the rest is obstruction
    pin_rects, obs = {net: [] for net in pins}, {}
    for layer in METALS:
        rects = _rects(cell, layer)
        for piece in _pieces(rects):
            owners = [net for net, (lay, (x, y)) in labels.items()
                      if lay == layer and any(rects[i][0] <= x <= rects[i][2] and rects[i][1] <= y <= rects[i][3]
                                              for i in piece)]
            if len(owners) > 1:
                raise LefError(f"{cell.name}: nets {owners} share one piece of {layer}")
            for i in piece:
                (pin_rects[owners[0]] if owners else obs.setdefault(layer, [])).append((layer, rects[i]))

    lines = [f"MACRO {cell.name}", f"  CLASS {cell_class} ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    for net in sorted(pins):
        if not pin_rects[net]:
            raise LefError(f"{cell.name}: the label of {net} is on no metal")
        lines += [f"  PIN {net}", f"    DIRECTION {pins[net]} ;",
                  f"    USE {RAILS.get(net, 'SIGNAL')} ;"]
        if net in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in METALS:
            rects = sorted(r for lay, r in pin_rects[net] if lay == layer)
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += [_rect_line(r) for r in rects]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in METALS:
        if obs.get(layer):
            lines.append(f"      LAYER {layer} ;")
            lines += [_rect_line(r) for _, r in sorted(obs[layer])]
    lines += ["  END", f"END {cell.name}"]

    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head + lines + ["", "END LIBRARY", ""])


def main(argv):
    from toss.cells import rows
    if len(argv) != 4:
        sys.exit("usage: python -m toss.views.lef CELL CELL.gds OUT.lef")
    name, gds_path, out = argv[1:]
    if name not in rows.PINS:
        sys.exit(f"toss.views.lef: no pin table for cell {name}")
    try:
        text = abstract(gds_path, rows.PINS[name], rows.CLASSES.get(name, "CORE"))
    except LefError as e:
        sys.exit(f"toss.views.lef: {e}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
