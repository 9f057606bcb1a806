# ============================================================================
# npn_array.py  layout plan of the npn13G2 finger array
# ============================================================================

from __future__ import annotations

from dataclasses import dataclass
from typing import Dict, List, Tuple

from gavbias import kit
from gavbias.cells.npn_array import NpnArray, NpnCore, ports
from gavbias.draw import rules
from gavbias.draw.plan import nm, Device, Pin, Plan, Rect
from gavbias.draw.wiring import tie_ring, via1_row, via2_row, via_array
from gavbias.errors import ParameterError

BUS_GAP            = 600      # from a device outline to a bus, and between buses
VIA_PAD_WIDTH      = rules.VIA1_SIZE + 2 * rules.METAL_OVER_VIA
VIA_INSET          = 300      # from a bus edge to the via cut centre
SPINE_HEIGHT       = 1500
SPINE_CLEARANCE    = 400      # from the spine to a strap's Via2, past the via array's reach
TERMINAL_CLEARANCE = 170      # from a terminal to the strap's other Via1, margin included

# The first device's buses are the outer Metal1 ones. The second device's lie
# between them and the fingers, on the metals below.
COLLECTOR_METALS = ("Metal1", "Metal2")
BASE_METALS      = ("Metal1", "Metal3")
PLATE_METAL      = "Metal4"

Span = Tuple[int, int, int]      # left, right and top of a Metal2 column
Band = Tuple[int, int]           # bottom and top of a bus


@dataclass(frozen=True)
class Strap:
    """Metal2 along one ballast terminal, or along two facing terminals of one net."""

    emitter:   bool              # on the finger's side of the ballast, else on E
    rect:      Rect
    terminals: Tuple[Rect, ...]


def plan(cell: NpnArray) -> Plan:
    """Fingers in one row with collector buses above and base buses below.
    Under each finger its ballast strips stand side by side, turned so that
    their terminals run down the strip. The emitter drops onto a Metal2 comb
    over the finger's terminals, the E terminals rise to a Metal4 plate, and
    a ptap ring closes around the whole array."""
    layout = Plan(cell.name)
    order  = cell.order()
    count  = len(order)
    npn    = rules.npn_bbox(cell.emitters)
    pitch  = npn.width
    finger = float(cell.finger_current)

    # fingers, with the emitter pads joined on Metal1
    origins: List[Tuple[int, int]] = []
    for position in range(count):
        x = position * pitch - npn.left
        origins.append((x, 0))
        layout.devices.append(npn_device(cell.emitters, x, 0))

    collectors = [rules.npn_collector(cell.emitters).moved(x, y) for x, y in origins]
    bases      = [rules.npn_base(cell.emitters).moved(x, y) for x, y in origins]
    emitters   = [rules.npn_emitter(cell.emitters).moved(x, y) for x, y in origins]
    for (x, _), emitter in zip(origins, emitters):
        layout.add("Metal1", emitter)
        for left, right in rules.npn_emitter_gaps(cell.emitters):
            via_array(layout, "Via1", Rect(x + left, emitter.bottom, x + right, emitter.top))
    require_width(cell, "collector stub", collectors[0].width, 1, "Metal1")
    require_width(cell, "emitter drop", emitters[0].width, 1, "Metal2")

    # bus bands, the nearest to the fingers first; a collector bus carries its whole device
    bands = range(cell.devices)
    above: Dict[int, Band] = {}
    edge = npn.top + BUS_GAP
    for device in reversed(bands):
        width = bus_width(finger * cell.fingers, COLLECTOR_METALS[device])
        above[device] = (edge, edge + width)
        edge += width + BUS_GAP
    step  = rules.BUS_WIDTH + BUS_GAP
    below: List[Band] = [(npn.bottom - BUS_GAP - k * step - rules.BUS_WIDTH, npn.bottom - BUS_GAP - k * step)
                         for k in bands]
    base_band = {device: below[cell.devices - 1 - device] for device in bands}

    # ballast strips under each finger, the comb's spine above them
    width   = nm(cell.ballast_width)
    length  = nm(cell.ballast_length())
    outline = rules.rppd_bbox(width, length).turned()
    upper, lower = rules.rppd_terminals(width, length, turned=True)
    spine_top    = below[-1][0] - BUS_GAP
    spine_bottom = spine_top - max(SPINE_HEIGHT, bus_width(finger, "Metal2", 0))
    strip_y      = spine_bottom - rules.WIRE_SPACE - upper.top
    strip_pitch  = outline.width + rules.DEVICE_SPACE
    group_width  = cell.ballast_strips * strip_pitch - rules.DEVICE_SPACE
    if length > rules.turned_length_max(pitch, cell.ballast_strips):
        raise ParameterError(cell.name, "ballast", f"{cell.ballast:g} ohm",
                             f"strips short enough that {cell.ballast_strips} fit under a finger of {pitch} nm")

    # outer straps reach out to the wire space from the next finger's
    reach = (pitch - group_width + 2 * (outline.right - lower.right) - rules.WIRE_SPACE) // 2
    reach -= reach % 5

    straps: List[Strap] = []
    spines: List[Rect] = []
    for position, emitter in enumerate(emitters):
        first = emitter.centre[0] - group_width // 2 - outline.left
        first -= first % 5
        terminals: List[Tuple[bool, Rect]] = []
        for number in range(cell.ballast_strips):
            x = first + number * strip_pitch
            layout.devices.append(Device(
                "rppd", {"w": f"{cell.ballast_width:g}u", "l": f"{cell.ballast_length():g}u", "b": 0},
                x, strip_y, outline.moved(x, strip_y), turned=True))
            on_emitter = number % 2 == 1
            terminals += [(on_emitter, upper.moved(x, strip_y)), (not on_emitter, lower.moved(x, strip_y))]

        own = finger_straps(terminals, spine_top, reach)
        spine = Rect(min([emitter.left] + [s.rect.left for s in own if s.emitter]), spine_bottom,
                     max([emitter.right] + [s.rect.right for s in own if s.emitter]), spine_top)
        layout.add("Metal2", Rect(emitter.left, spine_bottom, emitter.right, emitter.top))
        layout.add("Metal2", spine)
        layout.add("Metal3", spine)
        via_array(layout, "Via2", spine)
        straps += own
        spines.append(spine)

    # straps with Metal1 under their whole width, Via1 along, Metal3 over them
    for strap in straps:
        share = len(strap.terminals) / cell.ballast_strips
        require_width(cell, "ballast strap", strap.rect.width, share, "Metal2")
        layout.add("Metal1", Rect(strap.rect.left, strap.terminals[0].bottom, strap.rect.right, strap.terminals[0].top))
        layout.add("Metal2", strap.rect)
        layout.add("Metal3", strap.rect)
        require_cuts(cell, "ballast terminal", strap_via1(layout, strap), share, "Via1")
        below_spine = Rect(strap.rect.left, strap.rect.bottom, strap.rect.right,
                           min(strap.rect.top, spine_bottom - SPINE_CLEARANCE))
        cuts = via_array(layout, "Via2", below_spine)
        if not strap.emitter:
            require_cuts(cell, "E strap", cuts, share, "Via2")
            require_cuts(cell, "E strap", via_array(layout, "Via3", strap.rect), share, "Via3")

    # the plate grows downwards where short strips leave it too narrow for the array
    rises        = [strap.rect for strap in straps if not strap.emitter]
    plate_top    = max(rise.top for rise in rises)
    plate_bottom = min(min(rise.bottom for rise in rises), plate_top - bus_width(finger * count, PLATE_METAL, 0))
    plate = Rect(min(rise.left for rise in rises), plate_bottom, max(rise.right for rise in rises), plate_top)
    require_width(cell, "emitter plate", plate.height, count, PLATE_METAL)
    layout.add(PLATE_METAL, plate)

    # collector stubs up to their buses
    for position, device in enumerate(order):
        collector = collectors[position]
        bottom, top = above[device]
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
        left = emitters[position].right + rules.WIRE_SPACE
        left += -left % 5
        pad  = Rect(left, bottom, left + VIA_PAD_WIDTH, top)
        layout.add("Metal1", Rect(base.left, bottom, base.right, base.top))
        layout.add("Metal1", Rect(base.left, bottom, max(base.right, pad.right), top))
        layout.add("Metal2", pad)
        via1_row(layout, pad.left, pad.right, bottom + VIA_INSET)
        via2_row(layout, pad.left, pad.right, top - VIA_INSET)
        pads.append((pad.left, pad.right, top))
        pad_rights[position] = pad.right

    check_columns(cell, [(e.left, e.right, e.top) for e in emitters] + pads)
    check_columns(cell, [(s.left, s.right, s.top) for s in spines])
    check_base_jogs(cell, bases, pad_rights)

    # buses
    pins: List[Pin] = []
    names = ports(cell)
    for device in bands:
        owned   = [position for position, owner in enumerate(order) if owner == device]
        b_right = max([bases[owned[-1]].right] + [pad_rights[p] for p in owned if p in pad_rights])
        c_bus   = Rect(collectors[owned[0]].left, above[device][0],
                       collectors[owned[-1]].right, above[device][1])
        b_bus   = Rect(bases[owned[0]].left, base_band[device][0], b_right, base_band[device][1])
        layout.add(COLLECTOR_METALS[device], c_bus)
        layout.add(BASE_METALS[device], b_bus)
        pins += [Pin(names[2 * device], COLLECTOR_METALS[device], c_bus),
                 Pin(names[2 * device + 1], BASE_METALS[device], b_bus)]

    check_straps(cell, layout)

    # substrate ring
    inner = layout.bbox().grown(nm(cell.ring_space))
    vss   = tie_ring(layout, inner, nm(cell.ring_width), p_type=True)

    layout.pins += pins + [Pin("E", PLATE_METAL, plate), Pin("VSS", "Metal1", vss)]
    return layout.normalised()


def npn_device(emitters: int, x: int, y: int) -> Device:
    """One npn13G2 PCell with its outline, placed at x, y."""
    return Device("npn13G2", {"Nx": emitters, "le": kit.NPN_EMITTER_LENGTH, "we": kit.NPN_EMITTER_WIDTH},
                  x, y, rules.npn_bbox(emitters).moved(x, y))


# ----------------------------------------------------------------------------
# Ballast straps
# ----------------------------------------------------------------------------

def finger_straps(terminals: List[Tuple[bool, Rect]], spine_top: int, reach: int) -> List[Strap]:
    """Straps of one finger's strips, left to right. Facing terminals of one
    net share a strap; the finger's straps run up into the spine."""
    straps: List[Strap] = []
    index = 0
    while index < len(terminals):
        emitter, first = terminals[index]
        pair = index + 1 < len(terminals) and terminals[index + 1][0] == emitter and index % 2 == 1
        last = terminals[index + 1][1] if pair else first
        left  = first.left - (reach if index == 0 else 0)
        right = last.right + (reach if index + (2 if pair else 1) == len(terminals) else 0)
        top   = spine_top if emitter else first.top
        straps.append(Strap(emitter, Rect(left, first.bottom, right, top), (first, last) if pair else (first,)))
        index += 2 if pair else 1
    return straps


def strap_via1(layout: Plan, strap: Strap) -> int:
    """A Via1 column over each terminal, and more columns over the rest of
    the strap, clear of those; returns the number of cuts."""
    bottom, top = strap.terminals[0].bottom, strap.terminals[0].top
    cuts = sum(via_array(layout, "Via1", terminal) for terminal in strap.terminals)

    spans: List[Tuple[int, int]] = []
    edge = strap.rect.left
    for terminal in strap.terminals:
        spans.append((edge, terminal.left - TERMINAL_CLEARANCE))
        edge = terminal.right + TERMINAL_CLEARANCE
    spans.append((edge, strap.rect.right))
    for left, right in spans:
        if right - left >= VIA_PAD_WIDTH:
            cuts += via_array(layout, "Via1", Rect(left, bottom, right, top))
    return cuts


def check_straps(cell: NpnArray, layout: Plan) -> None:
    """Every ballast terminal lies under one Metal2 strap that covers its
    whole length, with as many Via1 cuts along it as the terminal holds and
    Via2 cuts on the strap."""
    metal2 = [shape.rect for shape in layout.shapes if shape.layer == "Metal2"]
    via1   = [shape.rect for shape in layout.shapes if shape.layer == "Via1"]
    via2   = [shape.rect for shape in layout.shapes if shape.layer == "Via2"]

    for device in layout.devices:
        if device.pcell != "rppd":
            continue
        for terminal in rules.placed_terminals(device):
            where = f"the terminal at {terminal.as_list()}"
            strap = next((rect for rect in metal2 if rect.contains(terminal)), None)
            if strap is None:
                raise ParameterError(cell.name, "ballast strap", "missing or short",
                                     f"a Metal2 strap over the whole length of {where}")
            wanted = via_array(Plan("count"), "Via1", terminal)
            found  = sum(1 for cut in via1 if terminal.contains(cut))
            if found < wanted:
                raise ParameterError(cell.name, "ballast strap", f"{found} Via1 cuts",
                                     f"{wanted} cuts along {where}")
            if not any(strap.contains(cut) for cut in via2):
                raise ParameterError(cell.name, "ballast strap", "no Via2 cut",
                                     f"Metal3 landing on the strap of {where}")


# ----------------------------------------------------------------------------
# Current density
# ----------------------------------------------------------------------------

def bus_width(current: float, metal: str, least: int = rules.BUS_WIDTH) -> int:
    """The wider of least and the width that carries current, in nm on the 10 nm grid."""
    needed = current / kit.METAL_MA_PER_UM[metal] * 1000.0
    return max(least, int(-(-needed // 10)) * 10)


def require_width(cell: NpnArray | NpnCore, what: str, width: int, share: float, metal: str) -> None:
    """Refuse a finger current whose share, in finger currents, overloads a wire."""
    carried = width / 1000.0 * kit.METAL_MA_PER_UM[metal]
    if carried < cell.finger_current * share:
        raise ParameterError(cell.name, "finger_current", f"{cell.finger_current:g} mA",
                             f"at most {carried / share:.4g} mA a finger, as the {what} of {width} nm "
                             f"on {metal} carries {carried:.4g} mA")


def require_cuts(cell: NpnArray | NpnCore, what: str, cuts: int, share: float, via: str) -> None:
    """Refuse a finger current whose share, in finger currents, overloads a via group."""
    carried = cuts * kit.VIA_MA_PER_CUT[via]
    if carried < cell.finger_current * share:
        raise ParameterError(cell.name, "finger_current", f"{cell.finger_current:g} mA",
                             f"at most {carried / share:.4g} mA a finger, as the {cuts} {via} cuts "
                             f"of the {what} carry {carried:.4g} mA")


# ----------------------------------------------------------------------------
# Emitter drops and base jogs
# ----------------------------------------------------------------------------

def check_columns(cell: NpnArray, columns: List[Span]) -> None:
    """Drops and via pads share the base bus region, and spines the region
    under it, so any two must keep the wire space."""
    ordered = sorted(columns)
    for (_, right, _), (left, _, _) in zip(ordered, ordered[1:]):
        if left - right < rules.WIRE_SPACE:
            raise ParameterError(cell.name, "ballast_strips", cell.ballast_strips,
                                 "strips and pads that keep the emitter columns apart")


def check_base_jogs(cell: NpnArray, bases: List[Rect], pad_rights: Dict[int, int]) -> None:
    """A jog to a via pad must stay clear of the next finger's base stub."""
    for position, right in pad_rights.items():
        if position + 1 < len(bases) and bases[position + 1].left - right < rules.WIRE_SPACE:
            raise ParameterError(cell.name, "emitters", cell.emitters,
                                 "a finger pitch with room for the base via of the second device")
