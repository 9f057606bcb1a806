# ============================================================================
# blocks.py  the kinds of block that the block table may name
# ============================================================================

from __future__ import annotations

from gavbias.cells.block import BlockParameters
from gavbias.cells.detector import Detector
from gavbias.cells.follower import Follower
from gavbias.cells.reference import Reference

KINDS: dict[str, type[BlockParameters]] = {
    Reference.kind: Reference,
    Follower.kind: Follower,
    Detector.kind: Detector,
}
