# ==============================================================================
# support.py
# Support cells TAPCAP, TIE, EVDRV_X2 and OBUF_X2
# ==============================================================================

from toss.cells.frame import RowCell


# ---- TAPCAP ------------------------------------------------------------------


def _tap(cell, kind, y0, y1):
    """A tap on the middle of the cell, licon1 stacked on its height, li1 to its rail.

    licon.7 asks its 0.12 in one direction only, so it is taken at the sides and licon.5a's 0.04 at
    the ends, which keeps the p-tap's psdm clear of a logic cell's.
    """
    t, lc, mc = cell.t, cell.lc, cell.mc
    enc, end = t.nm("licon.tap_encl_um"), t.nm("diff.licon_encl_um")
    x = cell.width // 2
    cell.rect(x - lc // 2 - enc, y0, x + lc // 2 + enc, y1, "tap")

    sp = max(t.nm("licon.spacing_um"), t.nm("mcon.spacing_um"))
    n = (y1 - y0 - 2 * end + sp) // (lc + sp)
    first = y0 + (y1 - y0 - (n * lc + (n - 1) * sp)) // 2
    first -= first % t.nm("grid.manufacturing_um")
    for i in range(n):
        y = first + i * (lc + sp)
        cell.rect(x - lc // 2, y, x + lc // 2, y + lc, "licon1")

    # li1 to the rail strip
    if kind == "p":
        cell.rect(x - lc // 2, -mc // 2, x + lc // 2, y1, "li1")
    else:
        cell.rect(x - lc // 2, y0, x + lc // 2, cell.height + mc // 2, "li1")


def tapcap(t):
    cell = RowCell(t, "TAPCAP", t.count("row.tapcap_sites"))
    _tap(cell, "p", t.nm("row.ptap_bottom_um"), t.nm("row.ptap_top_um"))
    _tap(cell, "n", t.nm("row.ntap_bottom_um"), t.nm("row.ntap_top_um"))
    return cell.finish(tap=True)


# ---- TIE ---------------------------------------------------------------------


def tie(t):
    """HI from a pfet whose gate is LO, LO from an nfet whose gate is HI."""
    cell = RowCell(t, "TIE", 4)
    w = t.nm("drive.tie_width_um")
    lc, mc = cell.lc, cell.mc
    gn = cell.fet("n", 0, 1, w, drains=(1,))
    gp = cell.fet("p", 1, 1, w, drains=(0,))
    cell.to_rail(0, "n", gn)
    cell.to_rail(2, "p", gp)

    # HI: nfet gate, contacted over column 0, up to the pfet drain at column 1
    cell.gate_contact(cell.gate_x(0), cell.x(0), reach="n")
    hi_y = cell.pdiff_y0 + (w - lc) // 2
    cell.rect(cell.x(0) - lc // 2, cell.licon_y0, cell.x(0) + lc // 2, hi_y + lc, "li1")
    cell.rect(cell.x(0) - lc // 2, hi_y, cell.x(1), hi_y + lc, "li1")
    cell.pin("HI", cell.via_pad(cell.x(0) - mc // 2, hi_y))

    # LO: pfet gate, contacted over column 2, down to the nfet drain at column 1
    cell.gate_contact(cell.gate_x(1), cell.x(2), reach="p")
    lo_y = cell.ndiff_y0 + (w - lc) // 2
    cell.rect(cell.x(2) - lc // 2, lo_y, cell.x(2) + lc // 2, cell.licon_y0 + lc, "li1")
    cell.rect(cell.x(1), lo_y, cell.x(2) + lc // 2, lo_y + lc, "li1")
    cell.pin("LO", cell.via_pad(cell.x(2) - mc // 2, cell.licon_y0 - 2 * lc - mc))
    return cell.finish()


# ---- Buffers -----------------------------------------------------------------


def _buffer(cell, first, mirrored):
    """Input inverter, then the X2 output inverter one empty column away, from S/D column `first`.

    Unmirrored the input stage is S D at first, first + 1 and the output S Y S Y from first + 3;
    mirrored the columns are reversed about the same span. Returns the input's li1 pad and the
    output's drain columns.
    """
    t = cell.t
    wn1, wp1 = t.nm("drive.input_nfet_width_um"), t.nm("drive.input_pfet_width_um")
    wn2, wp2 = t.nm("drive.output_nfet_width_um"), t.nm("drive.output_pfet_width_um")
    nf = t.count("drive.output_fingers")
    span = 3 + nf
    at = (lambda c: first + span - c) if mirrored else (lambda c: first + c)

    # columns of the unmirrored order, turned into placed ones
    in_s, in_d = at(0), at(1)
    out = [at(3 + k) for k in range(nf + 1)]
    sources, drains = out[0::2], out[1::2]

    # input stage
    in0 = min(in_s, in_d)
    gn1 = cell.fet("n", in0, 1, wn1, drains=(in_d - in0,))
    gp1 = cell.fet("p", in0, 1, wp1, drains=(in_d - in0,))
    gx = cell.gate_x(in0)
    cell.join_gate(gx, gn1, gp1)
    pad = cell.gate_contact(gx, cell.x(in_s))
    cell.to_rail(in_s, "n", gn1)
    cell.to_rail(in_s, "p", gp1)
    cell.link(in_d, gn1, gp1)

    # output stage, its gates joined along the band under the output's li1
    out0 = min(out)
    offsets = tuple(c - out0 for c in drains)
    gn2 = cell.fet("n", out0, nf, wn2, drains=offsets)
    gp2 = cell.fet("p", out0, nf, wp2, drains=offsets)
    gates = [cell.gate_x(out0, k) for k in range(nf)]
    for gx in gates:
        cell.join_gate(gx, gn2, gp2)
    near = min(gates, key=lambda x: abs(x - cell.x(out[0])))
    cell.gate_contact(near, cell.x(out[0]))
    l = t.nm("device.length_um")
    cell.gate_bar(min(gates) - l // 2, max(gates) + l - l // 2)
    for column in sources:
        cell.to_rail(column, "n", gn2)
        cell.to_rail(column, "p", gp2)
    for column in drains:
        cell.link(column, gn2, gp2)

    # output drains joined, and the input stage's drain to the output's gate contact, along the band
    lc = cell.lc
    for a, b in ((min(drains), max(drains)), tuple(sorted((in_d, out[0])))):
        cell.rect(cell.x(a) - lc // 2, cell.licon_y0, cell.x(b) + lc // 2, cell.licon_y0 + lc, "li1")
    return pad, drains


def _drain_pin(cell, net, column):
    mc = cell.mc
    cell.pin(net, cell.via_pad(cell.x(column) - mc // 2, cell.licon_y0))


def _gate_pin(cell, net, pad):
    mc = cell.mc
    x0, x1 = pad.xy[0][0], pad.xy[1][0]
    cell.pin(net, cell.via_pad((x0 + x1) // 2 - mc // 2, cell.licon_y0))


def _buffer_sites(t):
    """Sites of one buffer: margin, input S D, empty column, output columns, margin."""
    return 2 + 3 + t.count("drive.output_fingers")


def evdrv_x2(t):
    cell = RowCell(t, "EVDRV_X2", _buffer_sites(t))
    pad, drains = _buffer(cell, 0, mirrored=False)
    _gate_pin(cell, "A", pad)
    _drain_pin(cell, "Y", drains[-1])
    return cell.finish()


def obuf_x2(t):
    """Y from A, and AB into a mirrored replica of the same two stages, so that both inputs see one load."""
    sites = _buffer_sites(t)
    cell = RowCell(t, "OBUF_X2", 2 * sites)

    # The two input stages face each other with their contacted sources, so one empty column
    # keeps their diffusions and li1 pads apart.
    pad_b, drains_b = _buffer(cell, 0, mirrored=True)
    pad_a, drains = _buffer(cell, sites, mirrored=False)
    _gate_pin(cell, "AB", pad_b)
    _gate_pin(cell, "A", pad_a)
    _drain_pin(cell, "Y", drains[-1])

    # replica of the Y pad, without a pin, so that both halves carry the same metal
    cell.via_pad(cell.x(drains_b[-1]) - cell.mc // 2, cell.licon_y0)
    return cell.finish()


CELLS = {
    "TAPCAP":   tapcap,
    "TIE":      tie,
    "EVDRV_X2": evdrv_x2,
    "OBUF_X2":  obuf_x2,
}

# pin directions of the LEF
PINS = {
    "TAPCAP":   {"VPWR": "INOUT", "VGND": "INOUT"},
    "TIE":      {"HI": "OUTPUT", "LO": "OUTPUT", "VPWR": "INOUT", "VGND": "INOUT"},
    "EVDRV_X2": {"A": "INPUT", "Y": "OUTPUT", "VPWR": "INOUT", "VGND": "INOUT"},
    "OBUF_X2":  {"A": "INPUT", "AB": "INPUT", "Y": "OUTPUT", "VPWR": "INOUT", "VGND": "INOUT"},
}

# LEF classes that the placers read, as in the kit's LEF
CLASSES = {
    "TAPCAP": "CORE WELLTAP",
}
