# ============================================================================
# test_lef.py  LEF abstracts against their plans and by hand
# ============================================================================

from __future__ import annotations

import copy
import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import pytest

from gavbias.cells import registry
from gavbias.writers.lef import write_lef

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

Shape = tuple[str, tuple[int, int, int, int]]


# ----------------------------------------------------------------------------
# Reading LEF back
# ----------------------------------------------------------------------------

@dataclass
class Macro:
    name:         str                         = ""
    size:         tuple[int, int]             = (0, 0)
    pins:         dict[str, list[Shape]]      = field(default_factory=dict)
    uses:         dict[str, str]              = field(default_factory=dict)
    obstructions: list[Shape]                 = field(default_factory=list)


def nm(text: str) -> int:
    return round(float(text) * 1000)


def parse_lef(text: str) -> Macro:
    """One MACRO with lengths in nm; shapes keep the order of the file."""
    macro = Macro()
    owner = layer = ""
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "MACRO":
            macro.name = words[1]
        elif keyword == "SIZE":
            macro.size = (nm(words[1]), nm(words[3]))
        elif keyword == "PIN":
            owner = words[1]
            macro.pins[owner] = []
        elif keyword == "USE":
            macro.uses[owner] = words[1]
        elif keyword == "OBS":
            owner = "OBS"
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            rect = (nm(words[1]), nm(words[2]), nm(words[3]), nm(words[4]))
            shapes = macro.obstructions if owner == "OBS" else macro.pins[owner]
            shapes.append((layer, rect))
    return macro


# ----------------------------------------------------------------------------
# Committed views against the plans
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["npn_array_driver", "npn_array_detector",
                                  "guard_ring_driver", "guard_ring_detector"])
def test_view_matches_plan(table: registry.Table, cell: str) -> None:
    macro = parse_lef((ROOT / "views" / f"{cell}.lef").read_text())
    plan  = registry.plan(table[cell], table)

    box = plan.bbox()
    assert macro.name == cell
    assert (box.left, box.bottom) == (0, 0)
    assert macro.size == (box.right, box.top)

    expected: dict[str, list[Shape]] = {}
    for pin in plan.pins:
        left, bottom, right, top = pin.rect.as_list()
        expected.setdefault(pin.name, []).append((pin.layer, (left, bottom, right, top)))
    assert {name: sorted(shapes) for name, shapes in macro.pins.items()} == \
           {name: sorted(shapes) for name, shapes in expected.items()}


# ----------------------------------------------------------------------------
# Writer on a hand-written abstract
# ----------------------------------------------------------------------------

@pytest.fixture
def abstract() -> dict[str, Any]:
    data: dict[str, Any] = json.loads((CASES / "small_abstract.json").read_text())
    return data


def test_small_abstract_by_hand(abstract: dict[str, Any]) -> None:
    macro = parse_lef(write_lef(abstract))

    assert macro.name == "small_block"
    assert macro.size == (4000, 2500)
    assert macro.pins == {
        "A":   [("Metal1", (100, 100, 600, 600)), ("Metal2", (100, 1000, 600, 1500))],
        "VSS": [("Metal1", (0, 0, 4000, 300))],
    }
    assert macro.uses == {"A": "SIGNAL", "VSS": "GROUND"}
    assert sorted(macro.obstructions) == [
        ("Metal1", (1000, 400, 3000, 800)),
        ("Metal1", (1000, 1800, 3000, 2200)),
        ("Metal2", (1000, 1000, 3000, 1400)),
    ]


@pytest.mark.parametrize("bbox", [[100, 0, 4100, 2500], [0, -50, 4000, 2450]])
def test_abstract_off_the_origin_fails(abstract: dict[str, Any], bbox: list[int]) -> None:
    moved = copy.deepcopy(abstract)
    moved["bbox"] = bbox
    with pytest.raises(ValueError):
        write_lef(moved)


def test_abstract_without_bbox_fails(abstract: dict[str, Any]) -> None:
    del abstract["bbox"]
    with pytest.raises((KeyError, ValueError)):
        write_lef(abstract)
