# ==============================================================================
# test_layout.py
# Generators, grids and GDS writer without the kit's tools
# ==============================================================================

import re

import gdstk
import numpy as np
import pytest
from laygo2.object.database import Design

from toss import template
from toss.cells import proofs
from toss.devices import abba
from toss.devices.placements import two_by_n
from toss.export.gds import _box, export
from toss.tech import fingers
from toss.tech.grids import placement, routing
from toss.tech.layers import gds_layer
from toss.template import TemplateError

T = template.load()


def written(tmp_path, cell):
    build = proofs.build_pair if cell in proofs.PAIRS else proofs.build
    path = export(build(T, cell), tmp_path / f"{cell}.gds")
    return gdstk.read_gds(str(path)).cells[0]


def shapes(cell, layer):
    lay, dt = gds_layer([layer, "drawing"])
    return cell.get_polygons(layer=lay, datatype=dt)


@pytest.mark.parametrize("cell", sorted(proofs.PROOFS))
def test_eight_gates_over_diffusion(tmp_path, cell):
    top = written(tmp_path, cell)
    gates = gdstk.boolean(shapes(top, "poly"), shapes(top, "diff"), "and")
    assert len(gates) == 8
    areas = sorted(round(g.area(), 6) for g in gates)
    assert areas == [round(0.42 * 0.15, 6)] * 8


@pytest.mark.parametrize("cell", sorted(proofs.PROOFS))
def test_ports_labelled_on_met1(tmp_path, cell):
    top = written(tmp_path, cell)
    lay, dt = gds_layer(["met1", "label"])
    labels = {lb.text: lb.origin for lb in top.labels if (lb.layer, lb.texttype) == (lay, dt)}
    assert sorted(labels) == ["B", "D", "G", "S"]
    metal = shapes(top, "met1")
    for name, xy in labels.items():
        assert any(m.contain(xy) for m in metal), name


def test_every_sd_column_has_a_contact():
    g, el, pins = fingers.elements(T, "n", 8, 420, 150)
    for c in range(9):
        assert f"sd{c}_licon0" in el and f"SD{c}" in pins


def test_drain_ends_put_d_on_the_outer_strap():
    dsn = Design(name="x", libname="toss")
    g, rows, dev = two_by_n(dsn, T, "n", 4, 420, 150, ends="D")
    outer_y = rows[0].y(rows[0].outer[1])
    assert any(np.max(r.xy[:, 1]) == outer_y for r in dev.terminals["D"])
    assert not any(np.max(r.xy[:, 1]) == outer_y for r in dev.terminals["S"])


def test_bad_devices_fail():
    with pytest.raises(ValueError, match="even"):
        two_by_n(Design(name="x", libname="toss"), T, "n", 3, 420, 150)
    with pytest.raises(TemplateError):
        fingers.elements(T, "n", 0, 420, 150)
    with pytest.raises(TemplateError):
        fingers.elements(T, "n", 4, 410, 150)
    with pytest.raises(TemplateError):
        fingers.elements(T, "x", 4, 420, 150)


def test_mirror_and_offset_in_the_writer():
    (x0, y0), (x1, y1) = _box([[0, 100], [50, 300]], offset=np.array([1000, 2000]), transform="MX")
    assert (x0, y0, x1, y1) == pytest.approx((1.0, 1.7, 1.05, 1.9))


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        gds_layer(["met9", "drawing"])


def test_grids_follow_the_template():
    assert list(placement(T)[3, 0]) == [1380, 0]
    assert list(routing(T)["met1"][2, 1]) == [920, 340]
    assert list(routing(T)["met2"][1, 0]) == [460, 0]


def test_a_tap_column_too_near_the_diffusion_fails(tmp_path):
    text, n = re.subn(r"^(tap_columns *= *\{ *value *= *)2,", r"\g<1>1,", template.DEFAULT_PATH.read_text(),
                      flags=re.M)
    assert n == 1
    path = tmp_path / "template.toml"
    path.write_text(text)
    with pytest.raises(TemplateError, match="^finger.tap_columns:"):
        proofs.build(template.load(path), "NM8_1X8")


# ---- ABBA pairs --------------------------------------------------------------


def test_islands_are_mirror_images():
    left, right = abba.islands(2, 2)
    assert left == ["S", "A", "A", "B", "B", "S"]
    assert right == left[::-1]


@pytest.mark.parametrize("unit_fingers, units", [(2, 2), (4, 2), (2, 4)])
def test_no_drain_column_between_a_and_b(unit_fingers, units):
    for order in abba.islands(unit_fingers, units):
        cols = abba.column_nets(order)
        for c, net in enumerate(cols):
            if net.startswith("D"):
                assert order[c - 1] == order[c] == net[1], (order, cols)


def test_every_device_has_as_many_single_source_columns():
    single = {"A": 0, "B": 0}
    for order in abba.islands(2, 2):
        cols = abba.column_nets(order)
        for c in range(1, len(cols) - 1):
            active = [order[k] for k in (c - 1, c) if order[k] != abba.DUMMY]
            if cols[c] == "S" and len(active) == 1:
                single[active[0]] += 1
    assert single == {"A": 2, "B": 2}


def test_orders_that_put_a_drain_beside_a_dummy_or_at_an_end_fail():
    with pytest.raises(ValueError, match="dummy next to a drain"):
        abba.column_nets(["S", "A", "S"])
    with pytest.raises(ValueError, match="ends in a drain"):
        abba.column_nets(["A", "A", "A"])


def test_neighbouring_runs_leave_their_touching_gates_uncontacted():
    groups, nets = abba.gate_groups(abba.islands(2, 2)[0])
    assert nets == ["S", "A", "B", "S"]
    assert groups == [(0, 0, "bottom", (0,)), (1, 2, "top", (1,)), (3, 4, "top", (4,)), (5, 5, "bottom", (5,))]
    with pytest.raises(ValueError, match="no finger free"):
        abba.gate_groups(["A", "A", "B", "A", "A"])


@pytest.mark.parametrize("gates, message", [
    (((0, 2, "top", (1,)),), "exactly once"),
    (((0, 3, "top", (1,)), (3, 3, "bottom", (3,))), "exactly once"),
    (((0, 3, "side", (1,)),), "not top, bottom or open"),
    (((0, 3, "open", (1,)),), "takes no contacts"),
    (((0, 1, "top", (2,)), (2, 3, "top", (3,))), "on its own fingers"),
    (((0, 4, "top", (1,)),), "outside"),
    (((0, 1, "top", (0, 1)), (2, 3, "top", (2, 3))), "poly.spacing_um"),
])
def test_bad_gate_groups_fail(gates, message):
    with pytest.raises(TemplateError, match=re.escape(message)):
        fingers.elements(T, "n", 4, 420, 150, gates=gates)


@pytest.mark.parametrize("cell", sorted(proofs.PAIRS))
def test_pair_has_eight_devices_and_four_dummies(tmp_path, cell):
    top = written(tmp_path, cell)
    gates = gdstk.boolean(shapes(top, "poly"), shapes(top, "diff"), "and")
    assert len(gates) == 12


@pytest.mark.parametrize("cell", sorted(proofs.PAIRS))
def test_pair_ports_labelled_on_their_metal(tmp_path, cell):
    top = written(tmp_path, cell)
    for layer, ports in (("met1", ["B", "GA", "GB", "S"]), ("met2", ["DA", "DB"])):
        lay, dt = gds_layer([layer, "label"])
        labels = {lb.text: lb.origin for lb in top.labels if (lb.layer, lb.texttype) == (lay, dt)}
        assert sorted(labels) == ports
        metal = shapes(top, layer)
        for name, xy in labels.items():
            assert any(m.contain(xy) for m in metal), name
