# ============================================================================
# kit.py  IHP SG13G2 facts that the generator relies on
# ============================================================================

from __future__ import annotations

from gavbias.errors import KitError


# ----------------------------------------------------------------------------
# Kit name
# ----------------------------------------------------------------------------

KIT_NAME = "ihp-sg13g2"


def require_kit(name: str) -> None:
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported, the generator draws for '{KIT_NAME}' only")


# ----------------------------------------------------------------------------
# Grid and rppd
# ----------------------------------------------------------------------------

GRID_NM = 5

RPPD_SHEET_OHM      = 260.0     # typical sheet resistance per square
RPPD_END_OHM_UM     = 35.0      # contact resistance of each end times width
RPPD_MIN_WIDTH_UM   = 0.5
RPPD_MIN_LENGTH_UM  = 0.5


def rppd_resistance(width_um: float, length_um: float) -> float:
    """Nominal resistance as the kit's rppd PCell computes it."""
    return RPPD_SHEET_OHM * length_um / width_um + 2.0 * RPPD_END_OHM_UM / width_um


def rppd_length(resistance: float, width_um: float) -> float:
    """Body length in um that gives resistance at width_um, before grid snapping."""
    return (resistance - 2.0 * RPPD_END_OHM_UM / width_um) * width_um / RPPD_SHEET_OHM


def snap_um(value_um: float) -> float:
    return round(value_um * 1000.0 / GRID_NM) * GRID_NM / 1000.0


# ----------------------------------------------------------------------------
# npn13G2
# ----------------------------------------------------------------------------

NPN_EMITTERS_MAX   = 10
NPN_EMITTER_LENGTH = "0.9u"
NPN_EMITTER_WIDTH  = "0.07u"
NPN_NF             = 1.018


# ----------------------------------------------------------------------------
# Average DC current density, from the kit's technology LEF
# ----------------------------------------------------------------------------

METAL_MA_PER_UM = {
    "Metal1":    1.0,
    "Metal2":    2.0,
    "Metal3":    2.0,
    "Metal4":    2.0,
}

VIA_MA_PER_CUT = {
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
}


# ----------------------------------------------------------------------------
# cap_cmim
# ----------------------------------------------------------------------------

CMIM_AREA_FF_UM2      = 1.5      # typical, the cmim corners scale it by 0.9 and 1.1
CMIM_PERIMETER_FF_UM  = 0.04
CMIM_MIN_SIDE_UM      = 1.14
CMIM_MAX_SIDE_UM      = 70.0     # 7.4 pF, under the PCell's 8 pF ceiling


def cmim_capacitance_pf(width_um: float, length_um: float) -> float:
    """Nominal capacitance of one unit, area and perimeter terms of the kit's model."""
    area      = CMIM_AREA_FF_UM2 * width_um * length_um
    perimeter = CMIM_PERIMETER_FF_UM * 2.0 * (width_um + length_um)
    return (area + perimeter) / 1000.0
