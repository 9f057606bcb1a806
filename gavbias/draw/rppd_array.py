# ============================================================================
# rppd_array.py  layout plan of the matched rppd resistor row
# ============================================================================

from __future__ import annotations

import dataclasses
from typing import Dict, List, Optional, Tuple

from gavbias.cells.rppd_array import RppdArray, stage_nodes
from gavbias.draw import rules
from gavbias.draw.plan import GRID, nm, on_grid, Device, ParamValue, Pin, Plan, Rect
from gavbias.draw.wiring import cut_column, tie_ring, via1_row
from gavbias.errors import ParameterError


# ----------------------------------------------------------------------------
# Spacing of the row and its tracks, in nm
# ----------------------------------------------------------------------------

UNIT_SPACE           = rules.DEVICE_SPACE     # between neighbouring PCell outlines
TRACK_WIDTH          = 2000                   # Metal2, one above and one below the row for each resistor
TRACK_WIDTH_PER_UNIT = 1000                   # of the widest parallel stage, where more than TRACK_WIDTH
TRACK_SPACE          = rules.WIRE_SPACE       # between tracks, and from the row outline to the first

# Via1 arrays of more than 3 by 3 cuts need 0.29 um between cuts in one
# direction (V1.b1). The rows keep 0.3 um, the cuts along a row the usual 0.22 um.
VIA1_ROW_SPACE       = 300


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell: RppdArray) -> Plan:
    """One row of equal units with end dummies, each resistor wired on its own
    Metal2 track above and below the row, inside a ptap ring on VSS."""
    check_unit_width(cell)
    layout = Plan(cell.name)

    width   = nm(cell.unit_width)
    length  = nm(cell.unit_length())
    outline = rules.rppd_bbox(width, length)
    pitch   = outline.width + UNIT_SPACE

    params: Dict[str, ParamValue] = {"w": f"{cell.unit_width:g}u", "l": f"{cell.unit_length():g}u", "b": 0}

    # units and end dummies
    spare: List[Optional[str]] = [None] * cell.dummies
    row = [*spare, *cell.order(), *spare]
    for position in range(len(row)):
        x = position * pitch
        layout.devices.append(Device("rppd", dict(params), x, 0, outline.moved(x, 0)))

    def lower(position: int) -> Rect:
        return rules.rppd_lower_terminal(width, length).moved(position * pitch, 0)

    def upper(position: int) -> Rect:
        return rules.rppd_upper_terminal(width, length).moved(position * pitch, 0)

    # terminals of each chain node, the leftmost units forming stage 1
    nodes: Dict[Tuple[str, int], List[Rect]] = {}
    for name, chain in cell.resistors.stages:
        units = [position for position, owner in enumerate(row) if owner == name]
        first = 0
        for stage, count in enumerate(chain, start=1):
            for position in units[first:first + count]:
                nodes.setdefault((name, stage - 1), []).append(lower(position) if stage % 2 else upper(position))
                nodes.setdefault((name, stage), []).append(upper(position) if stage % 2 else lower(position))
            first += count

    # tracks of each resistor, the first named nearest the row
    above: Dict[str, Tuple[int, int]] = {}
    below: Dict[str, Tuple[int, int]] = {}
    offset = TRACK_SPACE
    for name, chain in cell.resistors.stages:
        track = track_width(chain)
        above[name] = (outline.top + offset, outline.top + offset + track)
        below[name] = (outline.bottom - offset - track, outline.bottom - offset)
        offset += track + TRACK_SPACE

    # Metal1 stubs out to the track, a Metal2 segment along it
    segments: Dict[Tuple[str, int], Rect] = {}
    for (name, index), terminals in nodes.items():
        on_top      = index % 2 == 1
        bottom, top = above[name] if on_top else below[name]
        for terminal in terminals:
            if on_top:
                layout.add("Metal1", Rect(terminal.left, terminal.bottom, terminal.right, top))
            else:
                layout.add("Metal1", Rect(terminal.left, bottom, terminal.right, terminal.top))
            via1_grid(layout, Rect(terminal.left, bottom, terminal.right, top))
        segment = Rect(min(t.left for t in terminals), bottom, max(t.right for t in terminals), top)
        layout.add("Metal2", segment)
        segments[(name, index)] = segment

    # substrate ring
    inner = layout.bbox().grown(nm(cell.ring_space))
    ring  = nm(cell.ring_width)
    vss   = tie_ring(layout, inner, ring, p_type=True)

    # dummy terminals straight out to the ring
    for position, owner in enumerate(row):
        if owner is not None:
            continue
        top_terminal, bottom_terminal = upper(position), lower(position)
        layout.add("Metal1", Rect(top_terminal.left, top_terminal.bottom, top_terminal.right, inner.top + ring))
        layout.add("Metal1", Rect(bottom_terminal.left, inner.bottom - ring, bottom_terminal.right,
                                  bottom_terminal.top))

    # ports
    for name, chain in cell.resistors.stages:
        ends = stage_nodes(name, len(chain))
        layout.pins += [Pin(ends[0], "Metal2", segments[(name, 0)]),
                        Pin(ends[-1], "Metal2", segments[(name, len(chain))])]
    layout.pins.append(Pin("VSS", "Metal1", vss))
    return layout.normalised()


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

def track_width(chain: Tuple[int, ...]) -> int:
    """Wider Metal2 for a resistor with a wide parallel stage, whose segments
    carry the current of several units."""
    return max(TRACK_WIDTH, TRACK_WIDTH_PER_UNIT * max(chain))


def via1_grid(layout: Plan, area: Rect) -> None:
    """Via1 cuts over the whole crossing of a stub and its track."""
    rows = cut_column(area.bottom + rules.METAL_OVER_VIA, area.top - rules.METAL_OVER_VIA,
                      area.centre[0], rules.VIA1_SIZE, VIA1_ROW_SPACE)
    for row in rows:
        via1_row(layout, area.left, area.right, row.centre[1])


# ----------------------------------------------------------------------------
# Limits of the drawing
# ----------------------------------------------------------------------------

def check_unit_width(cell: RppdArray) -> None:
    """The PCell draws its body and contacts from w as given, so a width off
    the 5 nm grid leaves the unit's edges off the grid."""
    if not on_grid(cell.unit_width):
        limits = next(f.metadata for f in dataclasses.fields(cell) if f.name == "unit_width")
        raise ParameterError(cell.name, "unit_width", f"{cell.unit_width:g} um",
                             f"{limits['low']:g} um to {limits['high']:g} um in steps of {GRID} nm")
