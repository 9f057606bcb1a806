# ============================================================================
# block.py  analog cells of the core built from primitive instances
# ============================================================================

from __future__ import annotations

import dataclasses
import math
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path
from typing import Any, ClassVar

from gavbias.cells import registry
from gavbias.cells.guard_ring import GuardRing
from gavbias.cells.mos_mirror import MosSingle
from gavbias.cells.parameters import CellParameters
from gavbias.errors import ParameterError
from gavbias.writers.spice import Instance, Subcircuit, write_subcircuit

BLOCKS = Path(__file__).with_name("blocks.toml")
SIZES  = Path("build/sizing/gavbias_core.sizes.toml")


# ----------------------------------------------------------------------------
# Fields
# ----------------------------------------------------------------------------

def role(*kinds: type[CellParameters]) -> dict[str, Any]:
    """Metadata of a field that names a primitive cell of one of kinds."""
    return {"role": kinds}


def size(key: str, low: float, high: float) -> dict[str, Any]:
    """Metadata of a field read from the hand sizing's key, in SI units, within [low, high]."""
    return {"size": key, "low": low, "high": high}


@dataclass(frozen=True)
class Part:
    """One primitive instance of a block, its nodes in the primitive's port order."""

    name:  str
    cell:  str
    nodes: tuple[str, ...]


# ----------------------------------------------------------------------------
# Base of every block
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BlockParameters(CellParameters):
    kind: ClassVar[str] = ""

    def ports(self) -> tuple[str, ...]:
        raise NotImplementedError

    def parts(self, table: registry.Table) -> list[Part]:
        raise NotImplementedError

    def check(self, table: registry.Table) -> None:
        """Checks of the drawn primitives against the sizes, after the roles are known to exist."""

    @classmethod
    def from_rows(cls, row: Mapping[str, object], sizes: Mapping[str, object]) -> BlockParameters:
        name = str(row.get("name", "unnamed block"))
        known = {field.name for field in dataclasses.fields(cls)} | {"kind"}
        for key in row:
            if key not in known or "size" in _metadata(cls, key):
                raise ParameterError(name, key, row[key], f"no such field in the block table of {cls.__name__}")

        values: dict[str, Any] = {}
        for field in dataclasses.fields(cls):
            if field.name == "name":
                continue
            if "role" in field.metadata:
                raw = row.get(field.name, "missing")
                if not isinstance(raw, str) or not raw.isidentifier():
                    raise ParameterError(name, field.name, raw, "the name of a primitive cell")
                values[field.name] = raw
                continue

            if "size" not in field.metadata:
                values[field.name] = _plain(name, field, row)
                continue

            key = field.metadata["size"]
            raw = sizes.get(key, "missing")
            if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
                raise ParameterError(name, f"sizes.{key}", raw, "a number in the hand sizing's sizes file")
            low, high = field.metadata["low"], field.metadata["high"]
            if not low <= raw <= high:
                raise ParameterError(name, f"sizes.{key}", raw, f"{low:g} to {high:g}")
            values[field.name] = float(raw)
        return cls(name=name, **values)

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        for field in dataclasses.fields(self):
            kinds = field.metadata.get("role")
            if kinds is None:
                continue
            cell = table.get(getattr(self, field.name))
            if not isinstance(cell, kinds):
                allowed = " or ".join(kind.__name__ for kind in kinds)
                raise ParameterError(self.name, field.name, getattr(self, field.name),
                                     f"the name of a {allowed} cell in the instance table")


def _plain(block: str, field: dataclasses.Field[Any], row: Mapping[str, object]) -> object:
    """A field of the block table with neither role nor size, such as a count."""
    if field.name not in row:
        if field.default is dataclasses.MISSING:
            raise ParameterError(block, field.name, "missing", "a value in the block table")
        return field.default
    raw = row[field.name]
    default = field.default
    if isinstance(raw, bool) or default is dataclasses.MISSING or type(raw) is not type(default):
        raise ParameterError(block, field.name, raw, f"a value of the type of {default!r}")
    return raw


def _metadata(cls: type[BlockParameters], key: str) -> Mapping[str, Any]:
    for field in dataclasses.fields(cls):
        if field.name == key:
            return field.metadata
    return {}


def require_near(block: str, what: str, drawn: float, wanted: float, tolerance: float) -> None:
    """Refuse a drawn value that lies further than tolerance, a fraction, from the sized one."""
    if not abs(drawn / wanted - 1.0) <= tolerance:
        raise ParameterError(block, what, f"{drawn:.6g}", f"within {tolerance:.1%} of the sized {wanted:.6g}")


def single(block: str, table: registry.Table, name: str) -> MosSingle:
    cell = table[name]
    if not isinstance(cell, MosSingle):
        raise ParameterError(block, name, name, "a single-form mos_mirror cell")
    return cell


def require_same_finger(block: str, table: registry.Table, name: str, like: str) -> None:
    """Refuse a single device whose finger differs from that of like in width, length or polarity."""
    cell, other = single(block, table, name), single(block, table, like)
    if (cell.polarity, cell.unit_width, cell.unit_length) != (other.polarity, other.unit_width, other.unit_length):
        raise ParameterError(block, name, name, f"the finger width, length and polarity of {like}")


def finger_ratio(block: str, table: registry.Table, output: str, load: str) -> float:
    """Fingers of output over those of load, two single devices of one finger."""
    require_same_finger(block, table, output, load)
    return single(block, table, output).unit_fingers / single(block, table, load).unit_fingers


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

Blocks = dict[str, BlockParameters]


def read_toml(path: Path, what: str) -> dict[str, Any]:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ParameterError(str(path), "file", "unreadable", f"{what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(str(path), "file", "garbled", f"TOML ({error})") from None


def load_sizes(path: Path = SIZES) -> dict[str, object]:
    data = read_toml(path, "the sizes file of make sizing")
    sizes = data.get("sizes")
    if not isinstance(sizes, dict):
        raise ParameterError(str(path), "sizes", "missing", "a [sizes] table")
    return sizes


def load_blocks(kinds: Mapping[str, type[BlockParameters]], table: registry.Table,
                sizes: Mapping[str, object], path: Path = BLOCKS) -> Blocks:
    """Every block of the file, each validated against the instance table and the sizes."""
    data = read_toml(path, "a readable block table")

    blocks: Blocks = {}
    for row in data.get("block", []):
        name = row.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            raise ParameterError(str(path), "name", name, "a block name of letters, digits and underscores")
        if name in blocks or name in table:
            raise ParameterError(name, "name", name, "a name used once among cells and blocks")
        kind = row.get("kind")
        if kind not in kinds:
            raise ParameterError(name, "kind", kind, f"one of {', '.join(kinds)}")
        blocks[name] = kinds[kind].from_rows(row, sizes)

    if not blocks:
        raise ParameterError(str(path), "block", "missing", "at least one [[block]]")
    for block in blocks.values():
        block.validate(table)
        block.check(table)
        netlist(block, table)
    return blocks


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def used_cells(block: BlockParameters, table: registry.Table) -> list[str]:
    """Primitive cells the block instantiates, each after the cells it holds."""
    order: list[str] = []

    def visit(name: str) -> None:
        cell = table[name]
        if isinstance(cell, GuardRing):
            visit(cell.around)
        if name not in order:
            order.append(name)

    for part in block.parts(table):
        visit(part.cell)
    return order


def subcircuit(block: BlockParameters, table: registry.Table) -> Subcircuit:
    instances: list[Instance] = []
    names: set[str] = set()
    for part in block.parts(table):
        if part.name in names:
            raise ParameterError(block.name, "parts", part.name, "instance names used once")
        names.add(part.name)
        if part.cell not in table:
            raise ParameterError(block.name, part.name, part.cell, "a primitive cell of the instance table")
        ports = registry.subcircuit(table[part.cell], table).ports
        if len(part.nodes) != len(ports):
            raise ParameterError(block.name, part.name, len(part.nodes),
                                 f"{len(ports)} nodes for the ports {' '.join(ports)} of {part.cell}")
        instances.append(Instance(part.name, part.nodes, part.cell))
    return Subcircuit(block.name, block.ports(), tuple(instances))


def netlist(block: BlockParameters, table: registry.Table) -> str:
    """The block's subcircuit after those of every primitive it uses, in one file."""
    texts = [write_subcircuit(registry.subcircuit(table[name], table)) for name in used_cells(block, table)]
    return "\n".join(texts + [write_subcircuit(subcircuit(block, table))])
