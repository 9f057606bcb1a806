# ============================================================================
# corners.py  corners read from the specification's limits file
# ============================================================================

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KELVIN_OFFSET   = 273.15
NOMINAL_CELSIUS = 27.0

CORNER_NAMES = ("typ", "slow_hot", "fast_cold", "slow_cold_low", "fast_hot_low")
PROCESSES    = ("tt", "ss", "ff")
PASSIVES     = ("typ", "wcs", "bcs")


class SizingError(ValueError):
    """Input to the hand sizing that is missing, garbled or out of range."""


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:     str
    process:  str        # MOS corner
    vdd:      float      # VDD and VCC, V
    celsius:  float
    res:      str        # rppd corner
    cap:      str        # cmim corner
    hbt:      str        # npn13G2 corner

    @property
    def kelvin(self) -> float:
        return self.celsius + KELVIN_OFFSET

    @property
    def delta(self) -> float:
        """Temperature above the kit's nominal 27 C."""
        return self.celsius - NOMINAL_CELSIUS

    @property
    def ratio(self) -> float:
        """Absolute temperature over the nominal one."""
        return self.kelvin / (NOMINAL_CELSIUS + KELVIN_OFFSET)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load_corners(path: Path) -> dict[str, Corner]:
    """The five corners of the limits file, by name, in the file's order."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the limits file ({error.strerror})") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from error

    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SizingError(f"{path}: no [[corner]] table")

    corners: dict[str, Corner] = {}
    for row in rows:
        corner = _read_corner(path, row)
        if corner.name in corners:
            raise SizingError(f"{path}: corner '{corner.name}' is given twice")
        corners[corner.name] = corner

    missing = [name for name in CORNER_NAMES if name not in corners]
    if missing:
        raise SizingError(f"{path}: corner {', '.join(missing)} missing, the sizing needs all of {', '.join(CORNER_NAMES)}")
    unknown = [name for name in corners if name not in CORNER_NAMES]
    if unknown:
        raise SizingError(f"{path}: corner {', '.join(unknown)} is not one the sizing knows")
    return corners


def _read_corner(path: Path, row: object) -> Corner:
    if not isinstance(row, dict):
        raise SizingError(f"{path}: a [[corner]] entry is not a table")
    name = row.get("name")
    if not isinstance(name, str) or not name:
        raise SizingError(f"{path}: a corner has no name")

    def word(key: str, allowed: tuple[str, ...]) -> str:
        value = row.get(key)
        if value not in allowed:
            raise SizingError(f"{path}: corner {name}: {key} = {value!r}, expected one of {', '.join(allowed)}")
        return str(value)

    def number(key: str, low: float, high: float) -> float:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: corner {name}: {key} = {value!r} is not a number")
        if not low <= value <= high:
            raise SizingError(f"{path}: corner {name}: {key} = {value} is outside {low:g} to {high:g}")
        return float(value)

    return Corner(
        name    = name,
        process = word("process", PROCESSES),
        vdd     = number("vdd", 0.9, 1.5),
        celsius = number("temp", -55.0, 150.0),
        res     = word("res", PASSIVES),
        cap     = word("cap", PASSIVES),
        hbt     = word("hbt", PASSIVES),
    )
