# ============================================================================
# centroid.py  mirror-symmetric unit orders for matched devices
# ============================================================================

from __future__ import annotations

from collections.abc import Sequence


def symmetric_order(counts: Sequence[tuple[str, int]]) -> list[str]:
    """Units of every device in one row, mirrored about its centre, so that
    each device's centroid is the row's centre. At most one count may be odd,
    and that device takes the middle place."""
    odd = [name for name, count in counts if count % 2]
    if len(odd) > 1:
        raise ValueError(f"{' and '.join(odd)} both have an odd number of units")
    if any(count < 0 for _, count in counts):
        raise ValueError("a negative number of units")

    # spread each device evenly over the half row, outer end first
    halves = [(name, count // 2) for name, count in counts if count // 2]
    length = sum(half for _, half in halves)
    placed = {name: 0 for name, _ in halves}
    half: list[str] = []
    for slot in range(length):
        share = (slot + 0.5) / length
        open_ = [(name, total) for name, total in halves if placed[name] < total]
        name  = max(open_, key=lambda item: share * item[1] - placed[item[0]])[0]
        placed[name] += 1
        half.append(name)

    return half + odd + half[::-1]


def centroid(positions: Sequence[float], order: Sequence[str], name: str) -> float:
    """Mean position of the units of one device."""
    own = [position for position, owner in zip(positions, order) if owner == name]
    if not own:
        raise ValueError(f"no unit of {name} in the row")
    return sum(own) / len(own)
