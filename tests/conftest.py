# ============================================================================
# conftest.py  fixtures shared by the tests
# ============================================================================

from __future__ import annotations

from pathlib import Path

import pytest

from gavbias.cells import block, blocks, registry
from tables import SHIPPED, Rows, TableWriter, shipped_rows, table_text


@pytest.fixture
def rows() -> Rows:
    return shipped_rows()


@pytest.fixture
def write_table(tmp_path: Path) -> TableWriter:
    def write(rows: Rows, kit: str = SHIPPED["kit"]) -> Path:
        path = tmp_path / "instances.toml"
        path.write_text(table_text(rows, kit))
        return path
    return write


@pytest.fixture(scope="session")
def table() -> registry.Table:
    return registry.load_table()


@pytest.fixture(scope="session")
def found(table: registry.Table) -> block.Blocks:
    """The core's cells of the block table, checked against the built sizes."""
    return block.load_blocks(blocks.KINDS, table, block.load_sizes(block.SIZES))
