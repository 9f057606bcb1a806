# ============================================================================
# test_npn_extracted.py  extracted driver array against hand figures
# ============================================================================

from __future__ import annotations

from pathlib import Path

import ngspice
import pytest
from copies import extract

from gavbias.cells import registry
from gavbias.cells.npn_array import NpnArray
from gavbias.draw import rules
from gavbias.draw.npn_array import SPINE_HEIGHT
from gavbias.draw.plan import Plan, Rect
from gavbias.kit import rppd_resistance
from gavbias.sizing.corners import load_corners
from gavbias.sizing.design import BASELINE
from gavbias.sizing.npn import npn_point

ROOT     = Path(__file__).resolve().parent.parent
LIMITS   = ROOT / "signoff" / "gavbias_core.limits.toml"
CELL     = "npn_array_driver"

TOTAL_TOLERANCE  = 0.10     # of the extracted npn_re_eff
WIRING_TOLERANCE = 0.05     # of the committed wiring per finger

# typical sheet and cut resistances of the kit's Magic extraction deck
METAL1_SHEET = 0.110        # ohm per square
METAL_SHEET  = 0.088        # Metal2 to Metal5
CUT          = 9.0          # ohm, each Via1, Via2 and Via3 cut

BENCH_CURRENT  = 1.5e-3     # A, midway between the npn bench's 1 and 2 mA
VCC            = 1.2


# ----------------------------------------------------------------------------
# Extraction and the npn bench
# ----------------------------------------------------------------------------

def bench(netlist: Path, folder: Path) -> float:
    """npn_re_eff of one extracted netlist at typ, from the project's npn bench."""
    body = (ROOT / "benches" / "npn.sp").read_text().splitlines()
    deck = [body[0], f".param vdd={VCC}", ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ",
            ".temp 27", f".include {netlist}", *body[1:]]
    return ngspice.run(deck, folder / "npn.sp", ("re_eff_ohm",), kit=True)["re_eff_ohm"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("extracted")
    return {parasitics: bench(extract(CELL, parasitics, folder / parasitics), folder / parasitics)
            for parasitics in ("rc", "c")}


# ----------------------------------------------------------------------------
# Hand calculation of the drawn straps
# ----------------------------------------------------------------------------

def parallel(*values: float) -> float:
    return 1.0 / sum(1.0 / value for value in values)


def cuts_in(plan: Plan, layer: str, area: Rect) -> int:
    return sum(1 for shape in plan.shapes if shape.layer == layer and area.contains(shape.rect))


def straps_by_hand(cell: NpnArray, plan: Plan) -> float:
    """Emitter wiring of one finger in ohm: the Via1 cuts on the emitter
    strip, the PCell's and the drawn ones, the Metal2 drop to the spine, the
    comb's Metal2 and Metal3 down to the middle of each terminal, and the
    cuts of every strap, each strap carrying its share of the finger
    current."""
    finger = min((device for device in plan.devices if device.pcell == "npn13G2"), key=lambda d: d.x)
    emitter = rules.npn_emitter(cell.emitters).moved(finger.x, finger.y)
    below = [shape.rect for shape in plan.shapes if shape.rect.right > emitter.left and shape.rect.left < emitter.right]
    spine = next(rect for rect in below if rect.height == SPINE_HEIGHT and rect.top < emitter.bottom)

    strips = sorted((d for d in plan.devices if d.pcell == "rppd" and emitter.left - 3000 < d.bbox.centre[0]
                     < emitter.right + 3000), key=lambda d: d.x)
    assert len(strips) == cell.ballast_strips
    middle = rules.placed_terminals(strips[0])[0].centre[1]

    metal2 = [shape.rect for shape in plan.shapes if shape.layer == "Metal2"]
    straps = sorted({rect for rect in metal2 for strip in strips for terminal in rules.placed_terminals(strip)
                     if rect.contains(terminal)}, key=lambda rect: rect.left)
    assert len(straps) == cell.ballast_strips + 1

    pads  = CUT / (cuts_in(plan, "Via1", emitter) + rules.NPN_EMITTER_CUTS * cell.emitters)
    drop  = METAL_SHEET * (emitter.centre[1] - spine.centre[1]) / emitter.width
    total = pads + drop
    for strap in straps:
        on_emitter = strap.top == spine.top
        terminals  = 1 if strap in (straps[0], straps[-1]) else 2
        share      = terminals / cell.ballast_strips
        cuts       = CUT / cuts_in(plan, "Via1", strap)
        if on_emitter:
            comb = (METAL_SHEET / 2.0) * (spine.bottom - middle) / strap.width
            total += (comb + cuts) * share ** 2
        else:
            total += (cuts + CUT / cuts_in(plan, "Via2", strap) + CUT / cuts_in(plan, "Via3", strap)) * share ** 2
    return total


def re_eff_by_hand(emitter_series: float) -> float:
    """re, the ballast and the straps over the finger count. Vbe rises by
    nf VT over the current, whose integral from 1 to 2 mA, nf VT ln 2, the
    bench takes off, so only the series resistance is left."""
    corner = load_corners(LIMITS)["typ"]
    point  = npn_point(corner, BENCH_CURRENT / BASELINE.fingers, BASELINE.emitters, vbc=0.77 - VCC)
    return (point.re + emitter_series) / BASELINE.fingers


# ----------------------------------------------------------------------------
# Comparisons at typ
# ----------------------------------------------------------------------------

def test_npn_re_eff_agrees_with_the_hand_calculation(table: registry.Table, extracted: dict[str, float]) -> None:
    cell = table[CELL]
    assert isinstance(cell, NpnArray)
    ballast = rppd_resistance(cell.ballast_width, cell.ballast_length()) / cell.ballast_strips
    assert ballast == pytest.approx(2.5, rel=1e-3)
    wiring = straps_by_hand(cell, registry.plan(cell, table))
    hand = re_eff_by_hand(ballast + wiring)

    assert extracted["rc"] == pytest.approx(hand, rel=TOTAL_TOLERANCE)

    # the ballast counted once for the array, or once a finger, lands far away
    assert abs(extracted["rc"] / re_eff_by_hand(ballast * 2.0 + wiring) - 1.0) > TOTAL_TOLERANCE
    assert abs(extracted["rc"] / re_eff_by_hand((ballast + wiring) / 2.0) - 1.0) > TOTAL_TOLERANCE


def test_committed_wiring_is_the_extracted_one(extracted: dict[str, float]) -> None:
    # the sizing's gain rests on this figure, so it must follow the drawn array
    measured = (extracted["rc"] - extracted["c"]) * BASELINE.fingers
    assert BASELINE.emitter_wiring == pytest.approx(measured, rel=WIRING_TOLERANCE)


def test_wire_resistance_adds_less_than_the_ballast(extracted: dict[str, float]) -> None:
    assert 0.0 < extracted["rc"] - extracted["c"] < BASELINE.ballast / BASELINE.fingers
