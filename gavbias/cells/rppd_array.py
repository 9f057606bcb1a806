# ============================================================================
# rppd_array.py  matched rppd resistors built from one unit segment
# ============================================================================

from __future__ import annotations

import re
from collections.abc import Mapping
from dataclasses import dataclass, field

from gavbias import kit
from gavbias.cells.centroid import symmetric_order
from gavbias.cells.parameters import CellParameters, FieldKind, limits
from gavbias.errors import ParameterError
from gavbias.units import Micrometre, Ohm, UnitError, parse_quantity
from gavbias.writers.spice import Instance, Subcircuit


# ----------------------------------------------------------------------------
# Resistors as stages of unit segments
# ----------------------------------------------------------------------------

RESISTORS_MAX  = 4
STAGES_MAX     = 60
PARALLEL_MAX   = 8
ROW_UNITS_MAX  = 64
UNIT_MAX_LENGTH_UM = 50.0

TOKEN = re.compile(r"^(?P<count>[1-9][0-9]*)(?P<kind>[sp])$")


@dataclass(frozen=True)
class Resistors(FieldKind):
    """Each resistor is a chain of stages, and each stage a number of units
    in parallel. '12s 2p' is twelve single units in series, then a stage of
    two in parallel, 12.5 units in all."""

    stages: tuple[tuple[str, tuple[int, ...]], ...]

    description = "a table of resistor names and stages, such as { RL = \"4p\", RS = \"12s 4p\" }"

    @classmethod
    def read(cls, raw: object) -> Resistors:
        if not isinstance(raw, Mapping) or not raw:
            raise ValueError("a table of one or more resistors")
        if len(raw) > RESISTORS_MAX:
            raise ValueError(f"{RESISTORS_MAX} resistors or fewer")

        stages: list[tuple[str, tuple[int, ...]]] = []
        for name, text in raw.items():
            if not re.fullmatch(r"[A-Z][A-Z0-9]*", str(name)):
                raise ValueError(f"a resistor name of capitals and digits, not '{name}'")
            if not isinstance(text, str) or not text.split():
                raise ValueError(f"stages of {name} as text such as '12s 2p'")
            chain: list[int] = []
            for token in text.split():
                match = TOKEN.match(token)
                if match is None:
                    raise ValueError(f"'{token}' in {name} is neither Ns nor Np")
                count = int(match.group("count"))
                if match.group("kind") == "s":
                    chain += [1] * count
                elif count > PARALLEL_MAX:
                    raise ValueError(f"{PARALLEL_MAX} units in parallel or fewer in {name}")
                else:
                    chain.append(count)
            if len(chain) > STAGES_MAX:
                raise ValueError(f"{STAGES_MAX} stages or fewer in {name}")
            stages.append((str(name), tuple(chain)))
        return cls(tuple(stages))

    def names(self) -> list[str]:
        return [name for name, _ in self.stages]

    def units(self, name: str) -> int:
        return sum(dict(self.stages)[name])

    def in_units(self, name: str) -> float:
        """Resistance of one resistor over that of one unit."""
        return sum(1.0 / count for count in dict(self.stages)[name])


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RppdArray(CellParameters):
    unit:       Ohm                                                           # one segment
    unit_width: Micrometre = field(metadata=limits(kit.RPPD_MIN_WIDTH_UM, 10.0))
    resistors:  Resistors
    dummies:    int        = field(metadata=limits(1, 2))                     # at each row end, on VSS
    ring_width: Micrometre = field(metadata=limits(0.3, 5.0))
    ring_space: Micrometre = field(metadata=limits(0.6, 10.0))

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        low, high = unit_range(self.unit_width)
        if not low - 1e-9 <= self.unit <= high + 1e-9:
            raise ParameterError(self.name, "unit", f"{self.unit:g} ohm", unit_allowed(self.unit_width))

        counts = [(name, self.resistors.units(name)) for name in self.resistors.names()]
        if sum(count for _, count in counts) > ROW_UNITS_MAX:
            raise ParameterError(self.name, "resistors", self.resistors.names(),
                                 f"{ROW_UNITS_MAX} units or fewer in the row")
        odd = [name for name, count in counts if count % 2]
        if len(odd) > 1:
            raise ParameterError(self.name, "resistors", self.resistors.names(),
                                 "at most one resistor with an odd number of units, so that all share one centroid")

    @classmethod
    def derived_range(cls, field: str, table: Mapping[str, object]) -> str | None:
        if field != "unit":
            return None
        try:
            width = parse_quantity(table.get("unit_width"), Micrometre)
        except UnitError:
            return "a value in ohm, with limits set by unit_width"
        return unit_allowed(width)

    def unit_length(self) -> float:
        return kit.snap_um(kit.rppd_length(self.unit, self.unit_width))

    def nominal(self, name: str) -> float:
        return self.unit * self.resistors.in_units(name)

    def order(self) -> list[str]:
        """Owner of each unit along the row, without the dummies."""
        return symmetric_order([(name, self.resistors.units(name)) for name in self.resistors.names()])


def unit_range(width_um: float) -> tuple[float, float]:
    return (kit.rppd_resistance(width_um, kit.RPPD_MIN_LENGTH_UM),
            kit.rppd_resistance(width_um, UNIT_MAX_LENGTH_UM))


def unit_allowed(width_um: float) -> str:
    low, high = unit_range(width_um)
    return f"{low:.4g} ohm to {high:.4g} ohm at {width_um:g} um"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def ports(cell: RppdArray) -> tuple[str, ...]:
    names = [f"{name}_{end}" for name in cell.resistors.names() for end in ("A", "B")]
    return (*names, "VSS")


def stage_nodes(name: str, stages: int) -> list[str]:
    """Nodes of a chain, from the A end through each joint to the B end."""
    return [f"{name}_A"] + [f"{name}_{joint}" for joint in range(1, stages)] + [f"{name}_B"]


def subcircuit(cell: RppdArray) -> Subcircuit:
    params = (("w", f"{cell.unit_width:g}u"), ("l", f"{cell.unit_length():g}u"), ("b", "0"))

    instances: list[Instance] = []
    for name, chain in cell.resistors.stages:
        nodes = stage_nodes(name, len(chain))
        for stage, count in enumerate(chain, start=1):
            for unit in range(1, count + 1):
                instances.append(Instance(f"XR{name}_{stage}_{unit}", (nodes[stage - 1], nodes[stage], "VSS"),
                                          "rppd", params))

    # both ends on VSS, so that LVS drops them
    for number in range(1, 2 * cell.dummies + 1):
        instances.append(Instance(f"XRD{number}", ("VSS", "VSS", "VSS"), "rppd", params))
    return Subcircuit(cell.name, ports(cell), tuple(instances))
