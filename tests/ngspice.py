# ============================================================================
# ngspice.py  runs a test deck and reads its figures
# ============================================================================

from __future__ import annotations

import math
import os
import shutil
import subprocess
from collections.abc import Iterable
from pathlib import Path

import pytest

from gavbias.kit import KIT_NAME

TIMEOUT = 60      # s, a hang guard, each run takes a few seconds


class FigureError(ValueError):
    """A figure that the ngspice output lacks, gives twice or gives garbled."""


def read_figures(output: str, names: Iterable[str]) -> dict[str, float]:
    """The finite value of each 'name = value' line for names, every one exactly once."""
    lines = [line.strip() for line in output.splitlines()]
    figures: dict[str, float] = {}
    for name in names:
        given = [line[len(name) + 2:].strip() for line in lines if line.startswith(f"{name} =")]
        if not given:
            raise FigureError(f"{name}: missing from the ngspice output")
        if len(given) > 1:
            raise FigureError(f"{name}: given {len(given)} times in the ngspice output")
        try:
            value = float(given[0])
        except ValueError:
            raise FigureError(f"{name}: garbled value {given[0]!r} in the ngspice output") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: garbled value {given[0]!r} in the ngspice output")
        figures[name] = value
    return figures


def spiceinit() -> Path:
    """The kit's ngspice start-up file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, ngspice cannot find the kit's models")
    path = Path(root) / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        pytest.fail(f"{path} is missing, ngspice cannot find the kit's models")
    return path


def run(deck: list[str], path: Path, names: Iterable[str], kit: bool = False) -> dict[str, float]:
    """Write deck to path, run it there with one thread, and read the figures named."""
    path.write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        shutil.copyfile(spiceinit(), path.parent / ".spiceinit")
        environment["PDK"] = KIT_NAME

    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                            capture_output=True, text=True, timeout=TIMEOUT, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    try:
        return read_figures(result.stdout, names)
    except FigureError as error:
        pytest.fail(f"{path.name}: {error}\n{result.stdout}{result.stderr}")
