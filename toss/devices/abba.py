# ==============================================================================
# abba.py
# Common-centroid placement of two matched devices
# ==============================================================================

import math

from toss.devices.placements import Device, _rect, place_fingers, put
from toss.tech.fingers import KINDS

DUMMY = "S"


# ---- Finger order ------------------------------------------------------------


def islands(unit_fingers, units):
    """Gate net of every finger of two diffusion islands, d A A B B d and its mirror.

    Magic joins the two terminals of every shorted dummy but the leftmost of a diffusion region,
    which links a source column to the dummy's outer contact. Breaking the diffusion between the B
    units gives each device one linked and one unlinked single-finger source column; in one shared
    row A's were linked unlike B's, a systematic mismatch of 0.12 % at tt.
    """
    half = unit_fingers * units // 2
    left = [DUMMY] + ["A"] * half + ["B"] * half + [DUMMY]
    return [left, left[::-1]]


def column_nets(order):
    """Net of every S/D column: units S-D-S, so a column shared by two units is always a source."""
    cols = ["S"]
    for k, net in enumerate(order):
        if net == DUMMY:
            if cols[-1] != "S":
                raise ValueError(f"finger {k}: a dummy next to a drain column")
            cols.append("S")
        else:
            cols.append("D" + net if cols[-1] == "S" else "S")
    if cols[-1] != "S":
        raise ValueError("the island ends in a drain column")
    return cols


def gate_groups(order):
    """(first, last, side, contacted) for each run of one gate net, and the run's net.

    Dummies are contacted under the diffusion onto the source strap. A device run is contacted
    above it, on every finger but one that stands next to another device's run: two straps with
    licon1 on neighbouring gates would be closer than poly.2 allows.
    """
    runs, start = [], 0
    for k in range(1, len(order) + 1):
        if k == len(order) or order[k] != order[start]:
            runs.append((start, k - 1, order[start]))
            start = k

    groups = []
    for first, last, net in runs:
        if net == DUMMY:
            groups.append((first, last, "bottom", tuple(range(first, last + 1))))
            continue
        near = {f for f in (first - 1, last + 1) if 0 <= f < len(order) and order[f] not in (DUMMY, net)}
        contacted = tuple(k for k in range(first, last + 1) if not (near & {k - 1, k + 1}))
        if not contacted:
            raise ValueError(f"gate run {first}..{last} has no finger free for a contact")
        groups.append((first, last, "top", contacted))
    return groups, [net for _, _, net in runs]


def _nested(spans, label):
    """(inner, outer) of two nets by their x spans; the outer one must enclose the inner one."""
    (a, sa), (b, sb) = sorted(spans.items(), key=lambda kv: kv[1][1] - kv[1][0])
    if not (sb[0] < sa[0] and sa[1] < sb[1]):
        raise ValueError(f"{label}: the spans of {a} and {b} are not nested")
    return a, b


def _straps(dsn, dev, spots, half, riser_y0, layer, bands, label):
    """Risers at the spots of two nets, joined by nested straps, the inner net in the lower band."""
    inner, outer = _nested({net: (min(xs), max(xs)) for net, xs in spots.items()}, label)
    for net, band in ((inner, bands[0]), (outer, bands[1])):
        xs = spots[net]
        for x in xs:
            put(dsn, f"{net}_riser{x}", _rect(x - half, riser_y0, x + half, band[1], layer))
        strap = put(dsn, f"{net}_strap", _rect(min(xs) - half, band[0], max(xs) + half, band[1], layer))
        dev.add(net, strap)


# ---- Placement ---------------------------------------------------------------


class Pair:
    """What abba() drew: terminals, the S/D column span, the diffusion's x extent and the metal's y."""

    def __init__(self, dev, last_column, diff_x1, metal_y):
        self.dev, self.last_column, self.diff_x1, self.metal_y = dev, last_column, diff_x1, metal_y


def abba(dsn, t, kind, w_nm, l_nm):
    """Devices A and B placed A B | B A in two islands, and their met1 and met2."""
    orders = islands(t.count("pair.unit_fingers"), t.count("pair.units"))
    pitch = t.nm("finger.pitch_um")
    dev = Device()

    mc, lc, via = t.nm("mcon.size_um"), t.nm("licon.size_um"), t.nm("via.size_um")
    m1_gap, m2_gap = t.nm("met1.spacing_um"), t.nm("met2.spacing_um")
    strap = t.nm("finger.strap_width_um")
    half_m1 = mc // 2 + t.nm("mcon.met1_encl_um")
    end_m1 = t.nm("mcon.met1_end_encl_um")

    # islands, with the break of difftap.3 between them
    placed, column = [], 0
    for i, order in enumerate(orders):
        groups, nets = gate_groups(order)
        g = place_fingers(dsn, t, kind, len(order), w_nm, l_nm, name=f"r{i}", gates=groups, column=column)
        placed.append((g, column, order, groups, nets))
        reach = -2 * g.diff_x0 + t.nm("diff.tap_spacing_um")
        column += len(order) + math.ceil(reach / pitch)
    g = placed[0][0]

    # implant across the break
    e = t.nm("implants.diff_encl_um")
    implant = KINDS[kind][0]
    for (ga, ca, *_), (gb, cb, *_) in zip(placed, placed[1:]):
        x0, x1 = ca * pitch + ga.diff_x1 + e, cb * pitch + gb.diff_x0 - e
        put(dsn, f"implant_join{ca}", _rect(x0, -e, x1, g.w + e, implant))

    # S/D contact stack and the via over a drain column
    stack_y0, stack_y1 = g.sd_licon_y[0], g.sd_licon_y[-1] + lc
    via_y0 = (stack_y0 + stack_y1 - via) // 2
    drain_half = via // 2 + t.nm("via.met1_encl_um")
    drain_y0 = min(stack_y0 - end_m1, via_y0 - t.nm("via.met1_end_encl_um"))
    drain_y1 = max(stack_y1 + end_m1, via_y0 + via + t.nm("via.met1_end_encl_um"))
    m2_half = via // 2 + t.nm("met2.via_encl_um")
    m2_y0 = via_y0 - t.nm("met2.via_end_encl_um")

    # source strap under the diffusion, over the dummies' contacts
    s_y1 = drain_y0 - m1_gap
    s_y0 = g.bottom_licon_y0 - end_m1
    last_g, last_col = placed[-1][0], placed[-1][1]
    x_last = (last_col + last_g.nf) * pitch
    s_strap = put(dsn, "s_strap", _rect(-half_m1, s_y0, x_last + half_m1, s_y1, "met1"))
    dev.add("S", s_strap)

    drains, pads = {"DA": [], "DB": []}, {"GA": [], "GB": []}
    for i, (gi, col0, order, groups, nets) in enumerate(placed):
        # S/D columns
        for c, net in enumerate(column_nets(order)):
            x = (col0 + c) * pitch
            for k, y in enumerate(gi.sd_licon_y):
                put(dsn, f"r{i}_sd{c}_mcon{k}", _rect(x - mc // 2, y, x + mc // 2, y + mc, "mcon"))
            if net == "S":
                put(dsn, f"r{i}_sd{c}_met1", _rect(x - half_m1, s_y0, x + half_m1, stack_y1 + end_m1, "met1"))
                continue
            put(dsn, f"r{i}_sd{c}_met1", _rect(x - drain_half, drain_y0, x + drain_half, drain_y1, "met1"))
            put(dsn, f"r{i}_sd{c}_via", _rect(x - via // 2, via_y0, x + via // 2, via_y0 + via, "via"))
            drains[net].append(x)

        # gate contacts: dummies onto the source strap, devices onto met1 pads above
        for (first, last, side, contacted), net in zip(groups, nets):
            y = gi.licon_y(side)
            for k in contacted:
                x = col0 * pitch + gi.gate_x(k)
                put(dsn, f"r{i}_g{k}_mcon", _rect(x - mc // 2, y, x + mc // 2, y + mc, "mcon"))
                if net != DUMMY:
                    pad = _rect(x - half_m1, y - end_m1, x + half_m1, y + mc + end_m1, "met1")
                    put(dsn, f"r{i}_g{k}_met1", pad)
                    pads["G" + net].append(x)

    # Gate and drain straps are nested: the inner net joins in the pad band, the outer one a band
    # higher, with risers outside the inner span.
    pad_y0 = g.gate_licon_y0 - end_m1
    band1 = (pad_y0, pad_y0 + max(mc + 2 * end_m1, strap))
    gap = max(m1_gap, m2_gap)
    band2 = (band1[1] + gap, band1[1] + gap + strap)

    _straps(dsn, dev, pads, half_m1, pad_y0, "met1", (band1, band2), "gate pads")
    _straps(dsn, dev, drains, m2_half, m2_y0, "met2", (band1, band2), "drain columns")

    return g, Pair(dev, last_col + last_g.nf, last_col * pitch + last_g.diff_x1, (s_y0, band2[1]))
