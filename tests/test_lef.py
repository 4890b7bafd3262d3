# ==============================================================================
# test_lef.py
# LEF abstracts of the row cells and refused layouts
# ==============================================================================

import re
from pathlib import Path

import gdstk
import pytest

from tests.rowcells import gds, top
from tests.test_layout import shapes
from toss.cells import rows
from toss.tech.layers import gds_layer
from toss.views.lef import LefError, abstract

ROOT  = Path(__file__).resolve().parents[1]
CELLS = sorted(rows.CELLS)
RAILS = {"VPWR": "POWER", "VGND": "GROUND"}


def lef(path, cell):
    return abstract(path, rows.PINS[cell], rows.CLASSES.get(cell, "CORE"))


def pin_blocks(text):
    found = re.finditer(r"^  PIN (\w+)\n(.*?)^  END \1$", text, re.M | re.S)
    return {m.group(1): m.group(2) for m in found}


def tiny(tmp_path, metal, texts):
    """One cell 0.92 x 2.72 with met1 polygons (lists of points in um) and met1 labels (net, (x, y))."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("X")
    cell.add(gdstk.rectangle((0, 0), (0.92, 2.72), *gds_layer(["prBoundary", "drawing"])))
    for points in metal:
        cell.add(gdstk.Polygon(points, *gds_layer(["met1", "drawing"])))
    lay, dt = gds_layer(["met1", "label"])
    for net, xy in texts:
        cell.add(gdstk.Label(net, xy, layer=lay, texttype=dt))
    path = tmp_path / "X.gds"
    lib.write_gds(str(path))
    return path


def square(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


# ---- Support cells -----------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS)
def test_macro_size_site_and_class(tmp_path, cell):
    path = gds(tmp_path, cell)
    text = lef(path, cell)
    (_, _), (w, h) = shapes(top(path), "prBoundary")[0].bounding_box()
    assert f"\n  SIZE {w:.3f} BY 2.720 ;\n" in text and round(h, 3) == 2.72
    assert "\n  SITE unithd ;\n" in text
    kind = "CORE WELLTAP" if cell == "TAPCAP" else "CORE"
    assert re.findall(r"^  CLASS (.*) ;$", text, re.M) == [kind]


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_with_its_direction(tmp_path, cell):
    blocks = pin_blocks(lef(gds(tmp_path, cell), cell))
    assert sorted(blocks) == sorted(rows.PINS[cell])
    for net, direction in rows.PINS[cell].items():
        block = blocks[net]
        assert f"    DIRECTION {direction} ;\n" in block, net
        assert "      LAYER met1 ;\n" in block and "RECT" in block, net
        assert ("    SHAPE ABUTMENT ;\n" in block) == (net in RAILS), net
        if net in RAILS:
            assert f"    USE {RAILS[net]} ;\n" in block, net


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_matches_a_fresh_build(tmp_path, cell):
    assert (ROOT / "lef" / f"{cell}.lef").read_text() == lef(gds(tmp_path, cell), cell)


# ---- Refused layouts ---------------------------------------------------------


def test_a_tiny_layout_abstracts(tmp_path):
    path = tiny(tmp_path, [square(0.1, 0.1, 0.4, 0.4), square(0.5, 1.0, 0.8, 1.3)], [("A", (0.25, 0.25))])
    text = abstract(path, {"A": "INPUT"})
    assert "RECT 0.100 0.100 0.400 0.400 ;" in pin_blocks(text)["A"]
    assert text.split("  OBS\n")[1].startswith("      LAYER met1 ;\n        RECT 0.500 1.000 0.800 1.300 ;")


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="not a readable GDS"):
        abstract(tmp_path / "none.gds", {"A": "INPUT"})


@pytest.mark.parametrize("cut", ["text", "half"])
def test_a_garbled_gds_fails(tmp_path, cut):
    path = tiny(tmp_path, [square(0.1, 0.1, 0.4, 0.4)], [("A", (0.25, 0.25))])
    data = path.read_bytes()
    path.write_bytes(b"not a GDS stream\n" * 8 if cut == "text" else data[:len(data) // 2])
    with pytest.raises(LefError, match="not a readable GDS"):
        abstract(path, {"A": "INPUT"})


@pytest.mark.parametrize("metal, texts, pins, message", [
    ([square(0.1, 0.1, 0.4, 0.4)], [("A", (0.6, 0.6))],
     {"A": "INPUT"}, "the label of A is on no metal"),
    ([square(0.1, 0.1, 0.4, 0.4)], [("A", (0.2, 0.2)), ("A", (0.3, 0.3))],
     {"A": "INPUT"}, "net A is labelled twice"),
    ([square(0.1, 0.1, 0.4, 0.4), square(0.4, 0.1, 0.8, 0.4)], [("A", (0.2, 0.2)), ("B", (0.6, 0.2))],
     {"A": "INPUT", "B": "INPUT"}, "share one piece of met1"),
    ([square(0.1, 0.1, 0.4, 0.4)], [("A", (0.2, 0.2))],
     {"A": "INPUT", "B": "OUTPUT"}, "are not the pins"),
    ([[(0.1, 0.1), (0.6, 0.1), (0.6, 0.3), (0.3, 0.3), (0.3, 0.6), (0.1, 0.6)]], [("A", (0.2, 0.2))],
     {"A": "INPUT"}, "not a rectangle"),
], ids=["label_on_no_metal", "net_labelled_twice", "two_labels_on_one_piece", "pin_with_no_label",
        "metal_not_a_rectangle"])
def test_a_bad_layout_fails(tmp_path, metal, texts, pins, message):
    with pytest.raises(LefError, match=re.escape(message)):
        abstract(tiny(tmp_path, metal, texts), pins)
