# ============================================================================
# copies.py  patched package copies and signoff extractions for tests
# ============================================================================

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import Any

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "primitives.toml"
TIMEOUT = 300         # s, a hang guard, an extraction takes a few seconds


# ----------------------------------------------------------------------------
# A deliberate test bug in a copy of the package
# ----------------------------------------------------------------------------

def run_patched(patch: Path, patched_file: str, probe: str, folder: Path) -> Any:
    """Copy the package into folder, apply patch, which must touch only
    patched_file, and return the JSON that probe prints from the copy."""
    shutil.copytree(ROOT / "gavbias", folder / "gavbias", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "--forward", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True, check=False)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert patched.stdout.strip() == f"patching file {patched_file}", patched.stdout

    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(folder), str(ROOT / "tests")]))
    result = subprocess.run([sys.executable, "-c", probe], cwd=folder, env=environment,
                            capture_output=True, text=True, check=False, timeout=120)
    assert result.returncode == 0, result.stderr
    data = json.loads(result.stdout)
    assert Path(data["package"]).resolve().is_relative_to(folder.resolve())
    return data


# ----------------------------------------------------------------------------
# Extraction by signoff
# ----------------------------------------------------------------------------

def extract(cell: str, parasitics: str, folder: Path) -> Path:
    """One cell extracted by signoff into folder, with the given parasitics."""
    text  = CONFIG.read_text()
    lines = re.findall(r'^parasitics\s*=\s*"rc"\s*$', text, re.MULTILINE)
    assert len(lines) == 1, "signoff/primitives.toml no longer sets parasitics = \"rc\" once"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "primitives.toml"
    config.write_text(text.replace(lines[0], f'parasitics = "{parasitics}"'))

    command = ["signoff", "extract", str(config), cell, "--to", str(folder), "--out", str(folder / "logs")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT, check=False)
    except FileNotFoundError:
        pytest.fail("signoff is not on PATH")
    netlist = folder / f"{cell}.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    return netlist


# ----------------------------------------------------------------------------
# A bench of the core's cells, or a cut of one, by signoff sim
# ----------------------------------------------------------------------------

CORE_CONFIG = ROOT / "signoff" / "gavbias_core.toml"


def cut_deck(bench: str, before: str) -> str:
    """The deck of bench up to the first line that holds before, closed again."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert before in text, f"benches/{bench}.sp has no line with {before!r}"
    return text[: text.index(before)].rsplit("\n", 1)[0] + "\n.endc\n.end\n"


def simulate(deck: str, folder: Path, corner: str = "typ", schematic: str = "") -> str:
    """The log of deck run on the cells' schematics at one corner, or on
    those that schematic names in place of the built ones."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck)
    text = CORE_CONFIG.read_text().split("[[bench]]", 1)[0]
    if schematic:
        built = 'schematic = "build/{cell}/{cell}.spice"'
        assert text.count(built) == 1, f"{CORE_CONFIG.name} no longer names {built} once"
        text = text.replace(built, f'schematic = "{schematic}"')
    config = folder / "gavbias_core.toml"
    config.write_text(text + f'[[bench]]\nname = "bench"\ndeck = "{folder / "bench.sp"}"\n')

    command = ["signoff", "sim", str(config), "bench", "--schematic", "--corner", corner,
               "--out", str(folder / "runs"), "-j", "1"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT, check=False)
    except FileNotFoundError:
        pytest.fail("signoff is not on PATH")
    log = folder / "runs" / "spec" / "bench" / corner / "run.log"
    assert result.returncode == 0 and log.is_file(), result.stdout + result.stderr
    return log.read_text()
