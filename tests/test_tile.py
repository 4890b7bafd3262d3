# ==============================================================================
# test_tile.py
# Bit tiles: end caps and the slice's met2 lines
# ==============================================================================

import pytest

from tests.rowcells import T, labels, top
from tests.test_layout import shapes
from tests.test_rowcells import box, width
from toss.export.gds import export
from toss.tiles import tile

PITCH   = 0.46
HEIGHT  = 2.72
OUTPUTS = 8

# controls of each tile's bit, each on a met2 column line beside the slice's outputs
CONTROLS = {
    "TILE_PUFCC": ["EQ"],
    "TILE_PUFSA": ["CLK", "PRE_N"],
}


@pytest.fixture(scope="module", params=sorted(CONTROLS))
def built(request, tmp_path_factory):
    name = request.param
    path = tmp_path_factory.mktemp("tile") / f"{name}.gds"
    return name, top(export(tile.TILES[name](T), path))


def test_the_taps_are_the_end_caps(built):
    _, cell = built
    w, cap = width(cell), T.count("row.tapcap_sites") * PITCH
    taps = [box(p) for p in shapes(cell, "tap")]
    assert len(taps) == 4
    assert sum(1 for x0, _, x1, _ in taps if x1 <= cap) == 2
    assert sum(1 for x0, _, x1, _ in taps if x0 >= w - cap) == 2


def met2_lines(cell):
    return sorted({box(p) for p in shapes(cell, "met2") if box(p)[3] - box(p)[1] == pytest.approx(HEIGHT)})


def test_met2_lines_on_site_edges_inside_the_tile(built):
    name, cell = built
    w = width(cell)
    lines = met2_lines(cell)
    assert len(lines) == len(CONTROLS[name]) + OUTPUTS
    for x0, y0, x1, y1 in lines:
        centre = (x0 + x1) / 2
        assert centre / PITCH == pytest.approx(round(centre / PITCH)), (x0, x1)
        assert 0 <= x0 and x1 <= w and (y0, y1) == (0, HEIGHT), (x0, x1)


def test_controls_and_y_labelled_on_their_lines(built):
    name, cell = built
    found = labels(cell, "met2")
    assert sorted(found) == sorted(CONTROLS[name] + ["Y"])
    for net, (x, _) in found.items():
        assert any(x0 < x < x1 for x0, _, x1, _ in met2_lines(cell)), net


def test_ports_labelled_on_met1(built):
    _, cell = built
    assert sorted(labels(cell, "met1")) == ["Q", "QB", "VGND", "VPWR"]
