# ============================================================================
# __main__.py  make blocks: run, judge and tabulate the cells' benches
# ============================================================================

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

from gavbias.blocks.benches import BENCHES
from gavbias.blocks.devices import Count, NetlistError, count
from gavbias.blocks.runs import Results, RunError, collect, load_hand, simulate
from gavbias.blocks.tables import document

SIZES = Path("build/sizing/gavbias_core.sizes.toml")
DOC   = Path("doc/blocks_tables.rst")


def describe_run(signoff: str) -> str:
    """The commit and the signoff version behind the tables."""
    def output(command: list[str]) -> str:
        try:
            return subprocess.run(command, capture_output=True, text=True, check=False, timeout=60).stdout.strip()
        except (OSError, subprocess.TimeoutExpired):
            return ""
    commit = output(["git", "rev-parse", "--short", "HEAD"]) or "no git commit"
    if output(["git", "status", "--porcelain", "--untracked-files=no"]):
        commit += " with uncommitted changes"
    version = output([signoff, "--version"]) or "signoff of unknown version"
    return (f"Runs: {version} sim signoff/gavbias_core.toml BENCH --schematic at the five corners "
            f"and with --samples 30 at typ, on commit {commit}.")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gavbias.blocks")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file of make sizing")
    parser.add_argument("--out", type=Path, default=Path("build/blocks"), help="run folders")
    parser.add_argument("--doc", type=Path, default=DOC, help="generated part of the datasheet")
    parser.add_argument("--built", type=Path, default=Path("build"), help="folder of the built cells")
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.benches if name not in BENCHES]
    if unknown:
        print(f"gavbias.blocks: no bench named {', '.join(unknown)}", file=sys.stderr)
        return 1

    try:
        hand = load_hand(arguments.sizes)
        all_results: list[Results] = []
        for name in arguments.benches:
            if not arguments.reuse:
                simulate(BENCHES[name], arguments.out, arguments.cores, arguments.signoff)
            all_results.append(collect(BENCHES[name], arguments.out, hand))
        counts: dict[str, Count] = {}
        for results in all_results:
            cell = results.bench.cell
            try:
                netlist = (arguments.built / cell / f"{cell}.spice").read_text()
            except OSError:
                raise RunError(f"{arguments.built / cell}: no netlist of {cell}, run make") from None
            counts[cell] = count(netlist, cell)
        text = document(all_results, describe_run(arguments.signoff), counts)
    except (RunError, NetlistError, ValueError) as error:
        print(f"gavbias.blocks: {error}", file=sys.stderr)
        return 1

    arguments.doc.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
