# ============================================================================
# test_npn_core.py  counts, centroids, limits and 1:8 figure of the core
# ============================================================================

from __future__ import annotations

import math
from fractions import Fraction
from pathlib import Path
from typing import Any

import ngspice
import pytest
from copies import extract, run_patched

from gavbias import kit
from gavbias.cells import registry
from gavbias.cells.npn_array import NpnCore
from gavbias.draw import rules
from gavbias.draw.plan import Device, Plan, Rect
from gavbias.errors import KitError, ParameterError
from tables import MISSING, Rows, TableWriter, edited

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "benches" / "refcore.sp"
PATCH   = ROOT / "tests" / "faults" / "core_swap.patch"
CORE    = "npn_array_reference"
RING    = "guard_ring_reference"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5      # V/K
ROOM_KELVIN           = 300.15
BENCH_CURRENT_UA      = 8.0

# The extracted core gave 55.24 mV at typ against 54.75 mV by hand, with
# 7.99 uA of collector current in each device, so the 0.9 % lies in the
# model's departure from the ideal law. 2 % holds that and still refuses a
# 1:4 or 1:16 core, 36.5 or 73.0 mV, and a pair exchanged, -54.75 mV.
DVBE_TOLERANCE = 0.02

# Run in a copy of the package with this module beside it: the order and the
# centroids of every centred core of the copy's own instance table.
PROBE = """
import json, sys, tomllib
import gavbias
from gavbias.cells.npn_array import NpnCore
from gavbias.cells.registry import INSTANCES
from gavbias.draw.npn_core import plan
from test_npn_core import centroids

cores = {}
for row in tomllib.loads(INSTANCES.read_text())["cell"]:
    if row.get("primitive") == "npn_array" and row.get("form") == "centred":
        cell   = NpnCore.from_table(row)
        middle = centroids(plan(cell))
        cores[cell.name] = {"order": cell.order(),
                            "centroids": {port: [str(value) for value in point] for port, point in middle.items()}}
json.dump({"package": gavbias.__file__, "cores": cores}, sys.stdout)
"""


# ----------------------------------------------------------------------------
# Reading the drawn plan
# ----------------------------------------------------------------------------

def core(table: registry.Table) -> NpnCore:
    cell = table[CORE]
    assert isinstance(cell, NpnCore)
    return cell


def overlaps(first: Rect, second: Rect) -> bool:
    return (first.left < second.right and second.left < first.right
            and first.bottom < second.top and second.bottom < first.top)


def stub(plan: Plan, terminal: Rect) -> Rect:
    """The one Metal1 wire that holds a unit's terminal."""
    found = [shape.rect for shape in plan.shapes if shape.layer == "Metal1" and shape.rect.contains(terminal)]
    assert len(found) == 1, f"{len(found)} Metal1 wires hold the terminal at {terminal.as_list()}"
    return found[0]


def owners(plan: Plan) -> dict[str, list[Device]]:
    """npn13G2 units by the collector pin that their stub reaches, C1 or else C2.
    The base stub must reach the base pin of the same device."""
    pins  = {pin.name: pin.rect for pin in plan.pins}
    units: dict[str, list[Device]] = {"C1": [], "C2": []}
    for device in plan.devices:
        if device.pcell != "npn13G2":
            continue
        emitters  = int(device.params["Nx"])
        collector = stub(plan, rules.npn_collector(emitters).moved(device.x, device.y))
        base      = stub(plan, rules.npn_base(emitters).moved(device.x, device.y))
        first     = overlaps(collector, pins["C1"])
        assert overlaps(base, pins["B1"]) == first, f"unit at {device.x}, {device.y} mixes the devices"
        units["C1" if first else "C2"].append(device)
    return units


def centroids(plan: Plan) -> dict[str, tuple[Fraction, Fraction]]:
    """Exact mean of the PCell outline centres of each device, in x and in y."""
    middle: dict[str, tuple[Fraction, Fraction]] = {}
    for port, units in owners(plan).items():
        doubled = 2 * len(units)
        middle[port] = (Fraction(sum(unit.bbox.left + unit.bbox.right for unit in units), doubled),
                        Fraction(sum(unit.bbox.bottom + unit.bbox.top for unit in units), doubled))
    return middle


# ----------------------------------------------------------------------------
# Hand counts
# ----------------------------------------------------------------------------

def test_plan_holds_nine_units_and_no_ballast(table: registry.Table) -> None:
    cell  = core(table)
    plan  = registry.plan(cell, table)
    units = owners(plan)

    assert [device.pcell for device in plan.devices] == ["npn13G2"] * 9
    assert all(device.params["Nx"] == cell.emitters for device in plan.devices)
    assert (len(units["C1"]), len(units["C2"])) == (1, 8)
    assert sorted(pin.name for pin in plan.pins) == sorted(["C1", "B1", "C2", "B2", "E", "VSS"])


def test_netlist_holds_nine_units_and_no_ballast(table: registry.Table) -> None:
    cell    = core(table)
    netlist = registry.subcircuit(cell, table)

    assert netlist.ports == ("C1", "B1", "C2", "B2", "E", "VSS")
    assert [instance.model for instance in netlist.instances] == ["npn13G2"] * 9
    assert all(dict(instance.params)["Nx"] == str(cell.emitters) for instance in netlist.instances)
    assert all(instance.nodes[2:] == ("E", "VSS") for instance in netlist.instances)

    # the middle of the square on the first device, row-major from the bottom
    first  = [instance.name for instance in netlist.instances if instance.nodes[:2] == ("C1", "B1")]
    second = [instance.name for instance in netlist.instances if instance.nodes[:2] == ("C2", "B2")]
    assert first == ["XQ5"] and len(second) == 8


def test_first_device_sits_in_the_middle_of_the_square(table: registry.Table) -> None:
    units = owners(registry.plan(core(table), table))
    xs = sorted({unit.x for unit in units["C1"] + units["C2"]})
    ys = sorted({unit.y for unit in units["C1"] + units["C2"]})

    assert len(xs) == len(ys) == 3
    assert xs[1] - xs[0] == xs[2] - xs[1] and ys[1] - ys[0] == ys[2] - ys[1]
    assert [(unit.x, unit.y) for unit in units["C1"]] == [(xs[1], ys[1])]


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

def test_both_devices_share_one_centroid(table: registry.Table) -> None:
    middle = centroids(registry.plan(core(table), table))
    assert middle["C1"] == middle["C2"]


def test_swapped_units_move_the_centroids(table: registry.Table, tmp_path: Path) -> None:
    result = run_patched(PATCH, "gavbias/cells/npn_array.py", PROBE, tmp_path)
    assert set(result["cores"]) == {CORE}

    drawn = result["cores"][CORE]
    assert drawn["order"] != core(table).order(), "the patch left the order as it was"
    moved = {port: tuple(Fraction(text) for text in point) for port, point in drawn["centroids"].items()}
    assert moved["C1"] != moved["C2"]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def core_rows(rows: Rows, changes: dict[str, Any]) -> Rows:
    """The core and its guard ring alone, the core's row edited."""
    return edited({name: rows[name] for name in (CORE, RING)}, CORE, changes)


# A unit of Nx 1 has a collector stub of 1.85 um on Metal1, good for 1.85 mA.
# From Nx 2 up the field's own ceiling of 2 mA rules.
EDGES = [
    # field             inside        past           other fields
    ("emitters",        1,            0,             {}),
    ("emitters",        10,           11,            {}),
    ("ring_width",      "0.3 um",     "0.299 um",    {}),
    ("ring_width",      "5 um",       "5.001 um",    {}),
    ("ring_space",      "0.6 um",     "0.599 um",    {}),
    ("ring_space",      "10 um",      "10.001 um",   {}),
    ("finger_current",  "1 uA",       "0.999 uA",    {}),
    ("finger_current",  "1.85 mA",    "1.851 mA",    {}),
    ("finger_current",  "2 mA",       "2.001 mA",    {"emitters": 2}),
]
EDGE_IDS = [f"{field}={inside}" for field, inside, _, _ in EDGES]


@pytest.mark.parametrize("field, inside, past, others", EDGES, ids=EDGE_IDS)
def test_value_just_inside_passes(rows: Rows, write_table: TableWriter, field: str, inside: object,
                                  past: object, others: dict[str, Any]) -> None:
    table = registry.load_table(write_table(core_rows(rows, {**others, field: inside})))
    assert isinstance(table[CORE], NpnCore)


@pytest.mark.parametrize("field, inside, past, others", EDGES, ids=EDGE_IDS)
def test_value_just_past_fails(rows: Rows, write_table: TableWriter, field: str, inside: object,
                               past: object, others: dict[str, Any]) -> None:
    with pytest.raises(ParameterError) as caught:
        registry.load_table(write_table(core_rows(rows, {**others, field: past})))
    assert (caught.value.cell, caught.value.field) == (CORE, field)


GARBLED = [
    pytest.param("ring_width",     "wide",         "0.3 um to 5 um",           id="width-in-words"),
    pytest.param("ring_space",     "1",            "0.6 um to 10 um",          id="bare-number-text"),
    pytest.param("emitters",       "1",            "1 to 10",                  id="int-as-text"),
    pytest.param("emitters",       True,           "1 to 10",                  id="int-as-bool"),
    pytest.param("finger_current", "20 uA a unit", "0.001 mA to 2 mA",         id="current-with-words"),
    pytest.param("finger_current", "20 um",        "0.001 mA to 2 mA",         id="current-in-um"),
    pytest.param("ring_space",     MISSING,        "0.6 um to 10 um",          id="missing-space"),
    pytest.param("finger_current", MISSING,        "0.001 mA to 2 mA",         id="missing-current"),
    pytest.param("form",           "square",       "one of row, centred",      id="unknown-form"),
    pytest.param("form",           MISSING,        "one of row, centred",      id="missing-form"),
    pytest.param("ballast",        "2.5 ohm",      "no such field in NpnCore", id="row-field"),
]


@pytest.mark.parametrize("field, value, allowed", GARBLED)
def test_garbled_value_names_cell_field_value_and_range(rows: Rows, write_table: TableWriter,
                                                        field: str, value: object, allowed: str) -> None:
    with pytest.raises(ParameterError) as caught:
        registry.load_table(write_table(core_rows(rows, {field: value})))

    message = str(caught.value)
    assert (caught.value.cell, caught.value.field) == (CORE, field)
    assert ("missing" if value is MISSING else str(value)) in message
    assert allowed in message


def test_row_form_asks_for_its_own_fields(rows: Rows, write_table: TableWriter) -> None:
    with pytest.raises(ParameterError) as caught:
        registry.load_table(write_table(core_rows(rows, {"form": "row"})))
    assert (caught.value.cell, caught.value.field, caught.value.value) == (CORE, "devices", "missing")


def test_kit_argument_nokit_fails(rows: Rows, write_table: TableWriter) -> None:
    with pytest.raises(KitError):
        registry.load_table(write_table(core_rows(rows, {})), kit_name="nokit")


def test_table_for_nokit_fails(rows: Rows, write_table: TableWriter) -> None:
    with pytest.raises(KitError):
        registry.load_table(write_table(core_rows(rows, {}), kit="nokit"))


# ----------------------------------------------------------------------------
# 1:8 figure of the extracted core at typ
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    """Figures of the refcore bench on the extracted core at typ."""
    folder  = tmp_path_factory.mktemp("core")
    netlist = extract(CORE, "rc", folder)
    body    = BENCH.read_text().splitlines()
    deck    = [body[0], ".lib cornerHBT.lib hbt_typ", ".temp 27", f".include {netlist}", *body[1:]]
    return ngspice.run(deck, folder / "refcore.sp", ("dvbe_mv", "i1_ua", "i8_ua"), kit=True)


def dvbe_by_hand(ratio: float) -> float:
    """nf VT ln(ratio) in mV at 27 C, for equal currents into 1 and ratio units."""
    thermal = BOLTZMANN_OVER_CHARGE * ROOM_KELVIN
    return kit.NPN_NF * thermal * math.log(ratio) * 1000.0


def test_bench_forces_equal_currents(extracted: dict[str, float]) -> None:
    assert extracted["i1_ua"] == pytest.approx(BENCH_CURRENT_UA, rel=1e-6)
    assert extracted["i8_ua"] == pytest.approx(BENCH_CURRENT_UA, rel=1e-6)


def test_dvbe_agrees_with_the_hand_calculation(table: registry.Table, extracted: dict[str, float]) -> None:
    ratio = core(table).ratio()
    assert ratio == 8

    hand = dvbe_by_hand(ratio)
    assert hand == pytest.approx(54.75, abs=0.01)
    assert extracted["dvbe_mv"] == pytest.approx(hand, rel=DVBE_TOLERANCE)

    # a core of half or twice the ratio, or with its devices exchanged, lands far away
    for wrong in (dvbe_by_hand(ratio / 2), dvbe_by_hand(ratio * 2), -hand):
        assert abs(extracted["dvbe_mv"] / wrong - 1.0) > DVBE_TOLERANCE
