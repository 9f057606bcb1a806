# ============================================================================
# test_primitive_netlists.py  mirror, cmim and rppd netlists by hand count
# ============================================================================

from __future__ import annotations

import pytest

from gavbias.cells import registry
from gavbias.cells.centroid import centroid, symmetric_order
from gavbias.cells.rppd_array import Resistors
from gavbias.writers.spice import write_subcircuit
from test_netlist import Line, parse


def lines_of(table: registry.Table, name: str) -> tuple[list[str], list[Line]]:
    return parse(write_subcircuit(registry.subcircuit(table[name], table)))


# ----------------------------------------------------------------------------
# MOS mirrors
# ----------------------------------------------------------------------------

def test_k4_mirror_matches_hand_count(table: registry.Table) -> None:
    ports, lines = lines_of(table, "mos_mirror_pmos_k4")
    assert ports == ["IN", "OUT", "VDD"]
    assert all(line.model == "sg13_lv_pmos" for line in lines)

    # one diode, four outputs and a dummy at each end of the row
    active  = [line for line in lines if line.nodes != ["VDD"] * 4]
    dummies = [line for line in lines if line.nodes == ["VDD"] * 4]
    assert [line.nodes for line in active].count(["IN", "IN", "VDD", "VDD"]) == 1
    assert [line.nodes for line in active].count(["OUT", "IN", "VDD", "VDD"]) == 4
    assert len(active) == 5 and len(dummies) == 2

    for line in lines:
        assert line.params == {"w": "4u", "l": "1u", "ng": "2"}


def test_nmos_k1_mirror_sits_on_vss(table: registry.Table) -> None:
    ports, lines = lines_of(table, "mos_mirror_nmos_k1")
    assert ports == ["IN", "OUT", "VSS"]
    sides = [line.nodes[0] for line in lines if line.nodes[0] != "VSS"]
    assert sides.count("IN") == sides.count("OUT") == 2
    assert all(line.nodes[2:] == ["VSS", "VSS"] for line in lines)


@pytest.mark.parametrize("name, model, body, width, length", [
    ("mos_mirror_pmos_follower_pair",  "sg13_lv_pmos", "VDD", "1.75u", "0.5u"),
    ("mos_mirror_nmos_reference_pair", "sg13_lv_nmos", "VSS", "4u",    "4u"),
])
def test_pair_has_two_sides_on_one_source(table: registry.Table, name: str, model: str, body: str,
                                          width: str, length: str) -> None:
    ports, lines = lines_of(table, name)
    assert ports == ["D1", "G1", "D2", "G2", "S", body]
    assert all(line.model == model for line in lines)

    active = [line.nodes for line in lines if line.nodes != [body] * 4]
    assert active.count(["D1", "G1", "S", body]) == active.count(["D2", "G2", "S", body]) == 2
    assert len(active) == 4 and len(lines) == 6
    for line in lines:
        assert line.params == {"w": width, "l": length, "ng": "1"}


@pytest.mark.parametrize("name, model, fingers, width", [
    ("mos_mirror_pmos_follower_output", "sg13_lv_pmos", 10, 10.0),
    ("mos_mirror_nmos_clamp",           "sg13_lv_nmos", 8,  5.0),
])
def test_single_device_has_its_own_body(table: registry.Table, name: str, model: str, fingers: int,
                                        width: float) -> None:
    ports, lines = lines_of(table, name)
    assert ports == ["D", "G", "S", "B"]
    assert all(line.model == model for line in lines)

    device  = [line for line in lines if line.nodes == ["D", "G", "S", "B"]]
    dummies = [line for line in lines if line.nodes == ["B"] * 4]
    assert len(device) == 1 and len(dummies) == 2 and len(lines) == 3
    assert device[0].params == {"w": f"{fingers * width:g}u", "l": "0.5u", "ng": str(fingers)}
    for line in dummies:
        assert line.params == {"w": f"{width:g}u", "l": "0.5u", "ng": "1"}


# ----------------------------------------------------------------------------
# cmim arrays
# ----------------------------------------------------------------------------

# cap_cmim is 1.5 fF/um2 and 0.04 fF/um of perimeter at typ
CMIM_ROWS = [
    # cell               units  side um  pF
    ("cmim_array_cin",   4,     31.57,   6.0),
    ("cmim_array_cout",  6,     33.28,   10.0),
    ("cmim_array_cb",    4,     18.2,    2.0),
    ("cmim_array_cdet",  4,     9.08,    0.5),
    ("cmim_array_cs",    2,     8.11,    0.2),
]


@pytest.mark.parametrize("name, units, side, nominal", CMIM_ROWS)
def test_cmim_array_matches_hand_value(table: registry.Table, name: str, units: int, side: float,
                                       nominal: float) -> None:
    ports, lines = lines_of(table, name)
    active = [line for line in lines if line.nodes == ["PLUS", "MINUS"]]
    assert ports[:2] == ["PLUS", "MINUS"] and len(active) == units

    by_hand = units * (1.5 * side * side + 0.04 * 4 * side) / 1000.0
    assert by_hand == pytest.approx(nominal, rel=0.002)
    for line in active:
        assert line.params == {"w": f"{side:g}u", "l": f"{side:g}u"}


def test_cs_array_carries_a_ring_of_ten_dummies(table: registry.Table) -> None:
    ports, lines = lines_of(table, "cmim_array_cs")
    assert ports == ["PLUS", "MINUS", "VSS"]
    assert [line.nodes for line in lines].count(["VSS", "VSS"]) == 4 * 3 - 2


# ----------------------------------------------------------------------------
# rppd arrays
# ----------------------------------------------------------------------------

def chain_ohm(lines: list[Line], start: str, end: str, unit: float) -> float:
    """Resistance from start to end through a chain of parallel groups, by hand."""
    total, node, seen = 0.0, start, set()
    while node != end:
        group = [line for line in lines if line.nodes[0] == node and line.nodes[1] not in seen]
        assert group and len({line.nodes[1] for line in group}) == 1, node
        seen.add(node)
        total += unit / len(group)
        node = group[0].nodes[1]
    return total


def test_load_set_gives_m_of_fifty(table: registry.Table) -> None:
    ports, lines = lines_of(table, "rppd_array_load")
    assert ports == ["RL_A", "RL_B", "RREP_A", "RREP_B", "RS_A", "RS_B", "VSS"]
    assert all(line.model == "rppd" and line.nodes[2] == "VSS" for line in lines)

    unit = 1.0
    rl   = chain_ohm(lines, "RL_A", "RL_B", unit)
    rrep = chain_ohm(lines, "RREP_A", "RREP_B", unit)
    rs   = chain_ohm(lines, "RS_A", "RS_B", unit)
    assert (rl, rrep, rs) == (0.25, 12.5, 12.25)
    assert rrep / rl == 50 and rs / rl == 49

    # four units of RL, fourteen of RREP, sixteen of RS, a dummy at each end
    assert len(lines) == 4 + 14 + 16 + 2


def test_detector_divider_gives_three_fifths(table: registry.Table) -> None:
    _, lines = lines_of(table, "rppd_array_detector")
    rb  = chain_ohm(lines, "RB_A", "RB_B", 333.5)
    rsh = chain_ohm(lines, "RSH_A", "RSH_B", 333.5)
    assert (rb, rsh) == (667.0, 1000.5)
    assert rsh / (rb + rsh) == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("text, stages, units", [
    ("4p",           (4,),                0.25),
    ("12s 2p",       (1,) * 12 + (2,),    12.5),
    ("2p 3s 2p",     (2, 1, 1, 1, 2),     4.0),
])
def test_stage_text_reads_by_hand(text: str, stages: tuple[int, ...], units: float) -> None:
    resistors = Resistors.read({"RX": text})
    assert resistors.stages == (("RX", stages),)
    assert resistors.in_units("RX") == pytest.approx(units)


# ----------------------------------------------------------------------------
# Mirror-symmetric order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [
    [("IN", 1), ("OUT", 4)],
    [("OUT", 4), ("IN", 1)],
    [("IN", 2), ("OUT", 2)],
    [("RL", 4), ("RREP", 14), ("RS", 16)],
    [("RS", 16), ("RREP", 14), ("RL", 4)],
    [("RB", 2), ("RSH", 3)],
])
def test_every_device_centres_on_the_row(counts: list[tuple[str, int]]) -> None:
    order  = symmetric_order(counts)
    middle = (len(order) - 1) / 2
    assert sorted(order) == sorted(name for name, count in counts for _ in range(count))
    for name, _ in counts:
        assert centroid(range(len(order)), order, name) == middle


def test_two_odd_counts_are_refused() -> None:
    with pytest.raises(ValueError):
        symmetric_order([("IN", 1), ("OUT", 3)])


def test_centroid_of_an_absent_device_fails() -> None:
    with pytest.raises(ValueError):
        centroid([0.0, 1.0], ["IN", "IN"], "OUT")
