# ============================================================================
# guard_ring.py  layout plan of the guard ring around its array
# ============================================================================

from __future__ import annotations

from gavbias.cells.guard_ring import GuardRing
from gavbias.draw import rules
from gavbias.draw.plan import Child, Pin, Plan, Rect, nm
from gavbias.draw.wiring import ring_sides, tie_ring
from gavbias.errors import ParameterError

STRAP_WIDTH    = 2000
EDGE_TOLERANCE = 100


def plan(cell: GuardRing, enclosed: Plan) -> Plan:
    """The enclosed cell at the origin, a ptap ring and an NWell ring with
    ntap contacts around it, and a Metal1 strap joining the two VSS rings."""
    layout = Plan(cell.name)
    outline = enclosed.bbox()
    layout.children.append(Child(enclosed.cell, 0, 0, outline))

    ptap_inner = outline.grown(nm(cell.inner_space))
    vss = tie_ring(layout, ptap_inner, nm(cell.ptap_width), p_type=True)

    well_inner = ptap_inner.grown(nm(cell.ptap_width) + nm(cell.well_space))
    ntap_inner = well_inner.grown(rules.NWELL_OVER_NTAP)
    vdd = tie_ring(layout, ntap_inner, nm(cell.ntap_width), p_type=False)
    for side in ring_sides(well_inner, nm(cell.ntap_width) + 2 * rules.NWELL_OVER_NTAP):
        layout.add("NWell", side)

    inner_vss = [pin.rect for pin in enclosed.pins if pin.name == "VSS" and pin.layer == "Metal1"]
    if len(inner_vss) != 1 or inner_vss[0].bottom - outline.bottom > EDGE_TOLERANCE:
        raise ParameterError(cell.name, "around", cell.around, "a cell with one Metal1 VSS pin on its lower edge")
    centre = inner_vss[0].centre
    layout.add("Metal1", Rect(centre[0] - STRAP_WIDTH // 2, vss.top, centre[0] + STRAP_WIDTH // 2, centre[1]))

    layout.pins += [pin for pin in enclosed.pins if pin.name != "VSS"]
    layout.pins += [Pin("VSS", "Metal1", vss), Pin("VDD", "Metal1", vdd)]
    return layout.normalised()
