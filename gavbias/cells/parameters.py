# ============================================================================
# parameters.py  reading and range checking of cell parameters
# ============================================================================

from __future__ import annotations

import dataclasses
import typing
from collections.abc import Mapping
from typing import Any, ClassVar, TypeVar

from gavbias.errors import ParameterError
from gavbias.units import Quantity, UnitError, format_quantity, parse_quantity

Cell = TypeVar("Cell", bound="CellParameters")


# ----------------------------------------------------------------------------
# Field limits
# ----------------------------------------------------------------------------

def limits(low: float, high: float) -> dict[str, float]:
    """Metadata of a field whose value must lie in [low, high], in its base unit."""
    return {"low": low, "high": high}


def choices(*words: str) -> dict[str, tuple[str, ...]]:
    """Metadata of a text field that must be one of words."""
    return {"choices": words}


class FieldKind:
    """A field type with its own reader, for values that are neither numbers nor quantities."""

    description = "a value"

    @classmethod
    def read(cls, raw: object) -> object:
        raise NotImplementedError


def describe_range(low: float, high: float, kind: type[Any]) -> str:
    if isinstance(kind, type) and issubclass(kind, Quantity):
        return f"{format_quantity(low, kind)} to {format_quantity(high, kind)}"
    return f"{low:g} to {high:g}"


# ----------------------------------------------------------------------------
# Base of every cell's parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CellParameters:
    name: str

    # Primitives with several forms name the form of each class here; the
    # instance table then names it in the cell's form key.
    form: ClassVar[str | None] = None

    def validate(self, table: Mapping[str, CellParameters]) -> None:
        """Checks that involve more than one field or another cell."""

    @classmethod
    def derived_range(cls, field: str, table: Mapping[str, object]) -> str | None:
        """Allowed range of a field whose limits follow from other fields."""
        return None

    @classmethod
    def from_table(cls: type[Cell], table: Mapping[str, object]) -> Cell:
        name  = str(table.get("name", "unnamed cell"))
        hints = typing.get_type_hints(cls)

        known = {field.name for field in dataclasses.fields(cls)} | {"primitive"}
        if cls.form is not None:
            known.add("form")
        for key in table:
            if key not in known:
                raise ParameterError(name, key, table[key], f"no such field in {cls.__name__}")

        values: dict[str, Any] = {}
        for field in dataclasses.fields(cls):
            if field.name == "name":
                continue
            kind    = hints[field.name]
            low     = field.metadata.get("low")
            high    = field.metadata.get("high")
            words   = field.metadata.get("choices")
            if low is not None and high is not None:
                allowed = describe_range(low, high, kind)
            elif words is not None:
                allowed = "one of " + ", ".join(words)
            else:
                allowed = cls.derived_range(field.name, table) or _kind_name(kind)

            if field.name not in table:
                raise ParameterError(name, field.name, "missing", allowed)
            raw = table[field.name]

            value = _read(name, field.name, raw, kind, allowed)
            if low is not None and high is not None and not low <= value <= high:
                raise ParameterError(name, field.name, raw, allowed)
            if words is not None and value not in words:
                raise ParameterError(name, field.name, raw, allowed)
            values[field.name] = value

        return cls(name=name, **values)


def _kind_name(kind: type[Any]) -> str:
    if kind is int:
        return "a whole number"
    if kind is str:
        return "a cell name"
    if isinstance(kind, type) and issubclass(kind, Quantity):
        return f"a value in {kind.unit}"
    if isinstance(kind, type) and issubclass(kind, FieldKind):
        return kind.description
    return "a value"


def _read(cell: str, field: str, raw: object, kind: type[Any], allowed: str) -> object:
    if kind is int:
        if isinstance(raw, bool) or not isinstance(raw, int):
            raise ParameterError(cell, field, raw, f"a whole number, {allowed}")
        return raw

    if kind is str:
        if not isinstance(raw, str) or not raw:
            raise ParameterError(cell, field, raw, allowed)
        return raw

    if isinstance(kind, type) and issubclass(kind, Quantity):
        try:
            return parse_quantity(raw, kind)
        except UnitError as error:
            raise ParameterError(cell, field, raw, f"{error}, {allowed}") from None

    if isinstance(kind, type) and issubclass(kind, FieldKind):
        try:
            return kind.read(raw)
        except ValueError as error:
            raise ParameterError(cell, field, raw, f"{error}, {allowed}") from None

    raise TypeError(f"field {field} has a type the reader does not know")
