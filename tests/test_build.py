# ============================================================================
# test_build.py  build refusals that happen before any drawing
# ============================================================================

from pathlib import Path

import pytest

from gavbias.__main__ import main


def test_ring_without_its_built_array_writes_nothing(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    out = tmp_path / "out"
    assert main(["build", "--out", str(out), "guard_ring_driver"]) == 1
    assert "npn_array_driver, which is not built" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_cell_writes_nothing(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    out = tmp_path / "out"
    assert main(["build", "--out", str(out), "nothing_here"]) == 1
    assert "no cell named 'nothing_here'" in capsys.readouterr().err
    assert not out.exists()


def test_missing_array_stops_the_cells_before_it(tmp_path: Path) -> None:
    out = tmp_path / "out"
    assert main(["build", "--out", str(out), "npn_array_detector", "guard_ring_driver"]) == 1
    assert not out.exists()
