"""The m=8 proofs of Release 1: one device of 8 fingers drawn as 1x8 and as 2x4, nfet and pfet.

The rows end in drain columns (D-S-...-D): every source column then serves two fingers in both
drawings, so the source resistance of each finger (licon1 on diffusion is some hundreds of ohms in the
extraction) is the same in 1x8 and 2x4. With source ends, 2x4 has four single-finger source columns
and 1x8 two, which moved the current by about 1 % (run of 2026-12-19 on the first drawing).

Each proof carries its own tap column (a p-tap for the nfet, an n-tap in the nwell for the pfet) so
that it passes DRC alone, and labels its ports D, G, S, B on met1 in the top cell.
"""

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from toss.devices.placements import one_by_n, put, two_by_n
from toss.template import TemplateError

# cell: (kind, placement, fingers per row)
PROOFS = {
    "NM8_1X8": ("n", one_by_n, 8),
    "NM8_2X4": ("n", two_by_n, 4),
    "PM8_1X8": ("p", one_by_n, 8),
    "PM8_2X4": ("p", two_by_n, 4),
}

TAP_IMPLANT = {"n": "psdm", "p": "nsdm"}  # a tap of the body's type


def _rect(x0, y0, x1, y1, layer):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])


def _span(rows, g):
    """Lowest and highest diffusion edge over the rows."""
    ys = [row.y(v) for row in rows for v in (0, g.w)]
    return min(ys), max(ys)


def _tap(dsn, t, kind, g, rows, dev):
    """A tap strip over the rows' height, licon1, li1, mcon and a met1 column (the body, B)."""
    xt = (g.nf + t.count("finger.tap_columns")) * g.pitch
    lc, mc = t.nm("licon.size_um"), t.nm("mcon.size_um")
    sp = max(t.nm("licon.spacing_um"), t.nm("mcon.spacing_um"))  # mcons stack on the licons
    enc = t.nm("licon.tap_encl_um")
    e = t.nm("implants.diff_encl_um")
    tap_x0 = xt - lc // 2 - enc
    if tap_x0 - g.diff_x1 < t.nm("diff.tap_spacing_um") or tap_x0 - e < g.diff_x1 + e:
        raise TemplateError("finger.tap_columns: the tap column is too near the diffusion "
                            "(diff.tap_spacing_um, or the two implants overlap)")
    y0, y1 = _span(rows, g)
    n = (y1 - y0 - 2 * enc + sp) // (lc + sp)
    ly0 = y0 + (y1 - y0 - (n * lc + (n - 1) * sp)) // 2
    ly0 -= ly0 % t.nm("grid.manufacturing_um")
    put(dsn, "tap", _rect(tap_x0, y0, xt + lc // 2 + enc, y1, "tap"))
    put(dsn, "tap_implant",
        _rect(xt - lc // 2 - enc - e, y0 - e, xt + lc // 2 + enc + e, y1 + e, TAP_IMPLANT[kind]))
    for i in range(n):
        y = ly0 + i * (lc + sp)
        put(dsn, f"tap_licon{i}", _rect(xt - lc // 2, y, xt + lc // 2, y + lc, "licon1"))
        put(dsn, f"tap_mcon{i}", _rect(xt - mc // 2, y, xt + mc // 2, y + mc, "mcon"))
    put(dsn, "tap_li1", _rect(xt - lc // 2, y0, xt + lc // 2, y1, "li1"))
    half = rows[0].half_m1
    lo = min(row.y(v) for row in rows for v in (row.outer[0], row.inner[1]))
    hi = max(row.y(v) for row in rows for v in (row.outer[0], row.inner[1]))
    b = _rect(xt - half, lo, xt + half, hi, "met1")
    put(dsn, "tap_met1", b)
    dev.add("B", b)
    return xt + lc // 2 + enc


def _nwell(dsn, t, g, rows, tap_x1):
    """The pfet's nwell over the diffusion of all rows and the tap, at least nwell.1 tall."""
    y0, y1 = _span(rows, g)
    w = t.nm("wells.pdiff_encl_um")
    top = max(y1 + w, y0 - w + t.nm("wells.width_um"))
    put(dsn, "nwell", _rect(g.diff_x0 - w, y0 - w, tap_x1 + t.nm("wells.ntap_encl_um"), top, "nwell"))


def build(t, cell):
    """The laygo2 design of one proof structure."""
    kind, place, nf = PROOFS[cell]
    dsn = Design(name=cell, libname="toss")
    g, rows, dev = place(dsn, t, kind, nf, t.nm("device.width_um"), t.nm("device.length_um"), ends="D")
    tap_x1 = _tap(dsn, t, kind, g, rows, dev)
    if kind == "p":
        _nwell(dsn, t, g, rows, tap_x1)
    for port in ("D", "G", "S", "B"):
        r = dev.terminals[port][0]
        put(dsn, f"pin_{port}", Pin(xy=r.xy, layer=["met1", "pin"], netname=port))
    return dsn
