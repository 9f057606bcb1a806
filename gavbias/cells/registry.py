# ============================================================================
# registry.py  the instance table and the primitive of each cell
# ============================================================================

from __future__ import annotations

import tomllib
from collections.abc import Callable
from pathlib import Path
from typing import Any

from gavbias import kit
from gavbias.cells import cmim_array, guard_ring, mos_mirror, npn_array, rppd_array
from gavbias.cells.parameters import CellParameters
from gavbias.draw import cmim_array as cmim_array_drawing
from gavbias.draw import guard_ring as guard_ring_drawing
from gavbias.draw import mos_mirror as mos_mirror_drawing
from gavbias.draw import npn_array as npn_array_drawing
from gavbias.draw import npn_core as npn_core_drawing
from gavbias.draw import rppd_array as rppd_array_drawing
from gavbias.draw.plan import Plan
from gavbias.errors import ParameterError
from gavbias.writers.spice import Subcircuit

INSTANCES = Path(__file__).with_name("instances.toml")

# Each primitive with its forms; a primitive of one form has it under "".
PRIMITIVES: dict[str, dict[str, type[CellParameters]]] = {
    "npn_array":  {"row": npn_array.NpnArray, "centred": npn_array.NpnCore},
    "guard_ring": {"": guard_ring.GuardRing},
    "mos_mirror": {"mirror": mos_mirror.MosMirror, "pair": mos_mirror.MosPair, "single": mos_mirror.MosSingle},
    "cmim_array": {"": cmim_array.CmimArray},
    "rppd_array": {"": rppd_array.RppdArray},
}

Table = dict[str, CellParameters]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load_table(path: Path = INSTANCES, kit_name: str | None = None) -> Table:
    """Every cell of the file, each validated, before anything is written."""
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ParameterError(str(path), "file", "unreadable", f"a readable instance table ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(str(path), "file", "garbled", f"TOML ({error})") from None

    kit.require_kit(str(data.get("kit", "missing")))
    if kit_name is not None:
        kit.require_kit(kit_name)

    table: Table = {}
    for row in data.get("cell", []):
        name = row.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            raise ParameterError(str(path), "name", name, "a cell name of letters, digits and underscores")
        if name in table:
            raise ParameterError(name, "name", name, "a name used once")
        primitive = row.get("primitive")
        if primitive not in PRIMITIVES:
            raise ParameterError(name, "primitive", primitive, f"one of {', '.join(PRIMITIVES)}")
        table[name] = parameter_class(name, primitive, row).from_table(row)

    if not table:
        raise ParameterError(str(path), "cell", "missing", "at least one [[cell]]")
    for cell in table.values():
        cell.validate(table)

    # the plans raise on parameters that cannot be drawn
    for cell in table.values():
        plan(cell, table)
    return table


def parameter_class(name: str, primitive: str, row: dict[str, Any]) -> type[CellParameters]:
    """The class of the cell's form, which the row names where the primitive has several."""
    forms = PRIMITIVES[primitive]
    if "" in forms:
        return forms[""]
    form = row.get("form", "missing")
    if not isinstance(form, str) or form not in forms:
        raise ParameterError(name, "form", form, f"one of {', '.join(forms)}")
    return forms[form]


# ----------------------------------------------------------------------------
# Views of one cell
# ----------------------------------------------------------------------------

Netlister = Callable[[Any], Subcircuit]
Planner   = Callable[[Any], Plan]

# cells whose views need no other cell
STANDALONE: dict[type[CellParameters], tuple[Netlister, Planner]] = {
    npn_array.NpnArray:   (npn_array.subcircuit,  npn_array_drawing.plan),
    npn_array.NpnCore:    (npn_array.core_subcircuit, npn_core_drawing.plan),
    mos_mirror.MosMirror: (mos_mirror.subcircuit, mos_mirror_drawing.plan),
    mos_mirror.MosPair:   (mos_mirror.subcircuit, mos_mirror_drawing.plan),
    mos_mirror.MosSingle: (mos_mirror.subcircuit, mos_mirror_drawing.plan),
    cmim_array.CmimArray: (cmim_array.subcircuit, cmim_array_drawing.plan),
    rppd_array.RppdArray: (rppd_array.subcircuit, rppd_array_drawing.plan),
}


def standalone(cell: CellParameters) -> tuple[Netlister, Planner]:
    views = STANDALONE.get(type(cell))
    if views is None:
        raise TypeError(f"no views for {type(cell).__name__}")
    return views


def subcircuit(cell: CellParameters, table: Table) -> Subcircuit:
    if isinstance(cell, guard_ring.GuardRing):
        return guard_ring.subcircuit(cell, subcircuit(enclosed(cell, table), table))
    return standalone(cell)[0](cell)


def plan(cell: CellParameters, table: Table) -> Plan:
    if isinstance(cell, guard_ring.GuardRing):
        return guard_ring_drawing.plan(cell, plan(enclosed(cell, table), table))
    return standalone(cell)[1](cell)


def enclosed(cell: guard_ring.GuardRing, table: Table) -> CellParameters:
    return table[cell.around]


def children(cell: CellParameters, table: Table) -> list[str]:
    """Cells whose built GDS this cell's drawing reads."""
    return [child.cell for child in plan(cell, table).children]
