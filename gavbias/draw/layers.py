# ============================================================================
# layers.py  SG13G2 GDS layer numbers used by the drawings
# ============================================================================

from __future__ import annotations

from typing import Dict, Tuple

LAYERS: Dict[str, Tuple[int, int]] = {
    "Activ":           (1,  0),
    "GatPoly":         (5,  0),
    "Cont":            (6,  0),
    "nSD":             (7,  0),
    "Metal1":          (8,  0),
    "Metal1.label":    (8,  25),
    "Metal2":          (10, 0),
    "Metal2.label":    (10, 25),
    "pSD":             (14, 0),
    "Via1":            (19, 0),
    "Via2":            (29, 0),
    "Metal3":          (30, 0),
    "Metal3.label":    (30, 25),
    "NWell":           (31, 0),
    "MIM":             (36, 0),
    "Via3":            (49, 0),
    "Metal4":          (50, 0),
    "Metal4.label":    (50, 25),
    "Via4":            (66, 0),
    "Metal5":          (67, 0),
    "Metal5.label":    (67, 25),
    "TopVia1":         (125, 0),
    "TopMetal1":       (126, 0),
    "TopMetal1.label": (126, 25),
    "Vmim":            (129, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
