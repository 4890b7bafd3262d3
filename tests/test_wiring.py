# ==============================================================================
# test_wiring.py
# Q and QB of PUFSA_X1 and its tile carry equal wiring
# ==============================================================================

import gdstk
import pytest

from tests.rowcells import T, top
from tests.wiring import CONDUCTORS, CONTACTS, Nets, WiringError
from toss.cells import latch, pufsa
from toss.export.gds import export
from toss.tech.layers import gds_layer
from toss.tiles import tile

BUILDS = {
    "PUFSA_X1":   pufsa.pufsa_x1,
    "TILE_PUFSA": tile.tile_pufsa,
}


def wiring(tmp_path, name):
    nets = Nets(top(export(BUILDS[name](T), tmp_path / f"{name}.gds")))
    return nets.wiring("Q"), nets.wiring("QB")


# ---- Q against QB ------------------------------------------------------------


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_q_and_qb_carry_equal_wiring(tmp_path, name):
    q, qb = wiring(tmp_path, name)
    assert set(q) == set(CONDUCTORS) | set(CONTACTS)
    assert q["met1"] > 0 and q["met2"] > 0 and q["via"] == 2
    for key in q:
        assert q[key] == pytest.approx(qb[key], abs=1e-6), (key, q, qb)


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_a_q_via_moved_by_one_column_is_seen(tmp_path, monkeypatch, name):
    crossed = latch.Tracks.cross

    def moved(self, net, a, level_a, b, level_b):
        return crossed(self, net, a, level_a, b + (net == "Q"), level_b)

    monkeypatch.setattr(latch.Tracks, "cross", moved)
    q, qb = wiring(tmp_path, name)
    assert q["met2"] > qb["met2"] + 0.1, (q, qb)


# ---- Tracer ------------------------------------------------------------------


def tiny(tmp_path, shapes, texts):
    """One cell with rectangles (layer, x0, y0, x1, y1) and met1 labels (net, (x, y))."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("X")
    for layer, *box in shapes:
        cell.add(gdstk.rectangle(box[:2], box[2:], *gds_layer([layer, "drawing"])))
    lay, dt = gds_layer(["met1", "label"])
    for net, xy in texts:
        cell.add(gdstk.Label(net, xy, layer=lay, texttype=dt))
    path = tmp_path / "X.gds"
    lib.write_gds(str(path))
    return Nets(top(path))


def test_shapes_that_share_an_edge_join_and_a_gap_of_one_grid_step_does_not(tmp_path):
    nets = tiny(tmp_path, [("met1", 0, 0, 1, 0.2), ("met1", 1, 0, 2, 0.2), ("met1", 2.005, 0, 3, 0.2)],
                [("A", (0.5, 0.1))])
    assert nets.wiring("A")["met1"] == pytest.approx(0.4)


def test_shapes_that_meet_at_a_corner_do_not_join(tmp_path):
    nets = tiny(tmp_path, [("met1", 0, 0, 1, 0.2), ("met1", 1, 0.2, 2, 0.4)], [("A", (0.5, 0.1))])
    assert nets.wiring("A")["met1"] == pytest.approx(0.2)


def test_contacts_join_their_two_layers_and_are_counted(tmp_path):
    shapes = [("met1", 0, 0, 1, 0.3), ("via", 0.1, 0.1, 0.25, 0.25), ("met2", 0, 0, 0.4, 2),
              ("mcon", 0.6, 0.05, 0.77, 0.22), ("li1", 0.5, -1, 0.9, 0.3), ("licon1", 0.6, -0.8, 0.77, -0.63),
              ("poly", 0.4, -1, 2, -0.5), ("met2", 0.5, 1, 1, 2)]
    found = tiny(tmp_path, shapes, [("A", (0.5, 0.15))]).wiring("A")
    assert found == {"poly": pytest.approx(0.8), "li1": pytest.approx(0.52), "met1": pytest.approx(0.3),
                     "met2": pytest.approx(0.8), "licon1": 1, "mcon": 1, "via": 1}


def test_overlapping_shapes_count_their_area_once(tmp_path):
    nets = tiny(tmp_path, [("met1", 0, 0, 1, 0.2), ("met1", 0.5, 0, 1.5, 0.2)], [("A", (0.2, 0.1))])
    assert nets.wiring("A")["met1"] == pytest.approx(0.3)


@pytest.mark.parametrize("texts, message", [
    ([("A", (5, 5))], "on no met1"),
    ([("A", (0.5, 0.1)), ("A", (0.6, 0.1))], "2 met1 labels"),
    ([], "0 met1 labels"),
], ids=["label_on_no_metal", "net_labelled_twice", "no_label"])
def test_a_label_that_names_no_single_piece_fails(tmp_path, texts, message):
    nets = tiny(tmp_path, [("met1", 0, 0, 1, 0.2)], texts)
    with pytest.raises(WiringError, match=message):
        nets.wiring("A")


def test_a_shape_that_is_not_a_rectangle_fails(tmp_path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("X")
    points = [(0, 0), (1, 0), (1, 0.2), (0.3, 0.2), (0.3, 1), (0, 1)]
    cell.add(gdstk.Polygon(points, *gds_layer(["met1", "drawing"])))
    path = tmp_path / "X.gds"
    lib.write_gds(str(path))
    with pytest.raises(WiringError, match="not a rectangle"):
        Nets(top(path))


def test_the_exits_are_mirror_images_about_the_band(tmp_path):
    cell = top(export(pufsa.pufsa_x1(T), tmp_path / "PUFSA_X1.gds"))
    lay, dt = gds_layer(["met1", "pin"])
    spans = {}
    for net in ("Q", "QB"):
        found = [lb.origin for lb in cell.labels if lb.text == net]
        pins = [p for p in cell.get_polygons(layer=lay, datatype=dt) if p.contain(found[0])]
        (_, y0), (_, y1) = pins[0].bounding_box()
        spans[net] = (y0, y1)
    centre = T.um("row.psdm_bottom_um") - T.um("licon.psdm_spacing_um") - T.um("licon.size_um") / 2
    (q0, q1), (qb0, qb1) = spans["Q"], spans["QB"]
    assert q0 + qb1 == pytest.approx(2 * centre) and q1 + qb0 == pytest.approx(2 * centre), spans
    assert q1 < centre < qb0, spans
