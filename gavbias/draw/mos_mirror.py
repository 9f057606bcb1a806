# ============================================================================
# mos_mirror.py  layout plan of the common-centroid MOS mirror
# ============================================================================

from __future__ import annotations

from typing import List

from gavbias.cells.mos_mirror import PCELLS, MosMirror, ports
from gavbias.draw import rules
from gavbias.draw.plan import GRID, Device, Pin, Plan, Rect, bounding, nm, on_grid
from gavbias.draw.wiring import cut_row, tie_ring, via1_column, via2_column
from gavbias.errors import ParameterError


# ----------------------------------------------------------------------------
# nmos and pmos PCell outline, relative to its origin
# ----------------------------------------------------------------------------
# The Activ starts at the origin and is one finger width tall. Each finger
# adds its gate length and two gate-to-contact spaces to the row of contact
# columns. The pmos PCell adds an NWell 310 nm around its Activ.

CONTACT_COLUMN   = 300      # Activ of one source or drain column
GATE_TO_COLUMN   = 40
STRIPE_INSET     = 70       # Metal1 of a column, from the column's left edge
STRIPE_WIDTH     = 160
GATE_END         = 180      # gate poly past the Activ, above and below
PMOS_WELL        = 310


def finger_pitch(length: int) -> int:
    return length + CONTACT_COLUMN + 2 * GATE_TO_COLUMN


def activ_box(length: int, width: int, fingers: int) -> Rect:
    return Rect(0, 0, fingers * finger_pitch(length) + CONTACT_COLUMN, width)


def mos_bbox(polarity: str, length: int, width: int, fingers: int) -> Rect:
    activ = activ_box(length, width, fingers)
    if polarity == "pmos":
        return activ.grown(PMOS_WELL)
    return Rect(activ.left, -GATE_END, activ.right, width + GATE_END)


def mos_stripes(length: int, width: int, fingers: int) -> List[Rect]:
    """Metal1 of each contact column, left to right; even ones are sources."""
    pitch = finger_pitch(length)
    return [Rect(column * pitch + STRIPE_INSET, 0, column * pitch + STRIPE_INSET + STRIPE_WIDTH, width)
            for column in range(fingers + 1)]


# ----------------------------------------------------------------------------
# Drawing values
# ----------------------------------------------------------------------------
# Heights are from the top of each device's Activ unless named otherwise.

DEVICE_GAP     = 1000     # Activ to Activ along a row
BAR_BOTTOM     = 100      # gate poly bar joining the fingers
BAR_TOP        = 520
BAR_CONT       = 360      # centre of the contacts on the bar
POLY_OVER_CONT = 70
STRAP_BOTTOM   = 200      # Metal1 over the bar, clear of the contact columns
POLY_SPACE     = 220      # gate end of one row to the bar of the next
ROW_GAP        = BAR_TOP + POLY_SPACE + GATE_END
RAIL_TOP       = -180     # from the bottom of the active row's Activ
VIA_PAD        = rules.VIA1_SIZE + 2 * rules.METAL_OVER_VIA
DRAIN_PAD      = 310      # keeps the Metal1 area rule on a 0.3 um finger
BUS_WIDTH      = 800
BUS_SPACE      = 400
RING_WIDTH     = 600
RING_SPACE     = 1000
DUMMY          = "DUMMY"


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell: MosMirror) -> Plan:
    """Three rows of unit PCells at one pitch: a dummy row, the active row
    with end dummies and a dummy row. Drains rise on Metal2 to the IN and
    OUT buses on Metal3 over the active row, sources fall on Metal1 to the
    rail strip under it, and a ring ties the body to the rail."""
    check(cell)
    layout  = Plan(cell.name)
    length  = nm(cell.unit_length)
    width   = nm(cell.unit_width)
    fingers = cell.unit_fingers
    pcell   = PCELLS[cell.polarity]
    params  = {key: (int(value) if key == "ng" else value) for key, value in cell.device_params()}
    activ   = activ_box(length, width, fingers)
    outline = mos_bbox(cell.polarity, length, width, fingers)
    stripes = mos_stripes(length, width, fingers)
    pitch   = activ.width + DEVICE_GAP

    ends    = [DUMMY] * cell.dummies
    roles   = ends + cell.order() + ends
    dummies = [DUMMY] * len(roles)
    lower_y = -(width + ROW_GAP)
    upper_y = width + ROW_GAP
    bars: List[Rect] = []

    # devices, bottom row first
    for y, row in ((lower_y, dummies), (0, roles), (upper_y, dummies)):
        for column, role in enumerate(row):
            x = column * pitch
            layout.devices.append(Device(pcell, dict(params), x, y, outline.moved(x, y)))
            bars.append(gate_bar(layout, activ.moved(x, y), strap=role == DUMMY))

    # buses centred on the active row, OUT below IN
    lefts   = [column * pitch for column in range(len(roles))]
    active  = [column for column, role in enumerate(roles) if role != DUMMY]
    bottom  = width // 2 - BUS_WIDTH - BUS_SPACE // 2
    bottom -= bottom % GRID
    out_bus = Rect(lefts[active[0]], bottom, lefts[active[-1]] + activ.width, bottom + BUS_WIDTH)
    in_bus  = out_bus.moved(0, BUS_WIDTH + BUS_SPACE)

    # contact columns of every row
    for y in (lower_y, upper_y):
        for x in lefts:
            for stripe in stripes:
                layout.add("Metal1", Rect(stripe.left + x, y, stripe.right + x, y + width + STRAP_BOTTOM))
    for column, role in enumerate(roles):
        x = lefts[column]
        for number, placed in enumerate(stripe.moved(x, 0) for stripe in stripes):
            if role == DUMMY:
                layout.add("Metal1", Rect(placed.left, RAIL_TOP, placed.right, width + STRAP_BOTTOM))
            elif number % 2 == 0:
                layout.add("Metal1", Rect(placed.left, RAIL_TOP, placed.right, placed.top))
            else:
                drain(layout, placed, in_bus if role == "IN" else out_bus, in_bus.union(out_bus))

    # gate strap of the active units and its drops to the IN bus
    layout.add("Metal1", Rect(lefts[active[0]], width + STRAP_BOTTOM,
                              lefts[active[-1]] + activ.width, width + BAR_TOP))
    for column in active[:-1]:
        centre = lefts[column] + activ.width + DEVICE_GAP // 2
        centre -= centre % GRID
        drop = Rect(centre - VIA_PAD // 2, in_bus.bottom, centre + VIA_PAD // 2, width + BAR_TOP)
        pad  = Rect(drop.left, in_bus.bottom, drop.right, in_bus.top)
        layout.add("Metal1", drop)
        layout.add("Metal2", pad)
        via1_column(layout, Rect(drop.left, drop.bottom, drop.right, min(drop.top, pad.top)))
        via2_column(layout, pad)
    layout.add("Metal3", in_bus)
    layout.add("Metal3", out_bus)

    # rail strips under the active row and over the upper dummies
    # The lower dummies' gate straps lie inside the first one.
    row_left  = lefts[0]
    row_right = lefts[-1] + activ.width
    rails = [Rect(row_left, lower_y + width + STRAP_BOTTOM, row_right, RAIL_TOP),
             Rect(row_left, upper_y + width + STRAP_BOTTOM, row_right, upper_y + width + BAR_TOP)]
    for rail in rails:
        layout.add("Metal1", rail)

    # pmos implant over every device and gate bar
    if cell.polarity == "pmos":
        layout.add("pSD", bounding([device.bbox for device in layout.devices] + bars))

    # body ring, joined by both rail strips
    inner = layout.bbox().grown(RING_SPACE)
    body  = tie_ring(layout, inner, RING_WIDTH, p_type=cell.polarity == "nmos")
    outer = inner.grown(RING_WIDTH)
    for rail in rails:
        layout.add("Metal1", Rect(outer.left, rail.bottom, outer.right, rail.top))
    if cell.polarity == "pmos":
        layout.add("NWell", outer.grown(rules.NWELL_OVER_NTAP))

    in_name, out_name, rail_name = ports(cell)
    layout.pins += [Pin(in_name, "Metal3", in_bus), Pin(out_name, "Metal3", out_bus),
                    Pin(rail_name, "Metal1", body)]
    return layout.normalised()


# ----------------------------------------------------------------------------
# Gates and drains
# ----------------------------------------------------------------------------

def gate_bar(layout: Plan, activ: Rect, strap: bool) -> Rect:
    """Poly bar over the Activ's top edge, contacted, joining every finger;
    a dummy gets its own Metal1 strap, the active units share one."""
    bar = Rect(activ.left, activ.top + BAR_BOTTOM, activ.right, activ.top + BAR_TOP)
    layout.add("GatPoly", bar)
    for cut in cut_row(bar.left + POLY_OVER_CONT, bar.right - POLY_OVER_CONT, activ.top + BAR_CONT,
                       rules.CONT_SIZE, rules.CONT_SPACE):
        layout.add("Cont", cut)
    if strap:
        layout.add("Metal1", Rect(bar.left, activ.top + STRAP_BOTTOM, bar.right, bar.top))
    return bar


def drain(layout: Plan, stripe: Rect, bus: Rect, buses: Rect) -> None:
    """Widened Metal1 with a Via1 column, and a Metal2 strap across both
    buses, so that IN and OUT drains differ only in their Via2."""
    centre = (stripe.left + stripe.right) // 2
    pad    = Rect(centre - DRAIN_PAD // 2, stripe.bottom, centre + DRAIN_PAD // 2, stripe.top)
    strap  = Rect(centre - VIA_PAD // 2, min(pad.bottom, buses.bottom), centre + VIA_PAD // 2,
                  max(pad.top, buses.top))
    layout.add("Metal1", pad)
    layout.add("Metal2", strap)
    via1_column(layout, pad)
    via2_column(layout, Rect(strap.left, bus.bottom, strap.right, bus.top))


# ----------------------------------------------------------------------------
# Limits of the drawing
# ----------------------------------------------------------------------------

def check(cell: MosMirror) -> None:
    """The PCell draws from w and l as given, so both must lie on the grid."""
    for field, value in (("unit_width", cell.unit_width), ("unit_length", cell.unit_length)):
        if not on_grid(value):
            raise ParameterError(cell.name, field, f"{value:g} um", f"a length in steps of {GRID} nm")
