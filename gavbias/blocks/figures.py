# ============================================================================
# figures.py  figures read from the ngspice log of one run
# ============================================================================

from __future__ import annotations

import math
import re
from collections.abc import Iterable
from pathlib import Path

LINE  = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
FAULT = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class FigureError(ValueError):
    """A run whose log lacks a figure, gives one twice or gives it garbled."""


def read_figures(text: str, names: Iterable[str], where: str = "log") -> dict[str, float]:
    """The finite value of every figure named, each printed exactly once as 'name = value'.

    signoff sim ends with status 0 when ngspice reports an error in one run, and figures
    printed before the error would still read well, so any error line fails the log.
    """
    given: dict[str, list[str]] = {}
    for line in text.splitlines():
        if FAULT.search(line):
            raise FigureError(f"{where}: ngspice reports {line.strip()!r}")
        match = LINE.match(line)
        if match:
            given.setdefault(match.group("name"), []).append(match.group("value"))

    figures: dict[str, float] = {}
    for name in names:
        values = given.get(name, [])
        if not values:
            raise FigureError(f"{where}: {name} is missing")
        if len(values) > 1:
            raise FigureError(f"{where}: {name} is printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise FigureError(f"{where}: {name} = {values[0]!r} is no number") from None
        if not math.isfinite(value):
            raise FigureError(f"{where}: {name} = {values[0]!r} is no finite number")
        figures[name] = value
    return figures


def read_run(folder: Path, names: Iterable[str]) -> dict[str, float]:
    """Figures of the run in folder, from the run.log that signoff sim leaves there."""
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise FigureError(f"{log}: no log, the run did not happen") from None
    return read_figures(text, names, str(log))
