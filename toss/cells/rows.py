# ==============================================================================
# rows.py
# Row cells of the library, their pins and LEF classes
# ==============================================================================

from toss.cells import pufcc, support

CELLS = {
    **support.CELLS,
    "PUFCC_X1": pufcc.pufcc_x1,
}

PINS = {
    **support.PINS,
    "PUFCC_X1": {"EQ": "INPUT", "Q": "OUTPUT", "QB": "OUTPUT", "VPWR": "INOUT", "VGND": "INOUT"},
}

CLASSES = support.CLASSES
