# ============================================================================
# budgets.py  quiescent, gain, headroom, bias, loop and area budgets
# ============================================================================

from __future__ import annotations

import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from gavbias.sizing.corners import Corner, SizingError
from gavbias.sizing.design import Design
from gavbias.sizing.detector import LawPoint, detector_point, law_point
from gavbias.sizing.kit_values import CMIM_FACTOR, rppd_factor
from gavbias.sizing.rf_path import driver_point, voltage_gain

LEVELS          = [float(dbm) for dbm in range(-30, -4)]
FOLLOWER_SWING  = 0.15       # V below VDD that the output stage reaches
SATURATION_KNEE = 0.2        # V of Vce where the driver leaves its active region


def quiescent_reference(design: Design, corner: Corner) -> float:
    """IQ of the PTAT reference, T over the rppd resistance."""
    return design.iq_typ * corner.ratio / rppd_factor(corner.res, corner.delta)


# ----------------------------------------------------------------------------
# Quiescent window
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Quiescent:
    reference:  float     # IQ, A
    at_m30:     float     # with the detector at -30 dBm, A
    drop:       float     # IQ RL, V
    error:      float     # sum of the systematic terms, fraction
    low:        float     # A
    high:       float     # A


def quiescent(design: Design, corner: Corner) -> Quiescent:
    iq    = quiescent_reference(design, corner)
    point = law_point(design, corner, iq, -30.0)
    drop  = iq * design.rl * rppd_factor(corner.res, corner.delta)
    error = (design.offset / drop + design.rrep_match + design.mirror_error * design.g
             + design.divider_residual + design.ptat_bend)
    return Quiescent(
        reference = iq,
        at_m30    = point.current,
        drop      = drop,
        error     = error,
        low       = point.current * (1.0 - error),
        high      = point.current * (1.0 + error),
    )


def divider_shift(design: Design, corner: Corner, rl: float, rs: float, rrep: float) -> float:
    """Driver current moved by the follower's divider currents, a fraction of IQ.

    Both dividers draw the set point over their length. The collector side draws through RL
    and RS, the replica side through RREP, so the shift is Id (RREP - RL - RS) / (RL IQ).
    """
    iq = quiescent_reference(design, corner)
    res = rppd_factor(corner.res, corner.delta)
    set_point = corner.vdd - iq * design.rl * res
    divider = set_point / ((design.divider_upper + design.divider_lower) * res)
    return divider * (rrep - rl - rs) / (rl * iq)


# ----------------------------------------------------------------------------
# Law, gain and headroom
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Headroom:
    vbias:          float     # V needed at the follower output at quiescent
    ceiling:        float     # V that the output stage reaches
    floor_ratio:    float     # largest ratio that the floor allows
    ratio_m5:       float
    set_point_high: float     # V, averaged collector at quiescent
    swing_m5:       float     # collector amplitude at -5 dBm, V


def law(design: Design, corner: Corner) -> list[LawPoint]:
    iq = quiescent_reference(design, corner)
    return [law_point(design, corner, iq, dbm) for dbm in LEVELS]


def headroom(design: Design, corner: Corner) -> Headroom:
    iq     = quiescent_reference(design, corner)
    points = {point.dbm: point for point in law(design, corner)}
    still  = points[-30.0]
    full   = points[-5.0]
    rl     = design.rl * rppd_factor(corner.res, corner.delta)
    finger = driver_point(design, corner, still.current)
    base   = still.current / (finger.beta + 1.0)
    vbias  = (finger.vbe + (still.current / design.fingers) * (finger.re + design.emitter_series)
              + base * (design.rfeed * rppd_factor(corner.res, corner.delta) + finger.rb / design.fingers))
    return Headroom(
        vbias          = vbias,
        ceiling        = corner.vdd - FOLLOWER_SWING,
        floor_ratio    = (corner.vdd - design.floor) / (iq * rl),
        ratio_m5       = full.current / still.current,
        set_point_high = still.set_point,
        swing_m5       = abs(voltage_gain(design, corner, full.current)) * full.rfin,
    )


# ----------------------------------------------------------------------------
# Bias current
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BiasCurrent:
    replica:    float
    inverting:  float
    detector:   float
    reference:  float
    follower:   float
    startup:    float
    base:       float

    @property
    def total(self) -> float:
        return (self.replica + self.inverting + self.detector + self.reference
                + self.follower + self.startup + self.base)


def bias_current(design: Design, corner: Corner, dbm: float) -> BiasCurrent:
    """Supply current less the driver collector current, base current unsaturated."""
    iq       = quiescent_reference(design, corner)
    ptat     = iq / design.iq_typ
    point    = law_point(design, corner, iq, dbm)
    detector = detector_point(design, corner, iq)
    idet     = detector.standing * point.rectified
    finger   = driver_point(design, corner, point.current)
    return BiasCurrent(
        replica   = point.iref,
        inverting = design.k * idet,
        detector  = idet + detector.standing,
        reference = design.reference_core * ptat,
        follower  = design.follower + (design.follower_boost if point.on_floor else 0.0),
        startup   = design.startup,
        base      = point.current / (finger.beta + 1.0),
    )


# ----------------------------------------------------------------------------
# Bias loop
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    ladder_low:     float     # Hz
    ladder_high:    float     # Hz
    sense:          float     # Hz, RS with CS
    unity:          float     # Hz, follower at this corner
    peak_dbm:       float     # level of the highest unclipped loop gain
    crossover_m30:  float     # Hz
    margin_m30:     float     # degrees
    crossover_peak: float     # Hz
    margin_peak:    float     # degrees


def ladder_poles(design: Design, corner: Corner) -> tuple[float, float]:
    """Poles of follower output resistance, Cb, RFEED and CIN, in Hz."""
    res = rppd_factor(corner.res, corner.delta)
    cap = CMIM_FACTOR[corner.cap]
    r1, c1 = design.follower_rout, design.cb * cap
    r2, c2 = design.rfeed * res, design.cin * cap
    a = r1 * c1 * r2 * c2
    b = r1 * c1 + r2 * c2 + r1 * c2
    root = math.sqrt(b * b - 4.0 * a)
    low, high = (b - root) / (2.0 * a), (b + root) / (2.0 * a)
    return low / (2.0 * math.pi), high / (2.0 * math.pi)


def follower_speed(design: Design, corners: dict[str, Corner], corner: Corner) -> float:
    """Unity gain at a corner over its typical value.

    gm over Cc is taken to fall as a power of temperature and with the cmim corner, the power
    set so that fast_cold over slow_hot equals follower_ratio.
    """
    hot, cold = corners["slow_hot"], corners["fast_cold"]
    capacitance = CMIM_FACTOR[hot.cap] / CMIM_FACTOR[cold.cap]
    power = math.log(design.follower_ratio / capacitance) / math.log(hot.kelvin / cold.kelvin)
    typical = corners["typ"]
    return float((typical.kelvin / corner.kelvin) ** power * CMIM_FACTOR[typical.cap] / CMIM_FACTOR[corner.cap])


def plant(design: Design, corner: Corner, current: float) -> float:
    """Averaged collector voltage over VBIAS at low frequency."""
    finger = driver_point(design, corner, current)
    n = design.fingers
    gm = current / (finger.nf * finger.vt)
    degeneration = (finger.re + design.emitter_series) / n
    base_input = finger.rb / n + finger.beta / gm + (finger.beta + 1.0) * degeneration
    feed = base_input / (base_input + design.rfeed * rppd_factor(corner.res, corner.delta) + design.follower_rout)
    return gm / (1.0 + gm * degeneration) * design.rl * rppd_factor(corner.res, corner.delta) * feed


def loop_gain(design: Design, corner: Corner, unity: float, current: float, hertz: float) -> complex:
    low, high = ladder_poles(design, corner)
    sense = sense_pole(design, corner)
    s = 1j * hertz
    value = unity / s * plant(design, corner, current)
    for pole in (low, high, sense):
        value /= 1.0 + s / pole
    return complex(value)


def sense_pole(design: Design, corner: Corner) -> float:
    return 1.0 / (2.0 * math.pi * design.rs * rppd_factor(corner.res, corner.delta)
                  * design.cs * CMIM_FACTOR[corner.cap])


def crossover(design: Design, corner: Corner, unity: float, current: float) -> tuple[float, float]:
    """Crossover frequency in Hz and phase margin in degrees."""
    def magnitude(log_hertz: float) -> float:
        return abs(loop_gain(design, corner, unity, current, 10.0 ** log_hertz)) - 1.0
    hertz = float(10.0 ** float(brentq(magnitude, 3.0, 10.0, xtol=1e-6)))
    phase = math.degrees(cmath.phase(loop_gain(design, corner, unity, current, hertz)))
    return hertz, 180.0 + phase if phase < 0.0 else phase - 180.0


def unclipped_peak(design: Design, corner: Corner) -> LawPoint:
    """Level of the largest driver current whose collector stays out of saturation."""
    best: LawPoint | None = None
    for point in law(design, corner):
        swing = abs(voltage_gain(design, corner, point.current)) * point.rfin
        if point.set_point - swing < SATURATION_KNEE:
            continue
        if best is None or point.current > best.current:
            best = point
    if best is None:
        raise SizingError(f"{corner.name}: the driver saturates at every level")
    return best


def follower_unity(design: Design, corners: dict[str, Corner]) -> float:
    """Typical unity gain that gives margin_target at fast_cold and its highest loop gain."""
    cold = corners["fast_cold"]
    peak = unclipped_peak(design, cold).current
    speed = follower_speed(design, corners, cold)

    def excess(log_unity: float) -> float:
        return crossover(design, cold, speed * 10.0 ** log_unity, peak)[1] - design.margin_target
    return float(10.0 ** float(brentq(excess, 4.0, 8.0, xtol=1e-6)))


def loop(design: Design, corners: dict[str, Corner], corner: Corner, unity_typ: float) -> Loop:
    unity = unity_typ * follower_speed(design, corners, corner)
    low, high = ladder_poles(design, corner)
    still = law_point(design, corner, quiescent_reference(design, corner), -30.0)
    peak = unclipped_peak(design, corner)
    crossover_m30, margin_m30 = crossover(design, corner, unity, still.current)
    crossover_peak, margin_peak = crossover(design, corner, unity, peak.current)
    return Loop(
        ladder_low     = low,
        ladder_high    = high,
        sense          = sense_pole(design, corner),
        unity          = unity,
        peak_dbm       = peak.dbm,
        crossover_m30  = crossover_m30,
        margin_m30     = margin_m30,
        crossover_peak = crossover_peak,
        margin_peak    = margin_peak,
    )


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)

# Drawn primitives and how often the core places each.
PLACED = {
    "guard_ring_driver":               1,
    "guard_ring_detector":             1,
    "guard_ring_reference":            1,
    "mos_mirror_pmos_k4":              1,
    "mos_mirror_nmos_k1":              3,
    "mos_mirror_pmos_k1":              2,
    "mos_mirror_pmos_follower_pair":   1,
    "mos_mirror_pmos_follower_output": 1,
    "mos_mirror_nmos_clamp":           1,
    "mos_mirror_nmos_reference_pair":  1,
    "cmim_array_cin":                  1,
    "cmim_array_cout":                 1,
    "cmim_array_cb":                   1,
    "cmim_array_cdet":                 1,
    "cmim_array_cs":                   1,
    "rppd_array_load":                 1,
    "rppd_array_detector":             1,
    "rppd_array_feed":                 1,
    "rppd_array_termination":          1,
}

# Parts not drawn yet, each estimated from a drawn cell of the same kind.
ESTIMATED = {
    "follower Cc, 3.9 pF":                   ("cmim_array_cin", 3.9 / 6.0),
    "dividers and the reference rppd":       ("rppd_array_load", 0.5),
}

PACKING = 1.3     # placed area over the sum of the cells, for wiring and spacing


@dataclass(frozen=True)
class Area:
    drawn:      float      # um2
    estimated:  float      # um2
    total:      float      # um2, with the packing factor


def lef_area(path: Path) -> float:
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the LEF view ({error.strerror})") from error
    match = LEF_SIZE.search(text)
    if match is None:
        raise SizingError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def area(views: Path) -> Area:
    sizes = {name: lef_area(views / f"{name}.lef") for name in PLACED}
    drawn = sum(sizes[name] * count for name, count in PLACED.items())
    estimated = sum(sizes.get(cell, lef_area(views / f"{cell}.lef")) * share
                    for cell, share in ESTIMATED.values())
    return Area(drawn=drawn, estimated=estimated, total=PACKING * (drawn + estimated))
