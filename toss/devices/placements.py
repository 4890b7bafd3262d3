# ==============================================================================
# placements.py
# Placements of one device, 1xN and 2xN
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Rect

from toss.tech import fingers
from toss.tech.grids import placement


def _rect(x0, y0, x1, y1, layer):
    return Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, "drawing"])


@dataclass
class Device:
    """met1 rectangles of each terminal, where it can be labelled or joined."""

    terminals: dict = field(default_factory=dict)
    nwell: list = field(default_factory=list)

    def add(self, net, rect):
        self.terminals.setdefault(net, []).append(rect)


def put(dsn, name, obj):
    """Append `obj` to the design under `name`, since laygo2 keys the elements of a design by name."""
    obj.name = name
    dsn.append(obj)
    return obj


# The even S/D columns end the row and carry the terminal `ends` ("S" for S-D-...-S, "D" for D-S-...-D).
OTHER = {"S": "D", "D": "S"}


# ---- Row metal ---------------------------------------------------------------


class Row:
    """met1 geometry of one row in nm, mirrored about y = 0 when `flip` (before the shift `y0`)."""

    def __init__(self, t, g, y0, flip):
        self.t, self.g, self.y0, self.sign = t, g, y0, -1 if flip else 1

        # S/D columns
        self.half_m1 = t.nm("mcon.size_um") // 2 + t.nm("mcon.met1_encl_um")
        self.end = t.nm("mcon.met1_end_encl_um")
        m_lo = g.sd_licon_y[0]
        m_hi = g.sd_licon_y[-1] + t.nm("mcon.size_um")
        self.col_lo, self.col_hi = m_lo - self.end, m_hi + self.end

        # outer strap under the diffusion, inner strap over the gate strap
        sw, gap = t.nm("finger.strap_width_um"), t.nm("finger.strap_gap_um")
        self.outer = (self.col_lo - gap - sw, self.col_lo - gap)
        gy0 = g.gate_licon_y0 + t.nm("mcon.size_um") // 2
        self.inner = (gy0 - sw // 2, gy0 - sw // 2 + sw)

    def y(self, v):
        return self.y0 + self.sign * v

    def rect(self, x0, v0, x1, v1, layer):
        return _rect(x0, self.y(v0), x1, self.y(v1), layer)


def _sd_metal(dsn, row, dev, name, ends):
    t, g = row.t, row.g
    mc = t.nm("mcon.size_um")

    # mcons and met1 columns
    for c in range(g.nf + 1):
        x = g.column_x(c)
        for i, y in enumerate(g.sd_licon_y):
            put(dsn, f"{name}_sd{c}_mcon{i}", row.rect(x - mc // 2, y, x + mc // 2, y + mc, "mcon"))
        if c % 2 == 0:
            col = row.rect(x - row.half_m1, row.outer[0], x + row.half_m1, row.col_hi, "met1")
        else:
            col = row.rect(x - row.half_m1, row.col_lo, x + row.half_m1, row.inner[1], "met1")
        put(dsn, f"{name}_sd{c}_met1", col)

    # straps
    even = [c for c in range(g.nf + 1) if c % 2 == 0]
    odd = [c for c in range(g.nf + 1) if c % 2 == 1]
    outer = row.rect(g.column_x(even[0]) - row.half_m1, row.outer[0],
                     g.column_x(even[-1]) + row.half_m1, row.outer[1], "met1")
    put(dsn, f"{name}_outer_strap", outer)
    dev.add(ends, outer)
    inner = row.rect(g.column_x(odd[0]) - row.half_m1, row.inner[0],
                     g.column_x(odd[-1]) + row.half_m1, row.inner[1], "met1")
    put(dsn, f"{name}_inner_strap", inner)
    dev.add(OTHER[ends], inner)


def _gate_metal(dsn, row, dev, name):
    t, g = row.t, row.g
    mc, lc = t.nm("mcon.size_um"), t.nm("licon.size_um")
    y0 = g.gate_licon_y0

    # gate li1 and mcon at column 0
    lx0, _ = g.gate_li_x()
    put(dsn, f"{name}_g_li1", row.rect(-lc // 2, y0, lx0, y0 + lc, "li1"))
    put(dsn, f"{name}_g_mcon", row.rect(-mc // 2, y0, mc // 2, y0 + mc, "mcon"))

    # met1 pad of minimum area (met1.6)
    height = mc + 2 * row.end
    right = row.half_m1
    need = t.um("met1.min_area_um2") * 1e6 / height
    width = max(2 * row.half_m1, int(np.ceil(need / 5.0)) * 5)
    pad = row.rect(right - width, y0 - row.end, right, y0 + mc + row.end, "met1")
    put(dsn, f"{name}_g_met1", pad)
    dev.add("G", pad)


# ---- Placements --------------------------------------------------------------


def place_fingers(dsn, t, kind, nf, w_nm, l_nm, y0=0, flip=False, name="row", gates=None, column=0, wide=(),
                  tight=()):
    """Place one finger device on the placement grid, S/D column 0 at `column`, and return its geometry."""
    tmpl = fingers.template(t, kind)
    params = {"nf": nf, "w_nm": w_nm, "l_nm": l_nm, "gates": gates, "wide": wide, "tight": tight}
    inst = tmpl.generate(name=name, params=params, transform="MX" if flip else "R0")
    mfg = t.nm("grid.manufacturing_um")
    if y0 % mfg:
        raise ValueError(f"{name}: row origin y = {y0} nm is off the manufacturing grid")
    inst.xy = placement(t)[column, y0 // mfg]
    dsn.append(inst)
    return fingers.FingerGeometry(t, nf, w_nm, l_nm)


def add_row(dsn, t, kind, nf, w_nm, l_nm, ends, y0=0, flip=False, name="row"):
    """Place one row of `nf` fingers with its met1, and return (geometry, Row, Device)."""
    g = place_fingers(dsn, t, kind, nf, w_nm, l_nm, y0, flip, name)
    row, dev = Row(t, g, y0, flip), Device()
    _sd_metal(dsn, row, dev, name, ends)
    _gate_metal(dsn, row, dev, name)
    return g, row, dev


def one_by_n(dsn, t, kind, nf, w_nm, l_nm, ends="S"):
    g, row, dev = add_row(dsn, t, kind, nf, w_nm, l_nm, ends, name="r0")
    return g, [row], dev


def two_by_n(dsn, t, kind, nf, w_nm, l_nm, ends="S"):
    """One device of 2 x nf fingers in two rows."""
    if nf % 2:
        raise ValueError(f"2xN: nf = {nf} must be even, so that both ends of a row are the same terminal")
    g, row0, dev = add_row(dsn, t, kind, nf, w_nm, l_nm, ends, name="r0")

    # Row 1 is row 0 mirrored about the gate strap, so the two rows share the gate poly, li1 and met1
    # and the inner strap.
    y1 = g.strap_y0 + g.strap_y1
    _, row1, dev1 = add_row(dsn, t, kind, nf, w_nm, l_nm, ends, y0=y1, flip=True, name="r1")
    for net, rects in dev1.terminals.items():
        for r in rects:
            dev.add(net, r)

    # last even column joins the outer straps
    x = g.column_x(nf)
    join = _rect(x - row0.half_m1, row0.y(row0.outer[0]), x + row0.half_m1, row1.y(row1.outer[0]), "met1")
    put(dsn, "outer_join", join)
    return g, [row0, row1], dev
