# ============================================================================
# __main__.py  command line of the generator
# ============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from gavbias.build import BuildError, build, build_blocks
from gavbias.cells import block, blocks, registry
from gavbias.errors import KitError, ParameterError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gavbias")
    parser.add_argument("--cells", type=Path, default=registry.INSTANCES, help="instance table")
    parser.add_argument("--kit", default=None, help="process kit, ihp-sg13g2 only")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("list", help="print the name of every cell")
    builder = commands.add_parser("build", help="write SPICE, GDS and LEF of cells")
    builder.add_argument("--out", type=Path, default=Path("build"))
    builder.add_argument("names", nargs="+")
    blocker = commands.add_parser("block", help="write the SPICE of blocks made of primitives")
    blocker.add_argument("--sizes", type=Path, default=block.SIZES, help="sizes file of make sizing")
    blocker.add_argument("--blocks", type=Path, default=block.BLOCKS, help="block table")
    blocker.add_argument("--out", type=Path, default=Path("build"))
    blocker.add_argument("names", nargs="+")

    arguments = parser.parse_args(argv)
    try:
        table = registry.load_table(arguments.cells, arguments.kit)
        if arguments.command == "list":
            print("\n".join(table))
        elif arguments.command == "block":
            found = block.load_blocks(blocks.KINDS, table, block.load_sizes(arguments.sizes), arguments.blocks)
            build_blocks(arguments.names, arguments.out, table, found)
        else:
            build(arguments.names, arguments.out, table)
    except (ParameterError, KitError, BuildError) as error:
        print(f"gavbias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
