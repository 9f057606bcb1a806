# ============================================================================
# units.py  quantities with explicit units for cell parameters
# ============================================================================

from __future__ import annotations

import re


# ----------------------------------------------------------------------------
# Quantity types
# ----------------------------------------------------------------------------

class Quantity(float):
    """A float in the base unit of its subclass."""

    unit:      str              = ""
    spellings: dict[str, float] = {}


class Ohm(Quantity):
    unit      = "ohm"
    spellings = {"ohm": 1.0, "kohm": 1.0e3, "Mohm": 1.0e6}


class Micrometre(Quantity):
    unit      = "um"
    spellings = {"nm": 1.0e-3, "um": 1.0, "mm": 1.0e3}


class Picofarad(Quantity):
    unit      = "pF"
    spellings = {"fF": 1.0e-3, "pF": 1.0, "nF": 1.0e3}


class Milliampere(Quantity):
    unit      = "mA"
    spellings = {"uA": 1.0e-3, "mA": 1.0}


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

NUMBER_WITH_UNIT = re.compile(
    r"^\s*(?P<number>[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?)\s*(?P<unit>[A-Za-z]*)\s*$"
)


class UnitError(ValueError):
    """Text that is no number, or a number in a unit other than the one asked for."""


def parse_quantity(text: object, kind: type[Quantity]) -> Quantity:
    """Read text such as '5 ohm' or '0.5 um' into the base unit of kind."""
    if isinstance(text, bool) or not isinstance(text, str):
        raise UnitError(f"a string with a unit in {kind.unit}, such as '1 {kind.unit}'")

    match = NUMBER_WITH_UNIT.match(text)
    if match is None:
        raise UnitError(f"a number with a unit in {kind.unit}")

    unit = match.group("unit")
    if unit not in kind.spellings:
        raise UnitError(f"a unit of {', '.join(kind.spellings)}, not '{unit or 'none'}'")

    return kind(float(match.group("number")) * kind.spellings[unit])


def format_quantity(value: float, kind: type[Quantity]) -> str:
    return f"{value:g} {kind.unit}"
