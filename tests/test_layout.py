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
from toss.devices.placements import two_by_n
from toss.export.gds import _box, export
from toss.tech import fingers
from toss.tech.grids import placement, routing
from toss.tech.layers import gds_layer
from toss.template import TemplateError

T = template.load()


def written(tmp_path, cell):
    path = export(proofs.build(T, cell), tmp_path / f"{cell}.gds")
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
