# ==============================================================================
# pufsa.py
# PUFSA_X1, clocked sense-amplifier bit cell with precharge
# ==============================================================================

from toss.cells.frame import RowCell
from toss.cells.latch import Tracks, band_gates, control, island, track_height
from toss.devices.abba import islands


def pufsa_x1(t):
    """The clocked tail, latch A (drain Q, gate QB) and B (drain QB, gate Q) in ABBA islands, the precharge.

    The columns from the left: CLK's contact, the tail, a shield, the two islands one column apart
    (the first twist), PRE_N's contact, the precharge of Q, a column for the second twist, the
    precharge of QB, PRE_N's contact, and the two columns where Q and QB go down to their exits.
    """
    unit, units = t.count("pair.unit_fingers"), t.count("pair.units")
    left, right = islands(unit, units)
    n_isl = len(left)
    ntail, npre = t.count("pufsa.tail_fingers"), t.count("pufsa.precharge_fingers")
    wtail, wpre = t.nm("pufsa.tail_width_um"), t.nm("pufsa.precharge_width_um")

    tail0 = 1
    shield = tail0 + ntail + 1
    isl0 = shield + 2
    isl1 = isl0 + n_isl + 2
    twist1 = isl0 + n_isl + 1
    pre_q = isl1 + n_isl + 3
    twist2 = pre_q + npre + 1
    pre_qb = twist2 + 1
    pre_n = (pre_q - 1, pre_qb + npre + 1)
    down = (pre_n[1] + 2, pre_n[1] + 4)
    cell = RowCell(t, "PUFSA_X1", down[1] + 4)
    gate_net = {"A": "QB", "B": "Q"}
    drain_net = {"DA": "Q", "DB": "QB"}

    # latch islands, their nfet sources on TAIL
    tail = []
    d1, h1, _, gp = island(cell, isl0, left, gate_net, tail)
    d2, h2, _, _ = island(cell, isl1, right, gate_net, tail)
    drains = {drain_net[k]: d1.get(k, []) + d2.get(k, []) for k in drain_net}
    heads = {net: [h1[net][0], h2[net][0]] for net in ("Q", "QB")}

    # clocked tail, nfet only, columns VGND TAIL VGND ...; CLK contacted at its left end
    outputs = tuple(range(1, ntail + 1, 2))
    gt = cell.fet("n", tail0, ntail, wtail, signals=outputs)
    for c in range(0, ntail + 1, 2):
        cell.to_rail(tail0 + c, "n", gt)
    band_gates(cell, "n", [cell.gate_x(tail0, k) for k in range(ntail)], wtail)
    control(cell, "CLK", [(cell.gate_x(tail0, 0), tail0 - 1)])
    tail += [tail0 + c for c in outputs]
    _shield(cell, shield)

    # Precharge, pfet only, in two groups VPWR Q VPWR ... and VPWR QB VPWR ... with the second twist
    # between them, so that each net runs over the other's group as the other runs over its own.
    # PRE_N is contacted at both ends and joined across the gap in the band.
    precharge, gates = {}, []
    for net, first in (("Q", pre_q), ("QB", pre_qb)):
        columns = [first + c for c in range(1, npre, 2)]
        g = cell.fet("p", first, npre, wpre, drains=tuple(c - first for c in columns))
        for c in range(0, npre + 1, 2):
            cell.to_rail(first + c, "p", g)
        precharge[net] = (columns, cell.pdiff_y0 + g.sd_licon_y[0])
        gates += [cell.gate_x(first, k) for k in range(npre)]
    band_gates(cell, "p", gates, wpre)
    control(cell, "PRE_N", [(gates[0], pre_n[0]), (gates[-1], pre_n[1])])

    _tail_track(cell, tail)
    _tracks(cell, gp, drains, heads, precharge, twist1, twist2, down)
    return cell.finish()


# ---- CLK shield and TAIL -----------------------------------------------------


def _shield(cell, column):
    """Poly, li1 and met1 on VPWR in the band between CLK and the latch.

    The latch's outer gates and their contacts are QB's, so that without a shield CLK's edge
    couples into QB alone.
    """
    t, lc, mc = cell.t, cell.lc, cell.mc
    pe, pw = t.nm("licon.poly_end_encl_um"), t.nm("licon.poly_encl_um")
    end, side = t.nm("li1.licon_end_encl_um"), t.nm("mcon.met1_end_encl_um")
    x, y = cell.x(column), cell.licon_y0
    cell.rect(x - lc // 2 - pw, y - pe, x + lc // 2 + pw, y + lc + pe, "poly")
    cell.rect(x - lc // 2, y, x + lc // 2, y + lc, "licon1")
    cell.rect(x - lc // 2, y - end, x + lc // 2, cell.height + mc // 2, "li1")
    cell.rect(x - mc // 2 - side, y - side, x + mc // 2 + side, cell.height, "met1")


def _tail_track(cell, columns):
    """TAIL on met1 one space above the VGND rail, an mcon on every latch source and tail drain."""
    gap = cell.t.nm("met1.spacing_um")
    low = (cell.rail_half + gap, cell.rail_half + gap + track_height(cell.t))
    tracks = Tracks(cell, {"L": low}, nets=("TAIL",))
    for c in sorted(columns):
        tracks.tap("TAIL", c, "L")
    tracks.draw()


# ---- Q and QB tracks ---------------------------------------------------------


def _tracks(cell, gp, drains, heads, precharge, twist1, twist2, down):
    """Q and QB on two met1 tracks over the pfets, swapped twice, then on two exit tracks.

    M lies on the pfets' licons and H one met1 space below the VPWR rail. Left of twist1 Q runs on
    M and QB on H, from there to twist2 the other way round, and then as at the left; at twist1 Q
    steps over in met1 and QB crosses in met2, at twist2 the other way round. Each precharge group
    is tapped from H and lies under the other net's run on M. Past the precharge each net goes
    down one track on an li1 column of its own with two mcons, Q from M to L and QB from H to U,
    and runs on to the tile. U and L are mirror images about the centre of the band, where OBUF_X2
    has its inputs, so that the tile's wires to them are alike. Each net has the same length of
    run, the same contacts and vias, one step and one crossing.
    """
    t, mc = cell.t, cell.mc
    height, gap = track_height(t), t.nm("met1.spacing_um")
    centre = cell.pdiff_y0 + (gp.sd_licon_y[0] + gp.sd_licon_y[-1] + cell.lc) // 2
    middle = (centre - height // 2, centre + height - height // 2)
    high = (cell.height - cell.rail_half - gap - height, cell.height - cell.rail_half - gap)

    # U and L clear the met1 around the vias of the tile's column lines, which is wider than a pad
    band = 2 * cell.licon_y0 + mc
    via = t.nm("via.size_um") // 2 + max(t.nm("via.met1_encl_um"), t.nm("via.met1_end_encl_um"))
    upper = (band // 2 + via + gap, band // 2 + via + gap + height)
    lower = (band - upper[1], band - upper[0])
    tracks = Tracks(cell, {"L": lower, "U": upper, "M": middle, "H": high})
    top = tracks.mid["H"] + mc // 2

    def level(net, column):
        inner = twist1 < column < twist2
        return {"Q": "H", "QB": "M"}[net] if inner else {"Q": "M", "QB": "H"}[net]

    # latch drains on the pfet's licons, or with li1 up to H
    p_licon = cell.pdiff_y0 + gp.sd_licon_y[0]
    for net, columns in drains.items():
        for c in columns:
            track = level(net, c)
            tracks.tap(net, c, track, (p_licon, top) if track == "H" else None)

    # gate contacts of the latch, from the band up to M or H
    for net, columns in heads.items():
        for c in columns:
            tracks.head(net, c, level(net, c))

    # precharge drains, each with li1 up to H
    for net, (columns, licon) in precharge.items():
        for c in columns:
            tracks.tap(net, c, "H", (licon, top))

    # Q's run over its precharge group and QB's first run on H go on past their crossing's first
    # via, so that each crossing has that via inside a run and the other at the end of one.
    tracks.reach("Q", twist2 - 1, "H")
    tracks.reach("QB", twist1 - 1, "H")

    # twists
    tracks.step("Q", twist1, "M", "H")
    tracks.cross("QB", twist1 - 2, "H", twist1 + 2, "M")
    tracks.step("QB", twist2, "M", "H")
    tracks.cross("Q", twist2 - 3, "H", twist2 + 1, "M")

    # down to the exits, both li1 columns from L to H
    full = (tracks.mid["L"] - mc // 2, top)
    tracks.tap("Q", down[0], "M", full)
    tracks.tap("Q", down[0], "L")
    tracks.tap("QB", down[1], "H", full)
    tracks.tap("QB", down[1], "U")

    # exits, Q's the longer by what the rest of QB's wiring is longer
    tracks.reach("Q", down[1] + 2, "L")
    tracks.reach("QB", down[1] + 1, "U")

    tracks.draw((twist1, twist2))
    tracks.pins()
