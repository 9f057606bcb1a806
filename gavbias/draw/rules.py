# ============================================================================
# rules.py  drawing rules and kit PCell outlines, in nm
# ============================================================================

from __future__ import annotations

from gavbias.draw.plan import GRID, Device, Rect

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
VIA3_SIZE         = 190
VIA3_SPACE        = 220
VIA_ARRAY_SPACE   = 290      # one way, in arrays of more than 3 rows and 3 columns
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
NPN_EMITTER_CUTS  = 8        # Via1 cuts that the PCell draws on each emitter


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


def npn_emitter_gaps(emitters: int) -> list[tuple[int, int]]:
    """Spans between the PCell's emitter pads, margins included, whose cuts
    keep more than the via array's reach, 311 nm, from the PCell's own."""
    return [(300 + 320 - METAL_OVER_VIA + k * NPN_EMITTER_PITCH,
             1550 - 320 + METAL_OVER_VIA + k * NPN_EMITTER_PITCH) for k in range(emitters - 1)]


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


def turned_length_max(pitch: int, strips: int) -> int:
    """Longest body of strips turned side by side in pitch, each outline
    DEVICE_SPACE from the next one's and from the next finger's."""
    length = pitch // strips - rppd_bbox(0, 0).height - DEVICE_SPACE
    return length - length % GRID


def rppd_size(bbox: Rect, turned: bool) -> tuple[int, int]:
    """Width and length of the rppd that draws bbox."""
    if turned:
        return bbox.height - 400, bbox.width - 1220
    return bbox.width - 400, bbox.height - 1220


# Turned a quarter counter-clockwise, the body runs along x, the upper
# terminal lies on the left and the lower one on the right.

def rppd_terminals(width: int, length: int, turned: bool) -> tuple[Rect, Rect]:
    """Upper and lower terminal, upright or turned."""
    upper, lower = rppd_upper_terminal(width, length), rppd_lower_terminal(width, length)
    if turned:
        return upper.turned(), lower.turned()
    return upper, lower


def placed_terminals(device: Device) -> tuple[Rect, Rect]:
    """Upper and lower terminal of an rppd as placed in a plan."""
    width, length = rppd_size(device.bbox, device.turned)
    upper, lower = rppd_terminals(width, length, device.turned)
    return upper.moved(device.x, device.y), lower.moved(device.x, device.y)
