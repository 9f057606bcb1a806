# ============================================================================
# runner.py  draws a layout plan with the SG13_dev PCells
# ============================================================================
# Run as: klayout -zz -r gavbias/draw/runner.py -rd root=. -rd plan=P -rd gds=G -rd abstract=A
# -rd built=BUILD, with KLAYOUT_PATH set to the kit's klayout folder.

from __future__ import annotations

import json
import os
import sys
from typing import Any, Dict, List


def draw(plan_path: str, gds_path: str, abstract_path: str, built: str) -> None:
    import pya  # type: ignore[import-not-found, import-untyped, unused-ignore]

    from gavbias.draw.layers import LAYERS, METALS
    from gavbias.draw.plan import Plan

    with open(plan_path) as handle:
        plan = Plan.from_json(handle.read())

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(plan.cell)
    index = {name: layout.layer(number, datatype) for name, (number, datatype) in LAYERS.items()}

    # kit devices
    for device in plan.devices:
        pcell = layout.create_cell(device.pcell, "SG13_dev", dict(device.params))
        if pcell is None:
            raise RuntimeError(f"PCell {device.pcell} not found, is KLAYOUT_PATH set to the kit?")
        quarters  = 1 if device.turned else 0
        placement = pya.Trans(quarters, False, device.x, device.y)
        drawn = pcell.bbox().transformed(placement)
        wanted = pya.Box(*device.bbox.as_list())
        if drawn != wanted:
            raise RuntimeError(f"{device.pcell} {device.params} drew {drawn}, the plan expects {wanted}")
        top.insert(pya.CellInstArray(pcell.cell_index(), placement))

    # cells built before this one
    for child in plan.children:
        source = pya.Layout()
        source.read(os.path.join(built, child.cell, child.cell + ".gds"))
        copy = layout.create_cell(child.cell)
        copy.copy_tree(source.cell(child.cell))
        if copy.bbox() != pya.Box(*child.bbox.moved(-child.x, -child.y).as_list()):
            raise RuntimeError(f"{child.cell} is {copy.bbox()} as built, the plan expects {child.bbox}")
        top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(child.x, child.y)))

    # drawn shapes and port labels
    for shape in plan.shapes:
        top.shapes(index[shape.layer]).insert(pya.Box(*shape.rect.as_list()))
    for pin in plan.pins:
        x, y = pin.rect.centre
        top.shapes(index[pin.layer + ".label"]).insert(pya.Text(pin.name, pya.Trans(x, y)))

    top.flatten(-1, True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())

    # abstract for the LEF writer
    abstract: Dict[str, Any] = {"cell": plan.cell, "bbox": plan.bbox().as_list(), "pins": [], "obstructions": {}}
    for metal in METALS:
        region = pya.Region(top.begin_shapes_rec(index[metal])).merged()
        pins = pya.Region()
        for pin in plan.pins:
            if pin.layer != metal:
                continue
            box = pya.Box(*pin.rect.as_list())
            if not (pya.Region(box) - region).is_empty():
                raise RuntimeError(f"pin {pin.name} is not covered by {metal}")
            pins.insert(box)
            abstract["pins"].append([pin.name, metal] + pin.rect.as_list())
        rects: List[List[int]] = []
        for polygon in (region - pins).merged().each():
            for piece in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
                if not piece.is_box():
                    raise RuntimeError(f"{metal} of {plan.cell} is not Manhattan at {piece}")
                box = piece.bbox()
                rects.append([box.left, box.bottom, box.right, box.top])
        if rects:
            abstract["obstructions"][metal] = sorted(rects)

    if top.bbox() != pya.Box(*plan.bbox().as_list()):
        raise RuntimeError(f"{plan.cell} drew {top.bbox()}, the plan expects {plan.bbox()}")

    layout.write(gds_path)
    with open(abstract_path, "w") as handle:
        json.dump(abstract, handle, indent=1, sort_keys=True)


# ----------------------------------------------------------------------------
# Entry under klayout -zz
# ----------------------------------------------------------------------------

if "root" in globals():
    sys.path.insert(0, globals()["root"])
    try:
        draw(globals()["plan"], globals()["gds"], globals()["abstract"], globals()["built"])
    except Exception as error:
        sys.stderr.write(f"runner: {error}\n")
        sys.exit(1)
