# ============================================================================
# test_reference_startup.py  reference start-up over slow ramps at slow_cold_low
# ============================================================================

from __future__ import annotations

from pathlib import Path

import pytest

from copies import ROOT, run_patched, simulate
from gavbias.blocks.benches import STARTUP, STARTUP_CASES
from gavbias.blocks.figures import read_figures

CORNER = "slow_cold_low"
PATCH  = ROOT / "tests" / "faults" / "start_sinks_to_core.patch"
SIZES  = ROOT / "build" / "sizing" / "gavbias_core.sizes.toml"

# Writes the netlists of the core's cells from the patched copy into its folder.
PROBE = f"""
import json
from pathlib import Path
import gavbias
from gavbias.cells import block, blocks, registry
table = registry.load_table()
found = block.load_blocks(blocks.KINDS, table, block.load_sizes(Path({str(SIZES)!r})))
for name, cell in found.items():
    folder = Path("cells") / name
    folder.mkdir(parents=True)
    (folder / (name + ".spice")).write_text(block.netlist(cell, table))
print(json.dumps({{"package": gavbias.__file__, "cells": str(Path("cells").resolve())}}))
"""


def startup_times(folder: Path, schematic: str = "") -> dict[str, float]:
    deck = (ROOT / "benches" / "startup.sp").read_text()
    log = simulate(deck, folder, CORNER, schematic)
    return read_figures(log, STARTUP.printed)


# ----------------------------------------------------------------------------
# The cell as built
# ----------------------------------------------------------------------------

# slow_cold_low is the corner where the sinks' return into the core's nodes
# kept the reference dead after ramps of 10 us or more and after a drop-out.
def test_every_case_starts_within_its_target_at_slow_cold_low(tmp_path: Path) -> None:
    times = startup_times(tmp_path)
    for figure in STARTUP_CASES:
        assert figure.target is not None
        assert figure.target.met(times[figure.name]), f"{figure.name}: {times[figure.name]:g} us"


# ----------------------------------------------------------------------------
# The cell with its sinks returned into the core
# ----------------------------------------------------------------------------

def test_sinks_returned_into_the_core_leave_every_case_dead(tmp_path: Path) -> None:
    result = run_patched(PATCH, "gavbias/cells/reference.py", PROBE, tmp_path / "copy")
    netlist = (Path(result["cells"]) / "gavbias_reference" / "gavbias_reference.spice").read_text()
    assert "XWEAK_LOWER weak_lower falling top VSS" in netlist, "the patch left the sinks on VSS"

    times = startup_times(tmp_path / "runs", f"{result['cells']}/{{cell}}/{{cell}}.spice")
    for figure in STARTUP_CASES:
        assert figure.target is not None
        assert not figure.target.met(times[figure.name]), f"{figure.name}: {times[figure.name]:g} us"
