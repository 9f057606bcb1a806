# ============================================================================
# test_blocks_hand.py  each kind of cell figure against a hand calculation
# ============================================================================

import math
from pathlib import Path

import pytest

from copies import cut_deck, simulate
from gavbias import kit
from gavbias.blocks.figures import read_figures
from gavbias.cells import block, registry
from gavbias.cells.cmim_array import CmimArray
from gavbias.cells.block import finger_ratio
from gavbias.cells.detector import Detector
from gavbias.cells.follower import Follower
from gavbias.cells.reference import NOMINAL_K
from gavbias.sizing.npn import thermal_voltage


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

# The PMOS mirror read 0.21 % high at typ on the commit that added this test,
# and the whole stage with its NMOS sink 0.07 % high.
def test_k_mirror_against_its_drawn_widths(found: block.Blocks, table: registry.Table, tmp_path: Path) -> None:
    detector = found["gavbias_detector"]
    assert isinstance(detector, Detector)
    drawn = finger_ratio(detector.name, table, detector.output, detector.load)
    assert drawn == pytest.approx(4.0)

    log = simulate(cut_deck("detector", "Node A pole"), tmp_path)
    figures = read_figures(log, ["idet_ua", "rep_ua", "kp_err_pct"])
    assert drawn * (1.0 + figures["kp_err_pct"] / 100.0) == pytest.approx(drawn, rel=0.01)
    assert figures["rep_ua"] / figures["idet_ua"] == pytest.approx(drawn, rel=0.03)


# ----------------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------------

FOLLOWER = ["gain_quiescent_db", "unity_mhz", "gm1_us", "gds1_us", "gm2_us", "gds2_us"]


@pytest.fixture(scope="module")
def follower_typ(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    deck = (Path(__file__).resolve().parent.parent / "benches" / "follower.sp").read_text()
    return read_figures(simulate(deck, tmp_path_factory.mktemp("follower")), FOLLOWER)


# At typ the bench gave 0.638 MHz against 0.689 MHz by hand, and 67.1 dB
# against 67.4 dB, on the commit that added these tests.
def test_unity_gain_against_gm1_over_cc(follower_typ: dict[str, float], found: block.Blocks,
                                        table: registry.Table) -> None:
    follower = found["gavbias_follower"]
    assert isinstance(follower, Follower)
    miller = table[follower.miller]
    assert isinstance(miller, CmimArray)
    ratio = follower.divider_lower / (follower.divider_upper + follower.divider_lower)
    hand = ratio * follower_typ["gm1_us"] * 1e-6 / (2 * math.pi * miller.capacitance * 1e-12) / 1e6
    assert follower_typ["unity_mhz"] == pytest.approx(hand, rel=0.15)


def test_dc_gain_against_the_stages_gm_ro(follower_typ: dict[str, float], found: block.Blocks) -> None:
    follower = found["gavbias_follower"]
    assert isinstance(follower, Follower)
    ratio = follower.divider_lower / (follower.divider_upper + follower.divider_lower)
    hand = ratio * follower_typ["gm1_us"] / follower_typ["gds1_us"] * follower_typ["gm2_us"] / follower_typ["gds2_us"]
    assert follower_typ["gain_quiescent_db"] == pytest.approx(20 * math.log10(hand), abs=1.5)


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

# The core's one unit carries the branch current and the bend correction, so
# the current ratio in the delta-Vbe is 8 times core over branch. At typ the
# bench gave 8.017 uA against 7.873 uA by hand on the commit that added this test.
def test_core_current_against_nf_vt_ln_8_over_its_resistor(tmp_path: Path) -> None:
    log = simulate(cut_deck("reference", "line sensitivity of REP"), tmp_path)
    figures = read_figures(log, ["core_ua", "branch_ua", "core_r_ohm"])
    ratio = 8.0 * figures["core_ua"] / figures["branch_ua"]
    hand = kit.NPN_NF * thermal_voltage(NOMINAL_K) * math.log(ratio) / figures["core_r_ohm"] * 1e6
    assert figures["branch_ua"] == pytest.approx(hand, rel=0.03)
    assert 1.0 < figures["core_ua"] / figures["branch_ua"] < 1.1
