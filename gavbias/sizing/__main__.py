# ============================================================================
# __main__.py  command line of the hand sizing
# ============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from gavbias.sizing.corners import SizingError, load_corners
from gavbias.sizing.design import BASELINE
from gavbias.sizing.report import size, sizes_toml, table

LIMITS = Path("signoff/gavbias_core.limits.toml")
VIEWS  = Path("views")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gavbias.sizing")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the corners")
    parser.add_argument("--views", type=Path, default=VIEWS, help="folder of the committed LEF views")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    arguments = parser.parse_args(argv)

    try:
        sizing = size(BASELINE, load_corners(arguments.limits), arguments.views)
    except SizingError as error:
        print(f"gavbias.sizing: {error}", file=sys.stderr)
        return 1

    text = table(sizing)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "gavbias_core.sizing.txt").write_text(text)
    (arguments.out / "gavbias_core.sizes.toml").write_text(sizes_toml(sizing))
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
