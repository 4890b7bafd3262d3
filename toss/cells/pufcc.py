# ==============================================================================
# pufcc.py
# PUFCC_X1, cross-coupled bit cell with equalise switch
# ==============================================================================

from toss.cells.frame import RowCell
from toss.devices.abba import column_nets, islands


def _runs(order):
    """(first, last, device) of the gate runs of one island, each dummy joined to its neighbour."""
    half = len(order) // 2
    return [(0, half - 1, order[1]), (half, len(order) - 1, order[-2])]


def _latch(cell, column, order, gate_net):
    """One island of the latch: nfet and pfet rows on the same columns, gates shared by both.

    Each dummy's gate is joined to its neighbour's run, so that it is a shorted device loading that
    run's net; the island's two runs are contacted over its two end columns, which carry the source.
    Returns the drain columns {net: [column]} and the gate contacts {net: (column, li1 pad)}.
    """
    t = cell.t
    w = t.nm("device.width_um")
    cols = column_nets(order)
    drains = tuple(c for c, net in enumerate(cols) if net != "S")
    gn = cell.fet("n", column, len(order), w, drains=drains)
    gp = cell.fet("p", column, len(order), w, drains=drains)

    for k in range(len(order)):
        cell.join_gate(cell.gate_x(column, k), gn, gp)
    for c, net in enumerate(cols):
        if net == "S":
            cell.to_rail(column + c, "n", gn)
            cell.to_rail(column + c, "p", gp)
        else:
            cell.link(column + c, gn, gp)

    # gate runs along the band, contacted over the island's end columns
    l = t.nm("device.length_um")
    heads = {}
    for (first, last, device), end in zip(_runs(order), (0, len(order))):
        x0, x1 = cell.gate_x(column, first), cell.gate_x(column, last)
        cell.gate_bar(x0 - l // 2, x1 + l - l // 2)
        near = x0 if end == 0 else x1
        heads[gate_net[device]] = (column + end, cell.gate_contact(near, cell.x(column + end)))

    out = {}
    for c, net in enumerate(cols):
        if net != "S":
            out.setdefault(net, []).append(column + c)
    return out, heads, gn, gp


def pufcc_x1(t):
    """Latch A (drain Q, gate QB) and B (drain QB, gate Q) in two ABBA islands, then the switch."""
    unit, units = t.count("pair.unit_fingers"), t.count("pair.units")
    left, right = islands(unit, units)
    n_isl = len(left)
    nsw = t.count("pufcc.switch_fingers")
    sw0 = 2 * (n_isl + 1) + 2
    cell = RowCell(t, "PUFCC_X1", sw0 + nsw + 3)
    lc, mc = cell.lc, cell.mc
    gate_net = {"A": "QB", "B": "Q"}
    drain_net = {"DA": "Q", "DB": "QB"}

    # latch islands, one column apart
    d1, h1, _, gp = _latch(cell, 0, left, gate_net)
    d2, h2, _, _ = _latch(cell, n_isl + 2, right, gate_net)
    drains = {drain_net[k]: d1.get(k, []) + d2.get(k, []) for k in drain_net}
    heads = {net: [h1[net], h2[net]] for net in ("Q", "QB")}

    # equalise switch, nfet only, columns QB Q QB ... Q; its gates join along the band
    wsw = t.nm("pufcc.switch_width_um")
    gsw = cell.fet("n", sw0, nsw, wsw, signals=tuple(range(nsw + 1)))
    l, endcap = t.nm("device.length_um"), t.nm("poly.endcap_um")
    band_y0 = cell.licon_y0 - t.nm("licon.poly_end_encl_um")
    for k in range(nsw):
        gx = cell.gate_x(sw0, k)
        cell.rect(gx - l // 2, cell.ndiff_y0 + wsw + endcap, gx + l - l // 2, band_y0, "poly")
    eq_col = sw0 + nsw + 1
    cell.gate_bar(cell.gate_x(sw0, 0) - l // 2, cell.gate_x(sw0, nsw - 1) + l - l // 2)
    eq_pad = cell.gate_contact(cell.gate_x(sw0, nsw - 1), cell.x(eq_col))
    switch = {"QB": [sw0 + c for c in range(0, nsw + 1, 2)], "Q": [sw0 + c for c in range(1, nsw + 1, 2)]}

    # two met1 tracks over the pfets, Q below QB, each on mcons at the height of the pfet licons
    p_licon = cell.pdiff_y0 + gp.sd_licon_y[0]
    ys = {"Q": p_licon, "QB": p_licon + mc + 2 * t.nm("mcon.met1_encl_um") + t.nm("met1.spacing_um")}
    enc = t.nm("mcon.met1_encl_um")
    side = t.nm("mcon.met1_end_encl_um")
    spans = {}
    for net in ("Q", "QB"):
        y = ys[net]
        columns = drains[net] + switch[net]
        for c in drains[net]:
            x = cell.x(c)
            if y > p_licon:
                cell.rect(x - lc // 2, p_licon, x + lc // 2, y + mc, "li1")
            cell.rect(x - mc // 2, y, x + mc // 2, y + mc, "mcon")
        for c in switch[net]:
            x = cell.x(c)
            cell.rect(x - lc // 2, cell.ndiff_y0 + gsw.sd_licon_y[-1] + lc, x + lc // 2, y + mc, "li1")
            cell.rect(x - mc // 2, y, x + mc // 2, y + mc, "mcon")
        spans[net] = [min(columns), max(columns)]

    # gate contacts of the latch: up to the tracks, or along the band to the switch's first column
    for net, contacts in heads.items():
        for column, pad in contacts:
            x = cell.x(column)
            cell.rect(x - mc // 2, cell.licon_y0, x + mc // 2, cell.licon_y0 + mc, "mcon")
            if spans["Q"][0] <= column <= spans["Q"][1] and net == "QB":
                x1 = cell.x(sw0)
                cell.rect(x - mc // 2 - side, cell.licon_y0 - side, x1 + mc // 2 + side,
                          cell.licon_y0 + mc + side, "met1")
                cell.rect(x1 - mc // 2, cell.licon_y0, x1 + mc // 2, cell.licon_y0 + mc, "mcon")
            else:
                cell.rect(x - mc // 2 - side, cell.licon_y0 - side, x + mc // 2 + side, ys[net] + mc + enc, "met1")
                spans[net] = [min(spans[net][0], column), max(spans[net][1], column)]

    for net in ("Q", "QB"):
        x0, x1 = cell.x(spans[net][0]) - mc // 2 - side, cell.x(spans[net][1]) + mc // 2 + side
        cell.pin(net, cell.rect(x0, ys[net] - enc, x1, ys[net] + mc + enc, "met1"))

    # EQ
    cell.pin("EQ", cell.via_pad(cell.x(eq_col) - mc // 2, cell.licon_y0))
    return cell.finish()

