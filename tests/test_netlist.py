# ============================================================================
# test_netlist.py  SPICE subcircuits and the ballast length behind them
# ============================================================================

from __future__ import annotations

import re
from dataclasses import dataclass

import pytest

from gavbias import kit
from gavbias.cells import registry
from gavbias.cells.npn_array import NpnArray
from gavbias.units import Micrometre, Milliampere, Ohm
from gavbias.writers.spice import Instance, Subcircuit, write_subcircuit


# ----------------------------------------------------------------------------
# Reading the written text back
# ----------------------------------------------------------------------------

@dataclass
class Line:
    name:   str
    nodes:  list[str]
    model:  str
    params: dict[str, str]


def parse(text: str) -> tuple[list[str], list[Line]]:
    """Ports and instance lines of the one .subckt in text."""
    body = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert body[0][0] == ".subckt" and body[-1] == [".ends"]

    lines = []
    for words in body[1:-1]:
        plain  = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        lines.append(Line(plain[0], plain[1:-1], plain[-1], params))
    return body[0][2:], lines


# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------

def test_driver_array_matches_hand_count(table: registry.Table) -> None:
    text = write_subcircuit(registry.subcircuit(table["npn_array_driver"], table))
    ports, lines = parse(text)

    assert ports == ["C", "B", "E", "VSS"]
    transistors = [line for line in lines if line.model == "npn13G2"]
    ballasts    = [line for line in lines if line.model == "rppd"]
    assert len(transistors) == 8 and len(ballasts) == 32 and len(lines) == 40

    # one private emitter node per finger
    emitters = [line.nodes[2] for line in transistors]
    assert len(set(emitters)) == 8 and not set(emitters) & set(ports)
    for line in transistors:
        assert len(line.nodes) == 4 and line.nodes[:2] == ["C", "B"] and line.nodes[3] == "VSS"
        assert line.params["Nx"] == "4"

    # four strips from each emitter node to E
    assert sorted(line.nodes[0] for line in ballasts) == sorted(emitters * 4)
    for line in ballasts:
        assert line.nodes[1:] == ["E", "VSS"]
        assert (line.params["w"], line.params["l"]) == ("20u", "0.5u")

    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_driver_ballast_per_finger_by_hand(table: registry.Table) -> None:
    _, lines = parse(write_subcircuit(registry.subcircuit(table["npn_array_driver"], table)))
    strips = [line for line in lines if line.model == "rppd" and line.nodes[0] == "e1"]

    # 260 ohm/sq over 0.5/20 sq is 6.5 ohm, and 2 x 35 ohm um over 20 um is 3.5 ohm
    each = [kit.rppd_resistance(float(line.params["w"].rstrip("u")), float(line.params["l"].rstrip("u")))
            for line in strips]
    assert each == pytest.approx([10.0] * 4)
    assert 1.0 / sum(1.0 / value for value in each) == pytest.approx(2.5)


def test_detector_pair_matches_hand_count(table: registry.Table) -> None:
    text = write_subcircuit(registry.subcircuit(table["npn_array_detector"], table))
    ports, lines = parse(text)

    assert ports == ["C1", "B1", "C2", "B2", "E", "VSS"]
    transistors = [line for line in lines if line.model == "npn13G2"]
    ballasts    = [line for line in lines if line.model == "rppd"]
    assert len(transistors) == 8 and len(ballasts) == 8 and len(lines) == 16

    # ABBAABBA along the row, four single-emitter fingers each
    owners = "".join("A" if line.nodes[:2] == ["C1", "B1"] else "B" for line in transistors)
    assert owners == "ABBAABBA"
    for line in transistors:
        assert line.nodes[:2] in (["C1", "B1"], ["C2", "B2"]) and line.nodes[3] == "VSS"
        assert line.params["Nx"] == "1"

    # every finger has its own ballast into the shared emitter bus
    emitters = [line.nodes[2] for line in transistors]
    assert len(set(emitters)) == 8
    assert sorted(line.nodes[0] for line in ballasts) == sorted(emitters)
    assert all(line.nodes[1:] == ["E", "VSS"] for line in ballasts)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("ring, array", [
    ("guard_ring_driver",   "npn_array_driver"),
    ("guard_ring_detector", "npn_array_detector"),
])
def test_guard_ring_holds_its_array_and_adds_vdd(table: registry.Table, ring: str, array: str) -> None:
    array_ports, _ = parse(write_subcircuit(registry.subcircuit(table[array], table)))
    ports, lines   = parse(write_subcircuit(registry.subcircuit(table[ring], table)))

    assert ports == array_ports + ["VDD"]
    assert len(lines) == 1
    assert (lines[0].model, lines[0].nodes) == (array, array_ports)


@pytest.mark.parametrize("key", ["m", "M"])
def test_multiplier_is_refused(key: str) -> None:
    ballast = Instance("XR1", ("a", "b", "VSS"), "rppd", (("w", "1u"), ("l", "1u"), (key, "2")))
    with pytest.raises(ValueError):
        write_subcircuit(Subcircuit("bad", ("a", "b", "VSS"), (ballast,)))


# ----------------------------------------------------------------------------
# Ballast length
# ----------------------------------------------------------------------------

# 260 ohm/sq times l/w plus 35 ohm um at each end over w, for each strip.
@pytest.mark.parametrize("ballast, strips, width, length", [
    (5.0,     1,  40.0,  0.5),
    (2.5,     2,  40.0,  0.5),
    (50.0,    1,  4.0,   0.5),
    (66.75,   1,  40.0,  10.0),
    (33.375,  2,  40.0,  10.0),
    (10.0,    1,  20.0,  0.5),
    (2.5,     4,  20.0,  0.5),
])
def test_ballast_length_by_hand(ballast: float, strips: int, width: float, length: float) -> None:
    cell = NpnArray("hand", 1, 1, 1, Ohm(ballast), strips, Micrometre(width), Micrometre(0.6), Micrometre(1.0),
                    Milliampere(1.0))
    assert cell.ballast_length() == pytest.approx(length, abs=1e-9)
