# ==============================================================================
# fingers.py
# Finger templates of nfet_01v8 and pfet_01v8
# ==============================================================================

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from toss.template import MIN_LENGTH_UM, MIN_WIDTH_UM, TemplateError

# kind: (implant, in nwell)
KINDS = {
    "n": ("nsdm", False),
    "p": ("psdm", True),
}


def _rect(x0, y0, x1, y1, layer):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])


# ---- Geometry ----------------------------------------------------------------


class FingerGeometry:
    """Coordinates in nm, S/D column 0 at x = 0 and the lower diffusion edge at y = 0."""

    def __init__(self, t, nf, w_nm, l_nm):
        if nf < 1:
            raise TemplateError(f"finger: nf must be at least 1, not {nf}")
        if w_nm < round(MIN_WIDTH_UM * 1000) or l_nm < round(MIN_LENGTH_UM * 1000):
            raise TemplateError(f"finger: W = {w_nm} nm, L = {l_nm} nm is below the kit's minimum")
        self.t, self.nf, self.w, self.l = t, nf, w_nm, l_nm

        # contacted pitch
        self.pitch = t.nm("finger.pitch_um")
        self.lc = t.nm("licon.size_um")
        contacted = l_nm + 2 * t.nm("licon.gate_spacing_um") + self.lc
        if self.pitch < contacted:
            raise TemplateError(f"finger.pitch_um: {self.pitch} nm is below the contacted pitch {contacted} nm "
                                f"for L = {l_nm} nm")

        # diffusion
        self.diff_x0 = -(self.lc // 2 + t.nm("diff.licon_end_encl_um"))
        self.diff_x1 = nf * self.pitch - self.diff_x0
        overhang = self.pitch // 2 - l_nm // 2 - self.diff_x0
        if overhang < t.nm("diff.poly_overhang_um"):
            raise TemplateError(f"diff.poly_overhang_um: the end diffusion reaches only {overhang} nm past the gate")

        # contacts and gate strap
        self.sd_licon_y = self._licon_stack()
        self.gate_licon_y0 = w_nm + max(t.nm("licon.poly_diff_spacing_um"),
                                        t.nm("implants.diff_encl_um") + t.nm("licon.psdm_spacing_um"))
        self.strap_y0 = self.gate_licon_y0 - t.nm("licon.poly_encl_um")
        self.strap_y1 = self.gate_licon_y0 + self.lc + t.nm("licon.poly_encl_um")
        self.bottom_licon_y0 = w_nm - self.gate_licon_y0 - self.lc

    def _licon_stack(self):
        """Lower edges of the licon1 squares of one S/D column, centred on the diffusion."""
        enc, lc, w = self.t.nm("diff.licon_encl_um"), self.lc, self.w
        sp = max(self.t.nm("licon.spacing_um"), self.t.nm("mcon.spacing_um"))  # mcons stack on the licons
        n = (w - 2 * enc + sp) // (lc + sp)
        if n < 1:
            raise TemplateError(f"device.width_um: W = {w} nm holds no licon1")
        y0 = (w - (n * lc + (n - 1) * sp)) // 2
        y0 -= y0 % self.t.nm("grid.manufacturing_um")
        return [y0 + i * (lc + sp) for i in range(n)]

    def column_x(self, c):
        return c * self.pitch

    def gate_x(self, g):
        return g * self.pitch + self.pitch // 2

    def sd_li_span(self):
        """y span of an S/D column's li1, over the diffusion and the licons with the end enclosure of li.5."""
        e = self.t.nm("li1.licon_end_encl_um")
        return min(0, self.sd_licon_y[0] - e), max(self.w, self.sd_licon_y[-1] + self.lc + e)

    def gate_li_x(self):
        e = self.t.nm("li1.licon_end_encl_um")
        return self.gate_x(0) - self.lc // 2 - e, self.gate_x(self.nf - 1) + self.lc // 2 + e

    def licon_y(self, side):
        return self.gate_licon_y0 if side == "top" else self.bottom_licon_y0

    def group_strap_y(self, side):
        """y span of a grouped gate strap, with the end enclosure of licon.8a above and below."""
        y0, pe = self.licon_y(side), self.t.nm("licon.poly_end_encl_um")
        return y0 - pe, y0 + self.lc + pe

    def bbox(self, gates=None):
        if not gates:
            return np.array([[self.diff_x0, -self.t.nm("poly.endcap_um")], [self.diff_x1, self.strap_y1]])
        sides = {side for _, _, side, _ in gates}  # open gates stay within the endcaps
        y0 = self.group_strap_y("bottom")[0] if "bottom" in sides else -self.t.nm("poly.endcap_um")
        y1 = self.group_strap_y("top")[1] if "top" in sides else self.w + self.t.nm("poly.endcap_um")
        return np.array([[self.diff_x0, y0], [self.diff_x1, y1]])


# ---- Elements ----------------------------------------------------------------


def _sd_columns(g, el, pins, wide=(), tight=()):
    """nf + 1 S/D columns on shared diffusion (SD-DS), each with licon1, li1 and its pin SDc.

    A column in `wide` takes the li1 end enclosure of li.5 at its sides instead of its ends, so that
    its li1 stops at the licons; one in `tight` takes it at its ends but stops there too.
    """
    lc, half = g.lc, g.lc // 2
    e = g.t.nm("li1.licon_end_encl_um")
    stack = (g.sd_licon_y[0], g.sd_licon_y[-1] + lc)
    for c in range(g.nf + 1):
        x = g.column_x(c)
        for i, y in enumerate(g.sd_licon_y):
            el[f"sd{c}_licon{i}"] = _rect(x - half, y, x + half, y + lc, "licon1")
        if c in wide:
            x0, x1, (ly0, ly1) = x - half - e, x + half + e, stack
        elif c in tight:
            x0, x1, (ly0, ly1) = x - half, x + half, (stack[0] - e, stack[1] + e)
        else:
            x0, x1, (ly0, ly1) = x - half, x + half, g.sd_li_span()
        el[f"sd{c}_li1"] = _rect(x0, ly0, x1, ly1, "li1")
        pins[f"SD{c}"] = Pin(xy=[[x0, ly0], [x1, ly1]], layer=["li1", "drawing"], netname=f"SD{c}")


def _gates(g, el, pins):
    t, lc, half = g.t, g.lc, g.lc // 2
    endcap = t.nm("poly.endcap_um")

    # gates and gate contacts
    for k in range(g.nf):
        x = g.gate_x(k)
        el[f"gate{k}_poly"] = _rect(x - g.l // 2, -endcap, x + g.l - g.l // 2, g.strap_y0, "poly")
        el[f"gate{k}_licon"] = _rect(x - half, g.gate_licon_y0, x + half, g.gate_licon_y0 + lc, "licon1")

    # poly strap above the diffusion, with npc
    pe, npc = t.nm("licon.poly_end_encl_um"), t.nm("licon.npc_encl_um")
    x0, x1 = g.gate_x(0) - half, g.gate_x(g.nf - 1) + half
    el["strap_poly"] = _rect(x0 - pe, g.strap_y0, x1 + pe, g.strap_y1, "poly")
    el["strap_npc"] = _rect(x0 - npc, g.gate_licon_y0 - npc, x1 + npc, g.gate_licon_y0 + lc + npc, "npc")

    # li1 strap and pin G
    lx0, lx1 = g.gate_li_x()
    el["strap_li1"] = _rect(lx0, g.gate_licon_y0, lx1, g.gate_licon_y0 + lc, "li1")
    pins["G"] = Pin(xy=[[lx0, g.gate_licon_y0], [lx1, g.gate_licon_y0 + lc]], layer=["li1", "drawing"], netname="G")


def _check_groups(g, gates):
    seen = []
    for first, last, side, contacted in gates:
        if not 0 <= first <= last < g.nf:
            raise TemplateError(f"finger: gate group {first}..{last} is outside 0..{g.nf - 1}")
        if side not in ("top", "bottom", "open"):
            raise TemplateError(f"finger: gate group {first}..{last} has side {side!r}, not top, bottom or open")
        if side == "open":
            if contacted:
                raise TemplateError(f"finger: open gate group {first}..{last} takes no contacts")
        elif not contacted or any(not first <= k <= last for k in contacted):
            raise TemplateError(f"finger: gate group {first}..{last} needs its contacts on its own fingers")
        seen += range(first, last + 1)
    if sorted(seen) != list(range(g.nf)):
        raise TemplateError(f"finger: the gate groups must hold every finger 0..{g.nf - 1} exactly once")


def _grouped_gates(g, gates, el, pins):
    """Gate groups (first, last, side, contacted): one poly strap each, licon1 on the contacted fingers."""
    t, lc, half = g.t, g.lc, g.lc // 2
    _check_groups(g, gates)
    endcap, pw = t.nm("poly.endcap_um"), t.nm("licon.poly_encl_um")
    npc, li_end = t.nm("licon.npc_encl_um"), t.nm("li1.licon_end_encl_um")

    straps = []
    for i, (first, last, side, contacted) in enumerate(gates):
        # open gates stop at both endcaps, for the cell to join and contact
        if side == "open":
            for k in range(first, last + 1):
                x = g.gate_x(k)
                el[f"gate{k}_poly"] = _rect(x - g.l // 2, -endcap, x + g.l - g.l // 2, g.w + endcap, "poly")
            continue

        sy0, sy1 = g.group_strap_y(side)
        ly0 = g.licon_y(side)

        # gates, from the far endcap into the strap
        for k in range(first, last + 1):
            x = g.gate_x(k)
            y0, y1 = (-endcap, sy1) if side == "top" else (sy0, g.w + endcap)
            el[f"gate{k}_poly"] = _rect(x - g.l // 2, y0, x + g.l - g.l // 2, y1, "poly")

        # strap over the gates and around the licons
        xs = [g.gate_x(k) for k in contacted]
        x0 = min(g.gate_x(first) - g.l // 2, min(xs) - half - pw)
        x1 = max(g.gate_x(last) + g.l - g.l // 2, max(xs) + half + pw)
        el[f"g{i}_poly"] = _rect(x0, sy0, x1, sy1, "poly")
        straps.append((side, x0, x1))

        # licons, npc and li1 with the end enclosure of li.5 at the sides, clear of the S/D li1
        for k in contacted:
            x = g.gate_x(k)
            el[f"gate{k}_licon"] = _rect(x - half, ly0, x + half, ly0 + lc, "licon1")
        el[f"g{i}_npc"] = _rect(min(xs) - half - npc, ly0 - npc, max(xs) + half + npc, ly0 + lc + npc, "npc")
        li = [[min(xs) - half - li_end, ly0], [max(xs) + half + li_end, ly0 + lc]]
        el[f"g{i}_li1"] = Rect(xy=li, layer=["li1", "drawing"])
        pins[f"G{i}"] = Pin(xy=li, layer=["li1", "drawing"], netname=f"G{i}")

    # strap spacing on each side (poly.2)
    for side in ("top", "bottom"):
        spans = sorted((x0, x1) for s, x0, x1 in straps if s == side)
        for (_, right), (left, _) in zip(spans, spans[1:]):
            if left - right < t.nm("poly.spacing_um"):
                raise TemplateError(f"poly.spacing_um: two {side} gate straps stand {left - right} nm apart")


def _well_and_implant(g, kind, el):
    t = g.t
    implant, in_nwell = KINDS[kind]
    e = t.nm("implants.diff_encl_um")
    el["diff"] = _rect(g.diff_x0, 0, g.diff_x1, g.w, "diff")
    el["implant"] = _rect(g.diff_x0 - e, -e, g.diff_x1 + e, g.w + e, implant)
    if in_nwell:
        e = t.nm("wells.pdiff_encl_um")
        top = max(g.w + e, -e + t.nm("wells.width_um"))
        el["nwell"] = _rect(g.diff_x0 - e, -e, g.diff_x1 + e, top, "nwell")


def elements(t, kind, nf, w_nm, l_nm, gates=None, wide=(), tight=()):
    """(geometry, native elements, pins) of one finger device; `gates` splits the gate into groups."""
    if kind not in KINDS:
        raise TemplateError(f"finger: kind must be 'n' or 'p', not {kind!r}")
    g = FingerGeometry(t, nf, w_nm, l_nm)
    el, pins = {}, {}
    _well_and_implant(g, kind, el)
    _sd_columns(g, el, pins, wide, tight)
    if gates:
        _grouped_gates(g, gates, el, pins)
    else:
        _gates(g, el, pins)
    return g, el, pins


# ---- Template ----------------------------------------------------------------


def template(t, kind):
    """laygo2 template of a finger device of `kind` ('n' or 'p'), with params nf, w_nm, l_nm and gates."""
    cellname = {"n": "nfet_01v8_fingers", "p": "pfet_01v8_fingers"}[kind]

    def bbox(params):
        return FingerGeometry(t, params["nf"], params["w_nm"], params["l_nm"]).bbox(params.get("gates"))

    def pins(params):
        return elements(t, kind, params["nf"], params["w_nm"], params["l_nm"], params.get("gates"),
                        params.get("wide", ()), params.get("tight", ()))[2]

    # Pins and straps stop at li1. The met1 of a device is drawn by its placement (toss/devices).
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        g, el, pn = elements(t, kind, params["nf"], params["w_nm"], params["l_nm"], params.get("gates"),
                             params.get("wide", ()), params.get("tight", ()))
        box = g.bbox(params.get("gates"))
        size = box[1] - box[0]
        return VirtualInstance(name=name, libname="toss", cellname=cellname, xy=np.array([0, 0]),
                               native_elements=el, shape=shape, pitch=pitch, unit_size=size,
                               pins=pn, transform=transform, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cellname)
