# ============================================================================
# guard_ring.py  ptap ring inside an NWell ring with ntap contacts
# ============================================================================

from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field

from gavbias.cells.npn_array import NpnArray, NpnCore
from gavbias.cells.parameters import CellParameters, limits
from gavbias.errors import ParameterError
from gavbias.units import Micrometre
from gavbias.writers.spice import Instance, Subcircuit


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class GuardRing(CellParameters):
    around:       str                                                   # npn_array cell inside
    inner_space:  Micrometre = field(metadata=limits(0.6, 20.0))        # array edge to ptap ring
    ptap_width:   Micrometre = field(metadata=limits(0.3, 5.0))
    well_space:   Micrometre = field(metadata=limits(0.3, 5.0))         # ptap ring to NWell
    ntap_width:   Micrometre = field(metadata=limits(0.3, 5.0))

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        if not isinstance(table.get(self.around), (NpnArray, NpnCore)):
            raise ParameterError(self.name, "around", self.around, "the name of an npn_array cell")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subcircuit(cell: GuardRing, enclosed: Subcircuit) -> Subcircuit:
    """The enclosed cell with its ports, and the NWell ring's tie VDD."""
    ports = enclosed.ports + ("VDD",)
    return Subcircuit(cell.name, ports, (Instance("X1", enclosed.ports, enclosed.name),))
