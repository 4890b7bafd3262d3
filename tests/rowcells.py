# ==============================================================================
# rowcells.py
# Support cells written to GDS for the tests
# ==============================================================================

import gdstk

from toss import template
from toss.cells import rows
from toss.export.gds import export
from toss.tech.layers import gds_layer

T = template.load()


def gds(tmp_path, cell, t=T):
    return export(rows.CELLS[cell](t), tmp_path / f"{cell}.gds")


def top(path):
    return gdstk.read_gds(str(path)).cells[0]


def labels(cell, layer="met1"):
    lay, dt = gds_layer([layer, "label"])
    return {lb.text: lb.origin for lb in cell.labels if (lb.layer, lb.texttype) == (lay, dt)}
