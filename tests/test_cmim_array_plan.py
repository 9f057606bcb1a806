# ============================================================================
# test_cmim_array_plan.py  layout plan of the cap_cmim unit grids
# ============================================================================

from __future__ import annotations

import math
from typing import Any

import pytest

from gavbias.cells import registry
from gavbias.cells.cmim_array import CmimArray
from gavbias.draw.cmim_array import (check_ring_space, cmim_top_plate, plan, plate_span,
                                     shortest_plated_side)
from gavbias.draw.plan import Device, Plan, Rect, bounding
from gavbias.errors import ParameterError
from tables import Rows

FF_PER_UM2 = 1.5                 # cap_cmim area capacitance, typical

STATED_PF = {
    "cmim_array_cin":              6.0,
    "cmim_array_cout":             10.0,
    "cmim_array_cb":               2.0,
    "cmim_array_cdet":             0.5,
    "cmim_array_cs":               0.2,
    "cmim_array_follower_divider": 0.3,
    "cmim_array_follower_gate":    0.364,
    "cmim_array_follower_miller":  4.95,
}


def grid(table: registry.Table, name: str) -> CmimArray:
    cell = table[name]
    assert isinstance(cell, CmimArray)
    return cell


def pin(layout: Plan, name: str) -> Rect:
    rects = [p.rect for p in layout.pins if p.name == name]
    assert len(rects) == 1, rects
    return rects[0]


def microns(value: Any) -> float:
    assert isinstance(value, str) and value.endswith("u"), value
    return float(value[:-1])


def active(layout: Plan) -> list[Device]:
    """Units whose centre lies under the PLUS plate."""
    plus = pin(layout, "PLUS")
    return [d for d in layout.devices if d.pcell == "cmim" and under(plus, *d.bbox.centre)]


def under(rect: Rect, x: int, y: int) -> bool:
    return rect.left <= x <= rect.right and rect.bottom <= y <= rect.top


# ----------------------------------------------------------------------------
# Capacitance by hand
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(STATED_PF))
def test_active_mim_area_gives_the_stated_capacitance(table: registry.Table, name: str) -> None:
    cell   = grid(table, name)
    layout = registry.plan(cell, table)
    units  = active(layout)

    area_um2 = 0.0
    for unit in units:
        width, length = microns(unit.params["w"]), microns(unit.params["l"])
        assert (unit.bbox.width, unit.bbox.height) == (round(width * 1000) + 1200, round(length * 1000) + 1200)
        area_um2 += width * length

    drawn_pf = area_um2 * FF_PER_UM2 / 1000.0
    assert cell.capacitance == pytest.approx(STATED_PF[name])
    assert drawn_pf == pytest.approx(STATED_PF[name], rel=0.02)


def test_every_row_of_the_section_is_checked(table: registry.Table) -> None:
    assert sorted(name for name, cell in table.items() if isinstance(cell, CmimArray)) == sorted(STATED_PF)


# ----------------------------------------------------------------------------
# Units against the netlist
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(STATED_PF))
def test_every_capacitor_of_the_netlist_is_drawn(table: registry.Table, name: str) -> None:
    cell      = grid(table, name)
    layout    = registry.plan(cell, table)
    netlist   = registry.subcircuit(cell, table)
    capacitors = [i for i in netlist.instances if i.model == "cap_cmim"]
    units      = [d for d in layout.devices if d.pcell == "cmim"]

    assert len(units) == len(capacitors) == len(netlist.instances)
    assert len(active(layout)) == cell.columns * cell.rows


def test_dummy_ring_surrounds_every_active_unit(table: registry.Table) -> None:
    cell   = grid(table, "cmim_array_cs")
    layout = registry.plan(cell, table)
    places = {(d.x, d.y) for d in layout.devices}
    xs     = sorted({x for x, _ in places})
    ys     = sorted({y for _, y in places})
    step_x = min(b - a for a, b in zip(xs, xs[1:]))
    step_y = min(b - a for a, b in zip(ys, ys[1:]))

    assert cell.dummy_ring == 1 and len(places) == len(layout.devices) == 12
    for unit in active(layout):
        for dx, dy in ((step_x, 0), (-step_x, 0), (0, step_y), (0, -step_y)):
            assert (unit.x + dx, unit.y + dy) in places


def test_units_keep_the_mim_space(table: registry.Table) -> None:
    for name in STATED_PF:
        layout = registry.plan(grid(table, name), table)
        mims   = [d.bbox.grown(-600) for d in layout.devices]
        for number, first in enumerate(mims):
            for second in mims[number + 1:]:
                assert gap(first, second) >= 600


# ----------------------------------------------------------------------------
# Plates and the dummy ring
# ----------------------------------------------------------------------------

def gap(first: Rect, second: Rect) -> float:
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


@pytest.mark.parametrize("name", sorted(STATED_PF))
def test_plates_cover_every_active_unit(table: registry.Table, name: str) -> None:
    layout = registry.plan(grid(table, name), table)
    units  = active(layout)
    plus, minus = pin(layout, "PLUS"), pin(layout, "MINUS")

    assert {p.name: p.layer for p in layout.pins if p.name != "VSS"} == {"PLUS": "TopMetal1", "MINUS": "Metal5"}
    assert minus == bounding([unit.bbox for unit in units])
    for unit in units:
        width, length = unit.bbox.width - 1200, unit.bbox.height - 1200
        assert plus.contains(cmim_top_plate(width, length).moved(unit.x, unit.y))


def test_dummy_rings_clear_the_active_plates(table: registry.Table) -> None:
    layout = registry.plan(grid(table, "cmim_array_cs"), table)
    plus, minus, vss = pin(layout, "PLUS"), pin(layout, "MINUS"), pin(layout, "VSS")
    top_ring    = [s.rect for s in layout.shapes if s.layer == "TopMetal1" and s.rect != plus]
    bottom_ring = [s.rect for s in layout.shapes if s.layer == "Metal5" and s.rect != minus]

    assert len(top_ring) == len(bottom_ring) == 4
    assert vss in bottom_ring
    assert min(gap(plus, side) for side in top_ring) >= 1640
    assert min(gap(minus, side) for side in bottom_ring) >= 600
    assert any(s.layer == "TopVia1" for s in layout.shapes)


# ----------------------------------------------------------------------------
# TopMetal1 plate of the PCell
# ----------------------------------------------------------------------------

# Spans drawn by the kit's cmim PCell for one side, in nm.
PROBED_SPANS = [
    (1140,  -60,  1200),
    (8110,  275,  7835),
    (9085,  130,  8950),
    (10000, -40,  10040),
    (31570, 35,   31535),
    (33280, 260,  33020),
    (70000, 350,  69650),
]


@pytest.mark.parametrize("side, low, high", PROBED_SPANS)
def test_plate_span_matches_the_probed_pcell(side: int, low: int, high: int) -> None:
    assert plate_span(side) == (low, high)


def test_shortest_plated_side_holds_two_vmim_columns() -> None:
    assert shortest_plated_side() == 2400
    assert plate_span(2400)[1] - plate_span(2400)[0] >= 1640
    assert plate_span(2395)[1] - plate_span(2395)[0] < 1640


# ----------------------------------------------------------------------------
# Limits of the drawing
# ----------------------------------------------------------------------------

def limit_row(rows: Rows, changes: dict[str, Any]) -> CmimArray:
    """The CDET row with changes, its capacitance set to what the units give."""
    row = dict(rows["cmim_array_cdet"], **changes)
    probe = CmimArray.from_table(dict(row, capacitance="1 pF"))
    row["capacitance"] = f"{probe.drawn_pf():.6g} pF"
    cell = CmimArray.from_table(row)
    cell.validate({})
    return cell


LIMITS = [
    # field          inside     past        other fields
    ("unit_width",   "2.4 um",  "2.395 um", {"columns": 1, "rows": 2}),
    ("unit_length",  "2.4 um",  "2.395 um", {"columns": 2, "rows": 1}),
    ("unit_width",   "2.4 um",  "2.395 um", {"dummy_ring": 1}),
    ("unit_length",  "2.4 um",  "2.395 um", {"dummy_ring": 1}),
    ("unit_width",   "9.085 um", "9.083 um", {}),
    ("unit_length",  "9.085 um", "9.087 um", {}),
]


@pytest.mark.parametrize("field, inside, past, other", LIMITS)
def test_drawing_limit_inside(rows: Rows, field: str, inside: str, past: str, other: dict[str, Any]) -> None:
    layout = plan(limit_row(rows, {field: inside, **other}))
    assert len(layout.devices) > 0


@pytest.mark.parametrize("field, inside, past, other", LIMITS)
def test_drawing_limit_past(rows: Rows, field: str, inside: str, past: str, other: dict[str, Any]) -> None:
    cell = limit_row(rows, {field: past, **other})
    with pytest.raises(ParameterError) as error:
        plan(cell)
    assert error.value.field == field


@pytest.mark.parametrize("width", ["1.14 um", "2.395 um"])
def test_narrow_units_draw_when_the_plate_spans_two_columns(rows: Rows, width: str) -> None:
    cell = limit_row(rows, {"unit_width": width, "columns": 2, "rows": 2})
    assert len(plan(cell).devices) == 4


# One side of the ring at a time is one nm short, then all four just clear.
PLATE = Rect(10000, 10000, 20000, 20000)


def ring_around(left: int, bottom: int, right: int, top: int) -> list[Rect]:
    hole  = Rect(PLATE.left - left, PLATE.bottom - bottom, PLATE.right + right, PLATE.top + top)
    outer = hole.grown(2000)
    return [Rect(outer.left, outer.bottom, outer.right, hole.bottom),
            Rect(outer.left, hole.top, outer.right, outer.top),
            Rect(outer.left, hole.bottom, hole.left, hole.top),
            Rect(hole.right, hole.bottom, outer.right, hole.top)]


@pytest.mark.parametrize("spaces, fails", [
    ((1639, 1640, 1640, 1640), True),
    ((1640, 1639, 1640, 1640), True),
    ((1640, 1640, 1639, 1640), True),
    ((1640, 1640, 1640, 1639), True),
    ((1640, 1640, 1640, 1640), False),
    ((5000, 1640, 1640, 9000), False),
])
def test_check_ring_space_at_the_topmetal1_space(table: registry.Table, spaces: tuple[int, int, int, int],
                                                 fails: bool) -> None:
    cell  = grid(table, "cmim_array_cs")
    sides = ring_around(*spaces)
    if fails:
        with pytest.raises(ParameterError):
            check_ring_space(cell, "TopMetal1", PLATE, sides, 1640)
    else:
        check_ring_space(cell, "TopMetal1", PLATE, sides, 1640)


def test_check_ring_space_refuses_a_plate_over_the_ring(table: registry.Table) -> None:
    cell  = grid(table, "cmim_array_cs")
    sides = ring_around(-500, 1640, 1640, 1640)
    with pytest.raises(ParameterError):
        check_ring_space(cell, "Metal5", PLATE, sides, 600)


def test_check_ring_space_refuses_a_broken_ring(table: registry.Table) -> None:
    cell = grid(table, "cmim_array_cs")
    with pytest.raises(ValueError):
        check_ring_space(cell, "Metal5", PLATE, ring_around(600, 600, 600, 600)[:3], 600)

