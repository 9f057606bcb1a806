# ============================================================================
# kit_values.py  npn13G2, rppd and cmim model values of the kit
# ============================================================================

from __future__ import annotations

from dataclasses import dataclass

from gavbias.kit import NPN_NF, RPPD_SHEET_OHM


# ----------------------------------------------------------------------------
# npn13G2 VBIC card, Nx = 4 at 27 C
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class VbicCard:
    is_:    float = 4.81e-17     # A
    nf:     float = NPN_NF
    tnf:    float = 1.5e-4       # 1/K
    ibei:   float = 1.9e-19      # A
    nei:    float = 1.066
    iben:   float = 4.0e-16      # A
    nen:    float = 2.00
    ikf:    float = 0.009        # A
    vef:    float = 189.0        # V
    ver:    float = 5.3          # V
    re:     float = 7.13         # ohm
    rcx:    float = 13.0         # ohm
    rci:    float = 12.9         # ohm
    rbx:    float = 6.93         # ohm
    rbi:    float = 22.0         # ohm
    cje:    float = 8.418e-15    # F
    cbeo:   float = 8.0e-16      # F
    pe:     float = 0.92         # V
    me:     float = 0.12
    cjc:    float = 1.53e-15     # F
    cjep:   float = 3.56e-15     # F
    cbco:   float = 2.36e-15     # F
    pc:     float = 0.558        # V
    mc:     float = 0.12
    cjcp:   float = 4.56e-15     # F
    ps:     float = 0.46         # V
    ms:     float = 0.23
    fc:     float = 0.80
    tf:     float = 2.08e-13     # s
    ea:     float = 1.056        # eV
    eaie:   float = 1.056        # eV
    eane:   float = 1.12         # eV
    xis:    float = 2.30
    xii:    float = 3.30
    xin:    float = 3.30
    xre:    float = -0.42
    xrb:    float = 0.90
    xrc:    float = 0.245
    rsub:   float = 300.0        # ohm, plus 100 ohm per emitter
    rth:    float = 3260.0       # K/W


NPN = VbicCard()


# ----------------------------------------------------------------------------
# npn13G2 corner multipliers, cornerHBT.lib
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class HbtCorner:
    cje:    float
    cjc:    float
    cjcp:   float
    is_:    float
    ibei:   float
    re:     float
    rcx:    float
    rbx:    float
    tf:     float


HBT_CORNERS = {
    "typ": HbtCorner(cje=1.00, cjc=1.00, cjcp=1.00, is_=1.00, ibei=1.00, re=1.00, rcx=1.00, rbx=1.00, tf=1.00),
    "wcs": HbtCorner(cje=1.17, cjc=1.13, cjcp=1.11, is_=0.74, ibei=1.33, re=1.27, rcx=1.21, rbx=1.12, tf=1.11),
    "bcs": HbtCorner(cje=0.83, cjc=0.87, cjcp=0.89, is_=1.26, ibei=0.67, re=0.73, rcx=0.79, rbx=0.88, tf=0.89),
}


# ----------------------------------------------------------------------------
# rppd and cmim
# ----------------------------------------------------------------------------

RPPD_SHEET   = {"typ": RPPD_SHEET_OHM, "wcs": 286.0, "bcs": 234.0}    # ohm per square
RPPD_TC1     = 170e-6                                                 # 1/K
RPPD_TC2     = 0.4e-6                                                 # 1/K2
CMIM_FACTOR  = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def rppd_factor(corner: str, delta: float) -> float:
    """rppd body resistance at a corner and a temperature step, over its typical value at 27 C."""
    return RPPD_SHEET[corner] / RPPD_SHEET["typ"] * (1.0 + RPPD_TC1 * delta + RPPD_TC2 * delta * delta)
