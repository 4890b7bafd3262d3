# ==============================================================================
# proofs.py
# The m=8 proofs of Release 1, nfet and pfet
# ==============================================================================

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from toss.devices.abba import abba
from toss.devices.placements import one_by_n, put, two_by_n
from toss.template import TemplateError

# cell: (kind, placement, fingers per row)
PROOFS = {
    "NM8_1X8": ("n", one_by_n, 8),
    "NM8_2X4": ("n", two_by_n, 4),
    "PM8_1X8": ("p", one_by_n, 8),
    "PM8_2X4": ("p", two_by_n, 4),
}

# cell: kind of the two devices A and B
PAIRS = {
    "NPAIR_ABBA": "n",
    "PPAIR_ABBA": "p",
}

# tap of the body's type, p-tap for the nfet and n-tap for the pfet
TAP_IMPLANT = {
    "n": "psdm",
    "p": "nsdm",
}


def _rect(x0, y0, x1, y1, layer):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])


def _span(rows, g):
    """Lowest and highest diffusion edge over the rows."""
    ys = [row.y(v) for row in rows for v in (0, g.w)]
    return min(ys), max(ys)


# ---- Tap column and nwell ----------------------------------------------------


def _tap(dsn, t, kind, last_column, diff_x1, diff_span, metal_span, dev):
    """Tap column of the body B right of the diffusion, so that a proof passes DRC alone."""
    xt = (last_column + t.count("finger.tap_columns")) * t.nm("finger.pitch_um")
    lc, mc = t.nm("licon.size_um"), t.nm("mcon.size_um")
    sp = max(t.nm("licon.spacing_um"), t.nm("mcon.spacing_um"))  # mcons stack on the licons
    enc = t.nm("licon.tap_encl_um")
    e = t.nm("implants.diff_encl_um")

    # clearance to the diffusion
    tap_x0 = xt - lc // 2 - enc
    if tap_x0 - diff_x1 < t.nm("diff.tap_spacing_um") or tap_x0 - e < diff_x1 + e:
        raise TemplateError("finger.tap_columns: the tap column is too near the diffusion "
                            "(diff.tap_spacing_um, or the two implants overlap)")

    # contact stack, centred
    y0, y1 = diff_span
    n = (y1 - y0 - 2 * enc + sp) // (lc + sp)
    ly0 = y0 + (y1 - y0 - (n * lc + (n - 1) * sp)) // 2
    ly0 -= ly0 % t.nm("grid.manufacturing_um")

    # tap and implant
    put(dsn, "tap", _rect(tap_x0, y0, xt + lc // 2 + enc, y1, "tap"))
    put(dsn, "tap_implant",
        _rect(xt - lc // 2 - enc - e, y0 - e, xt + lc // 2 + enc + e, y1 + e, TAP_IMPLANT[kind]))

    # licon1, mcon and li1
    for i in range(n):
        y = ly0 + i * (lc + sp)
        put(dsn, f"tap_licon{i}", _rect(xt - lc // 2, y, xt + lc // 2, y + lc, "licon1"))
        put(dsn, f"tap_mcon{i}", _rect(xt - mc // 2, y, xt + mc // 2, y + mc, "mcon"))
    put(dsn, "tap_li1", _rect(xt - lc // 2, y0, xt + lc // 2, y1, "li1"))

    # met1 column
    half = mc // 2 + t.nm("mcon.met1_encl_um")
    b = _rect(xt - half, metal_span[0], xt + half, metal_span[1], "met1")
    put(dsn, "tap_met1", b)
    dev.add("B", b)
    return xt + lc // 2 + enc


def _nwell(dsn, t, g, diff_span, tap_x1):
    """nwell of the pfet over the diffusion of all rows and the tap, at least nwell.1 tall."""
    y0, y1 = diff_span
    w = t.nm("wells.pdiff_encl_um")
    top = max(y1 + w, y0 - w + t.nm("wells.width_um"))
    put(dsn, "nwell", _rect(g.diff_x0 - w, y0 - w, tap_x1 + t.nm("wells.ntap_encl_um"), top, "nwell"))


# ---- Proof structure ---------------------------------------------------------


def build(t, cell):
    """laygo2 design of one proof structure."""
    kind, place, nf = PROOFS[cell]
    dsn = Design(name=cell, libname="toss")

    # Rows end in drains (D-S-...-D) because every source column then serves two fingers in 1x8 and
    # in 2x4, which gives each finger the same source resistance in both. Each finger sees about
    # 430 ohm from each met1 strap in the extraction, most of it licon1 on diffusion. With source ends,
    # 2x4 has four single-finger source columns and 1x8 two, which moved the current by about 1 %
    # (run of 2026-12-19 on the first drawing).
    g, rows, dev = place(dsn, t, kind, nf, t.nm("device.width_um"), t.nm("device.length_um"), ends="D")

    metal = [row.y(v) for row in rows for v in (row.outer[0], row.inner[1])]
    tap_x1 = _tap(dsn, t, kind, g.nf, g.diff_x1, _span(rows, g), (min(metal), max(metal)), dev)
    if kind == "p":
        _nwell(dsn, t, g, _span(rows, g), tap_x1)

    # ports on met1 in the top cell
    for port in ("D", "G", "S", "B"):
        r = dev.terminals[port][0]
        put(dsn, f"pin_{port}", Pin(xy=r.xy, layer=["met1", "pin"], netname=port))
    return dsn


# ---- ABBA pairs --------------------------------------------------------------


def build_pair(t, cell):
    """laygo2 design of one ABBA pair, ports DA GA DB GB S B."""
    kind = PAIRS[cell]
    dsn = Design(name=cell, libname="toss")
    g, pair = abba(dsn, t, kind, t.nm("device.width_um"), t.nm("device.length_um"))
    dev = pair.dev
    tap_x1 = _tap(dsn, t, kind, pair.last_column, pair.diff_x1, (0, g.w), pair.metal_y, dev)
    if kind == "p":
        _nwell(dsn, t, g, (0, g.w), tap_x1)

    # ports in the top cell, DA and DB on met2
    for port in ("DA", "GA", "DB", "GB", "S", "B"):
        r = dev.terminals[port][0]
        layer = r.layer[0]
        put(dsn, f"pin_{port}", Pin(xy=r.xy, layer=[layer, "pin"], netname=port))
    return dsn
