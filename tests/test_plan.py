# ============================================================================
# test_plan.py  layout plan geometry of the array and its guard ring
# ============================================================================

from __future__ import annotations

import pytest

from gavbias.cells import registry
from gavbias.cells.npn_array import NpnArray
from gavbias.draw.npn_array import check_columns
from gavbias.draw.plan import Plan, Rect, bounding
from gavbias.errors import ParameterError

WIRE_SPACE = 600


# ----------------------------------------------------------------------------
# Emitter columns
# ----------------------------------------------------------------------------

def test_driver_emitter_columns_keep_wire_space(table: registry.Table) -> None:
    plan  = registry.plan(table["npn_array_driver"], table)
    bus   = next(pin.rect for pin in plan.pins if pin.name == "E")
    spans = sorted({(shape.rect.left, shape.rect.right) for shape in plan.shapes
                    if shape.layer == "Metal2" and shape.rect != bus})

    assert len(spans) == 8
    for (_, right), (left, _) in zip(spans, spans[1:]):
        assert left - right >= WIRE_SPACE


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


# ----------------------------------------------------------------------------
# Rectangles and JSON
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [(0, 0, 0, 10), (0, 0, 10, 0), (10, 0, 0, 10), (0, 10, 10, 0)])
def test_empty_rectangle_is_refused(corners: tuple[int, int, int, int]) -> None:
    with pytest.raises(ValueError):
        Rect(*corners)


def test_driver_plan_round_trips_through_json(table: registry.Table) -> None:
    plan = registry.plan(table["npn_array_driver"], table)
    assert Plan.from_json(plan.to_json()) == plan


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
