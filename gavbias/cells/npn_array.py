# ============================================================================
# npn_array.py  npn13G2 finger array with emitter ballast
# ============================================================================

from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field

from gavbias import kit
from gavbias.cells.parameters import CellParameters, limits
from gavbias.errors import ParameterError
from gavbias.units import Micrometre, Ohm, UnitError, parse_quantity
from gavbias.writers.spice import Instance, Subcircuit


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

BALLAST_MAX_OHM       = 500.0
BALLAST_MAX_LENGTH_UM = 10.0


@dataclass(frozen=True)
class NpnArray(CellParameters):
    fingers:        int        = field(metadata=limits(1, 16))
    emitters:       int        = field(metadata=limits(1, kit.NPN_EMITTERS_MAX))   # Nx of each npn13G2
    ballast:        Ohm                                                             # per finger
    ballast_width:  Micrometre = field(metadata=limits(kit.RPPD_MIN_WIDTH_UM, 50.0))
    ring_width:     Micrometre = field(metadata=limits(0.3, 5.0))
    ring_space:     Micrometre = field(metadata=limits(0.6, 10.0))

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        low, high = ballast_range(self.ballast_width)
        if not low - 1e-9 <= self.ballast <= high + 1e-9:
            raise ParameterError(self.name, "ballast", f"{self.ballast:g} ohm", ballast_allowed(self.ballast_width))

    @classmethod
    def derived_range(cls, field: str, table: Mapping[str, object]) -> str | None:
        if field != "ballast":
            return None
        try:
            width = parse_quantity(table.get("ballast_width"), Micrometre)
        except UnitError:
            return "a value in ohm, with limits set by ballast_width"
        return ballast_allowed(width)

    def ballast_length(self) -> float:
        return kit.snap_um(kit.rppd_length(self.ballast, self.ballast_width))


def ballast_range(width_um: float) -> tuple[float, float]:
    """Shortest drawable rppd up to the lower of the two ceilings."""
    low  = kit.rppd_resistance(width_um, kit.RPPD_MIN_LENGTH_UM)
    high = min(BALLAST_MAX_OHM, kit.rppd_resistance(width_um, BALLAST_MAX_LENGTH_UM))
    return low, high


def ballast_allowed(width_um: float) -> str:
    low, high = ballast_range(width_um)
    return f"{low:.4g} ohm to {high:.4g} ohm at a width of {width_um:g} um"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

PORTS = ("C", "B", "E", "VSS")


def subcircuit(cell: NpnArray) -> Subcircuit:
    instances: list[Instance] = []
    for finger in range(1, cell.fingers + 1):
        emitter = f"e{finger}"
        instances.append(Instance(
            f"XQ{finger}", ("C", "B", emitter, "VSS"), "npn13G2",
            (("Nx", str(cell.emitters)), ("le", kit.NPN_EMITTER_LENGTH), ("we", kit.NPN_EMITTER_WIDTH)),
        ))
        instances.append(Instance(
            f"XRE{finger}", (emitter, "E", "VSS"), "rppd",
            (("w", f"{cell.ballast_width:g}u"), ("l", f"{cell.ballast_length():g}u"), ("b", "0")),
        ))
    return Subcircuit(cell.name, PORTS, tuple(instances))
