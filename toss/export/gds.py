# ==============================================================================
# gds.py
# laygo2 designs to GDS with gdstk
# ==============================================================================

# This writer stands in for the GDS export of laygo2, because laygo2 0.6.9 writes GDS through gdspy,
# which toss-array does not use.

from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.util.transform import Mt

from toss.tech.layers import gds_layer

# laygo2 nm to GDS um, database unit 1 nm
NM_UM = 1e-3


def _box(xy, offset=np.array([0, 0]), transform="R0"):
    pts = np.dot(np.asarray(xy), Mt(transform).T) + offset
    (x0, y0), (x1, y1) = pts.min(axis=0), pts.max(axis=0)
    return (x0 * NM_UM, y0 * NM_UM), (x1 * NM_UM, y1 * NM_UM)


def _rect(cell, xy, layer, offset=np.array([0, 0]), transform="R0"):
    lay, dt = gds_layer(layer)
    p0, p1 = _box(xy, offset, transform)
    cell.add(gdstk.rectangle(p0, p1, layer=lay, datatype=dt))
    return p0, p1


def _pin(cell, pin):
    """Drawn shape, pin shape and net label (label purpose), so that the port is labelled in the top cell."""
    name, purpose = pin.layer[0], pin.layer[1]
    p0, p1 = _rect(cell, pin.xy, [name, "drawing"])
    _rect(cell, pin.xy, [name, "pin"])
    lay, dt = gds_layer([name, "label"])
    centre = ((p0[0] + p1[0]) / 2, (p0[1] + p1[1]) / 2)
    cell.add(gdstk.Label(pin.netname, centre, layer=lay, texttype=dt))


def _virtual_instance(cell, vi):
    """Native elements, moved and mirrored as the instance is placed."""
    if vi.shape is not None and tuple(np.asarray(vi.shape)) != (1, 1):
        raise ValueError(f"{vi.name}: arrayed virtual instances are not exported")
    for el in vi.native_elements.values():
        if isinstance(el, Rect):
            ext = np.array([[-el.hextension, -el.vextension], [el.hextension, el.vextension]])
            _rect(cell, np.sort(np.asarray(el.xy), axis=0) + ext, el.layer, offset=vi.xy, transform=vi.transform)
        else:
            raise ValueError(f"{vi.name}: element {type(el).__name__} is not exported")


def export(dsn, path):
    """Write `dsn` flat, as the one top cell `dsn.name`, to a new GDS file at `path`."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(dsn.name)

    # rectangles, virtual instances and pins
    for obj in dsn.elements.values():
        if isinstance(obj, VirtualInstance):
            _virtual_instance(cell, obj)
        elif isinstance(obj, Pin):
            _pin(cell, obj)
        elif isinstance(obj, Rect):
            ext = np.array([[-obj.hextension, -obj.vextension], [obj.hextension, obj.vextension]])
            _rect(cell, np.sort(np.asarray(obj.xy), axis=0) + ext, obj.layer)
        else:
            raise ValueError(f"{dsn.name}: object {type(obj).__name__} is not exported")

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
