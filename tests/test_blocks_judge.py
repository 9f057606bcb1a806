# ============================================================================
# test_blocks_judge.py  figures, targets and spreads of make blocks
# ============================================================================

from pathlib import Path

import pytest

from gavbias.blocks.figures import FigureError, read_figures, read_run
from gavbias.blocks.judge import Target, spread, worst


# ----------------------------------------------------------------------------
# Reading a log
# ----------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rep_ua = 11.7
twin_ua = 4.38
"""


def test_each_figure_is_read_once() -> None:
    assert read_figures(LOG, ["rep_ua", "twin_ua"]) == {"rep_ua": 11.7, "twin_ua": 4.38}


def test_a_missing_figure_fails() -> None:
    with pytest.raises(FigureError, match="tail_ua is missing"):
        read_figures(LOG, ["rep_ua", "tail_ua"])


def test_a_figure_printed_twice_fails() -> None:
    with pytest.raises(FigureError, match="printed 2 times"):
        read_figures(LOG + "rep_ua = 11.8\n", ["rep_ua"])


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1.2.3"])
def test_a_garbled_figure_fails(value: str) -> None:
    with pytest.raises(FigureError, match="rep_ua"):
        read_figures(f"rep_ua = {value}\n", ["rep_ua"])


@pytest.mark.parametrize("line", ["Error: no such vector nonexistent", "error: RHS invalid",
                                  "doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted"])
def test_a_log_with_an_ngspice_error_fails(line: str) -> None:
    with pytest.raises(FigureError, match="ngspice reports"):
        read_figures(LOG + line + "\n", ["rep_ua", "twin_ua"])


def test_a_run_without_its_log_fails(tmp_path: Path) -> None:
    with pytest.raises(FigureError, match="no log"):
        read_run(tmp_path, ["rep_ua"])


# ----------------------------------------------------------------------------
# Targets just inside and just past each bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, met", [(0.5, True), (0.5001, False), (-0.5, True), (-0.5001, False), (0.0, True)])
def test_a_two_sided_target(value: float, met: bool) -> None:
    assert Target(-0.5, 0.5, "section 5.1").met(value) is met


@pytest.mark.parametrize("value, met", [(40.0, True), (39.99, False)])
def test_a_lower_bound(value: float, met: bool) -> None:
    assert Target(40.0, None, "section 4.1").met(value) is met


@pytest.mark.parametrize("value, met", [(1000.0, True), (1000.1, False)])
def test_an_upper_bound(value: float, met: bool) -> None:
    assert Target(None, 1000.0, "section 4.1").met(value) is met


def test_a_target_needs_a_bound() -> None:
    with pytest.raises(ValueError):
        Target(None, None, "nowhere")
    with pytest.raises(ValueError):
        Target(1.0, -1.0, "nowhere")


def test_target_texts() -> None:
    assert Target(-0.5, 0.5, "").text() == "within 0.5"
    assert Target(40.0, None, "").text() == "40 or more"
    assert Target(None, 150.0, "").text() == "150 or less"
    assert Target(0.25, 0.35, "").text() == "0.25 to 0.35"


# ----------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"typ": 0.2, "slow_hot": -0.4}, {"slow_hot": -0.4, "typ": 0.2}])
def test_worst_of_a_two_sided_target(values: dict[str, float]) -> None:
    least = worst(values, Target(-0.5, 0.5, ""))
    assert (least.where, least.value, least.met) == ("slow_hot", -0.4, True)


@pytest.mark.parametrize("values", [{"typ": 45.0, "fast_cold": 38.0}, {"fast_cold": 38.0, "typ": 45.0}])
def test_worst_of_a_lower_bound_is_missed(values: dict[str, float]) -> None:
    least = worst(values, Target(40.0, None, ""))
    assert (least.where, least.met) == ("fast_cold", False)


def test_worst_of_nothing_fails() -> None:
    with pytest.raises(ValueError):
        worst({}, Target(None, 1.0, ""))
    with pytest.raises(ValueError):
        worst({"typ": float("nan")}, Target(None, 1.0, ""))


# ----------------------------------------------------------------------------
# Spread over seeds
# ----------------------------------------------------------------------------

def test_spread_against_a_hand_value() -> None:
    summary = spread([1.0, 2.0, 3.0, 6.0])
    assert summary.mean == pytest.approx(3.0)
    assert summary.sigma == pytest.approx((14.0 / 3.0) ** 0.5)
    assert (summary.least, summary.greatest, summary.count) == (1.0, 6.0, 4)


def test_spread_of_one_sample_fails() -> None:
    with pytest.raises(ValueError):
        spread([1.0])
    with pytest.raises(ValueError):
        spread([1.0, float("inf")])
