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
    sw0 = 2 * (n_isl + 1) + 3
    cell = RowCell(t, "PUFCC_X1", sw0 + nsw + 3)
    gate_net = {"A": "QB", "B": "Q"}
    drain_net = {"DA": "Q", "DB": "QB"}

    # latch islands, one column apart
    d1, h1, _, gp = _latch(cell, 0, left, gate_net)
    d2, h2, _, _ = _latch(cell, n_isl + 2, right, gate_net)
    drains = {drain_net[k]: d1.get(k, []) + d2.get(k, []) for k in drain_net}
    heads = {net: [h1[net][0], h2[net][0]] for net in ("Q", "QB")}

    # equalise switch, nfet only, columns QB Q QB ... Q; its gates join along the band
    wsw = t.nm("pufcc.switch_width_um")
    gsw = cell.fet("n", sw0, nsw, wsw, signals=tuple(range(nsw + 1)))
    l, endcap = t.nm("device.length_um"), t.nm("poly.endcap_um")
    band_y0 = cell.licon_y0 - t.nm("licon.poly_end_encl_um")
    for k in range(nsw):
        gx = cell.gate_x(sw0, k)
        cell.rect(gx - l // 2, cell.ndiff_y0 + wsw + endcap, gx + l - l // 2, band_y0, "poly")
    cell.gate_bar(cell.gate_x(sw0, 0) - l // 2, cell.gate_x(sw0, nsw - 1) + l - l // 2)
    switch = {"QB": [sw0 + c for c in range(0, nsw + 1, 2)], "Q": [sw0 + c for c in range(1, nsw + 1, 2)]}

    # EQ contacted at both ends of the switch, one beside a QB column and one beside a Q column,
    # so that Q and QB see EQ alike; the two are joined by the switch's poly.
    _eq(cell, sw0 - 1, sw0 + nsw + 1, sw0, nsw)

    _tracks(cell, gp, gsw, drains, heads, switch, n_isl + 1, sw0 + 4)
    return cell.finish()


def _eq(cell, first, last, sw0, nsw):
    """EQ contacts at both ends of the switch, each with an mcon and a met1 pad; the port is at `last`."""
    t, mc = cell.t, cell.mc
    side = t.nm("mcon.met1_end_encl_um")
    cell.gate_contact(cell.gate_x(sw0, 0), cell.x(first))
    cell.gate_contact(cell.gate_x(sw0, nsw - 1), cell.x(last))
    for column in (first, last):
        x = cell.x(column)
        cell.rect(x - mc // 2, cell.licon_y0, x + mc // 2, cell.licon_y0 + mc, "mcon")
        pad = cell.rect(x - mc // 2 - side, cell.licon_y0 - side, x + mc // 2 + side,
                        cell.licon_y0 + mc + side, "met1")
    cell.pin("EQ", pad)


# ---- Q and QB tracks ---------------------------------------------------------


def _tracks(cell, gp, gsw, drains, heads, switch, twist1, twist2):
    """Q and QB on two met1 tracks, swapped twice so that each runs on both.

    The lower track L runs over the nfets one met1 space above the VGND rail, and the upper track
    H over the pfets one space below the VPWR rail, so that each has a rail beside it at the same
    distance. Two tracks over the pfets left QB 1.7 fF more to the rails than Q, about 600 nA of
    systematic offset at tt. Left of twist1 Q runs on L and QB on H, from there to twist2 the other
    way round, and right of twist2 as at the left. At each twist one net steps over in met1 and the
    other crosses in met2, QB at twist1 and Q at twist2.
    """
    t, lc, mc = cell.t, cell.lc, cell.mc
    side = t.nm("mcon.met1_end_encl_um")
    via = t.nm("via.size_um")
    v1 = via // 2 + t.nm("via.met1_end_encl_um")
    v2 = via // 2 + t.nm("met2.via_end_encl_um")
    half = mc // 2 + side
    height = 2 * (t.nm("via.met1_encl_um") + via // 2)
    gap = t.nm("met1.spacing_um")

    low = (cell.rail_half + gap, cell.rail_half + gap + height)
    high = (cell.height - cell.rail_half - gap - height, cell.height - cell.rail_half - gap)
    span = {"L": low, "H": high}
    mid = {level: (y0 + y1) // 2 for level, (y0, y1) in span.items()}
    band = (cell.licon_y0 - side, cell.licon_y0 + mc + side)

    def track(column):
        """Track of each net at a column."""
        if twist1 < column < twist2:
            return {"Q": "H", "QB": "L"}
        return {"Q": "L", "QB": "H"}

    def tap(x, level, li1_from, full):
        """An mcon on a column's li1 at its track, the li1 run up from `li1_from` to the upper one.

        With `full` the li1 runs up to the upper track whatever the column's own track, so that
        every switch column crosses EQ's poly alike.
        """
        y = mid[level] - mc // 2
        if level == "H" or full:
            cell.rect(x - lc // 2, li1_from, x + lc // 2, mid["H"] + mc // 2, "li1")
        cell.rect(x - mc // 2, y, x + mc // 2, y + mc, "mcon")

    pieces = {("Q", "L"): [], ("Q", "H"): [], ("QB", "L"): [], ("QB", "H"): []}

    # latch drains from the pfet's licons, switch columns from the nfet's
    p_licon = cell.pdiff_y0 + gp.sd_licon_y[0]
    n_top = cell.ndiff_y0 + gsw.sd_licon_y[-1] + lc
    for group, li1_from, full in ((drains, p_licon, False), (switch, n_top, True)):
        for net, columns in group.items():
            for c in columns:
                level = track(c)[net]
                tap(cell.x(c), level, li1_from, full)
                pieces[(net, level)].append(cell.x(c))

    # gate contacts of the latch, from the band down to L or up to H
    for net, columns in heads.items():
        for c in columns:
            level = track(c)[net]
            x = cell.x(c)
            cell.rect(x - mc // 2, cell.licon_y0, x + mc // 2, cell.licon_y0 + mc, "mcon")
            y0, y1 = (low[0], band[1]) if level == "L" else (band[0], high[1])
            cell.rect(x - half, y0, x + half, y1, "met1")
            pieces[(net, level)].append(x)

    # twists
    def step(column, net):
        x = cell.x(column)
        cell.rect(x - half, low[0], x + half, high[1], "met1")
        pieces[(net, "L")].append(x)
        pieces[(net, "H")].append(x)

    def cross(net, a, level_a, b, level_b):
        xa, xb = cell.x(a), cell.x(b)
        for x, level in ((xa, level_a), (xb, level_b)):
            y = mid[level]
            cell.rect(x - via // 2, y - via // 2, x + via // 2, y + via // 2, "via")
            cell.rect(x - v1, span[level][0], x + v1, span[level][1], "met1")
            pieces[(net, level)].append(x)
        ya, yb = mid[level_a], mid[level_b]
        cell.rect(xa - v2, min(ya, yb) - v2, xa + v2, max(ya, yb) + v2, "met2")
        cell.rect(xa - v2, yb - v2, xb + v2, yb + v2, "met2")

    step(twist1, "Q")
    cross("QB", twist1 - 2, "H", twist1 + 2, "L")
    step(twist2, "QB")
    cross("Q", twist2 - 1, "H", twist2 + 1, "L")

    # tracks, each piece from its first to its last connection
    runs = {}
    for (net, level), xs in pieces.items():
        for lo, hi in _pieces(sorted(xs), twist1, twist2, cell):
            r = cell.rect(lo - half, span[level][0], hi + half, span[level][1], "met1")
            runs.setdefault(net, []).append((hi, r))

    # ports on the pieces that reach furthest right, where the tile joins them
    for net in ("Q", "QB"):
        cell.pin(net, max(runs[net], key=lambda run: run[0])[1])


def _pieces(xs, twist1, twist2, cell):
    """Split the connections of one net on one track into the runs between twists."""
    bounds = [cell.x(twist1), cell.x(twist2)]
    groups = {}
    for x in xs:
        zone = sum(x > b for b in bounds) if x not in bounds else None
        if zone is None:
            for z in (bounds.index(x), bounds.index(x) + 1):
                groups.setdefault(z, []).append(x)
        else:
            groups.setdefault(zone, []).append(x)
    return [(min(g), max(g)) for g in groups.values()]
