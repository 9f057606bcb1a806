# ============================================================================
# spice.py  SPICE subcircuit writer
# ============================================================================

from __future__ import annotations

from dataclasses import dataclass


# ----------------------------------------------------------------------------
# Netlist contents
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:   str
    nodes:  tuple[str, ...]
    model:  str
    params: tuple[tuple[str, str], ...] = ()


@dataclass(frozen=True)
class Subcircuit:
    name:      str
    ports:     tuple[str, ...]
    instances: tuple[Instance, ...]


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def write_subcircuit(circuit: Subcircuit) -> str:
    """One .subckt with kit device names; multipliers are never written."""
    for instance in circuit.instances:
        if any(key.lower() == "m" for key, _ in instance.params):
            raise ValueError(f"{circuit.name}: {instance.name} carries m=, repeat the instance instead")

    lines = [
        f"* {circuit.name}",
        "* written by the gavbias generator (python3 -m gavbias build), do not edit",
        "",
        f".subckt {circuit.name} {' '.join(circuit.ports)}",
    ]
    for instance in circuit.instances:
        params = " ".join(f"{key}={value}" for key, value in instance.params)
        lines.append(" ".join(part for part in (instance.name, *instance.nodes, instance.model, params) if part))
    lines += [".ends", ""]
    return "\n".join(lines)
