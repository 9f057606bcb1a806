# ============================================================================
# mos_mirror.py  layout plan of the MOS mirror, pair and single device
# ============================================================================

from __future__ import annotations

from typing import Dict, List, Tuple

from gavbias.cells.mos_mirror import PCELLS, MosGroup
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
# Heights are from the top of the row's Activ unless named otherwise.

DEVICE_GAP     = 1000     # Activ to Activ along the row
BAR_BOTTOM     = 100      # gate poly bar joining the fingers
BAR_TOP        = 520
BAR_CONT       = 360      # centre of the contacts on the bar
POLY_OVER_CONT = 70
STRAP_BOTTOM   = 200      # Metal1 over the bar, clear of the contact columns
RAIL_TOP       = -180     # from the bottom of the row's Activ
RAIL_HEIGHT    = 540
VIA_PAD        = rules.VIA1_SIZE + 2 * rules.METAL_OVER_VIA
DRAIN_PAD      = 310      # keeps the Metal1 area rule on a 0.3 um finger
BUS_WIDTH      = 600
BUS_SPACE      = 400
RING_WIDTH     = 600
RING_SPACE     = 1000
DUMMY          = "DUMMY"


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell: MosGroup) -> Plan:
    """One row of unit PCells with a dummy at each end. Every drain, source
    and gate rises on a Metal2 strap across a stack of Metal3 buses over the
    row, one bus a net. Sources on the body and the dummies fall on Metal1 to
    a rail strip under the row, and a ring ties the body."""
    check(cell)
    layout = Plan(cell.name)
    length = nm(cell.unit_length)
    width  = nm(cell.unit_width)
    pcell  = PCELLS[cell.polarity]
    body   = cell.body()

    ends  = [DUMMY] * cell.dummies
    roles = ends + cell.order() + ends

    # devices, left to right
    fingers = [cell.dummy_fingers() if role == DUMMY else cell.unit_fingers for role in roles]
    activs: List[Rect] = []
    bars:   List[Rect] = []
    x = 0
    for count in fingers:
        params  = {key: (int(value) if key == "ng" else value) for key, value in cell.device_params(count)}
        activ   = activ_box(length, width, count).moved(x, 0)
        outline = mos_bbox(cell.polarity, length, width, count).moved(x, 0)
        layout.devices.append(Device(pcell, params, x, 0, outline))
        activs.append(activ)
        bars.append(gate_bar(layout, activ))
        x = activ.right + DEVICE_GAP

    # bus stack centred on the row
    nets   = cell.buses()
    height = len(nets) * BUS_WIDTH + (len(nets) - 1) * BUS_SPACE
    bottom = width // 2 - height // 2
    bottom -= bottom % GRID
    bands  = {net: (bottom + number * (BUS_WIDTH + BUS_SPACE), bottom + number * (BUS_WIDTH + BUS_SPACE) + BUS_WIDTH)
              for number, net in enumerate(nets)}
    stack  = (bottom, bottom + height)

    # contact columns, gate straps and their drops
    straps: List[Tuple[str, Rect]] = []
    for column, role in enumerate(roles):
        activ   = activs[column]
        stripes = [stripe.moved(activ.left, 0) for stripe in mos_stripes(length, width, fingers[column])]
        if role == DUMMY:
            for stripe in stripes:
                layout.add("Metal1", Rect(stripe.left, RAIL_TOP, stripe.right, width + STRAP_BOTTOM))
            continue

        drain, _, source = cell.terminals(role)
        for number, stripe in enumerate(stripes):
            net = source if number % 2 == 0 else drain
            if net == body:
                layout.add("Metal1", Rect(stripe.left, RAIL_TOP, stripe.right, stripe.top))
            else:
                straps.append((net, terminal_strap(layout, stripe, stack)))

    for gap, (gate, columns) in gate_gaps(cell, roles).items():
        straps.append((gate, gate_drop(layout, activs, gap, columns, width, stack)))

    # buses over the straps, a Via2 where a strap meets its own
    span = (min(strap.left for _, strap in straps), max(strap.right for _, strap in straps))
    buses = {net: Rect(span[0], low, span[1], high) for net, (low, high) in bands.items()}
    for net, strap in straps:
        bus = buses[net]
        via2_column(layout, Rect(strap.left, bus.bottom, strap.right, bus.top))
    for bus in buses.values():
        layout.add("Metal3", bus)

    # rail strip under the row
    row_left, row_right = activs[0].left, activs[-1].right
    rail = Rect(row_left, RAIL_TOP - RAIL_HEIGHT, row_right, RAIL_TOP)
    layout.add("Metal1", rail)

    # pmos implant over every device and gate bar
    if cell.polarity == "pmos":
        layout.add("pSD", bounding([device.bbox for device in layout.devices] + bars))

    # body ring, joined by the rail strip
    inner = layout.bbox().grown(RING_SPACE)
    ring  = tie_ring(layout, inner, RING_WIDTH, p_type=cell.polarity == "nmos")
    outer = inner.grown(RING_WIDTH)
    layout.add("Metal1", Rect(outer.left, rail.bottom, outer.right, rail.top))
    if cell.polarity == "pmos":
        layout.add("NWell", outer.grown(rules.NWELL_OVER_NTAP))

    layout.pins += [Pin(net, "Metal3", bus) for net, bus in buses.items()]
    layout.pins.append(Pin(body, "Metal1", ring))
    return layout.normalised()


# ----------------------------------------------------------------------------
# Gates and terminals
# ----------------------------------------------------------------------------

def gate_bar(layout: Plan, activ: Rect) -> Rect:
    """Poly bar over the Activ's top edge, contacted and strapped on Metal1,
    joining every finger of the device."""
    bar = Rect(activ.left, activ.top + BAR_BOTTOM, activ.right, activ.top + BAR_TOP)
    layout.add("GatPoly", bar)
    for cut in cut_row(bar.left + POLY_OVER_CONT, bar.right - POLY_OVER_CONT, activ.top + BAR_CONT,
                       rules.CONT_SIZE, rules.CONT_SPACE):
        layout.add("Cont", cut)
    layout.add("Metal1", Rect(bar.left, activ.top + STRAP_BOTTOM, bar.right, bar.top))
    return bar


def gate_gaps(cell: MosGroup, roles: List[str]) -> Dict[int, Tuple[str, List[int]]]:
    """The gap that carries each unit's gate, by the number of the column to
    its right, with its net and the columns it serves. A unit takes the gap
    towards the row's centre where the unit across it has the same gate, and
    shares the strap there, and else the gap away from the centre. The drops
    then lie mirror-symmetric, and no unit's gate sits beside the other
    device's drain where the order allows."""
    active = [column for column, role in enumerate(roles) if role != DUMMY]
    middle = (active[0] + active[-1]) / 2
    gates  = {column: cell.terminals(roles[column])[1] for column in active}

    gaps: Dict[int, Tuple[str, List[int]]] = {}
    for column in active:
        gate = gates[column]
        left, right = column, column + 1
        if column < middle:
            inward, outward = right, left
        elif column > middle:
            inward, outward = left, right
        elif gates.get(column + 1) == gate and gates.get(column - 1) != gate:
            inward, outward = right, left
        else:
            inward, outward = left, right
        neighbour = column + 1 if inward == right else column - 1
        gap = inward if gates.get(neighbour) == gate else outward
        net, served = gaps.setdefault(gap, (gate, []))
        if net != gate:
            raise ValueError(f"{cell.name}: gates {net} and {gate} would share the gap before column {gap}")
        served.append(column)
    return gaps


def gate_drop(layout: Plan, activs: List[Rect], gap: int, columns: List[int], width: int,
              stack: Tuple[int, int]) -> Rect:
    """The gate straps of the served units carried into one gap, a Via1 pad
    in its middle and a Metal2 strap from there across the bus stack."""
    centre = (activs[gap - 1].right + activs[gap].left) // 2
    centre -= centre % GRID
    pad    = Rect(centre - VIA_PAD // 2, width + STRAP_BOTTOM, centre + VIA_PAD // 2, width + BAR_TOP)
    strap  = Rect(pad.left, min(pad.bottom, stack[0]), pad.right, max(pad.top, stack[1]))
    for column in columns:
        activ = activs[column]
        layout.add("Metal1", Rect(min(pad.left, activ.left), pad.bottom, max(pad.right, activ.right), pad.top))
    layout.add("Metal2", strap)
    via1_column(layout, pad)
    return strap


def terminal_strap(layout: Plan, stripe: Rect, stack: Tuple[int, int]) -> Rect:
    """Widened Metal1 with a Via1 column, and a Metal2 strap across the whole
    stack, so that terminals of different nets differ only in their Via2."""
    centre = (stripe.left + stripe.right) // 2
    pad    = Rect(centre - DRAIN_PAD // 2, stripe.bottom, centre + DRAIN_PAD // 2, stripe.top)
    strap  = Rect(centre - VIA_PAD // 2, min(pad.bottom, stack[0]), centre + VIA_PAD // 2, max(pad.top, stack[1]))
    layout.add("Metal1", pad)
    layout.add("Metal2", strap)
    via1_column(layout, pad)
    return strap


# ----------------------------------------------------------------------------
# Limits of the drawing
# ----------------------------------------------------------------------------

def check(cell: MosGroup) -> None:
    """The PCell draws from w and l as given, so both must lie on the grid."""
    for field, value in (("unit_width", cell.unit_width), ("unit_length", cell.unit_length)):
        if not on_grid(value):
            raise ParameterError(cell.name, field, f"{value:g} um", f"a length in steps of {GRID} nm")
