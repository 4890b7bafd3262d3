# ==============================================================================
# tile.py
# One bit as it ships: end caps, bit cell, OBUF_X2
# ==============================================================================

import copy

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance

from toss.cells import rows
from toss.devices.placements import _rect, put


def _place(tile, dsn, dx, width=None, prefix=None):
    """Copy the shapes of a row cell into the tile at dx, mirrored about its own centre if `width`.

    The cell's pins and boundary are left out: the tile labels its own ports and draws one boundary.
    """
    for name, obj in dsn.elements.items():
        if isinstance(obj, Pin) or (isinstance(obj, Rect) and obj.layer[0] == "prBoundary"):
            continue
        new = copy.deepcopy(obj)
        if isinstance(new, VirtualInstance):
            x, y = new.xy
            if width is not None:
                if new.transform != "R0":
                    raise ValueError(f"{dsn.name}/{name}: only unturned instances are mirrored")
                new.transform, x = "MY", width - x
            new.xy = np.array([dx + x, y])
        elif isinstance(new, Rect):
            (x0, y0), (x1, y1) = np.sort(np.asarray(new.xy), axis=0)
            if width is not None:
                x0, x1 = width - x1, width - x0
            new.xy = np.array([[dx + x0, y0], [dx + x1, y1]])
        else:
            raise ValueError(f"{dsn.name}/{name}: {type(obj).__name__} is not placed in a tile")
        put(tile, f"{prefix or dsn.name}_{name}", new)


def _pin_xy(dsn, net, width=None, dx=0):
    """Centre (x, y) of a cell's pin, as placed."""
    pins = [p for p in dsn.elements.values() if isinstance(p, Pin) and p.netname == net]
    if len(pins) != 1:
        raise ValueError(f"{dsn.name}: {len(pins)} pins named {net}")
    (x0, y0), (x1, y1) = np.sort(np.asarray(pins[0].xy), axis=0)
    x = (x0 + x1) // 2
    return dx + (width - x if width is not None else x), (y0 + y1) // 2


class Tile:
    """A row of cells abutted from x = 0, and the tile's own wires in nm."""

    def __init__(self, t, name):
        self.t, self.dsn, self.x, self.cells, self.count = t, Design(name=name, libname="toss"), 0, {}, 0
        self.placed = []

    def add(self, cell, mirrored=False):
        dsn = rows.CELLS[cell](self.t)
        (x0, _), (x1, _) = self._boundary(dsn)
        width = x1 - x0
        _place(self.dsn, dsn, self.x, width if mirrored else None, prefix=f"{cell}{len(self.placed)}")
        self.placed.append(cell)
        self.cells[cell] = (dsn, self.x, width if mirrored else None)
        self.x += width

    @staticmethod
    def _boundary(dsn):
        for obj in dsn.elements.values():
            if isinstance(obj, Rect) and obj.layer[0] == "prBoundary":
                return np.sort(np.asarray(obj.xy), axis=0)
        raise ValueError(f"{dsn.name}: no prBoundary")

    def pin_xy(self, cell, net):
        dsn, dx, width = self.cells[cell]
        return _pin_xy(dsn, net, width, dx)

    def rect(self, x0, y0, x1, y1, layer):
        self.count += 1
        return put(self.dsn, f"w{self.count}", _rect(x0, y0, x1, y1, layer))

    def label(self, net, rect):
        put(self.dsn, f"pin_{net}", Pin(xy=rect.xy, layer=[rect.layer[0], "pin"], netname=net))

    def via(self, x, y):
        """via1 at (x, y), its centre, with met1 and met2 enclosing it by via.5a and m2.5 all round."""
        t = self.t
        half = t.nm("via.size_um") // 2
        e1 = max(t.nm("via.met1_encl_um"), t.nm("via.met1_end_encl_um"))
        self.rect(x - half, y - half, x + half, y + half, "via")
        self.rect(x - half - e1, y - half - e1, x + half + e1, y + half + e1, "met1")


# ---- Bit tiles ---------------------------------------------------------------


def bit_tile(t, name, bit, controls):
    """TAPCAP, the bit, OBUF_X2 mirrored so that its A faces the bit, TAPCAP; Q to A, QB to AB.

    The two taps are the end caps of the row, so a slice of tiles has no tap column inside it.
    Each of the bit's `controls` gets a met2 column line over its pin, with a via to it.
    """
    tile = Tile(t, name)
    tile.add("TAPCAP")
    tile.add(bit)
    tile.add("OBUF_X2", mirrored=True)
    tile.add("TAPCAP")
    height = t.nm("site.height_um")
    mc = t.nm("mcon.size_um")
    side = t.nm("mcon.met1_end_encl_um")
    enc = t.nm("mcon.met1_encl_um")

    # Q and QB run on along their own tracks to A and AB. The shorter wire runs on past its pin
    # to the other's length, so that both carry the same metal.
    dsn, bit_x, _ = tile.cells[bit]
    half = mc // 2 + side
    wires = {}
    for net, pin in (("Q", "A"), ("QB", "AB")):
        track = [p for p in dsn.elements.values() if isinstance(p, Pin) and p.netname == net][0]
        (tx0, ty0), (tx1, ty1) = np.sort(np.asarray(track.xy), axis=0)
        px, py = tile.pin_xy("OBUF_X2", pin)
        wires[net] = (bit_x + tx0, bit_x + tx1, ty0, ty1, px, py)
    length = max(px + half - x1 for _, x1, _, _, px, _ in wires.values())
    for net, (x0, x1, y0, y1, px, py) in wires.items():
        tile.rect(x1, y0, x1 + length, y1, "met1")
        tile.rect(px - half, py - mc // 2 - enc, px + half, y1 if y1 > py else y0, "met1")
        tile.label(net, tile.rect(x0, y0, x1, y1, "met1"))

    # the slice's met2 column lines over the tile: the controls, and outputs on every second site edge
    lw = t.nm("slice.line_width_um")
    step = t.count("slice.line_pitch_sites") * t.nm("site.width_um")
    pins = {net: tile.pin_xy(bit, net) for net in controls}
    y_x, y_y = tile.pin_xy("OBUF_X2", "Y")
    for net, (x, y) in pins.items():
        line = tile.rect(x - lw // 2, 0, x + lw // 2, height, "met2")
        tile.via(x, y)
        tile.label(net, line)
    for k in range(t.count("slice.outputs")):
        x = y_x + k * step
        line = tile.rect(x - lw // 2, 0, x + lw // 2, height, "met2")
        if k == 0:
            tile.via(y_x, y_y)
            tile.label("Y", line)

    # rails and boundary of the whole row
    rail = t.nm("rails.width_um") // 2
    tile.label("VGND", tile.rect(0, -rail, tile.x, rail, "met1"))
    tile.label("VPWR", tile.rect(0, height - rail, tile.x, height + rail, "met1"))
    tile.rect(0, 0, tile.x, height, "prBoundary")
    return tile.dsn


def tile_pufcc(t):
    """PUFCC_X1's tile.

    The bit's farthest n diffusion (its equalise switch) is 11.99 um from a p-tap and its farthest
    p diffusion 7.76 um from an n-tap, inside the 15 um of LU.2 and LU.3.
    """
    return bit_tile(t, "TILE_PUFCC", "PUFCC_X1", ["EQ"])


def tile_pufsa(t):
    """PUFSA_X1's tile.

    The bit's farthest n diffusion (the last column of its second island) is 10.52 um from a
    p-tap and its farthest p diffusion (Q's precharge group) 12.82 um from an n-tap, inside the
    15 um of LU.2 and LU.3.
    """
    return bit_tile(t, "TILE_PUFSA", "PUFSA_X1", ["PRE_N", "CLK"])


TILES = {
    "TILE_PUFCC": tile_pufcc,
    "TILE_PUFSA": tile_pufsa,
}
