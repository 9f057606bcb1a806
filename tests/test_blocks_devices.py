# ============================================================================
# test_blocks_devices.py  device count of the cells against hand counts
# ============================================================================

from pathlib import Path

import pytest

from gavbias.blocks.devices import NetlistError, count
from gavbias.blocks.tables import device_rows

VIEWS = Path(__file__).resolve().parent.parent / "views"


# The detector by hand: six single PMOS and NMOS devices of the inverting
# stage and four of the sink, a pair of two units a side, two dummies each
# row; eight npn13G2 with one ballast each, Rb of two units and RSH of three,
# two rppd dummies; CDET and the twin's RF ground of four cmim units each.
def test_detector_against_its_hand_count() -> None:
    found = count((VIEWS / "gavbias_detector.spice").read_text(), "gavbias_detector")
    assert (found.active["MOS"], found.dummy["MOS"]) == (14, 22)
    assert found.total("npn13G2") == 8
    assert (found.active["rppd"], found.dummy["rppd"]) == (13, 2)
    assert found.total("cmim") == 8
    assert device_rows({"gavbias_detector": found})[0][-1] == "0.32"


def test_a_netlist_without_its_top_fails() -> None:
    with pytest.raises(NetlistError, match="no subcircuit"):
        count(".subckt other A\n.ends\n", "gavbias_detector")


def test_an_unknown_device_fails() -> None:
    text = ".subckt top A B\nXR1 A B VSS rhigh w=1u l=1u\n.ends\n"
    with pytest.raises(NetlistError, match="rhigh"):
        count(text, "top")


def test_continuation_lines_and_dummies() -> None:
    text = ".subckt top D G S B\nXM1 D G S B\n+ sg13_lv_nmos w=1u l=1u\nXM2 B B B B sg13_lv_nmos w=1u l=1u\n.ends\n"
    found = count(text, "top")
    assert (found.active["MOS"], found.dummy["MOS"]) == (1, 1)
