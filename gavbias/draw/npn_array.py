# ============================================================================
# npn_array.py  layout plan of the npn13G2 finger array
# ============================================================================

from __future__ import annotations

from typing import Dict, List, Tuple

from gavbias.cells.npn_array import NpnArray, ports
from gavbias.draw import rules
from gavbias.draw.plan import nm, Device, Pin, Plan, Rect
from gavbias.draw.wiring import tie_ring, via1_row, via2_row
from gavbias.errors import ParameterError
from gavbias.kit import NPN_EMITTER_LENGTH, NPN_EMITTER_WIDTH

DROP_WIDTH     = 1500     # Metal2 from each emitter to its ballast
DROP_MIN_WIDTH = 300
BUS_GAP        = 600      # from a device outline to a bus, and between buses
VIA_PAD_WIDTH  = rules.VIA1_SIZE + 2 * rules.METAL_OVER_VIA
VIA_INSET      = 300      # from a bus edge to the via cut centre

# The first device's buses are the outer Metal1 ones. The second device's lie
# between them and the fingers, on the metals below.
COLLECTOR_METALS = ("Metal1", "Metal2")
BASE_METALS      = ("Metal1", "Metal3")

Span = Tuple[int, int, int]      # left, right and top of a Metal2 column
Band = Tuple[int, int]           # bottom and top of a bus


def plan(cell: NpnArray) -> Plan:
    """Fingers in one row with collector buses above and base buses below,
    ballasts stacked in columns under groups of fingers, Metal2 emitter bus
    at the bottom, all inside a ptap ring."""
    layout = Plan(cell.name)
    order  = cell.order()
    count  = len(order)
    npn    = rules.npn_bbox(cell.emitters)
    pitch  = npn.width

    # fingers
    origins: List[Tuple[int, int]] = []
    for position in range(count):
        x = position * pitch - npn.left
        origins.append((x, 0))
        layout.devices.append(Device(
            "npn13G2", {"Nx": cell.emitters, "le": NPN_EMITTER_LENGTH, "we": NPN_EMITTER_WIDTH},
            x, 0, npn.moved(x, 0)))

    collectors = [rules.npn_collector(cell.emitters).moved(x, y) for x, y in origins]
    bases      = [rules.npn_base(cell.emitters).moved(x, y) for x, y in origins]

    # bus bands, the nearest to the fingers first
    bands = range(cell.devices)
    step  = rules.BUS_WIDTH + BUS_GAP
    above: List[Band] = [(npn.top + BUS_GAP + k * step, npn.top + BUS_GAP + k * step + rules.BUS_WIDTH)
                         for k in bands]
    below: List[Band] = [(npn.bottom - BUS_GAP - k * step - rules.BUS_WIDTH, npn.bottom - BUS_GAP - k * step)
                         for k in bands]
    collector_band = {device: above[cell.devices - 1 - device] for device in bands}
    base_band      = {device: below[cell.devices - 1 - device] for device in bands}

    # ballast columns under groups of fingers
    width   = nm(cell.ballast_width)
    length  = nm(cell.ballast_length())
    strips  = cell.ballast_strips
    outline = rules.rppd_bbox(width, length)
    group     = min(count, -(-(outline.width + rules.DEVICE_SPACE) // pitch))
    row_pitch = outline.height + rules.DEVICE_SPACE
    first_top = below[-1][0] - BUS_GAP

    # one stacked row per strip of each finger of a group
    emitter_bus_top    = first_top - group * strips * row_pitch + rules.DEVICE_SPACE - BUS_GAP
    emitter_bus_bottom = emitter_bus_top - rules.BUS_WIDTH
    columns: Dict[int, List[Span]] = {}

    for position in range(count):
        column, row = divmod(position, group)
        members  = min(group, count - column * group)
        centre   = (column * group * pitch) + members * pitch // 2
        x        = centre - width // 2
        x       -= x % 5

        terminals: List[Tuple[Rect, Rect]] = []
        for strip in range(strips):
            y = first_top - (row * strips + strip) * row_pitch - outline.top
            layout.devices.append(Device(
                "rppd", {"w": f"{cell.ballast_width:g}u", "l": f"{cell.ballast_length():g}u", "b": 0},
                x, y, outline.moved(x, y)))
            terminals.append((rules.rppd_upper_terminal(width, length).moved(x, y),
                              rules.rppd_lower_terminal(width, length).moved(x, y)))

        # emitter down to each upper terminal, each lower terminal down to the bus
        emitter  = rules.npn_emitter(cell.emitters).moved(*origins[position])
        spans    = drop_spans(cell, emitter, terminals[0][0], strips)
        via_half = rules.VIA1_SIZE // 2 + rules.METAL_OVER_VIA
        for (left, right), (upper, lower) in zip(spans, terminals):
            upper_via = upper.centre[1]
            lower_via = lower.centre[1]
            layout.add("Metal2", Rect(left, upper_via - via_half, right, emitter.top))
            layout.add("Metal2", Rect(left, emitter_bus_bottom, right, lower_via + via_half))
            via1_row(layout, left, right, upper_via)
            via1_row(layout, left, right, lower_via)
        columns[position] = [(left, right, emitter.top) for left, right in spans]

    # collector stubs up to their buses
    for position, device in enumerate(order):
        collector = collectors[position]
        bottom, top = collector_band[device]
        if device == 0:
            layout.add("Metal1", Rect(collector.left, collector.bottom, collector.right, bottom))
        else:
            layout.add("Metal1", Rect(collector.left, collector.bottom, collector.right, top))
            via1_row(layout, collector.left, collector.right, (bottom + top) // 2)

    # base stubs, the inner ones through a via pad
    pads: List[Span] = []
    pad_rights: Dict[int, int] = {}
    for position, device in enumerate(order):
        base = bases[position]
        bottom, top = base_band[device]
        if device == 0:
            layout.add("Metal1", Rect(base.left, top, base.right, base.top))
            continue
        left = max(right for _, right, _ in columns[position]) + rules.WIRE_SPACE
        left += -left % 5
        pad  = Rect(left, bottom, left + VIA_PAD_WIDTH, top)
        layout.add("Metal1", Rect(base.left, bottom, base.right, base.top))
        layout.add("Metal1", Rect(base.left, bottom, max(base.right, pad.right), top))
        layout.add("Metal2", pad)
        via1_row(layout, pad.left, pad.right, bottom + VIA_INSET)
        via2_row(layout, pad.left, pad.right, top - VIA_INSET)
        pads.append((pad.left, pad.right, top))
        pad_rights[position] = pad.right

    every_column = [span for spans in columns.values() for span in spans]
    check_columns(cell, every_column + pads)
    check_base_jogs(cell, bases, pad_rights)

    # buses
    pins: List[Pin] = []
    names = ports(cell)
    for device in bands:
        owned   = [position for position, owner in enumerate(order) if owner == device]
        b_right = max([bases[owned[-1]].right] + [pad_rights[p] for p in owned if p in pad_rights])
        c_bus   = Rect(collectors[owned[0]].left, collector_band[device][0],
                       collectors[owned[-1]].right, collector_band[device][1])
        b_bus   = Rect(bases[owned[0]].left, base_band[device][0], b_right, base_band[device][1])
        layout.add(COLLECTOR_METALS[device], c_bus)
        layout.add(BASE_METALS[device], b_bus)
        pins += [Pin(names[2 * device], COLLECTOR_METALS[device], c_bus),
                 Pin(names[2 * device + 1], BASE_METALS[device], b_bus)]

    lefts  = [left for left, _, _ in every_column]
    rights = [right for _, right, _ in every_column]
    emitter_bus = Rect(min(lefts), emitter_bus_bottom, max(rights), emitter_bus_top)
    layout.add("Metal2", emitter_bus)

    # substrate ring
    inner = layout.bbox().grown(nm(cell.ring_space))
    vss   = tie_ring(layout, inner, nm(cell.ring_width), p_type=True)

    layout.pins += pins + [Pin("E", "Metal2", emitter_bus), Pin("VSS", "Metal1", vss)]
    return layout.normalised()


# ----------------------------------------------------------------------------
# Emitter columns
# ----------------------------------------------------------------------------

def drop_spans(cell: NpnArray, strip: Rect, terminal: Rect, count: int) -> List[Tuple[int, int]]:
    """Metal2 columns, one for each ballast strip, that land on both the
    emitter strip and the ballast terminal."""
    low   = max(strip.left, terminal.left)
    high  = min(strip.right, terminal.right)
    width = min(DROP_WIDTH, (high - low - (count - 1) * rules.WIRE_SPACE) // count)
    width -= width % 10
    if width < DROP_MIN_WIDTH:
        raise ParameterError(cell.name, "ballast_width", f"{cell.ballast_width:g} um",
                             "a width whose ballast terminal reaches the emitter of its finger")

    total  = count * width + (count - 1) * rules.WIRE_SPACE
    centre = min(max(strip.centre[0], low + total // 2), high - total // 2)
    left   = centre - total // 2
    left  -= left % 5
    return [(left + k * (width + rules.WIRE_SPACE), left + k * (width + rules.WIRE_SPACE) + width)
            for k in range(count)]


def check_columns(cell: NpnArray, columns: List[Span]) -> None:
    """Columns run the full height of the ballast stack, so any two must keep the wire space."""
    ordered = sorted(columns)
    for (_, right, _), (left, _, _) in zip(ordered, ordered[1:]):
        if left - right < rules.WIRE_SPACE:
            raise ParameterError(cell.name, "ballast_width", f"{cell.ballast_width:g} um",
                                 "a width that keeps the emitter columns apart")


def check_base_jogs(cell: NpnArray, bases: List[Rect], pad_rights: Dict[int, int]) -> None:
    """A jog to a via pad must stay clear of the next finger's base stub."""
    for position, right in pad_rights.items():
        if position + 1 < len(bases) and bases[position + 1].left - right < rules.WIRE_SPACE:
            raise ParameterError(cell.name, "emitters", cell.emitters,
                                 "a finger pitch with room for the base via of the second device")
