# ============================================================================
# benches.py  figures and targets of the reference, follower and detector
# ============================================================================

from __future__ import annotations

from gavbias.blocks.judge import Figure, Target
from gavbias.blocks.runs import Bench, Hand


def error_pct(value: float, wanted: float) -> float:
    return (value / wanted - 1.0) * 100.0


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def reference_figures(printed: dict[str, float], hand: Hand) -> dict[str, float]:
    return {
        "rep_hand_ua":       hand["replica_sink"] * 1e6,
        "rep_err_pct":       error_pct(printed["rep_ua"], hand["replica_sink"] * 1e6),
        "twin_hand_ua":      hand["twin"] * 1e6,
        "twin_err_pct":      error_pct(printed["twin_ua"], hand["twin"] * 1e6),
        "tail_hand_ua":      hand["follower_tail"] * 1e6,
        "tail_err_pct":      error_pct(printed["tail_ua"], hand["follower_tail"] * 1e6),
        "rep_floor_err_pct": error_pct(printed["rep_floor_ua"], printed["rep_ua"]),
    }


REFERENCE = Bench(
    name    = "reference",
    cell    = "gavbias_reference",
    title   = "currents of gavbias_reference",
    printed = ("rep_ua", "twin_ua", "tail_ua", "sink_ua", "floor_ua", "core_ua", "branch_ua", "core_r_ohm", "idd_ua",
               "own_ua", "line_pct_v", "rep_floor_ua"),
    derive  = reference_figures,
    figures = (
        Figure("rep_ua",            "(1 - g) IQ / M sunk at REP",       "uA", None, "hand value below"),
        Figure("rep_hand_ua",       "(1 - g) IQ / M, hand sizing",      "uA", None, "hand sizing"),
        Figure("rep_err_pct",       "REP error from the hand value",    "%",  Target(-0.5, 0.5, "section 5.1")),
        Figure("twin_ua",           "ID0 sourced into TWIN",            "uA", None, "hand value below"),
        Figure("twin_hand_ua",      "ID0, hand sizing",                 "uA", None, "hand sizing"),
        Figure("twin_err_pct",      "ID0 error from the hand value",    "%",  Target(-0.5, 0.5, "section 5.1, WR4")),
        Figure("tail_ua",           "first-stage tail sourced at TAIL", "uA", None, "hand value below"),
        Figure("tail_hand_ua",      "tail, hand sizing",                "uA", None, "hand sizing"),
        Figure("tail_err_pct",      "tail error from the hand value",   "%",  None, "PTAT, no tolerance set"),
        Figure("branch_ua",         "core branch through the resistor",  "uA", None, "8 at typ"),
        Figure("sink_ua",           "output-stage sink at SINK",        "uA", None, "50 at typ, not rising with T"),
        Figure("floor_ua",          "floor clamp bias at FLOOR",        "uA", None, "not rising with T"),
        Figure("rep_floor_err_pct", "REP at 0.3 V against REP at 0.9 V", "%", None, "in regulation at the floor"),
        Figure("line_pct_v",        "REP line sensitivity, 1.08 to 1.32 V", "%/V", None, "spike 0.68"),
        Figure("own_ua",            "own supply current",               "uA", None, "about 19 at typ"),
    ),
    samples = (
        Figure("rep_ua",  "(1 - g) IQ / M sunk at REP", "uA", None, "spike 2.4 % sigma"),
        Figure("twin_ua", "ID0 sourced into TWIN",      "uA", None, "no target"),
    ),
)


# ----------------------------------------------------------------------------
# Start-up of the reference
# ----------------------------------------------------------------------------

def startup_figures(printed: dict[str, float], hand: Hand) -> dict[str, float]:
    return {"rep_err_pct": error_pct(printed["rep_ua"], hand["replica_sink"] * 1e6)}


STARTUP_ROW  = Target(None, 10.0, "startup row")
AFTER_10US   = Target(None, 20.0, "10 us after the ramp")
AFTER_50US   = Target(None, 60.0, "10 us after the ramp")

STARTUP_CASES = (
    Figure("startup_vdd_last_1us_us",  "VDD ramped last in 1 us",                 "us", STARTUP_ROW),
    Figure("startup_vcc_last_1us_us",  "VCC ramped last in 1 us",                 "us", STARTUP_ROW),
    Figure("startup_together_10us_us", "both ramped together in 10 us",           "us", AFTER_10US),
    Figure("startup_vdd_last_10us_us", "VDD ramped last in 10 us",                "us", AFTER_10US),
    Figure("startup_vcc_last_10us_us", "VCC ramped last in 10 us",                "us", AFTER_10US),
    Figure("startup_together_50us_us", "both ramped together in 50 us",           "us", AFTER_50US),
    Figure("startup_vdd_last_50us_us", "VDD ramped last in 50 us",                "us", AFTER_50US),
    Figure("startup_vcc_last_50us_us", "VCC ramped last in 50 us",                "us", AFTER_50US),
    Figure("startup_dropout_us",       "VDD back in 1 us after 5 us at 0 V",      "us", STARTUP_ROW),
)

STARTUP = Bench(
    name    = "startup",
    cell    = "gavbias_reference",
    title   = "start-up times of gavbias_reference",
    printed = ("rep_ua", *(figure.name for figure in STARTUP_CASES)),
    derive  = startup_figures,
    figures = (
        Figure("rep_ua",      "REP at the operating point",             "uA", None, "regulated current of the cases"),
        Figure("rep_err_pct", "REP error from the hand value",          "%",  None, "judged in the reference bench"),
        *STARTUP_CASES,
    ),
    samples = STARTUP_CASES,
)


# ----------------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------------

def follower_figures(printed: dict[str, float], hand: Hand) -> dict[str, float]:
    return {
        "unity_hand_mhz": hand["follower_unity"] / 1e6,
        "unity_err_pct":  error_pct(printed["unity_mhz"], hand["follower_unity"] / 1e6),
        "boost_ratio":    printed["tail_boost_ua"] / printed["tail_ua"],
        "limit_ratio":    printed["tail_limit_ua"] / printed["tail_ua"],
    }


GAIN   = Target(40.0, None, "section 4.1")
OFFSET = Target(-1.0, 1.0, "sections 4.1, 5.1")

FOLLOWER = Bench(
    name    = "follower",
    cell    = "gavbias_follower",
    title   = "figures of gavbias_follower",
    printed = ("gain_floor_db", "gain_mid_db", "gain_quiescent_db", "offset_floor_mv", "offset_mid_mv",
               "offset_quiescent_mv", "gain_range_db", "offset_range_mv", "unity_mhz", "phase_deg", "rout_ohm",
               "reach_mv", "divider_db", "divider_deg", "tail_ua", "tail_boost_ua", "tail_limit_ua", "floor_v",
               "idd_ua", "gm1_us", "gds1_us", "gm2_us", "gds2_us"),
    derive  = follower_figures,
    figures = (
        Figure("gain_floor_db",       "DC gain from SP at the floor",       "dB", GAIN),
        Figure("gain_mid_db",         "DC gain from SP at mid-range",       "dB", GAIN),
        Figure("gain_quiescent_db",   "DC gain from SP at quiescent",       "dB", GAIN),
        Figure("gain_range_db",       "least DC gain over the range at 1.08 V", "dB", GAIN),
        Figure("offset_floor_mv",     "offset at the floor",                "mV", OFFSET),
        Figure("offset_mid_mv",       "offset at mid-range",                "mV", OFFSET),
        Figure("offset_quiescent_mv", "offset at quiescent",                "mV", OFFSET),
        Figure("offset_range_mv",     "largest offset over the range at 1.08 V", "mV", OFFSET),
        Figure("unity_mhz",           "unity gain from SP",                 "MHz", None, "hand value below"),
        Figure("unity_hand_mhz",      "unity gain, hand sizing",            "MHz", None, "hand sizing"),
        Figure("unity_err_pct",       "unity gain error from the hand value", "%", None, "no tolerance set"),
        Figure("phase_deg",           "phase at unity gain",                "deg", None, "no target"),
        Figure("rout_ohm",            "output resistance at 1 MHz",         "ohm", Target(None, 1000.0, "section 4.1")),
        Figure("reach_mv",            "output reach below VDD",             "mV", Target(None, 150.0, "section 4.1")),
        Figure("divider_db",          "divider gain at 60 MHz from DC",     "dB", Target(-0.5, 0.5, "section 4.1, FS3")),
        Figure("divider_deg",         "divider phase at 60 MHz",            "deg", Target(-1.0, 1.0, "section 4.1, FS3")),
        Figure("tail_ua",             "first-stage tail at quiescent",      "uA", None, "hand value of the reference"),
        Figure("boost_ratio",         "tail with the boost whole over the tail", "", None, "up to 5"),
        Figure("limit_ratio",         "tail at 126 uA of clamp current over the tail", "", None, "held by the limiter"),
        Figure("floor_v",             "held floor level",                   "V", None, "0.3"),
        Figure("idd_ua",              "supply current",                     "uA", None, "about 83 at typ"),
    ),
    samples = (
        Figure("offset_quiescent_mv", "offset at quiescent", "mV", None, "no target for the spread"),
    ),
)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def detector_figures(printed: dict[str, float], hand: Hand) -> dict[str, float]:
    return {}


MIRROR = Target(-1.0, 1.0, "section 5.1, CR3")

DETECTOR = Bench(
    name    = "detector",
    cell    = "gavbias_detector",
    title   = "figures of gavbias_detector",
    printed = ("idet_ua", "id0_ua", "idet_over_id0", "rep_ua", "k_err_pct", "kp_err_pct", "va_v",
               "vds_out_v", "pole_a_mhz", "rep_m10_ua", "rep_floor_err_pct"),
    derive  = detector_figures,
    figures = (
        Figure("k_err_pct",     "k of the inverting stage, error from 4", "%", MIRROR),
        Figure("kp_err_pct",    "k of the PMOS mirror alone, error from 4", "%", MIRROR),
        Figure("idet_over_id0", "QDET current over ID0 with no RF",   "",    None, "1 less the base currents"),
        Figure("pole_a_mhz",    "pole at node A",                     "MHz", Target(60.0, None, "section 5.3")),
        Figure("va_v",          "node A",                             "V",   None, "no target"),
        Figure("rep_m10_ua",    "REP current at -10 dBm",             "uA",  None, "no target"),
        Figure("rep_floor_err_pct", "k at full drive, REP at the floor", "%", None, "no target in the plan"),
    ),
    samples = (
        Figure("k_err_pct",     "k of the inverting stage, error from 4", "%", None, "no target for the spread"),
        Figure("idet_over_id0", "QDET current over ID0 with no RF",   "",  None, "no target for the spread"),
    ),
)


BENCHES = {bench.name: bench for bench in (REFERENCE, STARTUP, FOLLOWER, DETECTOR)}
