# ============================================================================
# test_units.py  reading quantities with explicit units
# ============================================================================

from __future__ import annotations

import pytest

from gavbias.units import Micrometre, Milliampere, Ohm, Quantity, UnitError, parse_quantity


@pytest.mark.parametrize("text, kind, value", [
    ("5 ohm",      Ohm,         5.0),
    ("0.005 kohm", Ohm,         5.0),
    ("0.002 Mohm", Ohm,         2000.0),
    ("500 nm",     Micrometre,  0.5),
    ("0.5um",      Micrometre,  0.5),
    ("2e-3 mm",    Micrometre,  2.0),
    ("1 mA",       Milliampere, 1.0),
    ("50 uA",      Milliampere, 0.05),
])
def test_reads_into_base_unit(text: str, kind: type[Quantity], value: float) -> None:
    quantity = parse_quantity(text, kind)
    assert isinstance(quantity, kind)
    assert quantity == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, kind", [
    ("five ohm",  Ohm),
    ("5",         Ohm),
    ("5 ohms",    Ohm),
    ("5 um",      Ohm),
    ("ohm",       Ohm),
    ("",          Ohm),
    ("5 ohm 3",   Ohm),
    ("5 ohm",     Micrometre),
    (5,           Micrometre),
    (0.5,         Micrometre),
    (True,        Micrometre),
    (None,        Micrometre),
    ("1 A",       Milliampere),
    ("1 ma",      Milliampere),
    ("1 mA peak", Milliampere),
])
def test_garbled_text_fails(text: object, kind: type[Quantity]) -> None:
    with pytest.raises(UnitError):
        parse_quantity(text, kind)
