# ============================================================================
# test_sizing.py  hand model of gavbias_core against the design review
# ============================================================================

from __future__ import annotations

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gavbias.cells import registry
from gavbias.cells.rppd_array import RppdArray
from gavbias.sizing import budgets, detector, report, rf_path
from gavbias.sizing.__main__ import main
from gavbias.sizing.corners import CORNER_NAMES, Corner, SizingError, load_corners
from gavbias.sizing.design import BASELINE
from gavbias.sizing.detector import Fault, law_point, onset_dbm
from gavbias.sizing.kit_values import rppd_factor

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gavbias_core.limits.toml"
VIEWS  = ROOT / "views"
CASES  = ROOT / "tests" / "cases"

CORNERS = load_corners(LIMITS)
COLD    = ("fast_cold", "slow_cold_low")
HOT     = ("slow_hot", "fast_hot_low")


def reference(name: str) -> float:
    return budgets.quiescent_reference(BASELINE, CORNERS[name])


def ratio_m5(name: str, fault: Fault = Fault()) -> float:
    corner, iq = CORNERS[name], reference(name)
    return law_point(BASELINE, corner, iq, -5.0, fault).current / law_point(BASELINE, corner, iq, -30.0, fault).current


# ----------------------------------------------------------------------------
# Bessel law and onset against hand values
# ----------------------------------------------------------------------------

def test_bessel_i0_of_one() -> None:
    assert detector.bessel_i0(1.0) == pytest.approx(1.2661, abs=1e-4)


@pytest.mark.parametrize("drive", [0.0, 0.5, 2.0, 4.0])
def test_undegenerated_junction_follows_i0(drive: float) -> None:
    thermal = 0.026
    assert detector.rectified(drive * thermal, thermal, 0.0, 1e-6) == pytest.approx(detector.bessel_i0(drive), rel=1e-9)


def test_degeneration_lowers_the_rectified_current() -> None:
    bare = detector.rectified(0.1, 0.026, 0.0, 10e-6)
    degenerated = detector.rectified(0.1, 0.026, 100.0, 10e-6)
    assert 1.0 < degenerated < bare


def series_i0(x: float) -> float:
    return sum((x / 2.0) ** (2 * k) / math.factorial(k) ** 2 for k in range(12))


def hand_onset(attenuation: float, thermal: float, g: float) -> float:
    """Onset of 1 + g (I0(x) - 1) against its own value at -30 dBm, by bisection on the series."""
    def amplitude(dbm: float) -> float:
        return math.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0))

    def law(dbm: float) -> float:
        return 1.0 + g * (series_i0(attenuation * amplitude(dbm) / thermal) - 1.0)

    low, high = -40.0, 0.0
    for _ in range(60):
        middle = (low + high) / 2.0
        low, high = (middle, high) if law(middle) < 1.1 * law(-30.0) else (low, middle)
    return low


def test_onset_of_an_unloaded_detector_matches_the_hand_value(monkeypatch: pytest.MonkeyPatch) -> None:
    corner = CORNERS["typ"]
    thermal = 1.018 * 1.380649e-23 * 300.15 / 1.602176634e-19

    # with no loading at RFIN and no degeneration the pin sees the available amplitude
    ideal = detector.DetectorPoint(standing=BASELINE.id0_typ, finger=detector.detector_point(BASELINE, corner, 1.46e-3).finger,
                                   thermal=thermal, degeneration=0.0, attenuation=0.6, impedance=1e12 + 0j)
    monkeypatch.setattr(detector, "detector_point", lambda *arguments: ideal)
    monkeypatch.setattr(detector, "input_impedance", lambda *arguments: 1e12 + 0j)

    hand = hand_onset(0.6, thermal, 0.6)
    assert hand == pytest.approx(-18.74, abs=0.02)
    assert onset_dbm(BASELINE, corner, 1.46e-3) == pytest.approx(hand, abs=0.02)


def test_onset_at_typ_lies_near_the_loop_spike() -> None:
    assert onset_dbm(BASELINE, CORNERS["typ"], reference("typ")) == pytest.approx(-17.9, abs=0.5)


def test_onset_never_reached_is_infinite() -> None:
    assert onset_dbm(BASELINE, CORNERS["slow_hot"], reference("slow_hot"), Fault(qdet_scale=4)) == math.inf


# ----------------------------------------------------------------------------
# Design review cases
# ----------------------------------------------------------------------------

def test_dr1_gain_at_slow_hot_reaches_4_3_db() -> None:
    corner = CORNERS["slow_hot"]
    assert rf_path.gain_db(BASELINE, corner, budgets.quiescent(BASELINE, corner).at_m30) >= 4.3


@pytest.mark.parametrize("name", COLD)
def test_dr2_rb_shorted_moves_the_cold_onset_below_the_window(name: str) -> None:
    assert onset_dbm(BASELINE, CORNERS[name], reference(name), Fault(rb_shorted=True)) < -22.0


@pytest.mark.xfail(strict=True, reason="listed miss: the hand model puts the onset with Rb shorted at -21.63 dBm "
                                       "at typ, 3.76 dB below the intact -17.87 dBm, so typ stays inside the window")
def test_dr2_rb_shorted_moves_the_typical_onset_below_the_window() -> None:
    assert onset_dbm(BASELINE, CORNERS["typ"], reference("typ"), Fault(rb_shorted=True)) < -22.0


@pytest.mark.parametrize("name", HOT)
def test_dr2_hot_onsets_stay_inside_with_rb_shorted(name: str) -> None:
    assert -22.0 <= onset_dbm(BASELINE, CORNERS[name], reference(name), Fault(rb_shorted=True)) <= -8.0


@pytest.mark.parametrize("name", CORNER_NAMES)
def test_dr3_quadrupled_qdet_fails_quiescent_and_ratio(name: str) -> None:
    fault = Fault(qdet_scale=4)
    quiescent = law_point(BASELINE, CORNERS[name], reference(name), -30.0, fault).current
    assert quiescent > 2.0e-3
    assert ratio_m5(name, fault) < 2.5


@pytest.mark.parametrize("name", CORNER_NAMES)
def test_dr3_quadrupled_qdet_and_twin_leave_every_row_inside(name: str) -> None:
    corner, iq = CORNERS[name], reference(name)
    fault = Fault(qdet_scale=4, twin_scale=4)
    intact = detector.detector_point(BASELINE, corner, iq)
    scaled = detector.detector_point(BASELINE, corner, iq, fault)

    # QDET copies the twin, so IDET stays ID0 and g stays 0.6
    assert scaled.standing == pytest.approx(intact.standing, rel=1e-9)
    assert 1.0e-3 <= law_point(BASELINE, corner, iq, -30.0, fault).current <= 2.0e-3
    assert ratio_m5(name, fault) >= 2.5
    assert -22.0 <= onset_dbm(BASELINE, corner, iq, fault) <= -8.0


def test_dr6_without_the_floor_the_set_point_falls_below_it() -> None:
    corner, iq = CORNERS["slow_hot"], reference("slow_hot")
    assert law_point(BASELINE, corner, iq, -5.0, floor=False).set_point < BASELINE.floor


@pytest.mark.parametrize("name", CORNER_NAMES)
def test_dr6_set_point_never_falls_below_the_floor(name: str) -> None:
    points = budgets.law(BASELINE, CORNERS[name])
    assert min(point.set_point for point in points) >= BASELINE.floor - 1e-9
    assert ratio_m5(name) >= 2.5


def test_dr9_attenuation_moves_less_than_2_percent_over_the_rppd_corners() -> None:
    typical = CORNERS["typ"]
    values = [detector.detector_point(BASELINE, dataclasses.replace(typical, res=res), 1.46e-3).attenuation
              for res in ("typ", "wcs", "bcs")]
    assert max(values) / min(values) - 1.0 < 0.02


def test_dr9_attenuation_moves_less_than_2_percent_over_the_corners() -> None:
    values = [detector.detector_point(BASELINE, corner, reference(name)).attenuation for name, corner in CORNERS.items()]
    assert max(values) / min(values) - 1.0 < 0.02


def test_dr10_bias_current_at_fast_hot_low() -> None:
    assert budgets.bias_current(BASELINE, CORNERS["fast_hot_low"], -30.0).total <= 200e-6


# ----------------------------------------------------------------------------
# Budgets against hand calculations
# ----------------------------------------------------------------------------

def test_quiescent_reference_at_slow_cold_low() -> None:
    # T over the wcs sheet and the rppd temperature coefficient at -67 K
    hand = 1.46e-3 * 233.15 / 300.15 * 260.0 / 286.0 / (1.0 - 170e-6 * 67.0 + 0.4e-6 * 67.0 ** 2)
    assert reference("slow_cold_low") == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(1.041e-3, rel=1e-3)


def test_bias_current_at_typ_against_the_branch_sum() -> None:
    # RREP 29.2, inverting output 17.5, detector and twin 8.8, core 16, follower 83, start-up 3, base 1.8 uA
    hand = 29.2e-6 + 17.5e-6 + 8.8e-6 + 16e-6 + 83e-6 + 3e-6 + 1.8e-6
    assert budgets.bias_current(BASELINE, CORNERS["typ"], -30.0).total == pytest.approx(hand, rel=0.02)


def test_ladder_poles_against_the_roots_of_the_ladder() -> None:
    # 1 kohm, 2 pF, 500 ohm and 6 pF at typ
    r1, c1, r2, c2 = 1e3, 2e-12, 500.0, 6e-12
    roots = np.roots([r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2, 1.0])
    hand = sorted(float(-root) / (2.0 * math.pi) for root in roots)
    low, high = budgets.ladder_poles(BASELINE, CORNERS["typ"])
    assert (low, high) == pytest.approx(hand, rel=1e-9)
    assert 13e6 <= low <= 17e6
    assert 230e6 <= high <= 330e6


def test_crossover_of_a_bare_integrator(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(budgets, "ladder_poles", lambda *arguments: (1e15, 1e15))
    monkeypatch.setattr(budgets, "sense_pole", lambda *arguments: 1e15)
    monkeypatch.setattr(budgets, "plant", lambda *arguments: 8.0)
    hertz, margin = budgets.crossover(BASELINE, CORNERS["typ"], 0.5e6, 1.46e-3)
    assert hertz == pytest.approx(4.0e6, rel=1e-4)
    assert margin == pytest.approx(90.0, abs=0.01)


def test_plant_at_typ_against_gm_times_rl() -> None:
    # 1.46 mA over nf VT, degenerated by 1.2 ohm, into 165 ohm
    gm = 1.46e-3 / (1.018 * 0.025865)
    degeneration = (7.13 + 2.5) / 8.0
    collector = gm / (1.0 + gm * degeneration) * 165.0

    # base input with a beta of 800 against RFEED and the follower's 1 kohm
    base = 800.0 / gm + 801.0 * degeneration
    hand = collector * base / (base + 500.0 + 1000.0)
    assert budgets.plant(BASELINE, CORNERS["typ"], 1.46e-3) == pytest.approx(hand, rel=0.03)


# ----------------------------------------------------------------------------
# Picks of the greatest and least
# ----------------------------------------------------------------------------

def made_up_law(currents: list[float]) -> list[detector.LawPoint]:
    return [detector.LawPoint(dbm=-30.0 + i, rfin=0.01, x=0.1, rectified=1.0, iref=c / 50, law=c,
                              current=c, on_floor=False, set_point=1.2 - c * 165.0)
            for i, c in enumerate(currents)]


@pytest.mark.parametrize("currents, expected", [([1e-3, 3e-3, 2e-3], -29.0), ([3e-3, 1e-3, 2e-3], -30.0)])
def test_unclipped_peak_takes_the_greatest_current(monkeypatch: pytest.MonkeyPatch, currents: list[float],
                                                   expected: float) -> None:
    monkeypatch.setattr(budgets, "law", lambda *arguments: made_up_law(currents))
    monkeypatch.setattr(budgets, "voltage_gain", lambda *arguments: 0j)
    assert budgets.unclipped_peak(BASELINE, CORNERS["typ"]).dbm == expected


def test_unclipped_peak_skips_a_saturated_level(monkeypatch: pytest.MonkeyPatch) -> None:
    # 5 mA into 165 ohm leaves 0.375 V, and a swing of 0.2 V takes it under the knee
    monkeypatch.setattr(budgets, "law", lambda *arguments: made_up_law([1e-3, 5e-3]))
    monkeypatch.setattr(budgets, "voltage_gain", lambda *arguments: 20 + 0j)
    assert budgets.unclipped_peak(BASELINE, CORNERS["typ"]).dbm == -30.0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def limits_without(tmp_path: Path, name: str) -> Path:
    data = tomllib.loads(LIMITS.read_text())
    kept = [row for row in data["corner"] if row["name"] != name]
    text = "".join(
        "[[corner]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in row.items()) + "\n"
        for row in kept)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_every_corner_is_read() -> None:
    assert list(CORNERS) == list(CORNER_NAMES)
    assert CORNERS["slow_cold_low"] == Corner("slow_cold_low", "ss", 1.08, -40.0, "wcs", "wcs", "wcs")


def test_missing_corner_fails(tmp_path: Path) -> None:
    with pytest.raises(SizingError, match="fast_hot_low missing"):
        load_corners(limits_without(tmp_path, "fast_hot_low"))


@pytest.mark.parametrize("old, new, message", [
    ("temp    = 85", 'temp    = "hot"', "temp = 'hot' is not a number"),
    ("vdd     = 1.08", "vdd     = 1.51", "vdd = 1.51 is outside"),
    ("vdd     = 1.08", "vdd     = 0.89", "vdd = 0.89 is outside"),
    ("temp    = 85", "temp    = 150.5", "temp = 150.5 is outside"),
    ("temp    = 85", "temp    = -55.5", "temp = -55.5 is outside"),
    ('res     = "wcs"', 'res     = "slow"', "res = 'slow', expected one of"),
    ('name    = "typ"', 'name    = "slow_hot"', "given twice"),
])
def test_garbled_corner_fails(tmp_path: Path, old: str, new: str, message: str) -> None:
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=message):
        load_corners(path)


def test_unreadable_limits_fail(tmp_path: Path) -> None:
    with pytest.raises(SizingError, match="cannot read"):
        load_corners(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[corner]\nname = typ\n")
    with pytest.raises(SizingError, match="not TOML"):
        load_corners(broken)


def test_lef_without_size_fails(tmp_path: Path) -> None:
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  CLASS BLOCK ;\nEND cell\n")
    with pytest.raises(SizingError, match="no SIZE line"):
        budgets.lef_area(path)


def test_lef_area_of_the_cin_view() -> None:
    assert budgets.lef_area(VIEWS / "cmim_array_cin.lef") == pytest.approx(64.94 * 64.94, rel=1e-9)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_writes_the_table_and_the_sizes(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["--limits", str(LIMITS), "--views", str(VIEWS), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in CORNER_NAMES:
        assert name in printed
    sizes = tomllib.loads((tmp_path / "gavbias_core.sizes.toml").read_text())["sizes"]
    assert sizes["m"] == 50
    assert sizes["rb"] == pytest.approx(666.67, rel=1e-4)
    assert sizes["rs"] == pytest.approx(8085.0, rel=1e-9)
    assert (tmp_path / "gavbias_core.sizing.txt").read_text() == printed


def test_command_with_a_missing_corner_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    limits = limits_without(tmp_path, "typ")
    assert main(["--limits", str(limits), "--views", str(VIEWS), "--out", str(tmp_path / "out")]) == 1
    assert "typ missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_rppd_factor_at_slow_hot() -> None:
    assert rppd_factor("wcs", 58.0) == pytest.approx(1.1 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2), rel=1e-12)


# ----------------------------------------------------------------------------
# Divider currents through the two sense paths
# ----------------------------------------------------------------------------

def test_rv1_unequal_sources_shift_the_current_by_3_5_percent() -> None:
    # RREP of 3.96 kohm with M = 24 against RL plus RS of 8.165 kohm, 2 uA per divider at typ
    design = BASELINE.changed(divider_upper=0.0, divider_lower=0.958 / 2e-6)
    shift = budgets.divider_shift(design, CORNERS["typ"], 165.0, 8000.0, 3960.0)
    assert shift == pytest.approx(2e-6 * (3960.0 - 8165.0) / (165.0 * 1.46e-3), rel=0.01)
    assert shift == pytest.approx(-0.035, abs=0.001)


def test_rv1_drawn_set_shifts_less_than_half_a_percent() -> None:
    load = registry.load_table()["rppd_array_load"]
    assert isinstance(load, RppdArray)
    rl, rs, rrep = (load.nominal(name) for name in ("RL", "RS", "RREP"))
    corner = CORNERS["slow_cold_low"]
    assert abs(budgets.divider_shift(BASELINE, corner, rl, rs, rrep)) < 0.005

    # RREP 1 % high against the rest of the set
    assert abs(budgets.divider_shift(BASELINE, corner, rl, rs, 1.01 * rrep)) < 0.005


@pytest.mark.parametrize("values, expected", [
    ({"slow_hot": 2.70, "fast_hot_low": 2.71}, ("slow_hot", 2.70)),
    ({"fast_hot_low": 2.71, "slow_hot": 2.70}, ("slow_hot", 2.70)),
])
def test_least_ratio_in_either_order(values: dict[str, float], expected: tuple[str, float]) -> None:
    assert report.least(values) == expected


def test_least_of_nothing_fails() -> None:
    with pytest.raises(SizingError, match="no corner"):
        report.least({})


# ----------------------------------------------------------------------------
# Further printed figures against hand values
# ----------------------------------------------------------------------------

def test_attenuation_at_typ_against_the_resistive_divider() -> None:
    # 1 kohm against 667 ohm and the 133 ohm of CDET at 2.4 GHz, less the QDET input
    hand = 1000.0 / abs(1000.0 + 666.7 - 1j / (2.0 * math.pi * 2.4e9 * 0.5e-12))
    assert hand == pytest.approx(0.5981, abs=1e-4)
    assert detector.detector_point(BASELINE, CORNERS["typ"], 1.46e-3).attenuation == pytest.approx(hand, rel=0.03)


def test_ratio_on_the_floor_at_slow_hot() -> None:
    # (1.08 V - 0.3 V) over IQ RL, with RL at wcs and 85 C
    iq = reference("slow_hot")
    rl = 165.0 * 1.1 * (1.0 + 170e-6 * 58.0 + 0.4e-6 * 58.0 ** 2)
    hand = (1.08 - 0.3) / (iq * rl)
    assert hand == pytest.approx(2.714, abs=1e-3)
    assert budgets.headroom(BASELINE, CORNERS["slow_hot"]).floor_ratio == pytest.approx(hand, rel=1e-9)
    assert ratio_m5("slow_hot") == pytest.approx(hand * iq / budgets.quiescent(BASELINE, CORNERS["slow_hot"]).at_m30,
                                                 rel=1e-6)


def test_law_at_minus_10_dbm_against_the_bare_bessel_law() -> None:
    corner, iq = CORNERS["typ"], reference("typ")
    point = law_point(BASELINE, corner, iq, -10.0)
    hand = iq * (1.0 + 0.6 * (detector.bessel_i0(point.x) - 1.0))

    # the ballast of the detector takes a few percent off the bare law
    assert point.current == pytest.approx(hand, rel=0.03)
    assert point.current < hand


def test_sense_pole_at_typ() -> None:
    assert budgets.sense_pole(BASELINE, CORNERS["typ"]) == pytest.approx(1.0 / (2.0 * math.pi * 8085.0 * 0.2e-12), rel=1e-9)


def test_follower_unity_gives_the_target_margin_at_fast_cold() -> None:
    unity = budgets.follower_unity(BASELINE, CORNERS)
    assert budgets.loop(BASELINE, CORNERS, CORNERS["fast_cold"], unity).margin_peak == pytest.approx(45.0, abs=0.01)


def test_follower_speed_spread_between_slow_hot_and_fast_cold() -> None:
    hot = budgets.follower_speed(BASELINE, CORNERS, CORNERS["slow_hot"])
    cold = budgets.follower_speed(BASELINE, CORNERS, CORNERS["fast_cold"])
    assert budgets.follower_speed(BASELINE, CORNERS, CORNERS["typ"]) == pytest.approx(1.0, rel=1e-12)
    assert cold / hot == pytest.approx(1.49, rel=1e-9)
    assert cold > 1.0 > hot


def test_quiescent_error_at_slow_cold_low() -> None:
    # 1 mV over IQ RL of 0.1871 V, RREP 0.5 %, mirror 1 % of g, divider 0.5 %, bend 0.5 %
    hand = 1e-3 / 0.18709 + 0.005 + 0.006 + 0.005 + 0.005
    assert budgets.quiescent(BASELINE, CORNERS["slow_cold_low"]).error == pytest.approx(hand, rel=1e-3)


def test_collector_swing_at_minus_5_dbm() -> None:
    corner = CORNERS["typ"]
    point = law_point(BASELINE, corner, reference("typ"), -5.0)
    hand = 10.0 ** (rf_path.gain_db(BASELINE, corner, point.current) / 20.0) * point.rfin
    assert budgets.headroom(BASELINE, corner).swing_m5 == pytest.approx(hand, rel=1e-9)


def test_area_of_made_up_views(tmp_path: Path) -> None:
    for cell in {*budgets.PLACED, *(cell for cell, _ in budgets.ESTIMATED.values())}:
        (tmp_path / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 10.000 BY 10.000 ;\nEND {cell}\n")

    # 22 placed cells and 1.15 estimated ones of 100 um2, with 30 % for wiring
    result = budgets.area(tmp_path)
    assert result.drawn == pytest.approx(2200.0)
    assert result.estimated == pytest.approx(115.0)
    assert result.total == pytest.approx(1.3 * 2315.0)


def test_area_with_a_view_missing_fails(tmp_path: Path) -> None:
    with pytest.raises(SizingError, match="cannot read the LEF view"):
        budgets.area(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("vdd     = 1.08", "vdd     = 1.5"),
    ("vdd     = 1.08", "vdd     = 0.9"),
    ("temp    = 85", "temp    = 150"),
    ("temp    = 85", "temp    = -55"),
])
def test_corner_values_at_their_limits_are_read(tmp_path: Path, old: str, new: str) -> None:
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace(old, new, 1))
    assert len(load_corners(path)) == 5
