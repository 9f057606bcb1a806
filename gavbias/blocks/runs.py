# ============================================================================
# runs.py  signoff sim runs of each bench and their figures
# ============================================================================

from __future__ import annotations

import subprocess
import tomllib
from collections.abc import Callable, Mapping
from dataclasses import dataclass, field
from pathlib import Path

from gavbias.blocks.figures import FigureError, read_run
from gavbias.blocks.judge import Figure
from gavbias.sizing.corners import CORNER_NAMES

CONFIG  = Path("signoff/gavbias_core.toml")
SAMPLES = 30
TIMEOUT = 1800       # s for the runs of one bench, a hang guard

Hand    = Mapping[str, float]
Derive  = Callable[[dict[str, float], Hand], dict[str, float]]


class RunError(RuntimeError):
    """A bench that did not run, or whose runs left no usable figures."""


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name:     str                        # bench of the signoff configuration
    cell:     str
    title:    str
    printed:  tuple[str, ...]            # figures the deck prints
    derive:   Derive                     # figures formed at a corner from the printed ones and the hand values
    figures:  tuple[Figure, ...]         # table rows at the corners
    samples:  tuple[Figure, ...] = ()    # table rows over the seeds at typ


@dataclass
class Results:
    bench:   Bench
    corners: dict[str, dict[str, float]] = field(default_factory=dict)
    seeds:   dict[int, dict[str, float]] = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def load_hand(path: Path) -> dict[str, dict[str, float]]:
    """Hand values of every corner, from the [corner.NAME] tables of the sizes file."""
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RunError(f"{path}: cannot read the sizes file ({error.strerror}), run make sizing") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: not TOML ({error})") from None
    tables = data.get("corner")
    if not isinstance(tables, dict):
        raise RunError(f"{path}: no [corner.NAME] tables of hand values")
    hand: dict[str, dict[str, float]] = {}
    for name in CORNER_NAMES:
        values = tables.get(name)
        if not isinstance(values, dict):
            raise RunError(f"{path}: no hand values for corner {name}")
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RunError(f"{path}: corner {name}: {key} = {value!r} is no number")
        hand[name] = {key: float(value) for key, value in values.items()}
    return hand


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def simulate(bench: Bench, out: Path, cores: int, signoff: str = "signoff") -> None:
    """The five corners, then the seeds at typ, each in its own folder."""
    calls = [
        ("corners", ["--corner", ",".join(CORNER_NAMES)]),
        ("seeds",   ["--corner", "typ", "--samples", str(SAMPLES)]),
    ]
    for folder, options in calls:
        command = [signoff, "sim", str(CONFIG), bench.name, "--schematic", *options,
                   "--out", str(out / bench.name / folder), "-j", str(cores)]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, check=False)
        except FileNotFoundError:
            raise RunError(f"{signoff} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise RunError(f"{bench.name} {folder}: no end within {TIMEOUT} s") from None
        if result.returncode != 0:
            raise RunError(f"{bench.name} {folder}: signoff sim failed\n{result.stdout}{result.stderr}")


def collect(bench: Bench, out: Path, hand: Mapping[str, Hand]) -> Results:
    """Printed and derived figures of every corner and seed; any missing one is an error."""
    results = Results(bench)
    runs = out / bench.name
    try:
        for corner in CORNER_NAMES:
            folder = runs / "corners" / "spec" / bench.name / corner
            printed = read_run(folder, bench.printed)
            results.corners[corner] = printed | bench.derive(printed, hand[corner])
        for seed in range(1, SAMPLES + 1):
            folder = runs / "seeds" / "spec" / bench.name / f"typ_sample_{seed}"
            printed = read_run(folder, bench.printed)
            results.seeds[seed] = printed | bench.derive(printed, hand["typ"])
    except FigureError as error:
        raise RunError(str(error)) from None
    return results
