# ==============================================================================
# test_rowcells.py
# Row frame and row cells in their GDS
# ==============================================================================

import gdstk
import pytest

from tests.rowcells import T, gds, labels, top
from tests.test_layout import shapes
from tests.test_template import edited
from toss import template
from toss.cells import rows
from toss.tech.layers import LAYERS, gds_layer
from toss.template import TemplateError

CELLS = sorted(rows.CELLS)

# unithd site and rails
SITE   = 0.46
HEIGHT = 2.72
RAIL   = 0.48

# Half of difftap.3 (0.27), so that two abutted cells keep their diffusions apart.
DIFF_EDGE = 0.135

# n-tap enclosure by nwell (difftap.10)
NTAP_NWELL = 0.18

# A shortfall is at least one 0.005 grid step, so the margin is a fifth of that.
SLACK = 0.001


def box(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return tuple(round(v, 4) for v in (x0, y0, x1, y1))


def width(cell):
    return box(shapes(cell, "prBoundary")[0])[2]


def pfet_gates(cell):
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    return gdstk.boolean(gates, shapes(cell, "nwell"), "and")


def assert_hvtp_clear(cell, cell_name):
    gates, hvtp = pfet_gates(cell), shapes(cell, "hvtp")
    assert gates or cell_name == "TAPCAP"
    assert not gdstk.boolean(hvtp, gates, "and")
    near = gdstk.offset(gates, T.um("row.hvtp_gate_um") - SLACK)
    assert not gdstk.boolean(hvtp, near, "and")


def mirrored(polys, w):
    return [p.copy().mirror((w / 2, 0), (w / 2, 1)) for p in polys]


# ---- Frame of every row cell -------------------------------------------------


@pytest.mark.parametrize("cell", CELLS)
def test_boundary_is_whole_sites_one_row_high(tmp_path, cell):
    boundary = shapes(top(gds(tmp_path, cell)), "prBoundary")
    assert len(boundary) == 1
    x0, y0, x1, y1 = box(boundary[0])
    assert (x0, y0, y1) == (0, 0, HEIGHT)
    sites = x1 / SITE
    assert round(sites) >= 1 and sites == pytest.approx(round(sites))


@pytest.mark.parametrize("cell", CELLS)
def test_rails_on_met1_over_the_whole_width(tmp_path, cell):
    t = top(gds(tmp_path, cell))
    w = width(t)
    met1 = {box(p) for p in shapes(t, "met1")}
    found = labels(t)
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        assert (0, round(y - RAIL / 2, 4), w, round(y + RAIL / 2, 4)) in met1, net
        assert found[net][1] == pytest.approx(y), net


@pytest.mark.parametrize("cell", CELLS)
def test_ports_labelled_on_met1_inside_the_cell(tmp_path, cell):
    t = top(gds(tmp_path, cell))
    w = width(t)
    assert {(lb.layer, lb.texttype) for lb in t.labels} == {gds_layer(["met1", "label"])}
    found = labels(t)
    assert sorted(found) == sorted(rows.PINS[cell])
    metal = shapes(t, "met1")
    for net, (x, y) in found.items():
        assert 0 <= x <= w and 0 <= y <= HEIGHT, net
        assert any(m.contain((x, y)) for m in metal), net


@pytest.mark.parametrize("cell", CELLS)
def test_only_the_rails_and_their_strips_touch_the_side_edges(tmp_path, cell):
    t = top(gds(tmp_path, cell))
    w = width(t)
    rails = {(0, round(y - RAIL / 2, 4), w, round(y + RAIL / 2, 4)) for y in (0, HEIGHT)}
    for layer in ("li1", "met1", "met2"):
        for p in shapes(t, layer):
            x0, y0, x1, y1 = box(p)
            if x0 > SLACK and x1 < w - SLACK:
                continue

            # li1 strip along a rail, under its met1
            if layer == "li1":
                centre = (y0 + y1) / 2
                on_rail = any(abs(centre - y) < SLACK and y1 - y0 <= RAIL for y in (0, HEIGHT))
                assert (x0, x1) == (0, w) and on_rail, (layer, x0, y0, x1, y1)
            else:
                assert layer == "met1" and (x0, y0, x1, y1) in rails, (layer, x0, y0, x1, y1)


@pytest.mark.parametrize("cell", CELLS)
def test_hvtp_clear_of_every_pfet_gate(tmp_path, cell):
    assert_hvtp_clear(top(gds(tmp_path, cell)), cell)


@pytest.mark.parametrize("cell", CELLS)
def test_diffusion_inside_the_side_edges(tmp_path, cell):
    t = top(gds(tmp_path, cell))
    w = width(t)
    found = shapes(t, "diff") + shapes(t, "tap")
    assert found
    for p in found:
        x0, _, x1, _ = box(p)
        assert x0 >= DIFF_EDGE - 1e-9 and x1 <= w - DIFF_EDGE + 1e-9, box(p)


@pytest.mark.parametrize("cell", CELLS)
def test_nsdm_and_psdm_never_overlap(tmp_path, cell):
    t = top(gds(tmp_path, cell))
    assert shapes(t, "nsdm") and shapes(t, "psdm")
    assert not gdstk.boolean(shapes(t, "nsdm"), shapes(t, "psdm"), "and")


# ---- TAPCAP ------------------------------------------------------------------


def test_tapcap_has_taps_and_no_diff(tmp_path):
    t = top(gds(tmp_path, "TAPCAP"))
    assert not shapes(t, "diff") and not shapes(t, "poly")
    taps = shapes(t, "tap")
    assert len(taps) == 2

    # taps out of the implant bands along the rails
    band = T.um("implant.band_um")
    for p in taps:
        _, y0, _, y1 = box(p)
        assert y0 >= band - 1e-9 and y1 <= HEIGHT - band + 1e-9, box(p)


def test_tapcap_taps_in_their_wells(tmp_path):
    t = top(gds(tmp_path, "TAPCAP"))
    taps, nwell = shapes(t, "tap"), shapes(t, "nwell")
    ptaps = [p for p in taps if not gdstk.boolean(p, shapes(t, "psdm"), "not")]
    ntaps = [p for p in taps if not gdstk.boolean(p, shapes(t, "nsdm"), "not")]
    assert len(ptaps) == len(ntaps) == 1

    assert not gdstk.boolean(ptaps, nwell, "and")
    grown = gdstk.offset(ntaps, NTAP_NWELL - SLACK)
    assert not gdstk.boolean(grown, nwell, "not")


# ---- OBUF_X2 symmetry --------------------------------------------------------


def test_obuf_is_mirror_symmetric_but_for_the_y_pin(tmp_path):
    t = top(gds(tmp_path, "OBUF_X2"))
    w = width(t)
    found = labels(t)
    assert found["AB"][0] == pytest.approx(w - found["A"][0])
    assert found["AB"][1] == pytest.approx(found["A"][1])

    # The replica's output carries the same via pad as Y, without a pin shape.
    pad = [p for p in shapes(t, "met1") if p.contain(found["Y"])][:1]
    odd = {("met1", "pin"): pad + mirrored(pad, w)}

    names = {number: name for name, number in LAYERS.items()}
    for lay, dt in sorted({(p.layer, p.datatype) for p in t.polygons}):
        polys = t.get_polygons(layer=lay, datatype=dt)
        diff = gdstk.boolean(polys, mirrored(polys, w), "xor")
        expected = odd.get(names[(lay, dt)], [])
        assert not gdstk.boolean(diff, expected, "xor"), names[(lay, dt)]


# ---- Output pfet against the hvtp band ---------------------------------------


@pytest.mark.parametrize("cell", ["EVDRV_X2", "OBUF_X2"])
def test_output_pfet_past_the_hvtp_gate_spacing_fails(tmp_path, cell):
    t = template.load(edited(tmp_path, "drive", "output_pfet_width_um", "0.68"))
    with pytest.raises(TemplateError, match="^drive: "):
        rows.CELLS[cell](t)


@pytest.mark.parametrize("cell", ["EVDRV_X2", "OBUF_X2"])
def test_output_pfet_at_the_hvtp_gate_spacing_builds(tmp_path, cell):
    t = template.load(edited(tmp_path, "drive", "output_pfet_width_um", "0.675"))
    assert_hvtp_clear(top(gds(tmp_path, cell, t)), cell)


# ---- PUFSA_X1 ----------------------------------------------------------------


def test_pufsa_has_its_thirty_gates(tmp_path):
    t = top(gds(tmp_path, "PUFSA_X1"))
    gates = gdstk.boolean(shapes(t, "poly"), shapes(t, "diff"), "and")
    island = T.count("pair.unit_fingers") * T.count("pair.units") + 2  # d A A B B d
    count = 2 * 2 * island + T.count("pufsa.tail_fingers") + 2 * T.count("pufsa.precharge_fingers")
    assert len(gates) == count == 30
    assert sorted(round(g.area(), 6) for g in gates) == [round(0.42 * 0.15, 6)] * count
    assert len(gdstk.boolean(gates, shapes(t, "nwell"), "and")) == 12 + 4
