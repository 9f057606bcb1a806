# ============================================================================
# test_rppd_array_plan.py  drawn rppd rows against hand values
# ============================================================================

from __future__ import annotations

from collections import defaultdict

import pytest

from gavbias.cells import registry
from gavbias.cells.rppd_array import RppdArray
from gavbias.draw.plan import Device, Plan
from gavbias.errors import ParameterError
from tables import Rows, TableWriter

LOAD        = "rppd_array_load"
DETECTOR    = "rppd_array_detector"
FEED        = "rppd_array_feed"
TERMINATION = "rppd_array_termination"
CELLS       = (LOAD, DETECTOR, FEED, TERMINATION)

SHEET_OHM   = 260.0      # rppd, typical
END_OHM_UM  = 35.0       # each contacted end, times width
WIRE_SPACE  = 600


def drawn(table: registry.Table, name: str) -> tuple[RppdArray, Plan]:
    cell = table[name]
    assert isinstance(cell, RppdArray)
    return cell, registry.plan(cell, table)


def units(plan: Plan) -> list[Device]:
    return sorted((device for device in plan.devices if device.pcell == "rppd"), key=lambda device: device.x)


def micrometres(value: object) -> float:
    assert isinstance(value, str) and value.endswith("u")
    return float(value[:-1])


# ----------------------------------------------------------------------------
# Resistance by hand
# ----------------------------------------------------------------------------

# Units in parallel in each stage, from the A end, and the value the design asks for.
HAND = [
    (LOAD,        "RL",    [4],               165.0),
    (LOAD,        "RREP",  [1] * 12 + [2],    8250.0),
    (LOAD,        "RS",    [1] * 12 + [4],    8085.0),
    (DETECTOR,    "RB",    [1, 1],            667.0),
    (DETECTOR,    "RSH",   [1, 1, 1],         1000.0),
    (FEED,        "RFEED", [1],               500.0),
    (TERMINATION, "RT",    [4],               50.0),
]


@pytest.mark.parametrize("name, resistor, stages, design", HAND, ids=[f"{n}-{r}" for n, r, _, _ in HAND])
def test_drawn_units_give_the_nominal(table: registry.Table, name: str, resistor: str,
                                      stages: list[int], design: float) -> None:
    cell, plan = drawn(table, name)
    sizes = {(device.params["w"], device.params["l"]) for device in units(plan)}
    assert len(sizes) == 1
    width, length = (micrometres(value) for value in sizes.pop())

    unit = SHEET_OHM * length / width + 2 * END_OHM_UM / width
    hand = sum(unit / count for count in stages)

    assert hand == pytest.approx(cell.nominal(resistor), rel=0.005)
    assert hand == pytest.approx(design, rel=0.005)


# ----------------------------------------------------------------------------
# Common centroid
# ----------------------------------------------------------------------------

def owners(plan: Plan, resistors: list[str]) -> list[str | None]:
    """Owner of each PCell in x order, from the Via1 cuts under it and the
    bottom track that carries the resistor's A pin."""
    tracks = {name: pin.rect for pin in plan.pins for name in resistors if pin.name == f"{name}_A"}
    cuts   = [shape.rect for shape in plan.shapes if shape.layer == "Via1"]

    found: list[str | None] = []
    for device in units(plan):
        under = {name for cut in cuts for name, track in tracks.items()
                 if device.bbox.left <= cut.left and cut.right <= device.bbox.right
                 and cut.top <= device.bbox.bottom and track.bottom <= cut.bottom and cut.top <= track.top}
        assert len(under) <= 1
        found.append(under.pop() if under else None)
    return found


def test_load_resistors_share_the_row_centre(table: registry.Table) -> None:
    cell, plan = drawn(table, LOAD)
    row    = units(plan)
    owner  = owners(plan, cell.resistors.names())
    centre = (row[0].bbox.left + row[-1].bbox.right) / 2

    for name in cell.resistors.names():
        own = [device.bbox.centre[0] for device, who in zip(row, owner) if who == name]
        assert len(own) == cell.resistors.units(name)
        assert sum(own) / len(own) == pytest.approx(centre, abs=1.0)


def test_dummies_stand_at_the_row_ends(table: registry.Table) -> None:
    cell, plan = drawn(table, LOAD)
    owner = owners(plan, cell.resistors.names())
    ends  = [None] * cell.dummies
    assert owner[:cell.dummies] == ends and owner[-cell.dummies:] == ends
    assert owner.count(None) == 2 * cell.dummies


# ----------------------------------------------------------------------------
# Device count and wiring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_pcells_match_the_netlist_count(table: registry.Table, name: str) -> None:
    cell, plan = drawn(table, name)
    netlist = registry.subcircuit(cell, table)
    resistors = [instance for instance in netlist.instances if instance.model == "rppd"]

    assert len(units(plan)) == len(resistors)
    assert len(resistors) == sum(map(cell.resistors.units, cell.resistors.names())) + 2 * cell.dummies


@pytest.mark.parametrize("name", CELLS)
def test_segments_on_one_track_keep_wire_space(table: registry.Table, name: str) -> None:
    _, plan = drawn(table, name)
    tracks: dict[tuple[int, int], list[tuple[int, int]]] = defaultdict(list)
    for shape in plan.shapes:
        if shape.layer == "Metal2":
            tracks[(shape.rect.bottom, shape.rect.top)].append((shape.rect.left, shape.rect.right))

    bands = sorted(tracks)
    for (_, top), (bottom, _) in zip(bands, bands[1:]):
        assert bottom - top >= WIRE_SPACE
    for spans in tracks.values():
        spans.sort()
        for (_, right), (left, _) in zip(spans, spans[1:]):
            assert left - right >= WIRE_SPACE


@pytest.mark.parametrize("name", CELLS)
def test_every_port_has_a_pin(table: registry.Table, name: str) -> None:
    cell, plan = drawn(table, name)
    layers = {pin.name: pin.layer for pin in plan.pins}
    assert list(layers) == list(registry.subcircuit(cell, table).ports)
    assert {layer for port, layer in layers.items() if port != "VSS"} == {"Metal2"}
    assert layers["VSS"] == "Metal1"


# ----------------------------------------------------------------------------
# Unit width on the drawing grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, fails", [("2.005 um", False), ("2.004 um", True), ("2.006 um", True)])
def test_unit_width_on_the_grid(rows: Rows, write_table: TableWriter, width: str, fails: bool) -> None:
    rows[LOAD]["unit_width"] = width
    path = write_table(rows)

    if not fails:
        cell = registry.load_table(path)[LOAD]
        assert isinstance(cell, RppdArray) and cell.unit_width == pytest.approx(2.005)
        return
    with pytest.raises(ParameterError) as caught:
        registry.load_table(path)
    assert (caught.value.cell, caught.value.field) == (LOAD, "unit_width")
    assert width.split()[0] in str(caught.value)
    assert "0.5 um to 10 um in steps of 5 nm" in str(caught.value)


@pytest.mark.parametrize("width", ["2 uu", "two um", None])
def test_unit_width_garbled_or_missing_fails(rows: Rows, write_table: TableWriter, width: str | None) -> None:
    if width is None:
        del rows[LOAD]["unit_width"]
    else:
        rows[LOAD]["unit_width"] = width
    with pytest.raises(ParameterError) as caught:
        registry.load_table(write_table(rows))
    assert (caught.value.cell, caught.value.field) == (LOAD, "unit_width")
