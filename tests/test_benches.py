# ============================================================================
# test_benches.py  bench arithmetic on ideal stand-ins with known answers
# ============================================================================

from __future__ import annotations

from pathlib import Path

import ngspice
import pytest

from gavbias.blocks.benches import STARTUP_CASES

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_bench(bench: str, standin: str, tmp_path: Path, names: tuple[str, ...], vdd: float = 1.2,
              params: dict[str, float] | None = None) -> dict[str, float]:
    """The bench deck as signoff feeds it, with the stand-in in place of the
    cell and params set for the stand-in."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = [body[0], f".param vdd={vdd}", *extra, (CASES / standin).read_text(), *body[1:]]
    return ngspice.run(deck, tmp_path / f"{bench}.sp", names)


# ----------------------------------------------------------------------------
# One stand-in per bench
# ----------------------------------------------------------------------------

def test_mirror_bench_reads_a_ratio_of_4_1(tmp_path: Path) -> None:
    figures = run_bench("mirror", "bench_standin_mirror.sp", tmp_path,
                        ("ratio", "ratio_err_pct", "vsg_v"))
    assert figures["ratio"] == pytest.approx(4.1, rel=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(2.5, abs=0.01)
    assert figures["vsg_v"] == pytest.approx(0.6, abs=1e-4)


def test_rppd_bench_reads_rrep_1_2_percent_high(tmp_path: Path) -> None:
    figures = run_bench("rppd", "bench_standin_rppd.sp", tmp_path,
                        ("rl_ohm", "match_err_pct", "rs_err_pct"))
    assert figures["rl_ohm"] == pytest.approx(165, rel=1e-6)
    assert figures["match_err_pct"] == pytest.approx(1.2, abs=1e-3)
    assert figures["rs_err_pct"] == pytest.approx(0.0, abs=1e-3)


def test_cmim_bench_reads_six_picofarad(tmp_path: Path) -> None:
    figures = run_bench("cmim", "bench_standin_cmim.sp", tmp_path,
                        ("cin_pf", "esr_ohm"))

    # a series R lowers the imaginary part by 1 + (w R C)^2, about 8e-5 here
    assert figures["cin_pf"] == pytest.approx(6.0, rel=2e-4)
    assert figures["esr_ohm"] == pytest.approx(0.1, rel=1e-3)


def test_npn_bench_reads_the_emitter_resistance(tmp_path: Path) -> None:
    figures = run_bench("npn", "bench_standin_npn.sp", tmp_path,
                        ("re_eff_ohm",))
    assert figures["re_eff_ohm"] == pytest.approx(2.0, rel=0.005)


# ----------------------------------------------------------------------------
# Start-up cases on an ideal reference
# ----------------------------------------------------------------------------

STARTUP = tuple(figure.name for figure in STARTUP_CASES)


def run_startup(tmp_path: Path, floor_loss: float) -> dict[str, float]:
    return run_bench("startup", "bench_standin_startup.sp", tmp_path, STARTUP, params={"floor_loss": floor_loss})


# Each output enters the 2 % band when its supply passes 98 % of its ramp. The
# TWIN excursion at 20 to 21 us is the last entry of the runs that are settled
# by then, which the first entry would miss.
def test_startup_bench_takes_the_last_entry_after_the_later_ramp(tmp_path: Path) -> None:
    figures = run_startup(tmp_path, 0.0)
    hand = {
        "startup_vdd_last_1us_us":  21.0 - 5.0,
        "startup_vcc_last_1us_us":  21.0 - 5.0,
        "startup_together_10us_us": 21.0,
        "startup_vdd_last_10us_us": 9.8,
        "startup_vcc_last_10us_us": 9.8,
        "startup_together_50us_us": 49.0,
        "startup_vdd_last_50us_us": 49.0,
        "startup_vcc_last_50us_us": 49.0,
        "startup_dropout_us":       0.98,
    }
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, abs=0.03), name


# A FLOOR 10 % low in every transient never enters the band, so each case
# reads its whole run after the later ramp's start.
def test_startup_bench_reads_the_whole_run_where_an_output_never_settles(tmp_path: Path) -> None:
    figures = run_startup(tmp_path, 0.1)
    hand = {
        "startup_vdd_last_1us_us":  31.0,
        "startup_vcc_last_1us_us":  31.0,
        "startup_together_10us_us": 40.0,
        "startup_vdd_last_10us_us": 40.0,
        "startup_vcc_last_10us_us": 40.0,
        "startup_together_50us_us": 80.0,
        "startup_vdd_last_50us_us": 80.0,
        "startup_vcc_last_50us_us": 80.0,
        "startup_dropout_us":       31.0,
    }
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
