# ---------------------------------------------------------------------------
# layers.py    GDS layer numbers of the kit used by the drawn cells
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Metal3":    (30, 0),
    "Via2":      (29, 0),
    "Metal4":    (50, 0),
    "Via3":      (49, 0),
    "Metal5":    (67, 0),
    "Via4":      (66, 0),
    "TopMetal1": (126, 0),
    "TopVia1":   (125, 0),
    "NWell":     (31, 0),
}

# a port label is a text on its metal's layer with this datatype
LABEL_DATATYPE = 25
