# ============================================================================
# tables.py  instance tables written as TOML for the tests
# ============================================================================

from __future__ import annotations

import copy
import json
import tomllib
from collections.abc import Callable
from pathlib import Path
from typing import Any

from gavbias.cells import registry

Rows        = dict[str, dict[str, Any]]
TableWriter = Callable[..., Path]

SHIPPED = tomllib.loads(registry.INSTANCES.read_text())
MISSING = object()          # a field value that deletes the field


def shipped_rows() -> Rows:
    """The rows of the shipped table by cell name, free to edit."""
    return {row["name"]: copy.deepcopy(row) for row in SHIPPED["cell"]}


def toml_value(value: object) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, dict):
        pairs = ", ".join(f"{json.dumps(key)} = {toml_value(item)}" for key, item in value.items())
        return "{ " + pairs + " }" if pairs else "{}"
    return json.dumps(value)


def table_text(rows: Rows, kit: str) -> str:
    lines = [f"kit = {toml_value(kit)}"]
    for row in rows.values():
        lines += ["", "[[cell]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
    return "\n".join(lines) + "\n"


def edited(rows: Rows, cell: str, changes: dict[str, Any]) -> Rows:
    """rows with the cell's fields changed, MISSING ones deleted."""
    for field, value in changes.items():
        if value is MISSING:
            del rows[cell][field]
        else:
            rows[cell][field] = value
    return rows
