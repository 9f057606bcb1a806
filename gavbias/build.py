# ============================================================================
# build.py  writes the SPICE, GDS and LEF of each cell
# ============================================================================

from __future__ import annotations

import json
import os
import shutil
import subprocess
import tempfile
from collections.abc import Iterator
from contextlib import contextmanager
from pathlib import Path

from gavbias.cells import block, registry
from gavbias.writers.lef import write_lef
from gavbias.writers.spice import write_subcircuit

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TIMEOUT = 600


class BuildError(RuntimeError):
    """A drawing that failed; nothing of the cell is left behind."""


def build(names: list[str], out: Path, table: registry.Table) -> None:
    for name in names:
        if name not in table:
            raise BuildError(f"no cell named '{name}' in the instance table")

    views = {name: (write_subcircuit(registry.subcircuit(table[name], table)), registry.plan(table[name], table))
             for name in names}

    # held cells must exist or come earlier in this call
    for position, (name, (_, layout)) in enumerate(views.items()):
        for child in layout.children:
            if child.cell not in names[:position] and not (out / child.cell / f"{child.cell}.gds").is_file():
                raise BuildError(f"{name} holds {child.cell}, which is not built in {out} yet")

    for name, (netlist, layout) in views.items():
        with staged(out, name) as staging:
            (staging / f"{name}.spice").write_text(netlist)
            (staging / "plan.json").write_text(layout.to_json())
            draw(staging / "plan.json", staging / f"{name}.gds", staging / "abstract.json", out)
            abstract = json.loads((staging / "abstract.json").read_text())
            (staging / f"{name}.lef").write_text(write_lef(abstract))


@contextmanager
def staged(out: Path, name: str) -> Iterator[Path]:
    """A folder that replaces out/name whole once the block ends, or leaves nothing on an error."""
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out))
    staging.chmod(0o755)
    try:
        yield staging
        final = out / name
        if final.exists():
            shutil.rmtree(final)
        staging.rename(final)
    finally:
        if staging.exists():
            shutil.rmtree(staging)


def draw(plan: Path, gds: Path, abstract: Path, built: Path) -> None:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BuildError("PDK_ROOT is not set, the SG13_dev PCells cannot be found")
    klayout_path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not klayout_path.is_dir():
        raise BuildError(f"no kit KLayout folder at {klayout_path}")

    command = [
        "klayout", "-zz", "-r", str(ROOT / "gavbias" / "draw" / "runner.py"),
        "-rd", f"root={ROOT}", "-rd", f"plan={plan}", "-rd", f"gds={gds}", "-rd", f"abstract={abstract}",
        "-rd", f"built={built.resolve()}",
    ]
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                timeout=KLAYOUT_TIMEOUT, check=False)
    except FileNotFoundError:
        raise BuildError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"klayout did not finish {plan.parent.name} within {KLAYOUT_TIMEOUT} s") from None

    if result.returncode != 0 or not gds.is_file() or not abstract.is_file():
        raise BuildError(f"klayout failed on {plan}:\n{result.stdout}{result.stderr}")


def build_blocks(names: list[str], out: Path, table: registry.Table, blocks: block.Blocks) -> None:
    """The SPICE of each block, with the subcircuits of its primitives in the same file."""
    for name in names:
        if name not in blocks:
            raise BuildError(f"no block named '{name}' in the block table")

    netlists = {name: block.netlist(blocks[name], table) for name in names}
    for name, netlist in netlists.items():
        with staged(out, name) as staging:
            (staging / f"{name}.spice").write_text(netlist)
