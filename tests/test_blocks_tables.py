# ============================================================================
# test_blocks_tables.py  run folders, hand values and the generated tables
# ============================================================================

from pathlib import Path

import pytest

from gavbias.blocks import runs
from gavbias.blocks.judge import Figure, Target
from gavbias.blocks.runs import Bench, Hand, RunError, collect, load_hand
from gavbias.blocks.tables import document, simple_table
from gavbias.sizing.corners import CORNER_NAMES

CASES = Path(__file__).parent / "cases" / "blocks"


def doubled(printed: dict[str, float], hand: Hand) -> dict[str, float]:
    return {"error_pct": (printed["current_ua"] / (hand["replica_sink"] * 1e6) - 1.0) * 100.0}


BENCH = Bench(
    name    = "sample",
    cell    = "gavbias_reference",
    title   = "sample currents",
    printed = ("current_ua",),
    derive  = doubled,
    figures = (Figure("error_pct", "current error", "%", Target(-0.5, 0.5, "section 5.1")),
               Figure("current_ua", "current", "uA", None, "printed only")),
    samples = (Figure("current_ua", "current", "uA", Target(None, 12.0, "section 5.1")),),
)

HAND = {corner: {"replica_sink": 10e-6} for corner in CORNER_NAMES}


def write_runs(out: Path, corners: dict[str, str], seeds: dict[int, str]) -> None:
    for corner, text in corners.items():
        folder = out / "sample" / "corners" / "spec" / "sample" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    for seed, text in seeds.items():
        folder = out / "sample" / "seeds" / "spec" / "sample" / f"typ_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def every_run(out: Path, corner_value: float = 10.0, seed_value: float = 10.0) -> None:
    write_runs(out, {corner: f"current_ua = {corner_value}\n" for corner in CORNER_NAMES},
               {seed: f"current_ua = {seed_value + seed / 100}\n" for seed in range(1, runs.SAMPLES + 1)})


# ----------------------------------------------------------------------------
# Collecting the runs
# ----------------------------------------------------------------------------

def test_every_corner_and_seed_is_read(tmp_path: Path) -> None:
    every_run(tmp_path, corner_value=10.04)
    results = collect(BENCH, tmp_path, HAND)
    assert results.corners["slow_hot"]["error_pct"] == pytest.approx(0.4)
    assert sorted(results.seeds) == list(range(1, runs.SAMPLES + 1))


def test_a_missing_corner_fails(tmp_path: Path) -> None:
    every_run(tmp_path)
    (tmp_path / "sample" / "corners" / "spec" / "sample" / "fast_hot_low" / "run.log").unlink()
    with pytest.raises(RunError, match="fast_hot_low"):
        collect(BENCH, tmp_path, HAND)


def test_a_missing_seed_fails(tmp_path: Path) -> None:
    every_run(tmp_path)
    (tmp_path / "sample" / "seeds" / "spec" / "sample" / "typ_sample_17" / "run.log").unlink()
    with pytest.raises(RunError, match="typ_sample_17"):
        collect(BENCH, tmp_path, HAND)


def test_a_garbled_log_fails(tmp_path: Path) -> None:
    every_run(tmp_path)
    (tmp_path / "sample" / "corners" / "spec" / "sample" / "typ" / "run.log").write_text("current_ua = 1e\n")
    with pytest.raises(RunError, match="no number"):
        collect(BENCH, tmp_path, HAND)


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_hand_values_of_the_sizes_file() -> None:
    hand = load_hand(CASES / "sizes.toml")
    assert list(hand) == list(CORNER_NAMES)
    assert hand["slow_hot"]["replica_sink"] == pytest.approx(12.53e-6, rel=1e-4)


def test_a_sizes_file_without_a_corner_fails(tmp_path: Path) -> None:
    text = (CASES / "sizes.toml").read_text().replace("[corner.fast_cold]", "[other.fast_cold]")
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(RunError, match="fast_cold"):
        load_hand(tmp_path / "sizes.toml")


def test_a_missing_or_garbled_sizes_file_fails(tmp_path: Path) -> None:
    with pytest.raises(RunError, match="make sizing"):
        load_hand(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[corner.typ\n")
    with pytest.raises(RunError, match="not TOML"):
        load_hand(tmp_path / "bad.toml")
    (tmp_path / "word.toml").write_text((CASES / "sizes.toml").read_text().replace("vdd                  = 1.2",
                                                                                  "vdd = \"high\"", 1))
    with pytest.raises(RunError, match="no number"):
        load_hand(tmp_path / "word.toml")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_a_met_table_names_its_worst_corner(tmp_path: Path) -> None:
    write_runs(tmp_path, {corner: f"current_ua = {10.01 if corner != 'slow_cold_low' else 9.96}\n"
                          for corner in CORNER_NAMES},
               {seed: "current_ua = 10.0\n" if seed != 3 else "current_ua = 10.2\n" for seed in range(1, 31)})
    text = document([collect(BENCH, tmp_path, HAND)], "Runs: a sample.")
    assert "-0.4 at slow_cold_low" in text
    assert "Every target of the tables above is met." in text
    assert text.startswith(".. Generated by make blocks")


def test_a_missed_target_is_listed_with_its_worst(tmp_path: Path) -> None:
    write_runs(tmp_path, {corner: f"current_ua = {10.06 if corner == 'fast_cold' else 10.0}\n"
                          for corner in CORNER_NAMES},
               {seed: "current_ua = 10.0\n" if seed != 9 else "current_ua = 12.5\n" for seed in range(1, 31)})
    text = document([collect(BENCH, tmp_path, HAND)], "Runs: a sample.")
    assert "The targets below are missed" in text
    assert "0.6 %" in text and "fast_cold" in text
    assert "missed, 12.5 at seed 9" in text


def test_simple_table_aligns_its_columns() -> None:
    lines = simple_table(["Figure", "Unit"], [["offset", "mV"], ["gain", ""]])
    assert lines == ["======  ====", "Figure  Unit", "======  ====", "offset  mV", "gain    -", "======  ===="]
    with pytest.raises(ValueError):
        simple_table(["Figure", "Unit"], [["offset"]])
