# ============================================================================
# npn.py  npn13G2 operating point from the VBIC card
# ============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from gavbias.sizing.corners import Corner
from gavbias.sizing.kit_values import HBT_CORNERS, NPN

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def thermal_voltage(kelvin: float) -> float:
    return BOLTZMANN * kelvin / CHARGE


def depletion_factor(volts: float, potential: float, grading: float, knee: float = NPN.fc) -> float:
    """Junction capacitance over its zero-bias value, linear above knee times the potential."""
    if volts <= knee * potential:
        return float((1.0 - volts / potential) ** -grading)
    return float((1.0 - knee) ** -(1.0 + grading) * (1.0 - knee * (1.0 + grading) + grading * volts / potential))


def depletion_charge(volts: float, potential: float, grading: float, knee: float = NPN.fc) -> float:
    """Integral of depletion_factor from 0 to volts, in volts."""
    corner = knee * potential
    if volts <= corner:
        return float(potential * (1.0 - (1.0 - volts / potential) ** (1.0 - grading)) / (1.0 - grading))
    below = potential * (1.0 - (1.0 - knee) ** (1.0 - grading)) / (1.0 - grading)
    slope = (1.0 - knee) ** -(1.0 + grading)
    linear = (1.0 - knee * (1.0 + grading)) * (volts - corner)
    square = grading * (volts * volts - corner * corner) / (2.0 * potential)
    return float(below + slope * (linear + square))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class NpnPoint:
    ic:     float     # collector current, A
    vbe:    float     # internal junction voltage, V
    vt:     float     # thermal voltage, V
    nf:     float
    gm:     float     # S
    gpi:    float     # S
    go:     float     # S
    cpi:    float     # intrinsic B-E, F
    cbeo:   float     # B-E overlap at the terminals, F
    cjc:    float     # intrinsic B-C, F
    cjep:   float     # extrinsic B-C, F
    cbco:   float     # B-C overlap at the terminals, F
    cjcp:   float     # collector to substrate, F
    re:     float     # ohm
    rb:     float     # rbx plus rbi over qb, ohm
    rc:     float     # ohm
    rsub:   float     # ohm
    beta:   float


@lru_cache(maxsize=4096)
def npn_point(corner: Corner, ic: float, emitters: int, vbc: float) -> NpnPoint:
    """One npn13G2 of Nx = emitters at collector current ic and base-collector voltage vbc."""
    card  = NPN
    scale = HBT_CORNERS[corner.hbt]
    area  = emitters / 4.0
    rt    = corner.ratio
    vt    = thermal_voltage(corner.kelvin)
    nf    = card.nf * (1.0 + card.tnf * corner.delta)

    # saturation currents at temperature
    # Is takes the nominal nf in its temperature law, as the kit's VBIC model does.
    saturation = card.is_ * area * scale.is_ * (rt ** card.xis * math.exp(-card.ea * (1.0 - rt) / vt)) ** (1.0 / card.nf)
    ideal_base = card.ibei * area * scale.ibei * (rt ** card.xii * math.exp(-card.eaie * (1.0 - rt) / vt)) ** (1.0 / card.nei)
    leak_base  = card.iben * area * (rt ** card.xin * math.exp(-card.eane * (1.0 - rt) / vt)) ** (1.0 / card.nen)
    knee       = card.ikf * area

    # base charge: reverse Early effect and high injection
    charge_c = depletion_charge(vbc, card.pc, card.mc) / card.vef

    def base_charge(vbe: float) -> float:
        q1 = 1.0 + depletion_charge(vbe, card.pe, card.me) / card.ver + charge_c
        q2 = saturation * math.exp(vbe / (nf * vt)) / knee
        return q1 * (1.0 + math.sqrt(1.0 + 4.0 * q2)) / 2.0

    vbe = nf * vt * math.log(ic / saturation)
    for _ in range(60):
        previous, vbe = vbe, nf * vt * math.log(ic * base_charge(vbe) / saturation)
        if abs(vbe - previous) < 1e-12:
            break
    else:
        raise ValueError(f"no junction voltage for {ic:g} A at {corner.name}")

    step  = 1e-4
    slope = (math.log(base_charge(vbe + step)) - math.log(base_charge(vbe - step))) / (2.0 * step)
    gm    = ic / (nf * vt) - ic * slope
    ib    = ideal_base * math.expm1(vbe / (card.nei * vt)) + leak_base * math.expm1(vbe / (card.nen * vt))
    gpi   = (ideal_base * math.exp(vbe / (card.nei * vt)) / card.nei
             + leak_base * math.exp(vbe / (card.nen * vt)) / card.nen) / vt

    tf  = card.tf * scale.tf * rt ** 0.7
    cje = card.cje * area ** 0.975 * scale.cje * depletion_factor(vbe, card.pe, card.me)
    c_b = depletion_factor(vbc, card.pc, card.mc)

    return NpnPoint(
        ic    = ic,
        vbe   = vbe,
        vt    = vt,
        nf    = nf,
        gm    = gm,
        gpi   = gpi,
        go    = ic / card.vef,
        cpi   = cje + gm * tf,
        cbeo  = card.cbeo * area ** 0.975,
        cjc   = card.cjc * area * scale.cjc * c_b,
        cjep  = card.cjep * area * scale.cjc * c_b,
        cbco  = card.cbco * area,
        cjcp  = card.cjcp * area ** 0.8 * scale.cjcp * (1.0 + max(vbe - vbc, 0.0) / card.ps) ** -card.ms,
        re    = card.re / area * scale.re * rt ** card.xre,
        rb    = (card.rbx * scale.rbx + card.rbi * scale.rbx / base_charge(vbe)) * area ** -0.95 * rt ** card.xrb,
        rc    = (card.rcx * scale.rcx + card.rci) / area * rt ** card.xrc,
        rsub  = card.rsub + 100.0 * emitters,
        beta  = ic / ib,
    )
