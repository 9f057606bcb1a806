# ============================================================================
# lef.py  LEF abstract of a drawn cell
# ============================================================================

from __future__ import annotations

from typing import Any

PIN_DIRECTION = {"VSS": ("INOUT", "GROUND"), "VDD": ("INOUT", "POWER"), "VCC": ("INOUT", "POWER")}


def um(value_nm: int) -> str:
    return f"{value_nm / 1000.0:.3f}"


def rect_line(rect: list[int]) -> str:
    return f"        RECT {' '.join(um(value) for value in rect)} ;"


def write_lef(abstract: dict[str, Any]) -> str:
    """CLASS BLOCK with each pin on its own metal and every other metal under OBS."""
    cell = abstract["cell"]
    left, bottom, right, top = abstract["bbox"]
    if (left, bottom) != (0, 0):
        raise ValueError(f"{cell}: the abstract must start at the origin, not at {left} {bottom}")

    lines = [
        f"# {cell}",
        "# written by the gavbias generator (python3 -m gavbias build), do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(right)} BY {um(top)} ;",
    ]

    names: list[str] = []
    for name, _, *_ in abstract["pins"]:
        if name not in names:
            names.append(name)
    for name in names:
        direction, use = PIN_DIRECTION.get(name, ("INOUT", "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for pin, layer, *rect in abstract["pins"]:
            if pin == name:
                lines += [f"      LAYER {layer} ;", rect_line(rect)]
        lines += ["    END", f"  END {name}"]

    lines.append("  OBS")
    for layer, rects in sorted(abstract["obstructions"].items()):
        lines.append(f"      LAYER {layer} ;")
        lines += [rect_line(rect) for rect in rects]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)
