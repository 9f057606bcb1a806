# ============================================================================
# plan.py  geometry of a cell, drawn later under KLayout
# ============================================================================
# This module and the runner import under Python 3.11 and KLayout's 3.13,
# so they use the standard library alone.

from __future__ import annotations

import json
from dataclasses import dataclass, field
from typing import Any, Dict, List, Tuple, Union


# ----------------------------------------------------------------------------
# Rectangles in nm
# ----------------------------------------------------------------------------

GRID = 5


def nm(value_um: float) -> int:
    """Micrometres to nm on the 5 nm grid."""
    return int(round(value_um * 1000.0 / GRID)) * GRID


def on_grid(value_um: float) -> bool:
    """A length that nm() keeps as it is, within float rounding."""
    return abs(value_um * 1000.0 - nm(value_um)) < 1e-6


@dataclass(frozen=True)
class Rect:
    left:   int
    bottom: int
    right:  int
    top:    int

    def __post_init__(self) -> None:
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self) -> int:
        return self.right - self.left

    @property
    def height(self) -> int:
        return self.top - self.bottom

    @property
    def centre(self) -> Tuple[int, int]:
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def moved(self, dx: int, dy: int) -> Rect:
        return Rect(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def turned(self) -> Rect:
        """The rectangle turned a quarter counter-clockwise about the origin."""
        return Rect(-self.top, self.left, -self.bottom, self.right)

    def grown(self, by: int) -> Rect:
        return Rect(self.left - by, self.bottom - by, self.right + by, self.top + by)

    def union(self, other: Rect) -> Rect:
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom),
                    max(self.right, other.right), max(self.top, other.top))

    def contains(self, other: Rect) -> bool:
        return (self.left <= other.left and self.bottom <= other.bottom
                and other.right <= self.right and other.top <= self.top)

    def as_list(self) -> List[int]:
        return [self.left, self.bottom, self.right, self.top]


def bounding(rects: List[Rect]) -> Rect:
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


# ----------------------------------------------------------------------------
# Plan contents
# ----------------------------------------------------------------------------

ParamValue = Union[str, int]


@dataclass(frozen=True)
class Shape:
    layer: str
    rect:  Rect


@dataclass(frozen=True)
class Device:
    """A kit PCell placed upright or turned a quarter counter-clockwise,
    with the box it must draw."""

    pcell:  str
    params: Dict[str, ParamValue]
    x:      int
    y:      int
    bbox:   Rect
    turned: bool = False


@dataclass(frozen=True)
class Child:
    """A cell built before this one, read from its GDS and placed without rotation."""

    cell: str
    x:    int
    y:    int
    bbox: Rect


@dataclass(frozen=True)
class Pin:
    name:  str
    layer: str
    rect:  Rect


@dataclass
class Plan:
    cell:     str
    shapes:   List[Shape]  = field(default_factory=list)
    devices:  List[Device] = field(default_factory=list)
    pins:     List[Pin]    = field(default_factory=list)
    children: List[Child]  = field(default_factory=list)

    def add(self, layer: str, rect: Rect) -> None:
        self.shapes.append(Shape(layer, rect))

    def bbox(self) -> Rect:
        return bounding([shape.rect for shape in self.shapes] + [device.bbox for device in self.devices]
                        + [child.bbox for child in self.children])

    def moved(self, dx: int, dy: int) -> Plan:
        return Plan(
            self.cell,
            [Shape(s.layer, s.rect.moved(dx, dy)) for s in self.shapes],
            [Device(d.pcell, dict(d.params), d.x + dx, d.y + dy, d.bbox.moved(dx, dy), d.turned)
             for d in self.devices],
            [Pin(p.name, p.layer, p.rect.moved(dx, dy)) for p in self.pins],
            [Child(c.cell, c.x + dx, c.y + dy, c.bbox.moved(dx, dy)) for c in self.children],
        )

    def normalised(self) -> Plan:
        """The same plan moved so that its bounding box starts at the origin."""
        box = self.bbox()
        return self.moved(-box.left, -box.bottom)

    # ------------------------------------------------------------------------
    # JSON
    # ------------------------------------------------------------------------

    def to_json(self) -> str:
        return json.dumps({
            "cell":    self.cell,
            "shapes":  [[s.layer] + s.rect.as_list() for s in self.shapes],
            "devices": [{"pcell": d.pcell, "params": d.params, "x": d.x, "y": d.y,
                         "bbox": d.bbox.as_list(), "turned": d.turned} for d in self.devices],
            "pins":    [[p.name, p.layer] + p.rect.as_list() for p in self.pins],
            "children": [{"cell": c.cell, "x": c.x, "y": c.y, "bbox": c.bbox.as_list()} for c in self.children],
        }, indent=1, sort_keys=True)

    @staticmethod
    def from_json(text: str) -> Plan:
        data: Dict[str, Any] = json.loads(text)
        return Plan(
            data["cell"],
            [Shape(row[0], Rect(*row[1:5])) for row in data["shapes"]],
            [Device(d["pcell"], d["params"], d["x"], d["y"], Rect(*d["bbox"]), d["turned"]) for d in data["devices"]],
            [Pin(row[0], row[1], Rect(*row[2:6])) for row in data["pins"]],
            [Child(c["cell"], c["x"], c["y"], Rect(*c["bbox"])) for c in data["children"]],
        )
