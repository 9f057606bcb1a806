# ============================================================================
# devices.py  simulated device count of a cell's flattened netlist
# ============================================================================

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

KINDS = {"sg13_lv_nmos": "MOS", "sg13_lv_pmos": "MOS", "npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim"}


class NetlistError(ValueError):
    """A netlist that names a subcircuit or device it does not define."""


@dataclass(frozen=True)
class Count:
    active: Counter[str]
    dummy:  Counter[str]

    def total(self, kind: str) -> int:
        return self.active[kind] + self.dummy[kind]


def subcircuits(text: str) -> dict[str, list[list[str]]]:
    """Instance lines of each subcircuit, continuation lines joined."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    bodies: dict[str, list[list[str]]] = {}
    current: list[list[str]] | None = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    return bodies


def count(text: str, top: str) -> Count:
    """Devices under top, a dummy being one whose terminals all share one net."""
    bodies = subcircuits(text)
    if top not in bodies:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    active: Counter[str] = Counter()
    dummy:  Counter[str] = Counter()

    def walk(name: str) -> None:
        for words in bodies[name]:
            plain = [word for word in words if "=" not in word]
            model, nodes = plain[-1], plain[1:-1]
            if model in bodies:
                walk(model)
            elif model in KINDS:
                (dummy if len(set(nodes)) == 1 else active)[KINDS[model]] += 1
            else:
                raise NetlistError(f"{name}: {words[0]} is a {model}, neither a subcircuit nor a kit device")

    walk(top)
    return Count(active, dummy)
