# ==============================================================================
# grids.py
# Placement and routing grids for laygo2
# ==============================================================================

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid


def placement(t):
    """Finger columns in x and the manufacturing grid in y, because row origins come from the geometry."""
    col, mfg = t.nm("placement.column_um"), t.nm("grid.manufacturing_um")
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="columns", scope=[0, col], elements=[0]),
                         hgrid=OneDimGrid(name="mfg", scope=[0, mfg], elements=[0]))


def rows(t):
    """Cells on sites, x in site widths and y in row heights."""
    return PlacementGrid(name="rows",
                         vgrid=OneDimGrid(name="sites", scope=[0, t.nm("site.width_um")], elements=[0]),
                         hgrid=OneDimGrid(name="rows", scope=[0, t.nm("site.height_um")], elements=[0]))


def _routing(name, vpitch, hpitch, width, vlayer, hlayer):
    # no via map
    vias = CMA(elements=np.array([[None]], dtype=object), dtype=object)
    return RoutingGrid(name=name,
                       vgrid=OneDimGrid(name=name + "_v", scope=[0, vpitch], elements=[0]),
                       hgrid=OneDimGrid(name=name + "_h", scope=[0, hpitch], elements=[0]),
                       vwidth=CM([width]), hwidth=CM([width]),
                       vextension=CM([width // 2]), hextension=CM([width // 2]),
                       vlayer=CM([[vlayer, "drawing"]], dtype=object),
                       hlayer=CM([[hlayer, "drawing"]], dtype=object),
                       pin_vlayer=CM([[vlayer, "pin"]], dtype=object),
                       pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
                       viamap=vias, primary_grid="vertical")


def routing(t):
    """li1 and met1 columns at the finger pitch, met2 columns on the site edges, met1 tracks in y."""
    col = t.nm("grids.li1_pitch_um")
    m1, m2 = t.nm("grids.met1_pitch_um"), t.nm("grids.met2_pitch_um")
    return {
        "li1":  _routing("li1",  col, m1, t.nm("li1.width_um"),  "li1",  "li1"),
        "met1": _routing("met1", col, m1, t.nm("met1.width_um"), "met1", "met1"),
        "met2": _routing("met2", m2,  m1, t.nm("met1.width_um"), "met2", "met2"),
    }
