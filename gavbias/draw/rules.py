# ============================================================================
# rules.py  drawing rules and kit PCell outlines, in nm
# ============================================================================

from __future__ import annotations

from gavbias.draw.plan import Rect

# ----------------------------------------------------------------------------
# Rule values from the SG13G2 layout rules
# ----------------------------------------------------------------------------

CONT_SIZE         = 160
CONT_SPACE        = 180
ACTIV_OVER_CONT   = 70
PSD_OVER_ACTIV    = 30
VIA1_SIZE         = 190
VIA1_SPACE        = 220
VIA2_SIZE         = 190
VIA2_SPACE        = 220
METAL_OVER_VIA    = 50
NWELL_OVER_NTAP   = 310
METAL2_MIN_WIDTH  = 200

# ----------------------------------------------------------------------------
# Spacing used by the generator, above the rule minimum
# ----------------------------------------------------------------------------

WIRE_SPACE        = 600      # between separate wires of the same metal
DEVICE_SPACE      = 600      # between kit device outlines
BUS_WIDTH         = 2000


# ----------------------------------------------------------------------------
# npn13G2 PCell outline and terminals, relative to its origin
# ----------------------------------------------------------------------------

NPN_EMITTER_PITCH = 1850


def npn_span(emitters: int) -> int:
    return NPN_EMITTER_PITCH * (emitters - 1)


def npn_bbox(emitters: int) -> Rect:
    return Rect(-3350, -3330, 3350 + npn_span(emitters), 3780)


def npn_collector(emitters: int) -> Rect:
    if emitters == 1:
        return Rect(-925, 1010, 925, 1250)
    return Rect(-925, 1020, 925 + npn_span(emitters), 1460)


def npn_base(emitters: int) -> Rect:
    return Rect(-975, -1260, 975 + npn_span(emitters), -1020)


def npn_emitter(emitters: int) -> Rect:
    """The Metal2 strip that joins the emitters."""
    return Rect(-925, -785, 925 + npn_span(emitters), 770)


# ----------------------------------------------------------------------------
# rppd PCell outline and terminals, relative to its origin
# ----------------------------------------------------------------------------
# The body runs along y, so the PCell's w lies along x and l along y.

def rppd_bbox(width: int, length: int) -> Rect:
    return Rect(-200, -610, width + 200, length + 610)


def rppd_lower_terminal(width: int, length: int) -> Rect:
    return Rect(20, -430, width - 20, -130)


def rppd_upper_terminal(width: int, length: int) -> Rect:
    return Rect(20, length + 130, width - 20, length + 430)
