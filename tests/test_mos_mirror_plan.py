# ============================================================================
# test_mos_mirror_plan.py  common centroid and sizes of the drawn mirrors
# ============================================================================

from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from gavbias.cells import registry
from gavbias.cells.mos_mirror import MosMirror
from gavbias.draw import mos_mirror as drawing
from gavbias.draw.plan import Device, Plan
from gavbias.errors import ParameterError

ROOT  = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "mirror_swap.patch"

# Gate width of each side in um, counted from the rows of the instance table
# as units times 2 fingers of 2 um.
HAND_WIDTHS = {
    "mos_mirror_pmos_k4":   {"IN": 4.0, "OUT": 16.0},
    "mos_mirror_nmos_pair": {"IN": 8.0, "OUT": 8.0},
    "mos_mirror_pmos_pair": {"IN": 8.0, "OUT": 8.0},
}

# Run in a copy of the package with this module beside it: the order and the
# centroids of every mirror row of the copy's own instance table.
PROBE = """
import json, sys, tomllib
import gavbias
from gavbias.cells.mos_mirror import MosMirror
from gavbias.cells.registry import INSTANCES
from gavbias.draw.mos_mirror import plan
from test_mos_mirror_plan import centroids

mirrors = {}
for row in tomllib.loads(INSTANCES.read_text())["cell"]:
    if row.get("primitive") == "mos_mirror":
        cell   = MosMirror.from_table(row)
        cell.validate({})
        middle = centroids(plan(cell), cell.order(), cell.dummies)
        mirrors[cell.name] = {"order": cell.order(), "centroids": {role: str(x) for role, x in middle.items()}}
json.dump({"package": gavbias.__file__, "mirrors": mirrors}, sys.stdout)
"""


# ----------------------------------------------------------------------------
# Reading the drawn plan
# ----------------------------------------------------------------------------

def mirrors(table: registry.Table) -> dict[str, MosMirror]:
    return {name: cell for name, cell in table.items() if isinstance(cell, MosMirror)}


def active_units(plan: Plan, order: list[str], dummies: int) -> list[tuple[str, Device]]:
    """Devices of the middle row in x order, end dummies left out, each with its role."""
    rows = sorted({device.y for device in plan.devices})
    assert len(rows) == 3, f"{plan.cell} has {len(rows)} rows of devices"
    row = sorted((device for device in plan.devices if device.y == rows[1]), key=lambda device: device.x)
    assert len(row) == len(order) + 2 * dummies
    return list(zip(order, row[dummies:len(row) - dummies], strict=True))


def centroids(plan: Plan, order: list[str], dummies: int) -> dict[str, Fraction]:
    """Exact mean x of the PCell outlines of each role."""
    doubled: dict[str, list[int]] = {"IN": [], "OUT": []}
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

def test_every_mirror_is_hand_counted(table: registry.Table) -> None:
    assert set(mirrors(table)) == set(HAND_WIDTHS)


@pytest.mark.parametrize("name", sorted(HAND_WIDTHS))
def test_centroids_coincide(table: registry.Table, name: str) -> None:
    cell   = mirrors(table)[name]
    middle = centroids(registry.plan(cell, table), cell.order(), cell.dummies)
    assert middle["IN"] == middle["OUT"]


def test_swapped_units_move_the_centroids(table: registry.Table, tmp_path: Path) -> None:
    shutil.copytree(ROOT / "gavbias", tmp_path / "gavbias", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "--forward", "-i", str(PATCH)],
                             cwd=tmp_path, capture_output=True, text=True, check=False)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert patched.stdout.strip() == "patching file gavbias/cells/mos_mirror.py", patched.stdout

    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(tmp_path), str(ROOT / "tests")]))
    probe = subprocess.run([sys.executable, "-c", PROBE], cwd=tmp_path, env=environment,
                           capture_output=True, text=True, check=False, timeout=120)
    assert probe.returncode == 0, probe.stderr
    result = json.loads(probe.stdout)
    assert Path(result["package"]).resolve().is_relative_to(tmp_path.resolve())
    assert set(result["mirrors"]) == set(HAND_WIDTHS)

    for name, drawn in result["mirrors"].items():
        assert drawn["order"] != mirrors(table)[name].order(), f"{name}: the patch left the order as it was"
        moved = {role: Fraction(text) for role, text in drawn["centroids"].items()}
        assert moved["IN"] != moved["OUT"], name


# ----------------------------------------------------------------------------
# Sizes and counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(HAND_WIDTHS))
def test_gate_width_of_each_side(table: registry.Table, name: str) -> None:
    cell  = mirrors(table)[name]
    drawn = {"IN": 0.0, "OUT": 0.0}
    for role, device in active_units(registry.plan(cell, table), cell.order(), cell.dummies):
        drawn[role] += width_um(device)
    assert drawn == pytest.approx(HAND_WIDTHS[name], abs=1e-9)


@pytest.mark.parametrize("name", sorted(HAND_WIDTHS))
def test_one_pcell_for_each_transistor(table: registry.Table, name: str) -> None:
    cell    = mirrors(table)[name]
    layout  = registry.plan(cell, table)
    netlist = registry.subcircuit(cell, table)
    assert len(layout.devices) == len(netlist.instances) == 3 * cell.columns()
    assert {device.pcell for device in layout.devices} == {cell.polarity}


@pytest.mark.parametrize("name", sorted(HAND_WIDTHS))
def test_rows_share_one_pitch(table: registry.Table, name: str) -> None:
    cell    = mirrors(table)[name]
    layout  = registry.plan(cell, table)
    rows    = sorted({device.y for device in layout.devices})
    columns = [sorted(device.x for device in layout.devices if device.y == y) for y in rows]
    assert columns[0] == columns[1] == columns[2]
    steps = {right - left for left, right in zip(columns[0], columns[0][1:])}
    assert len(steps) == 1


@pytest.mark.parametrize("name", sorted(HAND_WIDTHS))
def test_well_and_pins(table: registry.Table, name: str) -> None:
    cell   = mirrors(table)[name]
    layout = registry.plan(cell, table)
    wells  = [shape.rect for shape in layout.shapes if shape.layer == "NWell"]
    if cell.polarity == "pmos":
        assert len(wells) == 1
        assert all(wells[0].contains(device.bbox) for device in layout.devices)
    else:
        assert wells == []
    assert sorted(pin.name for pin in layout.pins) == sorted(["IN", "OUT", cell.rail()])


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
        drawing.plan(mirror_with("mos_mirror_nmos_pair", polarity=polarity, unit_width=value))
        return
    with pytest.raises(ParameterError) as caught:
        mirror_with("mos_mirror_nmos_pair", polarity=polarity, unit_width=value)
    assert (caught.value.cell, caught.value.field, caught.value.value) == ("mos_mirror_nmos_pair", "unit_width",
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
