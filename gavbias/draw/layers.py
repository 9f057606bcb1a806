# ============================================================================
# layers.py  SG13G2 GDS layer numbers used by the drawings
# ============================================================================

from __future__ import annotations

from typing import Dict, Tuple

LAYERS: Dict[str, Tuple[int, int]] = {
    "Activ":        (1,  0),
    "GatPoly":      (5,  0),
    "Cont":         (6,  0),
    "Metal1":       (8,  0),
    "Metal1.label": (8,  25),
    "Metal2":       (10, 0),
    "Metal2.label": (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Metal3.label": (30, 25),
    "NWell":        (31, 0),
}

METALS = ("Metal1", "Metal2", "Metal3")
