# ==============================================================================
# layers.py
# GDS layer numbers of the layers toss-array draws
# ==============================================================================

# from the kit's layer map (libs.tech/klayout/tech/sky130A.map)
LAYERS = {
    ("nwell",      "drawing"): (64,  20),
    ("nwell",      "label"):   (64,   5),
    ("diff",       "drawing"): (65,  20),
    ("tap",        "drawing"): (65,  44),
    ("poly",       "drawing"): (66,  20),
    ("licon1",     "drawing"): (66,  44),
    ("li1",        "drawing"): (67,  20),
    ("li1",        "label"):   (67,   5),
    ("li1",        "pin"):     (67,  16),
    ("mcon",       "drawing"): (67,  44),
    ("met1",       "drawing"): (68,  20),
    ("met1",       "label"):   (68,   5),
    ("met1",       "pin"):     (68,  16),
    ("via",        "drawing"): (68,  44),
    ("met2",       "drawing"): (69,  20),
    ("met2",       "label"):   (69,   5),
    ("met2",       "pin"):     (69,  16),
    ("nsdm",       "drawing"): (93,  44),
    ("psdm",       "drawing"): (94,  20),
    ("hvtp",       "drawing"): (78,  44),
    ("npc",        "drawing"): (95,  20),
    ("prBoundary", "drawing"): (235,  4),
}


def gds_layer(layer):
    """(layer, datatype) of a laygo2 layer [name, purpose]. A layer not in the map is a KeyError."""
    key = (layer[0], layer[1])
    if key not in LAYERS:
        raise KeyError(f"layer {key} is not in the toss layer map")
    return LAYERS[key]
