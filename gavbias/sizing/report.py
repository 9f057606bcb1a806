# ============================================================================
# report.py  sizing table and the sizes file of the core
# ============================================================================

from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

from gavbias.cells import registry
from gavbias.cells.rppd_array import RppdArray
from gavbias.sizing.budgets import (LEVELS, Area, BiasCurrent, Headroom, Loop, Quiescent, area,
                                    bias_current, divider_shift, follower_unity, headroom, law, loop,
                                    quiescent, quiescent_reference)
from gavbias.sizing.corners import Corner, SizingError
from gavbias.sizing.design import Design
from gavbias.sizing.detector import Fault, LawPoint, detector_point, onset_dbm
from gavbias.sizing.rf_path import bandwidth_hz, gain_db

IQ_LIMITS    = (1.0e-3, 2.0e-3)
GAIN_LIMIT   = 4.0
GAIN_TARGET  = 4.3
RATIO_LIMIT  = 2.5
ONSET_LIMITS = (-22.0, -8.0)
PLAN_UNITY   = 0.9e6     # Hz at the pair's gates, the follower spike's value
TRADES       = [(165.0, 0.30), (180.0, 0.30), (195.0, 0.30), (165.0, 0.25), (180.0, 0.25)]


# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CornerFigures:
    corner:         Corner
    quiescent:      Quiescent
    gain_db:        float
    bandwidth_ghz:  float
    onset_dbm:      float
    onset_rb_short: float
    attenuation:    float
    divider_shift:  float
    headroom:       Headroom
    bias_m30:       BiasCurrent
    bias_m5:        BiasCurrent
    loop:           Loop
    law:            list[LawPoint]


@dataclass(frozen=True)
class Sizing:
    design:                Design
    corners:               dict[str, CornerFigures]
    unity:                 float    # follower at the set point, typical, Hz
    plan_margin_gates:     float    # degrees at fast_cold, the spike's unity gain at the pair
    plan_margin_set_point: float    # the same taken at the set point
    area:                  Area


def drawn_load() -> tuple[float, float, float]:
    """RL, RS and RREP of the drawn rppd_array_load."""
    load = registry.load_table()["rppd_array_load"]
    if not isinstance(load, RppdArray):
        raise SizingError("rppd_array_load is not an rppd_array")
    return load.nominal("RL"), load.nominal("RS"), load.nominal("RREP")


def size(design: Design, corners: dict[str, Corner], views: Path) -> Sizing:
    unity = follower_unity(design, corners)
    rl, rs, rrep = drawn_load()
    figures = {}
    for name, corner in corners.items():
        iq = quiescent_reference(design, corner)
        still = quiescent(design, corner)
        figures[name] = CornerFigures(
            corner         = corner,
            quiescent      = still,
            gain_db        = gain_db(design, corner, still.at_m30),
            bandwidth_ghz  = bandwidth_hz(design, corner, still.at_m30) / 1e9,
            onset_dbm      = onset_dbm(design, corner, iq),
            onset_rb_short = onset_dbm(design, corner, iq, Fault(rb_shorted=True)),
            attenuation    = detector_point(design, corner, iq).attenuation,
            divider_shift  = divider_shift(design, corner, rl, rs, rrep),
            headroom       = headroom(design, corner),
            bias_m30       = bias_current(design, corner, -30.0),
            bias_m5        = bias_current(design, corner, -5.0),
            loop           = loop(design, corners, corner, unity),
            law            = law(design, corner),
        )
    cold = corners["fast_cold"]
    return Sizing(
        design                = design,
        corners               = figures,
        unity                 = unity,
        plan_margin_gates     = loop(design, corners, cold, PLAN_UNITY * design.divider_ratio).margin_peak,
        plan_margin_set_point = loop(design, corners, cold, PLAN_UNITY).margin_peak,
        area                  = area(views),
    )


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def least(values: dict[str, float]) -> tuple[str, float]:
    """Name and value of the smallest entry."""
    if not values:
        raise SizingError("no corner to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def _row(label: str, values: list[str]) -> str:
    return f"{label:<34}" + "".join(f"{value:>15}" for value in values)


def table(sizing: Sizing) -> str:
    design = sizing.design
    figures = list(sizing.corners.values())
    lines = ["gavbias_core hand sizing", ""]

    # sizes
    lines += ["Sizes", "-----"]
    for name, value in sizes(sizing).items():
        lines.append(f"  {name:<28} {value:.6g}")
    lines.append("")

    # corners
    lines += ["Budgets by corner", "-----------------"]
    lines.append(_row("", [f.corner.name for f in figures]))

    def add(label: str, form: str, values: list[float]) -> None:
        lines.append(_row(label, [format(v, form) for v in values]))

    add("IQ of the reference, mA",          ".4f", [f.quiescent.reference * 1e3 for f in figures])
    add("iq_quiescent at -30 dBm, mA",       ".4f", [f.quiescent.at_m30 * 1e3 for f in figures])
    add("systematic error, %",               ".2f", [f.quiescent.error * 100 for f in figures])
    add("divider shift, drawn set, %",       ".3f", [f.divider_shift * 100 for f in figures])
    add("iq_quiescent lowest, mA",           ".4f", [f.quiescent.low * 1e3 for f in figures])
    add("iq_quiescent highest, mA",          ".4f", [f.quiescent.high * 1e3 for f in figures])
    add("gain_2g4, dB",                      ".2f", [f.gain_db for f in figures])
    add("bandwidth, GHz",                    ".1f", [f.bandwidth_ghz for f in figures])
    add("A, RFIN to QDET",                   ".4f", [f.attenuation for f in figures])
    add("onset, dBm",                        ".2f", [f.onset_dbm for f in figures])
    add("onset with Rb shorted, dBm",        ".2f", [f.onset_rb_short for f in figures])
    add("ratio_m5dbm",                       ".3f", [f.headroom.ratio_m5 for f in figures])
    add("ratio allowed by the floor",        ".3f", [f.headroom.floor_ratio for f in figures])
    add("set point at quiescent, V",         ".3f", [f.headroom.set_point_high for f in figures])
    add("collector swing at -5 dBm, V",      ".3f", [f.headroom.swing_m5 for f in figures])
    add("VBIAS at quiescent, V",             ".3f", [f.headroom.vbias for f in figures])
    add("follower output reach, V",          ".3f", [f.headroom.ceiling for f in figures])
    add("bias_current at -30 dBm, uA",       ".1f", [f.bias_m30.total * 1e6 for f in figures])
    add("bias_current at -5 dBm, uA",        ".1f", [f.bias_m5.total * 1e6 for f in figures])
    add("ladder poles, MHz",                 ".1f", [f.loop.ladder_low / 1e6 for f in figures])
    add("",                                  ".0f", [f.loop.ladder_high / 1e6 for f in figures])
    add("RS with CS, MHz",                   ".1f", [f.loop.sense / 1e6 for f in figures])
    add("follower unity at set point, MHz",  ".3f", [f.loop.unity / 1e6 for f in figures])
    add("crossover at -30 dBm, MHz",         ".2f", [f.loop.crossover_m30 / 1e6 for f in figures])
    add("phase margin at -30 dBm, deg",      ".1f", [f.loop.margin_m30 for f in figures])
    add("level of highest loop gain, dBm",   ".0f", [f.loop.peak_dbm for f in figures])
    add("crossover there, MHz",              ".2f", [f.loop.crossover_peak / 1e6 for f in figures])
    add("phase margin there, deg",           ".1f", [f.loop.margin_peak for f in figures])
    lines.append("")

    # law
    lines += ["Driver current against input power, mA", "---------------------------------------"]
    lines.append(_row("input power, dBm", [f.corner.name for f in figures]))
    for index, dbm in enumerate(LEVELS):
        values = []
        for f in figures:
            point = f.law[index]
            values.append(f"{point.current * 1e3:.3f}" + (" F" if point.on_floor else "  "))
        lines.append(_row(f"{dbm:.0f}", values))
    lines.append("F: the set point sits on the floor.")
    lines.append("")

    # margins
    low = sizing.corners["slow_cold_low"].quiescent.low
    high = sizing.corners["fast_hot_low"].quiescent.high
    hot_gain = sizing.corners["slow_hot"].gain_db
    lines += ["Margins", "-------"]
    lines.append(f"  iq_quiescent at slow_cold_low    {low * 1e3:.4f} mA, {100 * (low / IQ_LIMITS[0] - 1):.2f} % above the limit")
    lines.append(f"  iq_quiescent at fast_hot_low     {high * 1e3:.4f} mA, {100 * (1 - high / IQ_LIMITS[1]):.2f} % below the limit")
    lines.append(f"  gain_2g4 at slow_hot             {hot_gain:.2f} dB, {hot_gain - GAIN_LIMIT:.2f} dB above the limit,"
                 f" {hot_gain - GAIN_TARGET:+.2f} dB against {GAIN_TARGET} dB")
    name, ratio = least({name: f.headroom.ratio_m5 for name, f in sizing.corners.items()})
    lines.append(f"  ratio_m5dbm, least               {ratio:.3f} at {name}")
    lines.append(f"  follower unity for {design.margin_target:.0f} degrees     {sizing.unity / 1e6:.3f} MHz at the set point,"
                 f" {sizing.unity / design.divider_ratio / 1e6:.3f} MHz at the pair's gates")
    lines.append(f"  margin with 0.9 MHz at the gates {sizing.plan_margin_gates:.1f} degrees at fast_cold")
    lines.append(f"  with 0.9 MHz at the set point    {sizing.plan_margin_set_point:.1f} degrees at fast_cold")
    lines.append("")

    # trades
    lines += ["RL and floor", "------------"]
    lines.append(_row("RL, floor", ["gain slow_hot", "ratio slow_hot", "ratio fast_hot"]))
    for rl, floor in TRADES:
        trial = design.changed(rl=rl, floor=floor)
        hot, warm = sizing.corners["slow_hot"].corner, sizing.corners["fast_hot_low"].corner
        lines.append(_row(f"{rl:.0f} ohm, {floor:.2f} V", [
            f"{gain_db(trial, hot, quiescent(trial, hot).at_m30):.2f}",
            f"{headroom(trial, hot).ratio_m5:.3f}",
            f"{headroom(trial, warm).ratio_m5:.3f}",
        ]))
    lines.append("")

    # area
    lines += ["Area", "----"]
    lines.append(f"  drawn primitives, as placed      {sizing.area.drawn:.0f} um2")
    lines.append(f"  parts not drawn, estimated       {sizing.area.estimated:.0f} um2")
    lines.append(f"  core with wiring and spacing     {sizing.area.total:.0f} um2")
    return "\n".join(line.rstrip() for line in lines) + "\n"


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def sizes(sizing: Sizing) -> dict[str, float | int]:
    design = sizing.design
    values: dict[str, float | int] = dict(asdict(design))
    values.update(
        rb             = design.rb,
        rrep           = design.rrep,
        rs             = design.rs,
        id0_typ        = design.id0_typ,
        follower_unity = sizing.unity,
    )
    return values


def corner_sizes(sizing: Sizing) -> dict[str, dict[str, float]]:
    """Hand values of the core's cells at each corner, read by the cells' characterisation."""
    design = sizing.design
    values: dict[str, dict[str, float]] = {}
    for name, figures in sizing.corners.items():
        iq = figures.quiescent.reference
        values[name] = {
            "vdd":            figures.corner.vdd,
            "iq_reference":   iq,
            "replica_sink":   (1.0 - design.g) * iq / design.m,
            "twin":           design.g * iq / (design.k * design.m),
            "follower_tail":  design.follower_tail * iq / design.iq_typ,
            "set_point":      figures.headroom.set_point_high,
            "follower_unity": figures.loop.unity,
        }
    return values


def sizes_toml(sizing: Sizing) -> str:
    lines = [
        "# " + "=" * 76,
        "# gavbias_core.sizes.toml  sizes of the core from the hand sizing",
        "# " + "=" * 76,
        "# Written by make sizing (python3 -m gavbias.sizing). Edit gavbias/sizing/design.py instead.",
        "",
        "[sizes]",
    ]
    for name, value in sizes(sizing).items():
        lines.append(f"{name:<20} = {value!r}")
    for corner, values in corner_sizes(sizing).items():
        lines += ["", f"[corner.{corner}]"]
        lines += [f"{name:<20} = {value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"
