# ============================================================================
# wiring.py  contact rows, via rows and tie rings
# ============================================================================

from __future__ import annotations

from typing import List

from gavbias.draw.plan import Plan, Rect
from gavbias.draw.rules import (ACTIV_OVER_CONT, CONT_SIZE, CONT_SPACE, METAL_OVER_VIA,
                                PSD_OVER_ACTIV, VIA1_SIZE, VIA1_SPACE, VIA2_SIZE, VIA2_SPACE,
                                VIA3_SIZE, VIA3_SPACE, VIA_ARRAY_SPACE)

VIA_CUTS = {
    "Via1": (VIA1_SIZE, VIA1_SPACE),
    "Via2": (VIA2_SIZE, VIA2_SPACE),
    "Via3": (VIA3_SIZE, VIA3_SPACE),
}


# ----------------------------------------------------------------------------
# Cut rows
# ----------------------------------------------------------------------------

def cut_row(left: int, right: int, centre_y: int, size: int, space: int) -> List[Rect]:
    """Square cuts along x, centred in [left, right]."""
    count = (right - left + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a cut between {left} and {right}")
    used  = count * size + (count - 1) * space
    start = left + (right - left - used) // 2
    start -= start % 5
    low   = centre_y - size // 2
    low  -= low % 5
    return [Rect(start + i * (size + space), low, start + i * (size + space) + size, low + size)
            for i in range(count)]


def cut_column(bottom: int, top: int, centre_x: int, size: int, space: int) -> List[Rect]:
    return [Rect(r.bottom, r.left, r.top, r.right) for r in cut_row(bottom, top, centre_x, size, space)]


def via_row(plan: Plan, layer: str, size: int, space: int, left: int, right: int, centre_y: int) -> None:
    """Via cuts between two metals over [left, right], margins kept."""
    for cut in cut_row(left + METAL_OVER_VIA, right - METAL_OVER_VIA, centre_y, size, space):
        plan.add(layer, cut)


def via1_row(plan: Plan, left: int, right: int, centre_y: int) -> None:
    via_row(plan, "Via1", VIA1_SIZE, VIA1_SPACE, left, right, centre_y)


def via2_row(plan: Plan, left: int, right: int, centre_y: int) -> None:
    via_row(plan, "Via2", VIA2_SIZE, VIA2_SPACE, left, right, centre_y)


def via_column(plan: Plan, layer: str, size: int, space: int, pad: Rect) -> None:
    """One column of via cuts up the middle of pad, margins kept."""
    centre = (pad.left + pad.right) // 2
    for cut in cut_column(pad.bottom + METAL_OVER_VIA, pad.top - METAL_OVER_VIA, centre, size, space):
        plan.add(layer, cut)


def via_array(plan: Plan, layer: str, area: Rect) -> int:
    """Rows of cuts filling area, margins kept; returns the number of cuts.
    More than three rows stand at the wider array space between rows."""
    size, space = VIA_CUTS[layer]
    bottom = area.bottom + METAL_OVER_VIA
    top    = area.top - METAL_OVER_VIA
    gap    = space
    rows   = (top - bottom + gap) // (size + gap)
    if rows > 3:
        gap  = VIA_ARRAY_SPACE
        rows = (top - bottom + gap) // (size + gap)
    if rows < 1:
        raise ValueError(f"no room for a {layer} row between {area.bottom} and {area.top}")

    used  = rows * size + (rows - 1) * gap
    start = bottom + (top - bottom - used) // 2
    cuts  = 0
    for row in range(rows):
        centre = start + row * (size + gap) + size // 2
        for cut in cut_row(area.left + METAL_OVER_VIA, area.right - METAL_OVER_VIA, centre, size, space):
            plan.add(layer, cut)
            cuts += 1
    return cuts


def via1_column(plan: Plan, pad: Rect) -> None:
    via_column(plan, "Via1", VIA1_SIZE, VIA1_SPACE, pad)


def via2_column(plan: Plan, pad: Rect) -> None:
    via_column(plan, "Via2", VIA2_SIZE, VIA2_SPACE, pad)


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def ring_sides(inner: Rect, width: int) -> List[Rect]:
    """Four sides of a closed ring of the given width around inner."""
    outer = inner.grown(width)
    return [
        Rect(outer.left,  outer.bottom, outer.right, inner.bottom),
        Rect(outer.left,  inner.top,    outer.right, outer.top),
        Rect(outer.left,  inner.bottom, inner.left,  inner.top),
        Rect(inner.right, inner.bottom, outer.right, inner.top),
    ]


def tie_ring(plan: Plan, inner: Rect, width: int, p_type: bool) -> Rect:
    """A contacted Activ ring with Metal1 over it; returns its bottom side."""
    sides = ring_sides(inner, width)
    for side in sides:
        plan.add("Activ", side)
        plan.add("Metal1", side)
        if p_type:
            plan.add("pSD", side.grown(PSD_OVER_ACTIV))

    middle = width // 2
    margin = ACTIV_OVER_CONT + CONT_SPACE
    bottom, top, left, right = sides
    for side in (bottom, top):
        centre = side.bottom + middle
        for cut in cut_row(side.left + ACTIV_OVER_CONT, side.right - ACTIV_OVER_CONT,
                           centre, CONT_SIZE, CONT_SPACE):
            plan.add("Cont", cut)
    for side in (left, right):
        centre = side.left + middle
        for cut in cut_column(side.bottom + margin, side.top - margin, centre, CONT_SIZE, CONT_SPACE):
            plan.add("Cont", cut)
    return bottom
