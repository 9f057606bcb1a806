# ============================================================================
# test_mos_mirror_plan.py  centroids, dummies and sizes of the MOS cells
# ============================================================================

from __future__ import annotations

import tomllib
from fractions import Fraction
from pathlib import Path

import pytest
from copies import run_patched

from gavbias.cells import registry
from gavbias.cells.mos_mirror import MosGroup, MosMirror
from gavbias.draw import mos_mirror as drawing
from gavbias.draw.plan import Device, Plan
from gavbias.errors import ParameterError

ROOT  = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "mirror_swap.patch"

# Gate width of each device in um, the active units and the dummies, counted
# from the rows of the instance table: units times fingers times finger width.
HAND_COUNTS = {
    # cell                                      gate width of each device       units  dummies
    "mos_mirror_pmos_k4":                       ({"IN": 4.0, "OUT": 16.0},      5,     2),
    "mos_mirror_nmos_k1":                       ({"IN": 8.0, "OUT": 8.0},       4,     2),
    "mos_mirror_pmos_k1":                       ({"IN": 8.0, "OUT": 8.0},       4,     2),
    "mos_mirror_pmos_follower_pair":            ({"A": 3.5, "B": 3.5},          4,     2),
    "mos_mirror_nmos_reference_pair":           ({"A": 8.0, "B": 8.0},          4,     2),
    "mos_mirror_pmos_follower_output":          ({"M": 100.0},                  1,     2),
    "mos_mirror_nmos_clamp":                    ({"M": 40.0},                   1,     2),
    "mos_mirror_pmos_reference_core":           ({"M": 110.0},                  1,     2),
    "mos_mirror_pmos_reference_twin":           ({"M": 60.0},                   1,     2),
    "mos_mirror_pmos_reference_tail":           ({"M": 140.0},                  1,     2),
    "mos_mirror_pmos_reference_feed":           ({"M": 20.0},                   1,     2),
    "mos_mirror_pmos_reference_unit":           ({"M": 10.0},                   1,     2),
    "mos_mirror_pmos_reference_floor":          ({"M": 40.0},                   1,     2),
    "mos_mirror_pmos_reference_correction":     ({"M": 4.0},                    1,     2),
    "mos_mirror_pmos_reference_kick":           ({"M": 20.0},                   1,     2),
    "mos_mirror_pmos_reference_shield":         ({"M": 80.0},                   1,     2),
    "mos_mirror_nmos_reference_input":          ({"M": 8.0},                    1,     2),
    "mos_mirror_nmos_reference_tail":           ({"M": 16.0},                   1,     2),
    "mos_mirror_nmos_reference_output":         ({"M": 64.0},                   1,     2),
    "mos_mirror_nmos_reference_sink_input":     ({"M": 2.0},                    1,     2),
    "mos_mirror_nmos_reference_sink_output":    ({"M": 59.2},                   1,     2),
    "mos_mirror_nmos_reference_weak":           ({"M": 0.3},                    1,     2),
    "mos_mirror_pmos_follower_input":           ({"A": 28.0, "B": 28.0},        4,     2),
    "mos_mirror_nmos_follower_load":            ({"A": 8.0, "B": 8.0},          4,     2),
    "mos_mirror_nmos_follower_copy":            ({"A": 4.0, "B": 4.0},          4,     2),
    "mos_mirror_pmos_follower_k1":              ({"IN": 12.8, "OUT": 12.8},     4,     2),
    "mos_mirror_nmos_follower_cascode":         ({"M": 2.0},                    1,     2),
    "mos_mirror_pmos_follower_drive":           ({"M": 160.0},                  1,     2),
    "mos_mirror_nmos_follower_replica":         ({"A": 10.0, "B": 10.0},        4,     2),
    "mos_mirror_pmos_follower_boost_in":        ({"M": 3.5},                    1,     2),
    "mos_mirror_pmos_follower_boost":           ({"M": 80.0},                   1,     2),
    "mos_mirror_pmos_follower_limit_ref":       ({"M": 2.0},                    1,     2),
    "mos_mirror_pmos_follower_limit":           ({"M": 20.0},                   1,     2),
    "mos_mirror_pmos_detector_load":            ({"M": 3.0},                    1,     2),
    "mos_mirror_pmos_detector_output":          ({"M": 12.0},                   1,     2),
    "mos_mirror_pmos_detector_cascode_load":    ({"M": 4.0},                    1,     2),
    "mos_mirror_pmos_detector_cascode_output":  ({"M": 16.0},                   1,     2),
    "mos_mirror_pmos_detector_bias":            ({"M": 0.5},                    1,     2),
    "mos_mirror_nmos_detector_bias":            ({"M": 2.5},                    1,     2),
    "mos_mirror_nmos_detector_pair":            ({"A": 20.0, "B": 20.0},        4,     2),
    "mos_mirror_nmos_detector_cascode_input":   ({"M": 60.0},                   1,     2),
    "mos_mirror_nmos_detector_cascode_output":  ({"M": 40.0},                   1,     2),
    "mos_mirror_nmos_detector_cascode_bias":    ({"M": 1.5},                    1,     2),
    "mos_mirror_pmos_detector_copy":            ({"M": 1.5},                    1,     2),
}
TWO_DEVICE = sorted(name for name, (widths, _, _) in HAND_COUNTS.items() if len(widths) == 2)

# Run in a copy of the package with this module beside it: the order and the
# centroids of every two-device cell of the copy's own instance table.
PROBE = """
import json, sys, tomllib
import gavbias
from gavbias.cells.registry import INSTANCES, parameter_class
from gavbias.draw.mos_mirror import plan
from test_mos_mirror_plan import centroids

cells = {}
for row in tomllib.loads(INSTANCES.read_text())["cell"]:
    if row.get("primitive") == "mos_mirror":
        cell = parameter_class(row["name"], "mos_mirror", row).from_table(row)
        cell.validate({})
        if len(set(cell.order())) == 2:
            middle = centroids(plan(cell), cell.order(), cell.dummies)
            cells[cell.name] = {"order": cell.order(), "centroids": {role: str(x) for role, x in middle.items()}}
json.dump({"package": gavbias.__file__, "cells": cells}, sys.stdout)
"""


# ----------------------------------------------------------------------------
# Reading the drawn plan
# ----------------------------------------------------------------------------

def groups(table: registry.Table) -> dict[str, MosGroup]:
    return {name: cell for name, cell in table.items() if isinstance(cell, MosGroup)}


def row_of(plan: Plan) -> list[Device]:
    """The MOS devices in x order, which must share one row."""
    rows = {device.y for device in plan.devices}
    assert len(rows) == 1, f"{plan.cell} has {len(rows)} rows of devices"
    return sorted(plan.devices, key=lambda device: device.x)


def active_units(plan: Plan, order: list[str], dummies: int) -> list[tuple[str, Device]]:
    """Devices of the row in x order, end dummies left out, each with its role."""
    row = row_of(plan)
    assert len(row) == len(order) + 2 * dummies
    return list(zip(order, row[dummies:len(row) - dummies], strict=True))


def centroids(plan: Plan, order: list[str], dummies: int) -> dict[str, Fraction]:
    """Exact mean x of the PCell outlines of each device."""
    doubled: dict[str, list[int]] = {role: [] for role in order}
    for role, device in active_units(plan, order, dummies):
        doubled[role].append(device.bbox.left + device.bbox.right)
    return {role: Fraction(sum(values), 2 * len(values)) for role, values in doubled.items()}


def width_um(device: Device) -> float:
    text = str(device.params["w"])
    assert text.endswith("u"), f"w = {text} is not in um"
    return float(text[:-1])


# ----------------------------------------------------------------------------
# Common centroid
# ----------------------------------------------------------------------------

def test_every_mos_cell_is_hand_counted(table: registry.Table) -> None:
    assert set(groups(table)) == set(HAND_COUNTS)


@pytest.mark.parametrize("name", TWO_DEVICE)
def test_centroids_coincide(table: registry.Table, name: str) -> None:
    cell   = groups(table)[name]
    middle = centroids(registry.plan(cell, table), cell.order(), cell.dummies)
    assert len(middle) == 2
    first, second = middle.values()
    assert first == second


def test_swapped_units_move_the_centroids(table: registry.Table, tmp_path: Path) -> None:
    result = run_patched(PATCH, "gavbias/cells/mos_mirror.py", PROBE, tmp_path)
    assert sorted(result["cells"]) == TWO_DEVICE

    for name, drawn in result["cells"].items():
        assert drawn["order"] != groups(table)[name].order(), f"{name}: the patch left the order as it was"
        first, second = (Fraction(text) for text in drawn["centroids"].values())
        assert first != second, name


@pytest.mark.parametrize("name", TWO_DEVICE)
def test_gate_drops_lie_mirror_symmetric(table: registry.Table, name: str) -> None:
    cell  = groups(table)[name]
    roles = [drawing.DUMMY] * cell.dummies + cell.order() + [drawing.DUMMY] * cell.dummies
    gaps  = drawing.gate_gaps(cell, roles)
    assert sorted(column for _, columns in gaps.values() for column in columns) == \
        [column for column, role in enumerate(roles) if role != drawing.DUMMY]
    assert {len(roles) - gap for gap in gaps} == set(gaps)


@pytest.mark.parametrize("name", ["mos_mirror_pmos_follower_pair", "mos_mirror_nmos_reference_pair"])
def test_pair_gates_stay_clear_of_the_other_side(table: registry.Table, name: str) -> None:
    cell  = groups(table)[name]
    roles = [drawing.DUMMY] * cell.dummies + cell.order() + [drawing.DUMMY] * cell.dummies
    sides = {"G1": "A", "G2": "B"}
    for gap, (gate, _) in drawing.gate_gaps(cell, roles).items():
        beside = {roles[gap - 1], roles[gap]} - {drawing.DUMMY}
        assert beside == {sides[gate]}, f"{gate} drops between {roles[gap - 1]} and {roles[gap]}"


# ----------------------------------------------------------------------------
# Sizes and counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(HAND_COUNTS))
def test_gate_width_of_each_device(table: registry.Table, name: str) -> None:
    cell  = groups(table)[name]
    drawn = {role: 0.0 for role in cell.order()}
    for role, device in active_units(registry.plan(cell, table), cell.order(), cell.dummies):
        drawn[role] += width_um(device)
    assert drawn == pytest.approx(HAND_COUNTS[name][0], abs=1e-9)


@pytest.mark.parametrize("name", sorted(HAND_COUNTS))
def test_units_and_a_dummy_at_each_row_end(table: registry.Table, name: str) -> None:
    cell    = groups(table)[name]
    layout  = registry.plan(cell, table)
    netlist = registry.subcircuit(cell, table)
    _, units, dummies = HAND_COUNTS[name]
    body    = (cell.body(),) * 4

    tied   = [instance for instance in netlist.instances if instance.nodes == body]
    active = [instance for instance in netlist.instances if instance.nodes != body]
    assert (len(active), len(tied)) == (units, dummies)

    row  = row_of(layout)
    ends = row[:cell.dummies] + row[len(row) - cell.dummies:]
    assert len(row) == units + dummies
    for device, instance in zip(ends, tied, strict=True):
        assert dict(instance.params) == {key: str(value) for key, value in device.params.items()}
    assert {device.pcell for device in layout.devices} == {cell.polarity}


@pytest.mark.parametrize("name", sorted(HAND_COUNTS))
def test_well_and_pins(table: registry.Table, name: str) -> None:
    cell   = groups(table)[name]
    layout = registry.plan(cell, table)
    wells  = [shape.rect for shape in layout.shapes if shape.layer == "NWell"]
    if cell.polarity == "pmos":
        assert len(wells) == 1
        assert all(wells[0].contains(device.bbox) for device in layout.devices)
    else:
        assert wells == []
    assert sorted(pin.name for pin in layout.pins) == sorted(cell.ports())


# ----------------------------------------------------------------------------
# Limits of the drawing
# ----------------------------------------------------------------------------

def mirror_with(name: str, **changes: object) -> MosMirror:
    row = next(row for row in tomllib.loads(registry.INSTANCES.read_text())["cell"] if row["name"] == name)
    return MosMirror.from_table({**row, **changes})


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
@pytest.mark.parametrize("value, fails", [("0.3 um", False), ("0.295 um", True)])
def test_finger_width_limit(polarity: str, value: str, fails: bool) -> None:
    if not fails:
        drawing.plan(mirror_with("mos_mirror_nmos_k1", polarity=polarity, unit_width=value))
        return
    with pytest.raises(ParameterError) as caught:
        mirror_with("mos_mirror_nmos_k1", polarity=polarity, unit_width=value)
    assert (caught.value.cell, caught.value.field, caught.value.value) == ("mos_mirror_nmos_k1", "unit_width",
                                                                          "0.295 um")
    assert "0.3 um to 10 um" in caught.value.allowed


@pytest.mark.parametrize("field", ["unit_width", "unit_length"])
@pytest.mark.parametrize("value, fails", [("1.005 um", False), ("1.002 um", True)])
def test_sizes_lie_on_the_grid(field: str, value: str, fails: bool) -> None:
    cell = mirror_with("mos_mirror_pmos_k4", **{field: value})
    if not fails:
        drawing.plan(cell)
        return
    with pytest.raises(ParameterError) as caught:
        drawing.plan(cell)
    assert (caught.value.field, caught.value.value) == (field, "1.002 um")
