# ============================================================================
# test_blocks_benches.py  figures that make blocks forms from the printed ones
# ============================================================================

import pytest

from gavbias.blocks.benches import BENCHES, detector_figures, follower_figures, reference_figures
from gavbias.blocks.figures import FigureError, read_figures

HAND = {"replica_sink": 11.68e-6, "twin": 4.38e-6, "follower_tail": 10e-6, "follower_unity": 0.651e6,
        "set_point": 0.958, "vdd": 1.2, "iq_reference": 1.46e-3}


def test_reference_errors_against_the_hand_values() -> None:
    printed = {"rep_ua": 11.74, "twin_ua": 4.37, "tail_ua": 10.3, "rep_floor_ua": 11.45}
    figures = reference_figures(printed, HAND)
    assert figures["rep_err_pct"] == pytest.approx(0.5137, abs=1e-4)
    assert figures["twin_err_pct"] == pytest.approx(-0.2283, abs=1e-4)
    assert figures["tail_err_pct"] == pytest.approx(3.0, abs=1e-9)
    assert figures["rep_floor_err_pct"] == pytest.approx(-2.4702, abs=1e-4)
    assert figures["rep_hand_ua"] == pytest.approx(11.68)


def test_follower_ratios_and_unity_error() -> None:
    printed = {"unity_mhz": 0.7161, "tail_ua": 10.0, "tail_boost_ua": 42.0, "tail_limit_ua": 55.0}
    figures = follower_figures(printed, HAND)
    assert figures["unity_err_pct"] == pytest.approx(10.0, abs=0.01)
    assert (figures["boost_ratio"], figures["limit_ratio"]) == (pytest.approx(4.2), pytest.approx(5.5))


def test_detector_forms_nothing_more() -> None:
    assert detector_figures({"k_err_pct": 1.0}, HAND) == {}


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_each_table_row_is_printed_or_formed(name: str) -> None:
    bench = BENCHES[name]
    formed = set(bench.derive({figure: 1.0 for figure in bench.printed}, HAND))
    for figure in bench.figures + bench.samples:
        assert figure.name in set(bench.printed) | formed, f"{name}: {figure.name} is neither printed nor formed"


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_a_log_missing_one_printed_figure_fails(name: str) -> None:
    bench = BENCHES[name]
    log = "\n".join(f"{figure} = 1.0" for figure in bench.printed[1:])
    with pytest.raises(FigureError, match=bench.printed[0]):
        read_figures(log, bench.printed)
