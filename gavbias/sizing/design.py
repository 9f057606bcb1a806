# ============================================================================
# design.py  baseline choices of gavbias_core and the sizes they set
# ============================================================================

from __future__ import annotations

from dataclasses import dataclass, replace
from typing import Any


@dataclass(frozen=True)
class Design:
    # quiescent point and bias loop
    iq_typ:            float = 1.46e-3   # A, driver current at 27 C
    m:                 int   = 50        # RREP over RL
    g:                 float = 0.6       # detector share of IREF
    k:                 int   = 4         # inverting stage mirror
    rl:                float = 165.0     # ohm
    floor:             float = 0.30      # V, replica node

    # driver
    fingers:           int   = 8
    emitters:          int   = 4
    ballast:           float = 2.5       # ohm per finger
    emitter_wiring:    float = 0.99      # ohm per finger, npn_array_driver extracted with wire resistance
    cin:               float = 6e-12     # F
    cout:              float = 10e-12    # F
    termination:       float = 50.0      # ohm
    rfeed:             float = 500.0     # ohm
    cb:                float = 2e-12     # F
    wiring_base:       float = 30e-15    # F
    wiring_collector:  float = 40e-15    # F

    # detector
    attenuation:       float = 0.6       # RSH over Rb plus RSH
    rsh:               float = 1000.0    # ohm
    cdet:              float = 0.5e-12   # F
    detector_fingers:  int   = 4         # single-emitter fingers each of QDET and QDREF
    detector_emitters: int   = 1
    detector_ballast:  float = 50.0      # ohm per finger

    # collector sense and follower
    cs:                float = 0.2e-12   # F
    follower_rout:     float = 1000.0    # ohm at 1 MHz
    follower_ratio:    float = 1.49      # unity gain, fast_cold over slow_hot
    follower_boost:    float = 40e-6     # A, tail boost on the floor
    # The dividers are six and four 26 kohm units, the longest rppd unit at
    # 0.5 um, in place of 240 and 160 kohm, which halves their segments.
    divider_upper:     float = 156e3     # ohm, follower input dividers
    divider_lower:     float = 104e3     # ohm
    margin_target:     float = 45.0      # degrees at the highest loop gain
    follower_tail:     float = 10e-6     # A, first-stage tail at 27 C, PTAT
    follower_sink:     float = 50e-6     # A, output stage's sink, not growing with temperature

    # quiescent error terms, each a fraction of IQ
    offset:            float = 1e-3      # V, follower at the set point
    rrep_match:        float = 0.005
    mirror_error:      float = 0.01      # k mirror, reaches IQ times g
    divider_residual:  float = 0.005
    ptat_bend:         float = 0.005

    # bias branches at 27 C and -30 dBm, A
    reference_core:    float = 16e-6
    follower:          float = 83e-6
    startup:           float = 3e-6

    @property
    def divider_ratio(self) -> float:
        return self.divider_lower / (self.divider_upper + self.divider_lower)

    @property
    def emitter_series(self) -> float:
        """Ballast and its drawn wiring, ohm per finger."""
        return self.ballast + self.emitter_wiring

    @property
    def rb(self) -> float:
        return self.rsh * (1.0 / self.attenuation - 1.0)

    @property
    def rrep(self) -> float:
        return self.m * self.rl

    @property
    def rs(self) -> float:
        return (self.m - 1) * self.rl

    @property
    def id0_typ(self) -> float:
        """Twin current that makes k ID0 M equal to g IQ."""
        return self.g * self.iq_typ / (self.k * self.m)

    def changed(self, **values: Any) -> Design:
        return replace(self, **values)


BASELINE = Design()
