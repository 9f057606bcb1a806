# ============================================================================
# test_current_density.py  DC current limits of the wiring
# ============================================================================

from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from gavbias import kit
from gavbias.cells import registry
from gavbias.cells.npn_array import NpnArray
from gavbias.draw.npn_array import bus_width, require_cuts, require_width
from gavbias.errors import ParameterError
from gavbias.units import Milliampere

TECH_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER    = re.compile(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.MULTILINE | re.DOTALL)
DENSITY  = re.compile(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;", re.MULTILINE)


class LefError(ValueError):
    """A layer or a density that the technology LEF does not give as a number."""


def densities(text: str, layers: list[str]) -> dict[str, float]:
    """The average DC current density of each layer named, each given once."""
    blocks = {match.group(1): match.group(2) for match in LAYER.finditer(text)}
    found: dict[str, float] = {}
    for layer in layers:
        if layer not in blocks:
            raise LefError(f"{layer}: no LAYER block")
        values = DENSITY.findall(blocks[layer])
        if len(values) != 1:
            raise LefError(f"{layer}: {len(values)} DCCURRENTDENSITY AVERAGE lines")
        try:
            found[layer] = float(values[0])
        except ValueError:
            raise LefError(f"{layer}: garbled density {values[0]!r}") from None
    return found


# ----------------------------------------------------------------------------
# The kit's figures
# ----------------------------------------------------------------------------

def test_densities_match_the_technology_lef() -> None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, the technology LEF cannot be read")
    path = Path(root) / kit.KIT_NAME / TECH_LEF
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    wanted = {**kit.METAL_MA_PER_UM, **kit.VIA_MA_PER_CUT}
    assert densities(path.read_text(), sorted(wanted)) == wanted


SMALL = """LAYER Metal1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1
"""


def test_small_lef_reads() -> None:
    assert densities(SMALL, ["Metal1", "Via1"]) == {"Metal1": 1.0, "Via1": 0.4}


@pytest.mark.parametrize("text, layer, reason", [
    (SMALL, "Metal2", "no LAYER block"),
    (SMALL.replace("AVERAGE 1 ;", "AVERAGE one ;"), "Metal1", "garbled"),
    (SMALL.replace("  DCCURRENTDENSITY AVERAGE 0.4 ;\n", ""), "Via1", "0 DCCURRENTDENSITY"),
    (SMALL.replace("END Metal1", "END Metal"), "Metal1", "no LAYER block"),
])
def test_a_missing_or_garbled_density_fails(text: str, layer: str, reason: str) -> None:
    with pytest.raises(LefError, match=reason):
        densities(text, [layer])


# ----------------------------------------------------------------------------
# Widths and cuts at their limits
# ----------------------------------------------------------------------------

@pytest.fixture
def driver(table: registry.Table) -> NpnArray:
    cell = table["npn_array_driver"]
    assert isinstance(cell, NpnArray)
    return cell


def at(cell: NpnArray, milliampere: float) -> NpnArray:
    return NpnArray(cell.name, cell.devices, cell.fingers, cell.emitters, cell.ballast, cell.ballast_strips,
                    cell.ballast_width, cell.ring_width, cell.ring_space, Milliampere(milliampere))


def test_a_wire_carries_its_width_times_the_density(driver: NpnArray) -> None:
    # 500 nm of Metal2 at 2 mA/um carries 1 mA, two fingers' share at 0.5 mA
    require_width(at(driver, 0.5), "strap", 500, 2, "Metal2")
    with pytest.raises(ParameterError, match="at most 0.5 mA a finger"):
        require_width(at(driver, 0.501), "strap", 500, 2, "Metal2")


def test_cuts_carry_their_count_times_the_density(driver: NpnArray) -> None:
    # 3 Via1 cuts at 0.4 mA carry 1.2 mA
    require_cuts(at(driver, 1.2), "terminal", 3, 1, "Via1")
    with pytest.raises(ParameterError, match="at most 1.2 mA a finger"):
        require_cuts(at(driver, 1.201), "terminal", 3, 1, "Via1")


@pytest.mark.parametrize("current, metal, width", [
    (8.0,   "Metal1", 8000),
    (8.001, "Metal1", 8010),
    (8.0,   "Metal2", 4000),
    (1.0,   "Metal1", 2000),
])
def test_bus_width_carries_its_current(current: float, metal: str, width: int) -> None:
    assert bus_width(current, metal) == width


def test_the_driver_collector_bus_carries_eight_fingers(table: registry.Table, driver: NpnArray) -> None:
    plan = registry.plan(driver, table)
    bus = next(pin.rect for pin in plan.pins if pin.name == "C")
    assert bus.height == 8000 and kit.METAL_MA_PER_UM["Metal1"] * bus.height / 1000 >= 8 * driver.finger_current
