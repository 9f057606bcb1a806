# ============================================================================
# npn_core.py  layout plan of the centred npn13G2 reference core
# ============================================================================

from __future__ import annotations

from dataclasses import dataclass
from typing import Dict, List, Tuple

from gavbias.cells.npn_array import CORE_SIDE, NpnCore, core_ports
from gavbias.draw import rules
from gavbias.draw.npn_array import bus_width, npn_device, require_cuts, require_width
from gavbias.draw.plan import GRID, nm, Pin, Plan, Rect
from gavbias.draw.wiring import tie_ring, via_array

BAND_WIDTH = 600      # least width of a band or link, room for one via row
BAND_GAP   = 600      # outline to band, band to band, array to link

# Both devices' collector and base bands lie on Metal2, the collector links
# on the left and the base links on the right. The emitters rise to Metal3.
BAND_METAL    = "Metal2"
EMITTER_METAL = "Metal3"

Key = Tuple[int, int]          # device and row of a band


@dataclass(frozen=True)
class Unit:
    device:    int
    row:       int
    collector: Rect
    base:      Rect
    emitter:   Rect


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell: NpnCore) -> Plan:
    """Three rows of three npn13G2 units at one pitch each way. Above each
    row lie its collector bands and below it its base bands, the second
    device's nearest, so that the first device's stubs cross them on Metal1
    to reach bands of their own. The emitters rise to a Metal3 band over
    each row, and a ptap ring closes around the whole core."""
    layout = Plan(cell.name)
    order  = cell.order()
    npn    = rules.npn_bbox(cell.emitters)
    finger = float(cell.finger_current)
    rows   = [order[row * CORE_SIDE:(row + 1) * CORE_SIDE] for row in range(CORE_SIDE)]

    # band widths, each collector band sized for the units it gathers
    collector_width: Dict[Key, int] = {}
    base_width:      Dict[Key, int] = {}
    for row, owners in enumerate(rows):
        for device in set(owners):
            collector_width[device, row] = bus_width(finger * owners.count(device), BAND_METAL, BAND_WIDTH)
            base_width[device, row]      = BAND_WIDTH

    # one row pitch, wide enough for the fuller of the two gaps
    between = max(stack(collector_width, row) + stack(base_width, row + 1) + BAND_GAP
                  for row in range(CORE_SIDE - 1))
    row_pitch    = npn.height + between
    column_pitch = npn.width

    # units
    units: List[Unit] = []
    for index, device in enumerate(order):
        row, column = divmod(index, CORE_SIDE)
        x = column * column_pitch - npn.left
        y = row * row_pitch - npn.bottom
        layout.devices.append(npn_device(cell.emitters, x, y))
        units.append(Unit(device, row,
                          rules.npn_collector(cell.emitters).moved(x, y),
                          rules.npn_base(cell.emitters).moved(x, y),
                          rules.npn_emitter(cell.emitters).moved(x, y)))
    require_width(cell, "collector stub", units[0].collector.width, 1, "Metal1")
    require_width(cell, "emitter strip", units[0].emitter.width, 1, "Metal2")

    # bands, the second device's nearest to its row
    collector_bands: Dict[Key, Tuple[int, int]] = {}
    base_bands:      Dict[Key, Tuple[int, int]] = {}
    for row in range(CORE_SIDE):
        edge = row * row_pitch + npn.height + BAND_GAP
        for device in sorted({d for d, r in collector_width if r == row}, reverse=True):
            collector_bands[device, row] = (edge, edge + collector_width[device, row])
            edge += collector_width[device, row] + BAND_GAP
        edge = row * row_pitch - BAND_GAP
        for device in sorted({d for d, r in base_width if r == row}, reverse=True):
            base_bands[device, row] = (edge - base_width[device, row], edge)
            edge -= base_width[device, row] + BAND_GAP

    # collector stubs up to their bands
    for unit in units:
        bottom, top = collector_bands[unit.device, unit.row]
        layout.add("Metal1", Rect(unit.collector.left, unit.collector.bottom, unit.collector.right, top))
        cuts = via_array(layout, "Via1", Rect(unit.collector.left, bottom, unit.collector.right, top))
        require_cuts(cell, "collector stub", cuts, 1, "Via1")

    # base stubs down to their bands
    for unit in units:
        bottom, top = base_bands[unit.device, unit.row]
        layout.add("Metal1", Rect(unit.base.left, bottom, unit.base.right, unit.base.top))
        via_array(layout, "Via1", Rect(unit.base.left, bottom, unit.base.right, top))

    # emitters up to Metal3
    for unit in units:
        require_cuts(cell, "emitter", via_array(layout, "Via2", unit.emitter), 1, "Via2")

    # links beside the array, collectors on the left, emitters and bases on the right
    array_right    = CORE_SIDE * column_pitch
    collector_link = bus_width(finger * order.count(1), BAND_METAL, BAND_WIDTH)
    emitter_link   = bus_width(finger * len(order), EMITTER_METAL, BAND_WIDTH)
    collector_left = -BAND_GAP - collector_link
    emitter_left   = array_right + BAND_GAP
    base_left      = emitter_left + emitter_link + BAND_GAP
    base_right     = base_left + BAND_WIDTH

    pins: List[Pin] = []
    names = core_ports(cell)
    for device in (0, 1):
        owned = [unit for unit in units if unit.device == device]
        collector_rects: List[Rect] = []
        base_rects:      List[Rect] = []
        for row in sorted({unit.row for unit in owned}):
            in_row = [unit for unit in owned if unit.row == row]
            bottom, top = collector_bands[device, row]
            left  = collector_left if device == 1 else min(unit.collector.left for unit in in_row)
            right = max(unit.collector.right for unit in in_row)
            collector_rects.append(Rect(left, bottom, right, top))
            require_width(cell, "collector band", top - bottom, len(in_row), BAND_METAL)
            bottom, top = base_bands[device, row]
            left  = min(unit.base.left for unit in in_row)
            right = base_right if device == 1 else max(unit.base.right for unit in in_row)
            base_rects.append(Rect(left, bottom, right, top))
        for rect in collector_rects + base_rects:
            layout.add(BAND_METAL, rect)

        # the centre unit's bands carry its pins, the others join at the links
        if device == 0:
            if len(collector_rects) != 1:
                raise ValueError(f"{cell.name}: the first device spans more than one row, which needs links")
            pins += [Pin(names[0], BAND_METAL, collector_rects[0]), Pin(names[1], BAND_METAL, base_rects[0])]
            continue

        collector = Rect(collector_left, min(rect.bottom for rect in collector_rects),
                         collector_left + collector_link, max(rect.top for rect in collector_rects))
        base = Rect(base_left, min(rect.bottom for rect in base_rects),
                    base_right, max(rect.top for rect in base_rects))
        require_width(cell, "collector link", collector.width, order.count(1), BAND_METAL)
        layout.add(BAND_METAL, collector)
        layout.add(BAND_METAL, base)
        pins += [Pin(names[2], BAND_METAL, collector), Pin(names[3], BAND_METAL, base)]

    # emitter bands over each row, joined by the link
    strip   = units[0].emitter
    height  = max(strip.height, bus_width(finger * CORE_SIDE, EMITTER_METAL, 0))
    grow    = snapped((height - strip.height + 1) // 2)
    bands: List[Rect] = []
    for row in range(CORE_SIDE):
        in_row = [unit for unit in units if unit.row == row]
        band = Rect(min(unit.emitter.left for unit in in_row), in_row[0].emitter.bottom - grow,
                    emitter_left + emitter_link, in_row[0].emitter.top + grow)
        require_width(cell, "emitter band", band.height, CORE_SIDE, EMITTER_METAL)
        layout.add(EMITTER_METAL, band)
        bands.append(band)
    emitter = Rect(emitter_left, bands[0].bottom, emitter_left + emitter_link, bands[-1].top)
    require_width(cell, "emitter link", emitter.width, len(order), EMITTER_METAL)
    layout.add(EMITTER_METAL, emitter)

    # substrate ring
    inner = layout.bbox().grown(nm(cell.ring_space))
    vss   = tie_ring(layout, inner, nm(cell.ring_width), p_type=True)

    layout.pins += pins + [Pin("E", EMITTER_METAL, emitter), Pin("VSS", "Metal1", vss)]
    return layout.normalised()


# ----------------------------------------------------------------------------
# Band stacks
# ----------------------------------------------------------------------------

def stack(widths: Dict[Key, int], row: int) -> int:
    """Height that the bands of one row take beside it, each with the gap before it."""
    return sum(width + BAND_GAP for (_, owner), width in widths.items() if owner == row)


def snapped(value: int) -> int:
    """value rounded up to the drawing grid."""
    return value + -value % GRID
