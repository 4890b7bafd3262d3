# ==============================================================================
# rows.py
# Row cells of the library, their pins and LEF classes
# ==============================================================================

from toss.cells import pufcc, pufsa, support

CELLS = {
    **support.CELLS,
    "PUFCC_X1": pufcc.pufcc_x1,
    "PUFSA_X1": pufsa.pufsa_x1,
}

PINS = {
    **support.PINS,
    "PUFCC_X1": {"EQ": "INPUT", "Q": "OUTPUT", "QB": "OUTPUT", "VPWR": "INOUT", "VGND": "INOUT"},
    "PUFSA_X1": {"PRE_N": "INPUT", "CLK": "INPUT", "Q": "OUTPUT", "QB": "OUTPUT", "VPWR": "INOUT",
                 "VGND": "INOUT"},
}

CLASSES = support.CLASSES
