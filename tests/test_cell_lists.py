# ============================================================================
# test_cell_lists.py  one cell list across make, signoff and the table
# ============================================================================

import re
import tomllib
from pathlib import Path

from gavbias.cells import registry

ROOT = Path(__file__).resolve().parent.parent


def makefile_cells() -> list[str]:
    text  = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(r"^CELLS\s*:=\s*(.+)$", text, re.MULTILINE)
    assert match is not None, "Makefile has no CELLS line"
    return match.group(1).split()


def signoff_cells() -> list[str]:
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return list(configuration["library"]["cells"])


def test_every_list_names_the_same_cells() -> None:
    table = list(registry.load_table())
    assert makefile_cells() == table
    assert signoff_cells() == table


def test_every_cell_has_committed_views() -> None:
    for name in registry.load_table():
        assert (ROOT / "views" / f"{name}.spice").is_file()
        assert (ROOT / "views" / f"{name}.lef").is_file()


def test_make_draws_held_cells_first() -> None:
    text = (ROOT / "Makefile").read_text()
    table = registry.load_table()
    for name, cell in table.items():
        held = registry.children(cell, table)
        match = re.search(rf"^{name}_HOLDS\s*:=\s*(.*)$", text, re.MULTILINE)
        assert (match.group(1).split() if match else []) == held, name
