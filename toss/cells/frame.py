# ==============================================================================
# frame.py
# Row frame and drawing helpers of the row cells
# ==============================================================================

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from toss.devices.placements import _rect, place_fingers, put
from toss.template import TemplateError

RAILS = {"VGND": 0, "VPWR": 1}


class RowCell:
    """One row cell on the unithd site: devices, li1 and met1 in nm, the frame drawn by finish()."""

    def __init__(self, t, name, sites):
        self.t, self.name, self.sites = t, name, sites
        self.dsn = Design(name=name, libname="toss")
        self.count = 0

        # site and rails
        self.pitch = t.nm("site.width_um")
        self.width = sites * self.pitch
        self.height = t.nm("site.height_um")
        self.rail_half = t.nm("rails.width_um") // 2

        # device rows and the middle band of gate contacts
        self.lc, self.mc = t.nm("licon.size_um"), t.nm("mcon.size_um")
        self.ndiff_y0 = t.nm("row.ndiff_bottom_um")
        self.pdiff_y0 = t.nm("nwell.row_bottom_um") + t.nm("wells.pdiff_encl_um")
        self.licon_y0 = t.nm("row.psdm_bottom_um") - t.nm("licon.psdm_spacing_um") - self.lc
        self.ndiff_top = self.licon_y0 - t.nm("licon.poly_diff_spacing_um")
        self.pdiff_top = t.nm("row.hvtp_bottom_um") - t.nm("row.hvtp_gate_um")
        self.first_x = t.nm("row.first_column_um")

    def x(self, column):
        return self.first_x + column * self.pitch

    def rect(self, x0, y0, x1, y1, layer, prefix="r"):
        self.count += 1
        return put(self.dsn, f"{prefix}{self.count}", _rect(x0, y0, x1, y1, layer))

    # ---- Devices ----------------------------------------------------------------

    def fet(self, kind, column, nf, w_nm, drains=(), signals=()):
        """nf fingers of one device kind from S/D column `column`, gates open for the cell to join.

        The li1 of the drain columns (offsets from `column`) stops at the licons, clear of the rail strip,
        and so does that of `signals`, narrow where two such columns stand side by side.
        """
        top = self.ndiff_top if kind == "n" else self.pdiff_top
        y0 = self.ndiff_y0 if kind == "n" else self.pdiff_y0
        if y0 + w_nm > top:
            raise TemplateError(f"drive: a {kind}fet of W = {w_nm} nm reaches past y = {top} nm in the row")
        self.count += 1
        return place_fingers(self.dsn, self.t, kind, nf, w_nm, self.t.nm("device.length_um"), y0=y0,
                             name=f"{kind}{self.count}", gates=((0, nf - 1, "open", ()),),
                             column=self.first_x // self.pitch + column, wide=tuple(drains),
                             tight=tuple(signals))

    def gate_x(self, column, k=0):
        return self.x(column) + k * self.pitch + self.pitch // 2

    def join_gate(self, gate_x, g_n, g_p):
        """Poly across the middle band, so that the nfet and pfet gates at gate_x are one line."""
        endcap, l = self.t.nm("poly.endcap_um"), g_n.l
        y0, y1 = self.ndiff_y0 + g_n.w + endcap, self.pdiff_y0 - endcap
        self.rect(gate_x - l // 2, y0, gate_x + l - l // 2, y1, "poly")

    def gate_contact(self, gate_x, contact_x, reach=None):
        """Gate contact in the middle band at contact_x: a poly head from the gate, licon1 and a li1 pad.

        `reach` ("n" or "p") extends a gate line that stops at its own endcap into the band.
        """
        t, lc, half = self.t, self.lc, self.lc // 2
        pe, pw = t.nm("licon.poly_end_encl_um"), t.nm("licon.poly_encl_um")
        y0, y1 = self.licon_y0 - pe, self.licon_y0 + lc + pe
        l, endcap = t.nm("device.length_um"), t.nm("poly.endcap_um")
        x0 = min(contact_x - half - pw, gate_x - l // 2)
        x1 = max(contact_x + half + pw, gate_x + l - l // 2)
        self.rect(x0, y0, x1, y1, "poly")
        if reach == "n":
            self.rect(gate_x - l // 2, self.ndiff_y0 + endcap, gate_x + l - l // 2, y0, "poly")
        elif reach == "p":
            self.rect(gate_x - l // 2, y1, gate_x + l - l // 2, self.pdiff_y0 - endcap, "poly")
        self.rect(contact_x - half, self.licon_y0, contact_x + half, self.licon_y0 + lc, "licon1")
        e = t.nm("li1.licon_end_encl_um")
        return self.rect(contact_x - half - e, self.licon_y0, contact_x + half + e, self.licon_y0 + lc, "li1")

    def gate_bar(self, x0, x1):
        """Poly along the middle band from x0 to x1, joining gate lines under the li1 that crosses it."""
        pe = self.t.nm("licon.poly_end_encl_um")
        return self.rect(x0, self.licon_y0 - pe, x1, self.licon_y0 + self.lc + pe, "poly")

    # ---- Wires ------------------------------------------------------------------

    def li1_column(self, column, y0, y1):
        half = self.lc // 2
        return self.rect(self.x(column) - half, y0, self.x(column) + half, y1, "li1")

    def to_rail(self, column, kind, g):
        """li1 from the S/D column of a device down to the VGND strip or up to the VPWR strip."""
        half = self.mc // 2
        if kind == "n":
            self.li1_column(column, -half, self.ndiff_y0)
        else:
            self.li1_column(column, self.pdiff_y0 + g.w, self.height + half)

    def link(self, column, g_n, g_p):
        """li1 across the middle band between the licons of a drain column of the nfet and the pfet."""
        y0 = self.ndiff_y0 + g_n.sd_licon_y[-1] + self.lc
        return self.li1_column(column, y0, self.pdiff_y0 + g_p.sd_licon_y[0])

    def via_pad(self, x, y, height=None):
        """mcon at (x, y), its lower left corner, under a met1 pad of the minimum area or `height`."""
        t, mc = self.t, self.mc
        self.rect(x, y, x + mc, y + mc, "mcon")
        side = t.nm("mcon.met1_end_encl_um")
        width = mc + 2 * side
        need = -(-round(t.um("met1.min_area_um2") * 1e6) // width)
        height = max(height or 0, mc + 2 * t.nm("mcon.met1_encl_um"), -(-need // 10) * 10)
        y_mid = y + mc // 2
        return self.rect(x - side, y_mid - height // 2, x + mc + side, y_mid + height - height // 2, "met1")

    def pin(self, net, rect):
        self.count += 1
        put(self.dsn, f"pin_{net}", Pin(xy=rect.xy, layer=[rect.layer[0], "pin"], netname=net))

    # ---- Frame ------------------------------------------------------------------

    def finish(self, tap=False):
        """Rails, wells, implants and boundary; a tap cell keeps its taps out of the implant bands."""
        t, w, h = self.t, self.width, self.height
        rail = self.rail_half
        vgnd = self.rect(0, -rail, w, rail, "met1")
        vpwr = self.rect(0, h - rail, w, h + rail, "met1")
        self.pin("VGND", vgnd)
        self.pin("VPWR", vpwr)

        # li1 strips on the rails, mcons at the site centres where the kit's cells have theirs
        half = self.mc // 2
        for y in (0, h):
            self.rect(0, y - half, w, y + half, "li1")
            for k in range(self.sites):
                xc = k * self.pitch + self.pitch // 2
                self.rect(xc - half, y - half, xc + half, y + half, "mcon")

        # wells, hvtp band and implants
        self.rect(0, t.nm("nwell.row_bottom_um"), w, h, "nwell")
        self.rect(0, t.nm("row.hvtp_bottom_um"), w, h, "hvtp")
        band = t.nm("implant.band_um")
        if tap:
            # A lone band of 0.19 would be narrower than nsd.2 and psd.2 allow, and an empty one
            # leaves a kit cell's overhang a step of 0.19, so TAPCAP draws each band 0.38 tall.
            e, wide = t.nm("implants.diff_encl_um"), t.nm("implants.width_um")
            if wide < band:
                raise TemplateError("implants.width_um: TAPCAP's implant along a rail must hold the band")
            self.rect(0, 0, w, wide, "nsdm")
            self.rect(0, wide, w, t.nm("row.ptap_top_um") + e, "psdm")
            self.rect(0, t.nm("row.ntap_bottom_um") - e, w, h - wide, "nsdm")
            self.rect(0, h - wide, w, h, "psdm")
        else:
            self.rect(0, 0, w, t.nm("row.nsdm_top_um"), "nsdm")
            self.rect(0, t.nm("row.psdm_bottom_um"), w, h, "psdm")
            npc = t.nm("licon.npc_encl_um")
            self.rect(0, self.licon_y0 - npc, w, self.licon_y0 + self.lc + npc, "npc")
        self.rect(0, 0, w, h, "prBoundary")
        return self.dsn
