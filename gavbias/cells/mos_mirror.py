# ============================================================================
# mos_mirror.py  common-centroid MOS current mirror with dummies
# ============================================================================

from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field

from gavbias.cells.centroid import symmetric_order
from gavbias.cells.parameters import CellParameters, choices, limits
from gavbias.errors import ParameterError
from gavbias.units import Micrometre
from gavbias.writers.spice import Instance, Subcircuit


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Fingers under 0.3 um change the PCell's contact columns and leave no room
# for a Via1 on each drain.
FINGER_WIDTH_MIN_UM = 0.3

MODELS   = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PCELLS   = {"nmos": "nmos", "pmos": "pmos"}
RAILS    = {"nmos": "VSS", "pmos": "VDD"}
ROW_UNITS_MAX = 24


@dataclass(frozen=True)
class MosMirror(CellParameters):
    polarity:     str        = field(metadata=choices("nmos", "pmos"))
    ratio:        int        = field(metadata=limits(1, 8))          # k, output units over input units
    input_units:  int        = field(metadata=limits(1, 4))
    unit_width:   Micrometre = field(metadata=limits(FINGER_WIDTH_MIN_UM, 10.0))    # of each finger
    unit_length:  Micrometre = field(metadata=limits(0.13, 10.0))
    unit_fingers: int        = field(metadata=limits(1, 8))
    dummies:      int        = field(metadata=limits(1, 2))          # dummy units at each row end

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        if self.input_units % 2 and self.ratio % 2:
            raise ParameterError(self.name, "input_units", self.input_units,
                                 "an even number with an odd ratio, so that both sides share one centroid")
        if self.units() > ROW_UNITS_MAX:
            raise ParameterError(self.name, "ratio", self.ratio,
                                 f"a ratio that keeps input and output within {ROW_UNITS_MAX} units "
                                 f"with {self.input_units} input units")

    def units(self) -> int:
        return self.input_units * (1 + self.ratio)

    def order(self) -> list[str]:
        """Role of each unit along the active row, IN or OUT, without the dummies."""
        return symmetric_order([("IN", self.input_units), ("OUT", self.input_units * self.ratio)])

    def columns(self) -> int:
        return self.units() + 2 * self.dummies

    def dummy_count(self) -> int:
        """End dummies of the active row, and a full dummy row above and below it."""
        return 2 * self.dummies + 2 * self.columns()

    def rail(self) -> str:
        return RAILS[self.polarity]

    def model(self) -> str:
        return MODELS[self.polarity]

    def device_params(self) -> tuple[tuple[str, str], ...]:
        total = self.unit_width * self.unit_fingers
        return (("w", f"{total:g}u"), ("l", f"{self.unit_length:g}u"), ("ng", str(self.unit_fingers)))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def ports(cell: MosMirror) -> tuple[str, ...]:
    return ("IN", "OUT", cell.rail())


def subcircuit(cell: MosMirror) -> Subcircuit:
    rail   = cell.rail()
    params = cell.device_params()

    instances: list[Instance] = []
    for number, role in enumerate(cell.order(), start=1):
        drain = "IN" if role == "IN" else "OUT"
        instances.append(Instance(f"XM{number}", (drain, "IN", rail, rail), cell.model(), params))

    # gate, source and drain on the rail, so that LVS drops them
    for number in range(1, cell.dummy_count() + 1):
        instances.append(Instance(f"XMD{number}", (rail, rail, rail, rail), cell.model(), params))
    return Subcircuit(cell.name, ports(cell), tuple(instances))
