# ==============================================================================
# latch.py
# Latch islands, control gates and output tracks of bit cells
# ==============================================================================

from toss.devices.abba import column_nets


# ---- Latch islands -----------------------------------------------------------


def runs(order):
    """(first, last, device) of the gate runs of one island, each dummy joined to its neighbour."""
    half = len(order) // 2
    return [(0, half - 1, order[1]), (half, len(order) - 1, order[-2])]


def island(cell, column, order, gate_net, tail=None):
    """One island of the latch: nfet and pfet rows on the same columns, gates shared by both.

    Each dummy's gate is joined to its neighbour's run, so that it is a shorted device loading that
    run's net; the island's two runs are contacted over its two end columns, which carry the source.
    The nfet sources go down to VGND, or, given a list `tail`, stop at their licons and are added
    to it for a track of their own.
    Returns the drain columns {net: [column]}, the gate contacts {net: (column, li1 pad)} and the
    nfet and pfet geometries.
    """
    t = cell.t
    w = t.nm("device.width_um")
    cols = column_nets(order)
    drains = tuple(c for c, net in enumerate(cols) if net != "S")
    sources = () if tail is None else tuple(c for c, net in enumerate(cols) if net == "S")
    gn = cell.fet("n", column, len(order), w, drains=drains, signals=sources)
    gp = cell.fet("p", column, len(order), w, drains=drains)

    for k in range(len(order)):
        cell.join_gate(cell.gate_x(column, k), gn, gp)
    for c, net in enumerate(cols):
        if net == "S":
            if tail is None:
                cell.to_rail(column + c, "n", gn)
            else:
                tail.append(column + c)
            cell.to_rail(column + c, "p", gp)
        else:
            cell.link(column + c, gn, gp)

    # gate runs along the band, contacted over the island's end columns
    l = t.nm("device.length_um")
    heads = {}
    for (first, last, device), end in zip(runs(order), (0, len(order))):
        x0, x1 = cell.gate_x(column, first), cell.gate_x(column, last)
        cell.gate_bar(x0 - l // 2, x1 + l - l // 2)
        near = x0 if end == 0 else x1
        heads[gate_net[device]] = (column + end, cell.gate_contact(near, cell.x(column + end)))

    out = {}
    for c, net in enumerate(cols):
        if net != "S":
            out.setdefault(net, []).append(column + c)
    return out, heads, gn, gp


# ---- Control gates -----------------------------------------------------------


def band_gates(cell, kind, xs, w_nm):
    """Gates at `xs` of a device of one kind, run from its diffusion into the band and joined there."""
    t = cell.t
    l, endcap = t.nm("device.length_um"), t.nm("poly.endcap_um")
    pe = t.nm("licon.poly_end_encl_um")
    for gx in xs:
        if kind == "n":
            y0, y1 = cell.ndiff_y0 + w_nm + endcap, cell.licon_y0 - pe
        else:
            y0, y1 = cell.licon_y0 + cell.lc + pe, cell.pdiff_y0 - endcap
        cell.rect(gx - l // 2, y0, gx + l - l // 2, y1, "poly")
    cell.gate_bar(min(xs) - l // 2, max(xs) + l - l // 2)


def control(cell, net, contacts):
    """Gate contacts of a control net, each with an mcon and a met1 pad; the pin is the last pad.

    `contacts` holds (gate x, column) for each contact.
    """
    t, mc = cell.t, cell.mc
    side = t.nm("mcon.met1_end_encl_um")
    for gate_x, column in contacts:
        cell.gate_contact(gate_x, cell.x(column))
    for _, column in contacts:
        x = cell.x(column)
        cell.rect(x - mc // 2, cell.licon_y0, x + mc // 2, cell.licon_y0 + mc, "mcon")
        pad = cell.rect(x - mc // 2 - side, cell.licon_y0 - side, x + mc // 2 + side,
                        cell.licon_y0 + mc + side, "met1")
    cell.pin(net, pad)


# ---- Output tracks -----------------------------------------------------------


def track_height(t):
    """Height of a met1 track that holds a via1 with its enclosure."""
    return 2 * (t.nm("via.met1_encl_um") + t.nm("via.size_um") // 2)


class Tracks:
    """Nets on horizontal met1 tracks: taps, gate heads, steps and crossings, then the runs between.

    Every call records the x of a connection on a track; draw() joins each net's connections on
    each track into runs, split at the bound columns (twists). A connection at a bound belongs to
    the runs on both sides of it.
    """

    def __init__(self, cell, spans, nets=("Q", "QB")):
        t = cell.t
        self.cell, self.span, self.nets = cell, spans, nets
        self.mid = {level: (y0 + y1) // 2 for level, (y0, y1) in spans.items()}
        side = t.nm("mcon.met1_end_encl_um")
        self.half = cell.mc // 2 + side
        self.band = (cell.licon_y0 - side, cell.licon_y0 + cell.mc + side)
        self.via = t.nm("via.size_um")
        self.v1 = self.via // 2 + t.nm("via.met1_end_encl_um")
        self.v2 = self.via // 2 + t.nm("met2.via_end_encl_um")
        self.points = {(net, level): [] for net in nets for level in spans}
        self.runs = {}

    def tap(self, net, column, level, li1=None):
        """An mcon on a column's li1 at a track; li1 from y0 to y1 is drawn first where `li1` gives it."""
        cell, mc, lc = self.cell, self.cell.mc, self.cell.lc
        x = cell.x(column)
        if li1:
            cell.rect(x - lc // 2, li1[0], x + lc // 2, li1[1], "li1")
        y = self.mid[level] - mc // 2
        cell.rect(x - mc // 2, y, x + mc // 2, y + mc, "mcon")
        self.points[(net, level)].append(x)

    def head(self, net, column, level):
        """An mcon on a gate contact of the band, and met1 from the band to the track."""
        cell, mc = self.cell, self.cell.mc
        x = cell.x(column)
        cell.rect(x - mc // 2, cell.licon_y0, x + mc // 2, cell.licon_y0 + mc, "mcon")
        y0, y1 = min(self.band[0], self.span[level][0]), max(self.band[1], self.span[level][1])
        cell.rect(x - self.half, y0, x + self.half, y1, "met1")
        self.points[(net, level)].append(x)

    def reach(self, net, column, level):
        """A run that goes on to `column` without a connection there."""
        self.points[(net, level)].append(self.cell.x(column))

    def step(self, net, column, a, b):
        """met1 across from track a to track b."""
        x = self.cell.x(column)
        y0, y1 = min(self.span[a][0], self.span[b][0]), max(self.span[a][1], self.span[b][1])
        self.cell.rect(x - self.half, y0, x + self.half, y1, "met1")
        self.points[(net, a)].append(x)
        self.points[(net, b)].append(x)

    def cross(self, net, a, level_a, b, level_b):
        """met2 from track level_a at column a to track level_b at column b, over the other net's step."""
        cell, via, v1, v2 = self.cell, self.via, self.v1, self.v2
        xa, xb = cell.x(a), cell.x(b)
        for x, level in ((xa, level_a), (xb, level_b)):
            y = self.mid[level]
            cell.rect(x - via // 2, y - via // 2, x + via // 2, y + via // 2, "via")
            cell.rect(x - v1, self.span[level][0], x + v1, self.span[level][1], "met1")
            self.points[(net, level)].append(x)
        ya, yb = self.mid[level_a], self.mid[level_b]
        cell.rect(xa - v2, min(ya, yb) - v2, xa + v2, max(ya, yb) + v2, "met2")
        cell.rect(xa - v2, yb - v2, xb + v2, yb + v2, "met2")

    def draw(self, bounds=()):
        """Runs of every net on every track, each from its first to its last connection."""
        cell = self.cell
        xs_bounds = [cell.x(b) for b in bounds]
        for (net, level), xs in self.points.items():
            y0, y1 = self.span[level]
            for lo, hi in _split(sorted(xs), xs_bounds):
                r = cell.rect(lo - self.half, y0, hi + self.half, y1, "met1")
                self.runs.setdefault(net, []).append((hi, r))

    def pins(self):
        """Ports on the runs that reach furthest right, where the tile joins them."""
        for net in self.nets:
            self.cell.pin(net, max(self.runs[net], key=lambda run: run[0])[1])


def _split(xs, bounds):
    """Split the connections of one net on one track into the runs between bounds."""
    groups = {}
    for x in xs:
        zones = (bounds.index(x), bounds.index(x) + 1) if x in bounds else (sum(x > b for b in bounds),)
        for zone in zones:
            groups.setdefault(zone, []).append(x)
    return [(min(g), max(g)) for g in groups.values()]
