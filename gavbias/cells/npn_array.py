# ============================================================================
# npn_array.py  npn13G2 finger arrays and the centred reference core
# ============================================================================

from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field
from typing import ClassVar

from gavbias import kit
from gavbias.cells.parameters import CellParameters, limits
from gavbias.draw import rules
from gavbias.errors import ParameterError
from gavbias.units import Micrometre, Milliampere, Ohm, UnitError, parse_quantity
from gavbias.writers.spice import Instance, Subcircuit


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

BALLAST_MAX_OHM       = 500.0
BALLAST_MAX_LENGTH_UM = 10.0
ROW_FINGERS_MAX       = 16


@dataclass(frozen=True)
class NpnArray(CellParameters):
    form: ClassVar[str | None] = "row"

    devices:        int        = field(metadata=limits(1, 2))                      # two share one row, interleaved
    fingers:        int        = field(metadata=limits(1, ROW_FINGERS_MAX))        # of each device
    emitters:       int        = field(metadata=limits(1, kit.NPN_EMITTERS_MAX))   # Nx of each npn13G2
    ballast:        Ohm                                                             # per finger
    ballast_strips: int        = field(metadata=limits(1, 8))                      # rppd strips in parallel
    ballast_width:  Micrometre = field(metadata=limits(kit.RPPD_MIN_WIDTH_UM, 50.0))
    ring_width:     Micrometre = field(metadata=limits(0.3, 5.0))
    ring_space:     Micrometre = field(metadata=limits(0.6, 10.0))
    finger_current: Milliampere = field(metadata=limits(0.001, 2.0))              # largest DC of a finger

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        if self.devices * self.fingers > ROW_FINGERS_MAX:
            raise ParameterError(self.name, "fingers", self.fingers,
                                 f"1 to {ROW_FINGERS_MAX // self.devices} with {self.devices} devices in the row")
        if self.devices == 2 and self.fingers % 2:
            raise ParameterError(self.name, "fingers", self.fingers,
                                 "an even number, so that both devices share one centroid")

        low, high = ballast_range(self.ballast_width, self.ballast_strips, self.emitters)
        if not low - 1e-9 <= self.ballast <= high + 1e-9:
            raise ParameterError(self.name, "ballast", f"{self.ballast:g} ohm",
                                 ballast_allowed(self.ballast_width, self.ballast_strips, self.emitters))

    @classmethod
    def derived_range(cls, field: str, table: Mapping[str, object]) -> str | None:
        if field != "ballast":
            return None
        strips   = table.get("ballast_strips")
        emitters = table.get("emitters")
        try:
            width = parse_quantity(table.get("ballast_width"), Micrometre)
        except UnitError:
            width = None
        if (width is None or not isinstance(strips, int) or not isinstance(emitters, int)
                or isinstance(strips, bool) or isinstance(emitters, bool) or strips < 1 or emitters < 1):
            return "a value in ohm, with limits set by ballast_width, ballast_strips and emitters"
        return ballast_allowed(width, strips, emitters)

    def strip_resistance(self) -> float:
        return self.ballast * self.ballast_strips

    def ballast_length(self) -> float:
        return kit.snap_um(kit.rppd_length(self.strip_resistance(), self.ballast_width))

    def order(self) -> list[int]:
        """Device of each finger along the row, ABBA repeated for two devices."""
        if self.devices == 1:
            return [0] * self.fingers
        return [0, 1, 1, 0] * (self.fingers // 2)


def ballast_range(width_um: float, strips: int, emitters: int) -> tuple[float, float]:
    """Per finger, from the shortest drawable strip up to the lowest of three
    ceilings, the last being the longest strip whose turned outline still
    fits under the finger beside the others."""
    fits = rules.turned_length_max(rules.npn_bbox(emitters).width, strips) / 1000.0
    low  = kit.rppd_resistance(width_um, kit.RPPD_MIN_LENGTH_UM)
    high = min(BALLAST_MAX_OHM, kit.rppd_resistance(width_um, min(BALLAST_MAX_LENGTH_UM, fits)))
    return low / strips, high / strips


def ballast_allowed(width_um: float, strips: int, emitters: int) -> str:
    low, high = ballast_range(width_um, strips, emitters)
    count = "one strip" if strips == 1 else f"{strips} strips"
    if high < low:
        return f"no value, {count} of {width_um:g} um do not fit under a finger of Nx {emitters}"
    return f"{low:.4g} ohm to {high:.4g} ohm with {count} of {width_um:g} um under Nx {emitters}"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def npn_params(emitters: int) -> tuple[tuple[str, str], ...]:
    return (("Nx", str(emitters)), ("le", kit.NPN_EMITTER_LENGTH), ("we", kit.NPN_EMITTER_WIDTH))


def ports(cell: NpnArray) -> tuple[str, ...]:
    if cell.devices == 1:
        return ("C", "B", "E", "VSS")
    return ("C1", "B1", "C2", "B2", "E", "VSS")


def subcircuit(cell: NpnArray) -> Subcircuit:
    names     = ports(cell)
    terminals = [names[2 * device:2 * device + 2] for device in range(cell.devices)]
    strip     = (("w", f"{cell.ballast_width:g}u"), ("l", f"{cell.ballast_length():g}u"), ("b", "0"))

    instances: list[Instance] = []
    for finger, device in enumerate(cell.order(), start=1):
        emitter = f"e{finger}"
        collector, base = terminals[device]
        instances.append(Instance(
            f"XQ{finger}", (collector, base, emitter, "VSS"), "npn13G2", npn_params(cell.emitters)))
        for number in range(1, cell.ballast_strips + 1):
            instances.append(Instance(f"XRE{finger}_{number}", (emitter, "E", "VSS"), "rppd", strip))
    return Subcircuit(cell.name, names, tuple(instances))


# ----------------------------------------------------------------------------
# Reference core, one unit centred among eight
# ----------------------------------------------------------------------------

CORE_SIDE   = 3          # units along each side of the square
CORE_CENTRE = 4          # index of the middle unit, rows from the bottom


@dataclass(frozen=True)
class NpnCore(CellParameters):
    form: ClassVar[str | None] = "centred"

    emitters:       int         = field(metadata=limits(1, kit.NPN_EMITTERS_MAX))  # Nx of each unit
    ring_width:     Micrometre  = field(metadata=limits(0.3, 5.0))
    ring_space:     Micrometre  = field(metadata=limits(0.6, 10.0))
    finger_current: Milliampere = field(metadata=limits(0.001, 2.0))              # largest DC of a unit

    def order(self) -> list[int]:
        """Device of each unit, rows from the bottom and left to right; the
        middle unit is the first device, the ring of eight the second."""
        return [0 if index == CORE_CENTRE else 1 for index in range(CORE_SIDE * CORE_SIDE)]

    def ratio(self) -> int:
        return self.order().count(1) // self.order().count(0)


def core_ports(cell: NpnCore) -> tuple[str, ...]:
    return ("C1", "B1", "C2", "B2", "E", "VSS")


def core_subcircuit(cell: NpnCore) -> Subcircuit:
    names     = core_ports(cell)
    terminals = (names[0:2], names[2:4])
    instances = tuple(
        Instance(f"XQ{number}", (*terminals[device], "E", "VSS"), "npn13G2", npn_params(cell.emitters))
        for number, device in enumerate(cell.order(), start=1))
    return Subcircuit(cell.name, names, instances)
