# ==============================================================================
# pufcc.py
# PUFCC_X1, cross-coupled bit cell with equalise switch
# ==============================================================================

from toss.cells.frame import RowCell
from toss.cells.latch import Tracks, band_gates, control, island, track_height
from toss.devices.abba import islands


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
    d1, h1, _, gp = island(cell, 0, left, gate_net)
    d2, h2, _, _ = island(cell, n_isl + 2, right, gate_net)
    drains = {drain_net[k]: d1.get(k, []) + d2.get(k, []) for k in drain_net}
    heads = {net: [h1[net][0], h2[net][0]] for net in ("Q", "QB")}

    # equalise switch, nfet only, columns QB Q QB ... Q; its gates join along the band
    wsw = t.nm("pufcc.switch_width_um")
    gsw = cell.fet("n", sw0, nsw, wsw, signals=tuple(range(nsw + 1)))
    band_gates(cell, "n", [cell.gate_x(sw0, k) for k in range(nsw)], wsw)
    switch = {"QB": [sw0 + c for c in range(0, nsw + 1, 2)], "Q": [sw0 + c for c in range(1, nsw + 1, 2)]}

    # EQ contacted at both ends of the switch, one beside a QB column and one beside a Q column,
    # so that Q and QB see EQ alike; the two are joined by the switch's poly.
    control(cell, "EQ", [(cell.gate_x(sw0, 0), sw0 - 1), (cell.gate_x(sw0, nsw - 1), sw0 + nsw + 1)])

    _tracks(cell, gp, gsw, drains, heads, switch, n_isl + 1, sw0 + 4)
    return cell.finish()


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
    t = cell.t
    height, gap = track_height(t), t.nm("met1.spacing_um")
    low = (cell.rail_half + gap, cell.rail_half + gap + height)
    high = (cell.height - cell.rail_half - gap - height, cell.height - cell.rail_half - gap)
    tracks = Tracks(cell, {"L": low, "H": high})
    top = tracks.mid["H"] + cell.mc // 2

    def track(column):
        """Track of each net at a column."""
        if twist1 < column < twist2:
            return {"Q": "H", "QB": "L"}
        return {"Q": "L", "QB": "H"}

    # Latch drains from the pfet's licons, switch columns from the nfet's. Every switch column runs
    # its li1 up to the upper track whatever its own, so that all cross EQ's poly alike.
    p_licon = cell.pdiff_y0 + gp.sd_licon_y[0]
    n_top = cell.ndiff_y0 + gsw.sd_licon_y[-1] + cell.lc
    for group, li1_from, full in ((drains, p_licon, False), (switch, n_top, True)):
        for net, columns in group.items():
            for c in columns:
                level = track(c)[net]
                tracks.tap(net, c, level, (li1_from, top) if level == "H" or full else None)

    # gate contacts of the latch, from the band down to L or up to H
    for net, columns in heads.items():
        for c in columns:
            tracks.head(net, c, track(c)[net])

    # twists
    tracks.step("Q", twist1, "L", "H")
    tracks.cross("QB", twist1 - 2, "H", twist1 + 2, "L")
    tracks.step("QB", twist2, "L", "H")
    tracks.cross("Q", twist2 - 1, "H", twist2 + 1, "L")

    tracks.draw((twist1, twist2))
    tracks.pins()
