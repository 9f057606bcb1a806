# ============================================================================
# reference.py  PTAT reference with bend correction and start-up
# ============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import ClassVar

from gavbias import kit
from gavbias.cells import registry
from gavbias.cells.block import (BlockParameters, Part, finger_ratio, require_near, require_same_finger,
                                 role, single, size)
from gavbias.cells.guard_ring import GuardRing
from gavbias.cells.mos_mirror import MosPair, MosSingle
from gavbias.cells.npn_array import NpnCore
from gavbias.cells.rppd_array import RppdArray
from gavbias.errors import ParameterError
from gavbias.sizing.corners import KELVIN_OFFSET, NOMINAL_CELSIUS
from gavbias.sizing.npn import thermal_voltage

CORE_RATIO    = 8
NOMINAL_K     = NOMINAL_CELSIUS + KELVIN_OFFSET
LAW_TOLERANCE = 0.05     # core resistor's IQ / M against the sized one, the bend correction left out


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Reference(BlockParameters):
    kind: ClassVar[str] = "reference"

    # delta-Vbe core and op-amp
    core:             str   = field(metadata=role(GuardRing))
    core_resistor:    str   = field(metadata=role(RppdArray))
    core_source:      str   = field(metadata=role(MosSingle))
    amplifier:        str   = field(metadata=role(MosPair))
    feed:             str   = field(metadata=role(MosSingle))     # two core fingers
    amplifier_tail:   str   = field(metadata=role(MosSingle))

    # falling line and bend correction
    falling_resistor: str   = field(metadata=role(RppdArray))
    correction:       str   = field(metadata=role(MosSingle))

    # start-up
    unit:             str   = field(metadata=role(MosSingle))     # one core finger
    sense:            str   = field(metadata=role(MosSingle))     # six core fingers
    weak:             str   = field(metadata=role(MosSingle))
    kick:             str   = field(metadata=role(MosSingle))
    sink_input:       str   = field(metadata=role(MosSingle))

    # outputs
    twin:             str   = field(metadata=role(MosSingle))
    tail:             str   = field(metadata=role(MosSingle))
    floor:            str   = field(metadata=role(MosSingle))
    shield:           str   = field(metadata=role(MosSingle))
    replica_input:    str   = field(metadata=role(MosSingle))     # also the follower of the falling line
    replica_output:   str   = field(metadata=role(MosSingle))
    sink_output:      str   = field(metadata=role(MosSingle))

    # sizes
    iq_typ:           float = field(metadata=size("iq_typ", 0.5e-3, 3e-3))
    m:                float = field(metadata=size("m", 10, 100))
    g:                float = field(metadata=size("g", 0.1, 0.9))
    k:                float = field(metadata=size("k", 1, 8))

    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "REP", "TWIN", "TAIL", "SINK", "FLOOR")

    def parts(self, table: registry.Table) -> list[Part]:
        return [
            # delta-Vbe core, one unit diode-connected on one, eight on eight
            Part("XCORE",         self.core,             ("one", "one", "eight", "eight", "VSS", "VSS", "VDD")),
            Part("XCORE_R",       self.core_resistor,    ("top", "eight", "VSS")),
            Part("XSOURCE_ONE",   self.core_source,      ("one", "gate", "VDD", "VDD")),
            Part("XSOURCE_TOP",   self.core_source,      ("top", "gate", "VDD", "VDD")),

            # The op-amp's tail mirrors the replica sink's input, so that each load
            # finger carries a core finger's current and the op-amp has no systematic offset.
            Part("XPAIR",         self.amplifier,        ("gate", "one", "load", "top", "common", "VSS")),
            Part("XLOAD_IN",      self.feed,             ("load", "load", "VDD", "VDD")),
            Part("XLOAD_OUT",     self.feed,             ("gate", "load", "VDD", "VDD")),
            Part("XOP_TAIL",      self.amplifier_tail,   ("common", "mirror", "VSS", "VSS")),

            # The follower puts Vbe - Vgs across the resistor, a current that falls with
            # temperature. A part finger of it into the one-unit diode cancels the slope of nf.
            Part("XFOLLOWER",     self.replica_input,    ("falling", "one", "drop", "VSS")),
            Part("XFALLING_R",    self.falling_resistor, ("drop", "VSS", "VSS")),
            Part("XFALLING",      self.feed,             ("falling", "falling", "VDD", "VDD")),
            Part("XCORRECTION",   self.correction,       ("one", "falling", "VDD", "VDD")),

            # Start-up. Three weak sinks in series pull the sense node to VSS while the
            # core is dead, whatever the core's nodes hold. Running, they take under
            # 1.5 uA, which the six-finger copy outruns. Their gates sit on the falling
            # line's diode and not on the op-amp's load, where their gate leakage, which
            # grows with VDD, would unbalance the op-amp. The kick pulls the gate line
            # down through a pull-down whose source sits on the replica sink's input,
            # which holds it off once the core runs.
            Part("XSENSE",        self.sense,            ("sense", "gate", "VDD", "VDD")),
            Part("XWEAK_UPPER",   self.weak,             ("sense", "falling", "weak_upper", "VSS")),
            Part("XWEAK_MIDDLE",  self.weak,             ("weak_upper", "falling", "weak_lower", "VSS")),
            Part("XWEAK_LOWER",   self.weak,             ("weak_lower", "falling", "VSS", "VSS")),
            Part("XKICK",         self.kick,             ("kick", "sense", "VDD", "VDD")),
            Part("XKICK_DIODE",   self.sink_input,       ("kick", "kick", "VSS", "VSS")),
            Part("XKICK_PULL",    self.sink_input,       ("gate", "kick", "mirror", "VSS")),

            # sourced outputs
            Part("XTWIN",         self.twin,             ("TWIN", "gate", "VDD", "VDD")),
            Part("XTAIL",         self.tail,             ("TAIL", "gate", "VDD", "VDD")),
            Part("XFLOOR",        self.floor,            ("FLOOR", "falling", "VDD", "VDD")),

            # replica sink, its feed shielded so that its drain tracks the one-unit diode
            Part("XREP_FEED",     self.feed,             ("feed", "gate", "VDD", "VDD")),
            Part("XREP_SHIELD",   self.shield,           ("cascode", "drop", "feed", "VDD")),
            Part("XREP_UPPER",    self.replica_input,    ("cascode", "cascode", "mirror", "VSS")),
            Part("XREP_LOWER",    self.replica_input,    ("mirror", "mirror", "VSS", "VSS")),
            Part("XREP_CASCODE",  self.replica_output,   ("REP", "cascode", "middle", "VSS")),
            Part("XREP_OUTPUT",   self.replica_output,   ("middle", "mirror", "VSS", "VSS")),

            # output-stage sink, fed from the falling line
            Part("XSINK_FEED",    self.unit,             ("sink_gate", "falling", "VDD", "VDD")),
            Part("XSINK_INPUT",   self.sink_input,       ("sink_gate", "sink_gate", "VSS", "VSS")),
            Part("XSINK_OUTPUT",  self.sink_output,      ("SINK", "sink_gate", "VSS", "VSS")),
        ]

    def check(self, table: registry.Table) -> None:
        core = table[self.core]
        if not isinstance(core, GuardRing) or not isinstance(table[core.around], NpnCore):
            raise ParameterError(self.name, "core", self.core, "a guard ring around the centred npn_array")

        # every PMOS copy has the core source's finger
        copies = (self.feed, self.unit, self.sense, self.twin, self.tail)
        for name in copies:
            require_same_finger(self.name, table, name, self.core_source)

        # REP over TWIN by finger count, (1 - g) over g / k
        replica = (single(self.name, table, self.feed).unit_fingers
                   * finger_ratio(self.name, table, self.replica_output, self.replica_input))
        drawn = replica / single(self.name, table, self.twin).unit_fingers
        wanted = (1.0 - self.g) * self.k / self.g
        if abs(drawn / wanted - 1.0) > 1e-9:
            raise ParameterError(self.name, "twin", f"REP over TWIN of {drawn:g} by fingers",
                                 f"(1 - g) k / g = {wanted:g}")

        # IQ / M that the core resistor gives at 27 C by nf VT ln 8
        resistor = table[self.core_resistor]
        assert isinstance(resistor, RppdArray)
        delta_vbe = kit.NPN_NF * thermal_voltage(NOMINAL_K) * math.log(CORE_RATIO)
        branch = delta_vbe / resistor.nominal(resistor.resistors.names()[0])
        law = branch / single(self.name, table, self.core_source).unit_fingers * replica / (1.0 - self.g)
        require_near(self.name, f"IQ / M of {self.core_resistor}", law, self.iq_typ / self.m, LAW_TOLERANCE)
