# ============================================================================
# cmim_array.py  layout plan of the cap_cmim unit grid
# ============================================================================

from __future__ import annotations

from typing import List, Tuple

from gavbias.cells.cmim_array import CmimArray, ports
from gavbias.draw.plan import GRID, nm, on_grid, Device, Pin, Plan, Rect, bounding
from gavbias.draw.wiring import cut_column, cut_row
from gavbias.errors import ParameterError


# ----------------------------------------------------------------------------
# cmim PCell, in nm from its origin at the lower left MIM corner
# ----------------------------------------------------------------------------

METAL5_OVER_MIM     = 600      # MIM.c, the bottom plate
MIM_OVER_VMIM       = 360      # MIM.d
VMIM_SIZE           = 420
VMIM_SPACE          = 840      # the PCell's own spacing, wider than TV1.b
TOPMETAL1_OVER_VMIM = 420      # TV1.d

# ----------------------------------------------------------------------------
# Rule values from the SG13G2 layout rules
# ----------------------------------------------------------------------------

MIM_SPACE              = 600   # MIM.b
METAL5_WIDE_SPACE      = 600   # M5.f, plates wider than 10 um
TOPMETAL1_MIN_WIDTH    = 1640  # TM1.a
TOPMETAL1_SPACE        = 1640  # TM1.b
TOPVIA1_SIZE           = 420   # TV1.a
TOPVIA1_SPACE          = 420   # TV1.b
TOPMETAL1_OVER_TOPVIA1 = 420   # TV1.d

# Units without a dummy ring sit at the MIM space, under one TopMetal1 plate
# and over one Metal5 plate. With the ring the gap also holds the space
# between the MINUS and VSS bottom plates, and the dummy rows get it as well
# so that every unit sees the same neighbours.
PLAIN_GAP = MIM_SPACE
RING_GAP  = 2 * METAL5_OVER_MIM + METAL5_WIDE_SPACE


def cmim_bbox(width: int, length: int) -> Rect:
    return Rect(-METAL5_OVER_MIM, -METAL5_OVER_MIM, width + METAL5_OVER_MIM, length + METAL5_OVER_MIM)


def cmim_top_plate(width: int, length: int) -> Rect:
    left, right = plate_span(width)
    bottom, top = plate_span(length)
    return Rect(left, bottom, right, top)


def plate_span(side: int) -> Tuple[int, int]:
    """TopMetal1 along one side. The PCell fits as many Vmim cuts as the side
    holds, centres them with the offset floored to the grid, and encloses
    only the cuts, so the plate may end inside the MIM or just past it."""
    pitch  = VMIM_SIZE + VMIM_SPACE
    cuts   = (side - 2 * MIM_OVER_VMIM + VMIM_SPACE) // pitch
    used   = cuts * pitch - VMIM_SPACE + 2 * MIM_OVER_VMIM
    offset = (side - used) // 2
    offset -= offset % GRID
    low    = offset + MIM_OVER_VMIM - TOPMETAL1_OVER_VMIM
    return low, low + cuts * pitch - VMIM_SPACE + 2 * TOPMETAL1_OVER_VMIM


def shortest_plated_side() -> int:
    """Least side whose TopMetal1 plate meets TM1.a on its own."""
    pitch = VMIM_SIZE + VMIM_SPACE
    cuts  = -(-(TOPMETAL1_MIN_WIDTH - 2 * TOPMETAL1_OVER_VMIM + VMIM_SPACE) // pitch)
    return cuts * pitch - VMIM_SPACE + 2 * MIM_OVER_VMIM


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell: CmimArray) -> Plan:
    """Units in rows at one pitch, top plates joined by one TopMetal1 plate and
    bottom plates by one Metal5 plate. A dummy ring has its own TopMetal1 and
    Metal5 rings, tied together by TopVia1 rows in the gaps between dummies."""
    check_grid(cell)
    check_plate_widths(cell)
    layout = Plan(cell.name)

    width  = nm(cell.unit_width)
    length = nm(cell.unit_length)
    gap    = unit_gap(cell)
    params = {"w": f"{cell.unit_width:g}u", "l": f"{cell.unit_length:g}u"}
    ring   = 1 if cell.dummy_ring else 0

    plate   = cmim_top_plate(width, length)
    outline = cmim_bbox(width, length)

    def origin(column: int, row: int) -> Tuple[int, int]:
        return column * (width + gap), row * (length + gap)

    # active units, then the dummies around them
    active  = [(column, row) for row in range(ring, ring + cell.rows)
               for column in range(ring, ring + cell.columns)]
    every   = [(column, row) for row in range(cell.rows + 2 * ring)
               for column in range(cell.columns + 2 * ring)]
    dummies = [position for position in every if position not in active]
    for position in active + dummies:
        x, y = origin(*position)
        layout.devices.append(Device("cmim", dict(params), x, y, outline.moved(x, y)))

    # PLUS and MINUS plates over the active units
    plus    = bounding([plate.moved(*origin(*p)) for p in active])
    minus   = bounding([outline.moved(*origin(*p)) for p in active])
    layout.add("TopMetal1", plus)
    layout.add("Metal5", minus)
    names = ports(cell)
    layout.pins += [Pin(names[0], "TopMetal1", plus), Pin(names[1], "Metal5", minus)]
    if not ring:
        return layout.normalised()

    # dummy plate rings, the holes bounded by the corner dummies
    first = origin(0, 0)
    last  = origin(cell.columns + 1, cell.rows + 1)
    top_sides    = frame(bounding([plate.moved(*origin(*p)) for p in dummies]),
                         between(plate.moved(*first), plate.moved(*last)))
    bottom_sides = frame(bounding([outline.moved(*origin(*p)) for p in dummies]),
                         between(outline.moved(*first), outline.moved(*last)))
    for side in top_sides:
        layout.add("TopMetal1", side)
    for side in bottom_sides:
        layout.add("Metal5", side)
    check_ring_space(cell, "TopMetal1", plus, top_sides, TOPMETAL1_SPACE)
    check_ring_space(cell, "Metal5", minus, bottom_sides, METAL5_WIDE_SPACE)

    # TopVia1 rows in the gaps along the ring
    for column, row in dummies:
        x, y = origin(column, row)
        if (column + 1, row) in dummies:
            centre = x + width + gap // 2
            for cut in cut_column(y + plate.bottom + TOPMETAL1_OVER_TOPVIA1, y + plate.top - TOPMETAL1_OVER_TOPVIA1,
                                  centre, TOPVIA1_SIZE, TOPVIA1_SPACE):
                layout.add("TopVia1", cut)
        if (column, row + 1) in dummies:
            centre = y + length + gap // 2
            for cut in cut_row(x + plate.left + TOPMETAL1_OVER_TOPVIA1, x + plate.right - TOPMETAL1_OVER_TOPVIA1,
                               centre, TOPVIA1_SIZE, TOPVIA1_SPACE):
                layout.add("TopVia1", cut)

    layout.pins.append(Pin(names[2], "Metal5", bottom_sides[0]))
    return layout.normalised()


def unit_gap(cell: CmimArray) -> int:
    """MIM to MIM, the same across the whole grid."""
    return RING_GAP if cell.dummy_ring else PLAIN_GAP


def frame(outer: Rect, hole: Rect) -> List[Rect]:
    """Bottom, top, left and right sides of outer with hole cut out."""
    return [
        Rect(outer.left, outer.bottom, outer.right, hole.bottom),
        Rect(outer.left, hole.top, outer.right, outer.top),
        Rect(outer.left, hole.bottom, hole.left, hole.top),
        Rect(hole.right, hole.bottom, outer.right, hole.top),
    ]


def between(lower_left: Rect, upper_right: Rect) -> Rect:
    return Rect(lower_left.right, lower_left.top, upper_right.left, upper_right.bottom)


# ----------------------------------------------------------------------------
# Limits of the drawing
# ----------------------------------------------------------------------------

def check_grid(cell: CmimArray) -> None:
    """The PCell draws the MIM from w and l as given, so a side off the 5 nm
    grid leaves the outline off the grid of the plan."""
    for field, value in (("unit_width", cell.unit_width), ("unit_length", cell.unit_length)):
        if not on_grid(value):
            raise ParameterError(cell.name, field, f"{value:g} um", f"a side in steps of {GRID} nm")


def check_plate_widths(cell: CmimArray) -> None:
    """One unit's TopMetal1 plate stands alone across the array when the grid
    is one unit wide or long, and always in the dummy ring."""
    shortest = shortest_plated_side()
    for field, value, count in (("unit_width", cell.unit_width, cell.columns),
                                ("unit_length", cell.unit_length, cell.rows)):
        if (count == 1 or cell.dummy_ring) and nm(value) < shortest:
            where = "with a dummy ring" if cell.dummy_ring else "in a single row or column"
            raise ParameterError(cell.name, field, f"{value:g} um",
                                 f"at least {shortest / 1000:g} um {where}, whose TopMetal1 plate "
                                 f"meets the {TOPMETAL1_MIN_WIDTH / 1000:g} um minimum width")


def check_ring_space(cell: CmimArray, metal: str, plate: Rect, sides: List[Rect], space: int) -> None:
    """The active plate must clear the inner edges of its dummy ring."""
    bottom, top, left, right = sides
    least = min(plate.bottom - bottom.top, top.bottom - plate.top,
                plate.left - left.right, right.left - plate.right)
    if least < space:
        raise ParameterError(cell.name, "dummy_ring", cell.dummy_ring,
                             f"0, as the {metal} plates would lie {least} nm from the dummy ring, "
                             f"less than {space} nm")
