# ============================================================================
# follower.py  two-stage set-point follower with floor clamp and boost
# ============================================================================

from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from gavbias.cells import registry
from gavbias.cells.block import BlockParameters, Part, require_near, role, size
from gavbias.cells.cmim_array import CmimArray
from gavbias.cells.mos_mirror import MosMirror, MosPair, MosSingle
from gavbias.cells.rppd_array import RppdArray
from gavbias.errors import ParameterError

TOLERANCE = 0.01     # drawn against sized values
DIVIDER   = {"SETTOP": "upper", "SETBOTTOM": "lower", "SENSETOP": "upper", "SENSEBOTTOM": "lower"}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Follower(BlockParameters):
    kind: ClassVar[str] = "follower"

    # input dividers
    divider:        str   = field(metadata=role(RppdArray))
    divider_bypass: str   = field(metadata=role(CmimArray))    # across each upper resistor
    divider_ground: str   = field(metadata=role(CmimArray))    # from each gate to VSS

    # first stage
    pair:           str   = field(metadata=role(MosPair))
    load:           str   = field(metadata=role(MosPair))
    copy:           str   = field(metadata=role(MosPair))
    cascode:        str   = field(metadata=role(MosSingle))
    mirror:         str   = field(metadata=role(MosMirror))

    # output stage and compensation
    output:         str   = field(metadata=role(MosSingle))
    zero:           str   = field(metadata=role(RppdArray))
    miller:         str   = field(metadata=role(CmimArray))

    # floor clamp
    replica:        str   = field(metadata=role(MosPair))
    floor:          str   = field(metadata=role(RppdArray))
    clamp:          str   = field(metadata=role(MosSingle))

    # boost and limiter
    boost_input:    str   = field(metadata=role(MosSingle))
    boost:          str   = field(metadata=role(MosSingle))
    limit_input:    str   = field(metadata=role(MosSingle))
    limit:          str   = field(metadata=role(MosSingle))

    # sizes
    divider_upper:  float = field(metadata=size("divider_upper", 10e3, 1e6))
    divider_lower:  float = field(metadata=size("divider_lower", 10e3, 1e6))

    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "SP", "SENSE", "OUT", "TAIL", "FLOOR")

    def parts(self, table: registry.Table) -> list[Part]:
        return [
            # input dividers, each compensated as a capacitive divider of the same ratio
            Part("XDIVIDER",       self.divider,        ("SP", "set_gate", "set_gate", "VSS",
                                                         "SENSE", "sense_gate", "sense_gate", "VSS", "VSS")),
            Part("XSET_CAP",       self.divider_bypass, ("SP", "set_gate")),
            Part("XSENSE_CAP",     self.divider_bypass, ("SENSE", "sense_gate")),
            Part("XSET_GROUND",    self.divider_ground, ("set_gate", "VSS")),
            Part("XSENSE_GROUND",  self.divider_ground, ("sense_gate", "VSS")),

            # first stage
            Part("XPAIR",          self.pair,           ("set_drain", "set_gate", "sense_drain", "sense_gate", "TAIL", "VDD")),
            Part("XLOAD",          self.load,           ("set_drain", "set_drain", "sense_drain", "sense_drain", "VSS", "VSS")),
            Part("XCOPY",          self.copy,           ("set_copy", "set_drain", "sense_copy", "sense_drain", "VSS", "VSS")),

            # The cascodes take their gate from FLOOR, the only fixed voltage in the
            # cell, and draw no current from it.
            Part("XSET_CASCODE",   self.cascode,        ("stage", "FLOOR", "set_copy", "VSS")),
            Part("XSENSE_CASCODE", self.cascode,        ("mirror", "FLOOR", "sense_copy", "VSS")),
            Part("XMIRROR",        self.mirror,         ("mirror", "stage", "VDD")),

            # output stage and compensation
            Part("XOUTPUT",        self.output,         ("OUT", "stage", "VDD", "VDD")),
            Part("XZERO",          self.zero,           ("stage", "zero", "VSS")),
            Part("XMILLER",        self.miller,         ("zero", "OUT")),

            # floor clamp, with a second clamp that senses its current for the boost
            Part("XREPLICA",       self.replica,        ("FLOOR", "FLOOR", "limit_gate", "FLOOR", "floor_ref", "VSS")),
            Part("XFLOOR",         self.floor,          ("floor_ref", "VSS", "VSS")),
            Part("XCLAMP",         self.clamp,          ("VDD", "FLOOR", "SP", "VSS")),
            Part("XSENSE_CLAMP",   self.clamp,          ("boost_gate", "FLOOR", "SP", "VSS")),

            # boost and limiter
            Part("XBOOST_IN",      self.boost_input,    ("boost_gate", "boost_gate", "VDD", "VDD")),
            Part("XLIMIT_REF",     self.limit_input,    ("limit_gate", "limit_gate", "VDD", "VDD")),
            Part("XBOOST",         self.boost,          ("boost", "boost_gate", "VDD", "VDD")),
            Part("XLIMIT",         self.limit,          ("TAIL", "limit_gate", "boost", "VDD")),
        ]

    def check(self, table: registry.Table) -> None:
        divider = table[self.divider]
        assert isinstance(divider, RppdArray)
        if sorted(divider.resistors.names()) != sorted(DIVIDER):
            raise ParameterError(self.name, "divider", self.divider, f"an rppd_array of {', '.join(DIVIDER)}")
        for resistor, side in DIVIDER.items():
            wanted = self.divider_upper if side == "upper" else self.divider_lower
            require_near(self.name, f"{self.divider} {resistor}", divider.nominal(resistor), wanted, TOLERANCE)

        for name in (self.pair, self.output, self.mirror, self.boost_input, self.boost, self.limit_input, self.limit):
            cell = table[name]
            assert isinstance(cell, (MosPair, MosSingle, MosMirror))
            if cell.polarity != "pmos":
                raise ParameterError(self.name, name, cell.polarity, "a PMOS cell")
