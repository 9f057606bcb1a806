# ============================================================================
# errors.py  errors raised before any file is written
# ============================================================================

from __future__ import annotations


class ParameterError(ValueError):
    """A cell parameter that is missing, garbled, in the wrong unit or out of range."""

    def __init__(self, cell: str, field: str, value: object, allowed: str) -> None:
        self.cell    = cell
        self.field   = field
        self.value   = value
        self.allowed = allowed
        super().__init__(f"{cell}: {field} = {value!r} is not allowed, expected {allowed}")


class KitError(ValueError):
    """A process kit that this generator does not draw for."""
