# ============================================================================
# npn_array.py  layout plan of the npn13G2 finger array
# ============================================================================

from __future__ import annotations

from typing import List, Tuple

from gavbias.cells.npn_array import NpnArray
from gavbias.draw import rules
from gavbias.draw.plan import nm, Device, Pin, Plan, Rect
from gavbias.draw.wiring import tie_ring, via1_row
from gavbias.errors import ParameterError
from gavbias.kit import NPN_EMITTER_LENGTH, NPN_EMITTER_WIDTH

DROP_WIDTH     = 1500     # Metal2 from each emitter to its ballast
DROP_MIN_WIDTH = 300
BUS_GAP        = 600      # from a device outline to a bus


def plan(cell: NpnArray) -> Plan:
    """Fingers in one row, Metal1 collector bus above and base bus below,
    ballasts stacked in columns under groups of fingers, Metal2 emitter bus
    at the bottom, all inside a ptap ring."""
    layout = Plan(cell.name)
    count  = cell.fingers
    npn    = rules.npn_bbox(cell.emitters)
    pitch  = npn.width

    # fingers
    origins: List[Tuple[int, int]] = []
    for finger in range(count):
        x = finger * pitch - npn.left
        origins.append((x, 0))
        layout.devices.append(Device(
            "npn13G2", {"Nx": cell.emitters, "le": NPN_EMITTER_LENGTH, "we": NPN_EMITTER_WIDTH},
            x, 0, npn.moved(x, 0)))

    # collector and base buses
    collectors = [rules.npn_collector(cell.emitters).moved(x, y) for x, y in origins]
    bases      = [rules.npn_base(cell.emitters).moved(x, y) for x, y in origins]
    c_bus = Rect(collectors[0].left, npn.top + BUS_GAP, collectors[-1].right, npn.top + BUS_GAP + rules.BUS_WIDTH)
    b_bus = Rect(bases[0].left, npn.bottom - BUS_GAP - rules.BUS_WIDTH, bases[-1].right, npn.bottom - BUS_GAP)
    for collector in collectors:
        layout.add("Metal1", Rect(collector.left, collector.bottom, collector.right, c_bus.bottom))
    for base in bases:
        layout.add("Metal1", Rect(base.left, b_bus.top, base.right, base.top))
    layout.add("Metal1", c_bus)
    layout.add("Metal1", b_bus)

    # ballast columns under groups of fingers
    width  = nm(cell.ballast_width)
    length = nm(cell.ballast_length())
    outline = rules.rppd_bbox(width, length)
    group     = min(count, -(-(outline.width + rules.DEVICE_SPACE) // pitch))
    row_pitch = outline.height + rules.DEVICE_SPACE
    first_top = b_bus.bottom - BUS_GAP

    # one stacked row per finger of a group
    emitter_bus_top    = first_top - group * row_pitch + rules.DEVICE_SPACE - BUS_GAP
    emitter_bus_bottom = emitter_bus_top - rules.BUS_WIDTH
    columns: List[Tuple[int, int, int]] = []       # left, right, top of each Metal2 column

    for finger in range(count):
        column, row = divmod(finger, group)
        members  = min(group, count - column * group)
        centre   = (column * group * pitch) + members * pitch // 2
        x        = centre - width // 2
        x       -= x % 5
        y        = first_top - row * row_pitch - outline.top
        layout.devices.append(Device(
            "rppd", {"w": f"{cell.ballast_width:g}u", "l": f"{cell.ballast_length():g}u", "b": 0},
            x, y, outline.moved(x, y)))

        upper = rules.rppd_upper_terminal(width, length).moved(x, y)
        lower = rules.rppd_lower_terminal(width, length).moved(x, y)
        strip = rules.npn_emitter(cell.emitters).moved(*origins[finger])
        left, right = drop_span(cell, strip, upper)

        # emitter down to the upper terminal, lower terminal down to the bus
        upper_via = upper.centre[1]
        lower_via = lower.centre[1]
        via_half  = rules.VIA1_SIZE // 2 + rules.METAL_OVER_VIA
        layout.add("Metal2", Rect(left, upper_via - via_half, right, strip.top))
        layout.add("Metal2", Rect(left, emitter_bus_bottom, right, lower_via + via_half))
        via1_row(layout, left, right, upper_via)
        via1_row(layout, left, right, lower_via)
        columns.append((left, right, strip.top))

    check_columns(cell, columns)
    lefts  = [left for left, _, _ in columns]
    rights = [right for _, right, _ in columns]
    emitter_bus = Rect(min(lefts), emitter_bus_bottom, max(rights), emitter_bus_top)
    layout.add("Metal2", emitter_bus)

    # substrate ring
    inner = layout.bbox().grown(nm(cell.ring_space))
    vss   = tie_ring(layout, inner, nm(cell.ring_width), p_type=True)

    layout.pins += [
        Pin("C",   "Metal1", c_bus),
        Pin("B",   "Metal1", b_bus),
        Pin("E",   "Metal2", emitter_bus),
        Pin("VSS", "Metal1", vss),
    ]
    return layout.normalised()


# ----------------------------------------------------------------------------
# Emitter columns
# ----------------------------------------------------------------------------

def drop_span(cell: NpnArray, strip: Rect, terminal: Rect) -> Tuple[int, int]:
    """Metal2 column that lands on both the emitter strip and the ballast terminal."""
    low  = max(strip.left, terminal.left)
    high = min(strip.right, terminal.right)
    width = min(DROP_WIDTH, high - low)
    width -= width % 10
    if width < DROP_MIN_WIDTH:
        raise ParameterError(cell.name, "ballast_width", f"{cell.ballast_width:g} um",
                             "a width whose ballast terminal reaches the emitter of its finger")
    centre = min(max(strip.centre[0], low + width // 2), high - width // 2)
    left   = centre - width // 2
    left  -= left % 5
    return left, left + width


def check_columns(cell: NpnArray, columns: List[Tuple[int, int, int]]) -> None:
    """Columns run the full height of the ballast stack, so any two must keep the wire space."""
    ordered = sorted(columns)
    for (_, right, _), (left, _, _) in zip(ordered, ordered[1:]):
        if left - right < rules.WIRE_SPACE:
            raise ParameterError(cell.name, "ballast_width", f"{cell.ballast_width:g} um",
                                 "a width that keeps the emitter columns apart")
