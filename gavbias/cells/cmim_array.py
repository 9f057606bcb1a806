# ============================================================================
# cmim_array.py  grid of unit cap_cmim cells
# ============================================================================

from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field

from gavbias import kit
from gavbias.cells.parameters import CellParameters, limits
from gavbias.errors import ParameterError
from gavbias.units import Micrometre, Picofarad
from gavbias.writers.spice import Instance, Subcircuit


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

NOMINAL_TOLERANCE = 0.01     # drawn against stated capacitance


@dataclass(frozen=True)
class CmimArray(CellParameters):
    capacitance: Picofarad  = field(metadata=limits(0.01, 20.0))      # between PLUS and MINUS
    unit_width:  Micrometre = field(metadata=limits(kit.CMIM_MIN_SIDE_UM, kit.CMIM_MAX_SIDE_UM))
    unit_length: Micrometre = field(metadata=limits(kit.CMIM_MIN_SIDE_UM, kit.CMIM_MAX_SIDE_UM))
    columns:     int        = field(metadata=limits(1, 16))
    rows:        int        = field(metadata=limits(1, 16))
    dummy_ring:  int        = field(metadata=limits(0, 1))             # one ring of dummy units, or none

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        drawn = self.drawn_pf()
        if abs(drawn - self.capacitance) > NOMINAL_TOLERANCE * self.capacitance:
            raise ParameterError(self.name, "capacitance", f"{self.capacitance:g} pF",
                                 f"within {NOMINAL_TOLERANCE:.0%} of the {drawn:.4g} pF that "
                                 f"{self.units()} units of {self.unit_width:g} um by "
                                 f"{self.unit_length:g} um give")

    def units(self) -> int:
        return self.columns * self.rows

    def drawn_pf(self) -> float:
        return self.units() * kit.cmim_capacitance_pf(self.unit_width, self.unit_length)

    def dummy_count(self) -> int:
        if not self.dummy_ring:
            return 0
        return (self.columns + 2) * (self.rows + 2) - self.units()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def ports(cell: CmimArray) -> tuple[str, ...]:
    if cell.dummy_ring:
        return ("PLUS", "MINUS", "VSS")
    return ("PLUS", "MINUS")


def subcircuit(cell: CmimArray) -> Subcircuit:
    """Top plate first, as the kit's cap_cmim takes it."""
    params = (("w", f"{cell.unit_width:g}u"), ("l", f"{cell.unit_length:g}u"))
    instances = [Instance(f"XC{number}", ("PLUS", "MINUS"), "cap_cmim", params)
                 for number in range(1, cell.units() + 1)]

    # both plates on VSS, so that LVS drops them
    instances += [Instance(f"XCD{number}", ("VSS", "VSS"), "cap_cmim", params)
                  for number in range(1, cell.dummy_count() + 1)]
    return Subcircuit(cell.name, ports(cell), tuple(instances))
