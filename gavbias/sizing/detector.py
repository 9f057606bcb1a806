# ============================================================================
# detector.py  detector law and driver current against input power
# ============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import i0

from gavbias.sizing.corners import Corner
from gavbias.sizing.design import Design
from gavbias.sizing.kit_values import CMIM_FACTOR, rppd_factor
from gavbias.sizing.network import Network
from gavbias.sizing.npn import NpnPoint, npn_point
from gavbias.sizing.rf_path import RF_HZ, input_impedance

SOURCE        = 50.0
ONSET_RISE    = 1.1
PHASE_SAMPLES = 64


def bessel_i0(x: float) -> float:
    return float(i0(x))


def available_amplitude(dbm: float) -> float:
    """Amplitude across a matched 50 ohm load for an available power in dBm."""
    return math.sqrt(2.0 * SOURCE * 1e-3 * 10.0 ** (dbm / 10.0))


# ----------------------------------------------------------------------------
# Detector junction
# ----------------------------------------------------------------------------

def rectified(amplitude: float, thermal: float, degeneration: float, standing: float) -> float:
    """Average current of a junction at standing current, driven by amplitude, over its standing current.

    Each phase solves i = standing exp((amplitude cos t - (i - standing) degeneration) / thermal).
    With no degeneration the average is I0(amplitude / thermal).
    """
    phases = np.linspace(0.0, 2.0 * math.pi, PHASE_SAMPLES, endpoint=False)
    drive = amplitude * np.cos(phases) / thermal
    if degeneration == 0.0:
        return float(np.mean(np.exp(drive)))
    scale = standing * degeneration / thermal
    ratio = np.exp(drive)
    for _ in range(100):
        residual = np.log(ratio) - drive + (ratio - 1.0) * scale
        ratio = ratio * np.exp(-residual / (1.0 + ratio * scale))
        if float(np.max(np.abs(residual))) < 1e-12:
            return float(np.mean(ratio))
    raise ValueError(f"no convergence at amplitude {amplitude:g} V and {degeneration:g} ohm")


@dataclass(frozen=True)
class Fault:
    """A change to the detector that one of the planted faults of the core makes."""
    rb_shorted:  bool = False
    qdet_scale:  int  = 1      # emitters of each QDET finger, times
    twin_scale:  int  = 1      # emitters of each QDREF finger, times


INTACT = Fault()


@dataclass(frozen=True)
class DetectorPoint:
    standing:     float        # QDET current without RF, A
    finger:       NpnPoint     # one QDET finger at ID0
    thermal:      float        # nf VT with the base charge, V
    degeneration: float        # per finger, ohm
    attenuation:  float        # RFIN to the QDET junction
    impedance:    complex      # detector path seen at RFIN, ohm


def detector_point(design: Design, corner: Corner, iq: float, fault: Fault = INTACT) -> DetectorPoint:
    """QDET at its twin's current, with the attenuation of CDET, Rb and RSH at 2.4 GHz."""
    res   = rppd_factor(corner.res, corner.delta)
    cap   = CMIM_FACTOR[corner.cap]
    omega = 2.0 * math.pi * RF_HZ

    # QDET copies its twin by the emitter ratio, and k ID0 M is g IQ
    id0      = design.g * iq / (design.k * design.m)
    fingers  = design.detector_fingers
    density  = id0 / (fingers * design.detector_emitters * fault.twin_scale)
    emitters = design.detector_emitters * fault.qdet_scale
    finger   = npn_point(corner, density * emitters, emitters, vbc=-0.3)
    thermal  = finger.ic / finger.gm          # nf VT, stretched by the base charge
    rsh      = design.rsh * res
    rb       = 1e-3 if fault.rb_shorted else design.rb * res
    degeneration = finger.re + design.detector_ballast * res + (rsh * fingers + finger.rb) / (finger.beta + 1.0)

    # small-signal divider from RFIN to the QDET base, twin node at RF ground
    net = Network()
    net.capacitor("rfin", "x", design.cdet * cap, omega)
    net.resistor("x", "d", rb)
    net.resistor("d", "", rsh)
    net.resistor("d", "bi", finger.rb / fingers)
    net.capacitor("d", "", (finger.cbeo + finger.cjep + finger.cbco) * fingers, omega)
    net.capacitor("bi", "ei", finger.cpi * fingers, omega)
    net.resistor("bi", "ei", 1.0 / (finger.gpi * fingers))
    net.capacitor("bi", "", finger.cjc * fingers, omega)
    net.transconductance("", "ei", "bi", "ei", finger.gm * fingers)
    net.resistor("ei", "", degeneration / fingers)
    voltages, admittance = net.drive("rfin")

    return DetectorPoint(
        standing     = density * emitters * fingers,
        finger       = finger,
        thermal      = thermal,
        degeneration = degeneration,
        attenuation  = abs(voltages["bi"]),
        impedance    = 1.0 / admittance,
    )


# ----------------------------------------------------------------------------
# Driver current against input power
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LawPoint:
    dbm:        float
    rfin:       float      # amplitude at the pin, V
    x:          float      # drive of the QDET junction over nf VT
    rectified:  float      # IDET over its value without RF
    iref:       float      # A
    law:        float      # M IREF, A
    current:    float      # driver current with the floor, A
    on_floor:   bool
    set_point:  float      # averaged collector voltage, V


def law_point(design: Design, corner: Corner, iq: float, dbm: float, fault: Fault = INTACT,
              floor: bool = True) -> LawPoint:
    """Driver current held by the loop at one input power.

    The replica node sinks (1 - g) IQ / M from the reference and k IDET from the inverting
    stage, which is IQ / M (1 + g (IDET / ID0 - 1)) with the twin's ID0 subtracted.
    """
    detector = detector_point(design, corner, iq, fault)
    rl    = design.rl * rppd_factor(corner.res, corner.delta)
    term  = design.termination * rppd_factor(corner.res, corner.delta)
    open_circuit = 2.0 * available_amplitude(dbm)

    per_finger = detector.standing / design.detector_fingers
    reference  = (1.0 - design.g) * iq / design.m
    ceiling    = (corner.vdd - design.floor) / rl

    def demand(current: float) -> tuple[float, float, float]:
        """M IREF, RFIN amplitude and IDET rise, with the driver input loading RFIN at current."""
        load = 1.0 / (1.0 / term + 1.0 / input_impedance(design, corner, current) + 1.0 / detector.impedance)
        rfin = abs(open_circuit * load / (SOURCE + load))
        rise = rectified(detector.attenuation * rfin, detector.thermal, detector.degeneration, per_finger)
        return design.m * (reference + design.k * detector.standing * rise), rfin, rise

    # the driver input depends on the driver's own current, so solve for it
    top = ceiling if floor else 50.0 * iq
    if demand(top)[0] >= top:
        current = top
    else:
        current = float(brentq(lambda trial: demand(trial)[0] - trial, 0.5 * iq, top, xtol=1e-12))
    law, rfin, rise = demand(current)
    iref = law / design.m
    x = detector.attenuation * rfin / detector.thermal

    return LawPoint(
        dbm       = dbm,
        rfin      = rfin,
        x         = x,
        rectified = rise,
        iref      = iref,
        law       = law,
        current   = current,
        on_floor  = floor and law > ceiling,
        set_point = corner.vdd - current * rl,
    )


def onset_dbm(design: Design, corner: Corner, iq: float, fault: Fault = INTACT,
              low: float = -40.0, high: float = 0.0) -> float:
    """Input power where the driver current first reaches 1.1 times its value at -30 dBm.

    The onset is low when the current is already there at low, and infinite when it never
    gets there up to high.
    """
    quiescent = law_point(design, corner, iq, -30.0, fault).current

    def excess(dbm: float) -> float:
        return law_point(design, corner, iq, dbm, fault).current / quiescent - ONSET_RISE

    if excess(low) >= 0.0:
        return low
    if excess(high) < 0.0:
        return math.inf
    return float(brentq(excess, low, high, xtol=1e-4))
