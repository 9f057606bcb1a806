# ============================================================================
# rf_path.py  small-signal RF path from RFIN to RFOUT
# ============================================================================

from __future__ import annotations

import math

import numpy as np

from gavbias.sizing.corners import Corner
from gavbias.sizing.design import Design
from gavbias.sizing.kit_values import CMIM_FACTOR, rppd_factor
from gavbias.sizing.network import Network
from gavbias.sizing.npn import NpnPoint, npn_point

RF_HZ = 2.4e9
LOAD  = 50.0


def driver_point(design: Design, corner: Corner, current: float) -> NpnPoint:
    """One driver finger at a total collector current."""
    collector = corner.vdd - current * design.rl * rppd_factor(corner.res, corner.delta)
    finger = current / design.fingers
    point = npn_point(corner, finger, design.emitters, vbc=0.0)
    return npn_point(corner, finger, design.emitters, vbc=point.vbe - collector)


def rf_network(design: Design, corner: Corner, current: float, hertz: float) -> Network:
    """Driver at a total collector current, RFIN to RFOUT, with the bias feed and the collector sense."""
    omega = 2.0 * math.pi * hertz
    res   = rppd_factor(corner.res, corner.delta)
    cap   = CMIM_FACTOR[corner.cap]
    p     = driver_point(design, corner, current)
    n     = design.fingers
    net   = Network()

    # input coupling and bias feed
    net.capacitor("rfin", "b", design.cin * cap, omega)
    net.capacitor("b", "", design.wiring_base, omega)
    net.resistor("b", "vbias", design.rfeed * res)
    net.capacitor("vbias", "", design.cb * cap, omega)
    net.resistor("vbias", "", design.follower_rout)

    # driver fingers in parallel
    net.resistor("b", "bi", p.rb / n)
    net.capacitor("b", "ci", p.cjep * n, omega)
    net.capacitor("b", "c", p.cbco * n, omega)
    net.capacitor("b", "e", p.cbeo * n, omega)
    net.resistor("bi", "ei", 1.0 / (p.gpi * n))
    net.capacitor("bi", "ei", p.cpi * n, omega)
    net.capacitor("bi", "ci", p.cjc * n, omega)
    net.transconductance("ci", "ei", "bi", "ei", p.gm * n)
    net.resistor("ci", "ei", 1.0 / (p.go * n))
    net.resistor("ei", "e", p.re / n)
    net.resistor("e", "", design.emitter_series / n)
    net.resistor("ci", "c", p.rc / n)
    net.capacitor("c", "sub", p.cjcp * n, omega)
    net.resistor("sub", "", p.rsub / n)

    # collector load, sense and output coupling
    net.capacitor("c", "", design.wiring_collector, omega)
    net.resistor("c", "", design.rl * res)
    net.resistor("c", "sense", design.rs * res)
    net.capacitor("sense", "", design.cs * cap, omega)
    net.capacitor("c", "rfout", design.cout * cap, omega)
    net.resistor("rfout", "", LOAD)
    return net


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def voltage_gain(design: Design, corner: Corner, current: float, hertz: float = RF_HZ) -> complex:
    voltages, _ = rf_network(design, corner, current, hertz).drive("rfin")
    return voltages["rfout"]


def gain_db(design: Design, corner: Corner, current: float, hertz: float = RF_HZ) -> float:
    return 20.0 * math.log10(abs(voltage_gain(design, corner, current, hertz)))


def input_impedance(design: Design, corner: Corner, current: float, hertz: float = RF_HZ) -> complex:
    """Impedance of the driver path seen at RFIN, without termination and detector."""
    _, admittance = rf_network(design, corner, current, hertz).drive("rfin")
    return 1.0 / admittance


def bandwidth_hz(design: Design, corner: Corner, current: float) -> float:
    """Upper frequency where the gain falls 3 dB below its largest value."""
    grid = np.geomspace(1e8, 1e11, 601)
    gains = np.array([gain_db(design, corner, current, float(f)) for f in grid])
    peak = int(np.argmax(gains))
    target = gains[peak] - 3.0
    for i in range(peak, len(grid) - 1):
        if gains[i + 1] < target:
            fraction = (gains[i] - target) / (gains[i] - gains[i + 1])
            return float(grid[i] * (grid[i + 1] / grid[i]) ** fraction)
    raise ValueError("the gain does not fall 3 dB below its peak under 100 GHz")
