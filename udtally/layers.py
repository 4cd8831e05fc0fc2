# ============================================================================
# layers.py   SG13G2 GDS layer numbers by kit layer name
# ============================================================================

LAYERS = {
    # name          layer
    "Activ":        1,
    "GatPoly":      5,
    "Cont":         6,
    "nSD":          7,
    "Metal1":       8,
    "Metal2":       10,
    "pSD":          14,
    "Via1":         19,
    "SalBlock":     28,
    "Via2":         29,
    "Metal3":       30,
    "NWell":        31,
    "MIM":          36,
    "Via3":         49,
    "Metal4":       50,
    "Via4":         66,
    "Metal5":       67,
    "EXTBlock":     111,
    "TopVia1":      125,
    "TopMetal1":    126,
    "PolyRes":      128,
    "Vmim":         129,
    "prBoundary":   189,
}

PURPOSES = {
    "drawing":      0,
    "pin":          2,
    "text":         25,
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def gds(name, purpose="drawing"):
    """(layer, datatype) of a kit layer and purpose."""
    try:
        return LAYERS[name], PURPOSES[purpose]
    except KeyError:
        raise KeyError(f"no kit layer {name!r} with purpose {purpose!r}") from None
