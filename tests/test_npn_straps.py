# ============================================================================
# test_npn_straps.py  ballast straps and strips of the drawn arrays
# ============================================================================

from __future__ import annotations

import copy

import pytest

from gavbias.cells import registry
from gavbias.cells.npn_array import NpnArray
from gavbias.draw import rules
from gavbias.draw.npn_array import check_straps
from gavbias.draw.plan import Plan, Rect, Shape
from gavbias.errors import ParameterError

ARRAYS    = ["npn_array_driver", "npn_array_detector"]
VIA_PITCH = rules.VIA1_SIZE + rules.VIA1_SPACE


def drawn(table: registry.Table, name: str) -> tuple[NpnArray, Plan]:
    cell = table[name]
    assert isinstance(cell, NpnArray)
    return cell, registry.plan(cell, table)


def terminals(plan: Plan) -> list[Rect]:
    return [terminal for device in plan.devices if device.pcell == "rppd"
            for terminal in rules.placed_terminals(device)]


def nm_of(value_um: float) -> int:
    return int(round(value_um * 1000))


def strap_of(plan: Plan, terminal: Rect) -> Shape:
    covering = [shape for shape in plan.shapes if shape.layer == "Metal2" and shape.rect.contains(terminal)]
    assert len(covering) == 1
    return covering[0]


def without(plan: Plan, removed: list[Shape], added: list[Shape] | None = None) -> Plan:
    changed = copy.deepcopy(plan)
    changed.shapes = [shape for shape in plan.shapes if shape not in removed] + (added or [])
    return changed


# ----------------------------------------------------------------------------
# The drawn arrays
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ARRAYS)
def test_every_terminal_has_a_strap_with_vias_along_it(table: registry.Table, name: str) -> None:
    cell, plan = drawn(table, name)
    check_straps(cell, plan)

    # the straps follow the terminals along their whole length, down the turned strips
    for terminal in terminals(plan):
        strap = strap_of(plan, terminal).rect
        assert strap.bottom <= terminal.bottom and strap.top >= terminal.top
        assert terminal.height == nm_of(cell.ballast_width) - 40


def test_driver_strips_by_hand(table: registry.Table) -> None:
    cell, plan = drawn(table, "npn_array_driver")
    strips  = [device for device in plan.devices if device.pcell == "rppd"]
    fingers = sorted((d for d in plan.devices if d.pcell == "npn13G2"), key=lambda d: d.x)

    # four turned strips of 20 um by 0.5 um under each of 8 fingers
    assert len(strips) == 32 and all(strip.turned for strip in strips)
    assert {(strip.bbox.width, strip.bbox.height) for strip in strips} == {(500 + 1220, 20000 + 400)}

    # each finger's strips centred under its emitter strip, within the 5 nm grid
    for finger in fingers:
        centre = finger.bbox.centre[0]
        own = [s for s in strips if abs(s.bbox.centre[0] - centre) < finger.bbox.width // 2]
        assert len(own) == 4
        assert abs(sum(s.bbox.centre[0] for s in own) / 4 - centre) <= 5


def test_facing_terminals_share_one_strap(table: registry.Table) -> None:
    _, plan = drawn(table, "npn_array_driver")
    straps = {strap_of(plan, terminal).rect for terminal in terminals(plan)}

    # E, e, E, e, E under each finger: five straps for eight terminals
    assert len(straps) == 8 * 5


# ----------------------------------------------------------------------------
# Straps that the check must refuse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ARRAYS)
@pytest.mark.parametrize("end", ["bottom", "top"])
def test_a_strap_one_via_pitch_short_fails(table: registry.Table, name: str, end: str) -> None:
    cell, plan = drawn(table, name)
    terminal = terminals(plan)[1]
    strap = strap_of(plan, terminal)
    rect = strap.rect
    if end == "bottom":
        short = Rect(rect.left, terminal.bottom + VIA_PITCH, rect.right, rect.top)
    else:
        short = Rect(rect.left, rect.bottom, rect.right, terminal.top - VIA_PITCH)

    with pytest.raises(ParameterError, match="missing or short"):
        check_straps(cell, without(plan, [strap], [Shape("Metal2", short)]))


@pytest.mark.parametrize("name", ARRAYS)
def test_a_missing_strap_fails(table: registry.Table, name: str) -> None:
    cell, plan = drawn(table, name)
    strap = strap_of(plan, terminals(plan)[0])
    with pytest.raises(ParameterError, match="missing or short"):
        check_straps(cell, without(plan, [strap]))


@pytest.mark.parametrize("name", ARRAYS)
def test_a_terminal_one_via_short_fails(table: registry.Table, name: str) -> None:
    cell, plan = drawn(table, name)
    terminal = terminals(plan)[-1]
    cuts = [shape for shape in plan.shapes if shape.layer == "Via1" and terminal.contains(shape.rect)]
    lowest = min(cuts, key=lambda shape: shape.rect.bottom)
    with pytest.raises(ParameterError, match="Via1 cuts"):
        check_straps(cell, without(plan, [lowest]))


@pytest.mark.parametrize("name", ARRAYS)
def test_a_strap_with_no_landing_fails(table: registry.Table, name: str) -> None:
    cell, plan = drawn(table, name)
    strap = strap_of(plan, terminals(plan)[0]).rect
    landing = [shape for shape in plan.shapes if shape.layer == "Via2" and strap.contains(shape.rect)]
    assert landing
    with pytest.raises(ParameterError, match="no Via2 cut"):
        check_straps(cell, without(plan, landing))
