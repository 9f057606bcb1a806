# ============================================================================
# mos_mirror.py  common-centroid MOS mirror, pair and single device
# ============================================================================

from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field
from typing import ClassVar

from gavbias.cells.centroid import symmetric_order
from gavbias.cells.parameters import CellParameters, choices, limits
from gavbias.errors import ParameterError
from gavbias.units import Micrometre
from gavbias.writers.spice import Instance, Subcircuit


# ----------------------------------------------------------------------------
# Parameters shared by every form
# ----------------------------------------------------------------------------

# Fingers under 0.3 um change the PCell's contact columns and leave no room
# for a Via1 on each drain.
FINGER_WIDTH_MIN_UM = 0.3

MODELS        = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PCELLS        = {"nmos": "nmos", "pmos": "pmos"}
RAILS         = {"nmos": "VSS", "pmos": "VDD"}
ROW_UNITS_MAX = 24

Terminals = tuple[str, str, str]     # drain, gate and source of one unit


@dataclass(frozen=True)
class MosGroup(CellParameters):
    """Unit PCells of one polarity in one row, a dummy unit at each end."""

    polarity:     str        = field(metadata=choices("nmos", "pmos"))
    unit_width:   Micrometre = field(metadata=limits(FINGER_WIDTH_MIN_UM, 10.0))    # of each finger
    unit_length:  Micrometre = field(metadata=limits(0.13, 10.0))
    unit_fingers: int        = field(metadata=limits(1, 8))
    dummies:      int        = field(metadata=limits(1, 2))          # dummy units at each row end

    def order(self) -> list[str]:
        """Role of each unit along the row, without the dummies."""
        raise NotImplementedError

    def terminals(self, role: str) -> Terminals:
        raise NotImplementedError

    def ports(self) -> tuple[str, ...]:
        raise NotImplementedError

    def body(self) -> str:
        """Net of the body ring, the dummies and the well."""
        return RAILS[self.polarity]

    def dummy_count(self) -> int:
        return 2 * self.dummies

    def dummy_fingers(self) -> int:
        return self.unit_fingers

    def model(self) -> str:
        return MODELS[self.polarity]

    def device_params(self, fingers: int | None = None) -> tuple[tuple[str, str], ...]:
        count = self.unit_fingers if fingers is None else fingers
        total = self.unit_width * count
        return (("w", f"{total:g}u"), ("l", f"{self.unit_length:g}u"), ("ng", str(count)))

    def buses(self) -> list[str]:
        """Nets that the units reach on Metal3 over the row, in the stack's order."""
        nets: list[str] = []
        for role in dict.fromkeys(self.order()):
            for net in self.terminals(role):
                if net != self.body() and net not in nets:
                    nets.append(net)
        return nets


# ----------------------------------------------------------------------------
# Mirror of ratio k
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class MosMirror(MosGroup):
    form: ClassVar[str | None] = "mirror"

    ratio:       int = field(metadata=limits(1, 8))          # k, output units over input units
    input_units: int = field(metadata=limits(1, 4))

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        if self.input_units % 2 and self.ratio % 2:
            raise ParameterError(self.name, "input_units", self.input_units,
                                 "an even number with an odd ratio, so that both sides share one centroid")
        if self.input_units * (1 + self.ratio) > ROW_UNITS_MAX:
            raise ParameterError(self.name, "ratio", self.ratio,
                                 f"a ratio that keeps input and output within {ROW_UNITS_MAX} units "
                                 f"with {self.input_units} input units")

    def order(self) -> list[str]:
        """Role of each unit along the active row, IN or OUT, without the dummies."""
        return symmetric_order([("IN", self.input_units), ("OUT", self.input_units * self.ratio)])

    def terminals(self, role: str) -> Terminals:
        return ("IN" if role == "IN" else "OUT", "IN", self.body())

    def ports(self) -> tuple[str, ...]:
        return ("IN", "OUT", self.body())


# ----------------------------------------------------------------------------
# Matched pair with a common source
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class MosPair(MosGroup):
    form: ClassVar[str | None] = "pair"

    device_units: int = field(metadata=limits(2, 8))          # units of each device

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        if self.device_units % 2:
            raise ParameterError(self.name, "device_units", self.device_units,
                                 "an even number, so that both devices share one centroid")

    def order(self) -> list[str]:
        """Role of each unit along the row, A or B, without the dummies."""
        return symmetric_order([("A", self.device_units), ("B", self.device_units)])

    def terminals(self, role: str) -> Terminals:
        side = "1" if role == "A" else "2"
        return (f"D{side}", f"G{side}", "S")

    def ports(self) -> tuple[str, ...]:
        return ("D1", "G1", "D2", "G2", "S", self.body())


# ----------------------------------------------------------------------------
# Single multi-finger device
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class MosSingle(MosGroup):
    """One PCell of many fingers, with a one-finger dummy at each end."""

    form: ClassVar[str | None] = "single"

    unit_fingers: int = field(metadata=limits(1, 16))

    def order(self) -> list[str]:
        return ["M"]

    def terminals(self, role: str) -> Terminals:
        return ("D", "G", "S")

    def body(self) -> str:
        return "B"

    def ports(self) -> tuple[str, ...]:
        return ("D", "G", "S", "B")

    def dummy_fingers(self) -> int:
        return 1


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subcircuit(cell: MosGroup) -> Subcircuit:
    body = cell.body()

    instances: list[Instance] = []
    for number, role in enumerate(cell.order(), start=1):
        drain, gate, source = cell.terminals(role)
        instances.append(Instance(f"XM{number}", (drain, gate, source, body), cell.model(), cell.device_params()))

    # gate, source and drain on the body, so that LVS drops them
    dummy = cell.device_params(cell.dummy_fingers())
    for number in range(1, cell.dummy_count() + 1):
        instances.append(Instance(f"XMD{number}", (body, body, body, body), cell.model(), dummy))
    return Subcircuit(cell.name, cell.ports(), tuple(instances))
