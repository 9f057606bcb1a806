# ============================================================================
# test_plan.py  layout plan geometry of the array and its guard ring
# ============================================================================

from __future__ import annotations

import pytest

from gavbias.cells import registry
from gavbias.cells.npn_array import NpnArray
from gavbias.draw import rules
from gavbias.draw.npn_array import check_base_jogs, check_columns
from gavbias.draw.plan import Plan, Rect, bounding
from gavbias.errors import ParameterError

WIRE_SPACE     = 600
VIA_PAD_WIDTH  = 290
EMITTER_TOP    = 770       # of the npn13G2 PCell's Metal2 emitter strip
EMITTER_HEIGHT = 1555


# ----------------------------------------------------------------------------
# Emitter drops and base via pads
# ----------------------------------------------------------------------------

def drops(plan: Plan) -> list[tuple[int, int]]:
    """x spans of the Metal2 drops, which leave each finger's emitter strip at its top."""
    tops = {device.y + EMITTER_TOP for device in plan.devices if device.pcell == "npn13G2"}
    return sorted((shape.rect.left, shape.rect.right) for shape in plan.shapes
                  if shape.layer == "Metal2" and shape.rect.top in tops and shape.rect.height > EMITTER_HEIGHT)


def via_pads(plan: Plan) -> list[tuple[int, int]]:
    return sorted((shape.rect.left, shape.rect.right) for shape in plan.shapes
                  if shape.layer == "Metal2" and shape.rect.width == VIA_PAD_WIDTH)


def test_driver_drops_keep_wire_space(table: registry.Table) -> None:
    spans = drops(registry.plan(table["npn_array_driver"], table))

    # one drop as wide as the emitter strip under each of the 8 fingers
    assert len(spans) == 8 and {right - left for left, right in spans} == {7400}
    for (_, right), (left, _) in zip(spans, spans[1:]):
        assert left - right >= WIRE_SPACE


def test_detector_via_pads_keep_wire_space(table: registry.Table) -> None:
    plan  = registry.plan(table["npn_array_detector"], table)
    spans = sorted(drops(plan) + via_pads(plan))

    # one drop under each of the 8 fingers, and a base via pad beside each of QDREF's 4
    assert len(spans) == 12
    for (_, right), (left, _) in zip(spans, spans[1:]):
        assert left - right >= WIRE_SPACE


def test_detector_buses_lie_on_their_metals(table: registry.Table) -> None:
    plan = registry.plan(table["npn_array_detector"], table)
    assert {pin.name: pin.layer for pin in plan.pins} == {
        "C1": "Metal1", "B1": "Metal1", "C2": "Metal2", "B2": "Metal3", "E": "Metal4", "VSS": "Metal1",
    }


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gap, fails", [(599, True), (600, False)])
def test_check_columns_at_wire_space(table: registry.Table, gap: int, fails: bool, reverse: bool) -> None:
    driver = table["npn_array_driver"]
    assert isinstance(driver, NpnArray)
    columns = [(0, 1500, 9000), (1500 + gap, 3000 + gap, 9000)]
    if reverse:
        columns.reverse()

    if fails:
        with pytest.raises(ParameterError):
            check_columns(driver, columns)
    else:
        check_columns(driver, columns)


@pytest.mark.parametrize("gap, fails", [(599, True), (600, False)])
def test_check_base_jogs_at_wire_space(table: registry.Table, gap: int, fails: bool) -> None:
    detector = table["npn_array_detector"]
    assert isinstance(detector, NpnArray)
    bases = [Rect(0, 0, 2000, 240), Rect(5000, 0, 7000, 240)]
    jogs  = {0: 5000 - gap}

    if fails:
        with pytest.raises(ParameterError):
            check_base_jogs(detector, bases, jogs)
    else:
        check_base_jogs(detector, bases, jogs)


# ----------------------------------------------------------------------------
# Common centroid of the detector pair
# ----------------------------------------------------------------------------

def centroids(xs: list[int], owners: list[int]) -> list[float]:
    return [sum(x for x, owner in zip(xs, owners) if owner == device) / owners.count(device)
            for device in sorted(set(owners))]


def test_detector_pair_shares_one_centroid(table: registry.Table) -> None:
    detector = table["npn_array_detector"]
    assert isinstance(detector, NpnArray)
    plan = registry.plan(detector, table)
    xs   = [device.x for device in plan.devices if device.pcell == "npn13G2"]
    order = detector.order()

    assert len(xs) == len(order) == 8 and xs == sorted(xs)
    assert order.count(0) == order.count(1) == 4
    first, second = centroids(xs, order)
    assert first == second


def test_centroid_check_sees_a_swapped_pair(table: registry.Table) -> None:
    detector = table["npn_array_detector"]
    assert isinstance(detector, NpnArray)
    xs = [device.x for device in registry.plan(detector, table).devices if device.pcell == "npn13G2"]

    # the first two fingers exchanged, ABBA becomes BABA at one end
    swapped = detector.order()
    swapped[0], swapped[1] = swapped[1], swapped[0]
    first, second = centroids(xs, swapped)
    assert first != second


# ----------------------------------------------------------------------------
# Rectangles and JSON
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [(0, 0, 0, 10), (0, 0, 10, 0), (10, 0, 0, 10), (0, 10, 10, 0)])
def test_empty_rectangle_is_refused(corners: tuple[int, int, int, int]) -> None:
    with pytest.raises(ValueError):
        Rect(*corners)


def test_driver_plan_round_trips_through_json(table: registry.Table) -> None:
    plan = registry.plan(table["npn_array_driver"], table)
    assert any(device.turned for device in plan.devices)
    assert Plan.from_json(plan.to_json()) == plan


def test_a_quarter_turn_puts_the_terminals_beside_the_body() -> None:
    assert Rect(1, 2, 3, 4).turned() == Rect(-4, 1, -2, 3)

    # the 0.5 um body runs from x = -500 to 0 once turned
    upper, lower = rules.rppd_terminals(20000, 500, turned=True)
    assert upper.right < -500 and lower.left > 0
    assert upper.height == lower.height == 20000 - 40
    assert rules.rppd_size(rules.rppd_bbox(20000, 500).turned(), turned=True) == (20000, 500)


# ----------------------------------------------------------------------------
# NWell ring
# ----------------------------------------------------------------------------

def only(rects: list[Rect]) -> Rect:
    assert len(rects) == 1, rects
    return rects[0]


def test_nwell_ring_closes_around_the_array(table: registry.Table) -> None:
    plan  = registry.plan(table["guard_ring_driver"], table)
    sides = [shape.rect for shape in plan.shapes if shape.layer == "NWell"]
    outer = bounding(sides)
    assert len(sides) == 4

    # full-width bottom and top, left and right between them
    bottom = only([side for side in sides if side.bottom == outer.bottom])
    top    = only([side for side in sides if side.top == outer.top])
    left   = only([side for side in sides if side.left == outer.left and side not in (bottom, top)])
    right  = only([side for side in sides if side.right == outer.right and side not in (bottom, top)])
    assert (bottom.left, bottom.right) == (top.left, top.right) == (outer.left, outer.right)
    assert (left.bottom, left.top) == (right.bottom, right.top) == (bottom.top, top.bottom)

    # the hole holds the whole array
    hole  = Rect(left.right, bottom.top, right.left, top.bottom)
    child = only([child.bbox for child in plan.children])
    array = registry.plan(table["npn_array_driver"], table).bbox()
    assert (child.width, child.height) == (array.width, array.height)
    assert hole.contains(child)
