# ============================================================================
# test_sizing_against_ngspice.py  hand sizing figures against the kit's npn13G2
# ============================================================================

from __future__ import annotations

from collections.abc import Iterable, Mapping
from pathlib import Path

import ngspice
import pytest

from gavbias.sizing.budgets import headroom, quiescent, quiescent_reference
from gavbias.sizing.corners import Corner, load_corners
from gavbias.sizing.design import BASELINE
from gavbias.sizing.detector import bessel_i0, detector_point, rectified
from gavbias.sizing.kit_values import CMIM_FACTOR, rppd_factor
from gavbias.sizing.rf_path import LOAD, RF_HZ, bandwidth_hz, gain_db

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
LIMITS  = ROOT / "signoff" / "gavbias_core.limits.toml"

GAIN_DB_TOLERANCE   = 0.1      # dB
BANDWIDTH_TOLERANCE = 0.1      # of the hand bandwidth
CURRENT_TOLERANCE   = 0.01     # of the hand quiescent current
DETECTOR_TOLERANCE  = 0.01     # of the hand rectified ratio
VBIAS_TOLERANCE     = 1.5e-3   # V
DETECTOR_AMPLITUDE  = 0.08     # V at the QDET base
FAR                 = 0.5      # relative distance of the wrong answers the detector test rules out


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

def run_deck(case: str, params: Mapping[str, float], tmp_path: Path, names: Iterable[str]) -> dict[str, float]:
    """The case deck with params after its title line, run beside the kit's start-up file."""
    body = (CASES / case).read_text().splitlines()
    values = " ".join(f"{name}={value!r}" for name, value in params.items())
    return ngspice.run([body[0], f".param {values}", *body[1:]], tmp_path / case, names, kit=True)


# ----------------------------------------------------------------------------
# What the decks copy from the design and the corners
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def corners() -> dict[str, Corner]:
    return load_corners(LIMITS)


def check_driver_copy(corner: Corner, celsius: float, res: float) -> None:
    """The driver values and corner that the driver decks write out by hand."""
    design = BASELINE
    assert (design.fingers, design.emitters, design.ballast, design.emitter_wiring) == (8, 4, 2.5, 0.99)
    assert (design.rl, design.rfeed, design.rs) == (165.0, 500.0, 8085.0)
    assert (design.cin, design.cb, design.cs, design.cout) == (6e-12, 2e-12, 0.2e-12, 10e-12)
    assert (design.wiring_base, design.wiring_collector, design.follower_rout) == (30e-15, 40e-15, 1000.0)
    assert (RF_HZ, LOAD) == (2.4e9, 50.0)
    assert (corner.vdd, corner.celsius, corner.hbt, corner.res, corner.cap) == (1.08, celsius, "wcs", "wcs", "wcs")
    assert CMIM_FACTOR[corner.cap] == 1.1
    assert rppd_factor(corner.res, corner.delta) == pytest.approx(res, rel=1e-12)


# ----------------------------------------------------------------------------
# Gain at slow_hot
# ----------------------------------------------------------------------------

def test_gain_at_slow_hot_agrees_with_ngspice(corners: dict[str, Corner], tmp_path: Path) -> None:
    corner = corners["slow_hot"]
    check_driver_copy(corner, 85.0, 286 / 260 * (1 + 170e-6 * 58 + 0.4e-6 * 58**2))
    iq = quiescent_reference(BASELINE, corner)
    hand = gain_db(BASELINE, corner, iq)

    figures = run_deck("sizing_gain_slow_hot.sp", {"iq": iq, "re_finger": BASELINE.emitter_series}, tmp_path,
                       ("ic_ma", "gain_db", "bw_ghz"))
    assert figures["ic_ma"] == pytest.approx(iq * 1e3, rel=CURRENT_TOLERANCE)
    assert figures["gain_db"] == pytest.approx(hand, abs=GAIN_DB_TOLERANCE)
    assert figures["bw_ghz"] == pytest.approx(bandwidth_hz(BASELINE, corner, iq) / 1e9, rel=BANDWIDTH_TOLERANCE)


# ----------------------------------------------------------------------------
# Detector law at typ
# ----------------------------------------------------------------------------

def test_detector_law_at_typ_agrees_with_ngspice(corners: dict[str, Corner], tmp_path: Path) -> None:
    corner = corners["typ"]
    assert (BASELINE.detector_emitters, BASELINE.detector_ballast, BASELINE.rsh) == (1, 50.0, 1000.0)
    assert rppd_factor(corner.res, corner.delta) == 1.0
    point = detector_point(BASELINE, corner, BASELINE.iq_typ)
    per_finger = point.standing / BASELINE.detector_fingers

    # the deck drives the QDET base directly: only re and the ballast degenerate it
    degeneration = point.finger.re + BASELINE.detector_ballast
    hand = rectified(DETECTOR_AMPLITUDE, point.thermal, degeneration, per_finger)

    figures = run_deck("sizing_detector_typ.sp", {"itwin": per_finger, "amp": DETECTOR_AMPLITUDE},
                       tmp_path, ("idet0_ratio", "idet_ratio"))
    ratio = figures["idet_ratio"]

    # without RF QDET copies its twin
    assert figures["idet0_ratio"] == pytest.approx(1.0, abs=0.01)
    assert ratio == pytest.approx(hand, rel=DETECTOR_TOLERANCE)

    # a factor of 2 in VT, or a detector that does not rectify, lands far away
    doubled = bessel_i0(DETECTOR_AMPLITUDE / (2.0 * point.thermal))
    assert abs(ratio / doubled - 1.0) > FAR
    assert ratio - 1.0 > FAR


# ----------------------------------------------------------------------------
# Quiescent base voltage at slow_cold_low
# ----------------------------------------------------------------------------

def test_quiescent_vbias_at_slow_cold_low_agrees_with_ngspice(corners: dict[str, Corner], tmp_path: Path) -> None:
    corner = corners["slow_cold_low"]
    check_driver_copy(corner, -40.0, 286 / 260 * (1 + 170e-6 * -67 + 0.4e-6 * 67**2))
    iq = quiescent(BASELINE, corner).at_m30
    hand = headroom(BASELINE, corner).vbias

    figures = run_deck("sizing_vbias_slow_cold_low.sp", {"iq": iq, "re_finger": BASELINE.emitter_series}, tmp_path,
                       ("ic_ma", "vbias_v"))
    assert figures["ic_ma"] == pytest.approx(iq * 1e3, rel=CURRENT_TOLERANCE)
    assert figures["vbias_v"] == pytest.approx(hand, abs=VBIAS_TOLERANCE)


# ----------------------------------------------------------------------------
# The figure reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("output", "reason"), [
    ("gain_db = 4.40449\n", "ic_ma: missing"),
    ("ic_ma = \ngain_db = 4.40449\n", "ic_ma: garbled"),
    ("ic_ma = 1.56609mA\ngain_db = 4.40449\n", "ic_ma: garbled"),
    ("ic_ma = nan\ngain_db = 4.40449\n", "ic_ma: garbled"),
    ("ic_ma = 1.56609\nic_ma = 1.56609\ngain_db = 4.40449\n", "ic_ma: given 2 times"),
])
def test_a_missing_or_garbled_figure_fails(output: str, reason: str) -> None:
    assert ngspice.read_figures("ic_ma = 1.56609\ngain_db = 4.40449\n", ("ic_ma", "gain_db")) == {
        "ic_ma": 1.56609, "gain_db": 4.40449}
    with pytest.raises(ngspice.FigureError, match=reason):
        ngspice.read_figures(output, ("ic_ma", "gain_db"))
