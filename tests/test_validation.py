# ============================================================================
# test_validation.py  parameter limits, reading errors and kit name
# ============================================================================

from __future__ import annotations

import re
from pathlib import Path
from typing import Any

import pytest

from gavbias import kit
from gavbias.__main__ import main
from gavbias.cells import registry
from gavbias.errors import KitError, ParameterError
from tables import MISSING, Rows, TableWriter, edited

DRIVER   = "npn_array_driver"
DETECTOR = "npn_array_detector"
RING     = "guard_ring_driver"
MIRROR   = "mos_mirror_pmos_k4"
PAIR     = "mos_mirror_nmos_k1"
INPUT    = "mos_mirror_pmos_follower_pair"
CLAMP    = "mos_mirror_nmos_clamp"
CIN      = "cmim_array_cin"
COUT     = "cmim_array_cout"
CB       = "cmim_array_cb"
CDET     = "cmim_array_cdet"
LOAD     = "rppd_array_load"
SENSE    = "rppd_array_detector"
FEED     = "rppd_array_feed"


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Ballast limits hold per finger at the row's own width and strip count, four
# strips of 20 um for the driver and one of 4 um for the detector. The strips
# stand turned under their finger, so the longest one is set by the finger
# pitch: 1.24 um for four under Nx 4, 4.88 um for one under Nx 1. A 0.5 um
# wide rppd spans only 400 to 500 ohm and holds one Via1 cut a terminal, so
# that row takes 450 ohm on one strip and 0.4 mA a finger. Eight strips fit
# only under Nx 8 or more.
EDGES = [
    # cell      field             inside        past           other fields
    (DRIVER,    "devices",        1,            0,             {}),
    (DETECTOR,  "devices",        2,            3,             {}),
    (DRIVER,    "fingers",        1,            0,             {}),
    (DRIVER,    "fingers",        16,           17,            {}),
    (DETECTOR,  "fingers",        8,            10,            {}),
    (DETECTOR,  "fingers",        2,            3,             {}),
    (DRIVER,    "emitters",       1,            0,             {"ballast": "10 ohm", "ballast_strips": 1}),
    (DRIVER,    "emitters",       10,           11,            {}),
    (DRIVER,    "ballast_strips", 1,            0,             {"ballast": "10 ohm"}),
    (DRIVER,    "ballast_strips", 8,            9,             {"ballast": "1.25 ohm", "emitters": 8}),
    (DRIVER,    "ballast_width",  "0.5 um",     "0.499 um",    {"ballast": "450 ohm", "ballast_strips": 1,
                                                                "finger_current": "0.4 mA"}),
    (DRIVER,    "ballast_width",  "50 um",      "50.001 um",   {"ballast": "1.5 ohm"}),
    (DRIVER,    "ring_width",     "0.3 um",     "0.299 um",    {}),
    (DRIVER,    "ring_width",     "5 um",       "5.001 um",    {}),
    (DRIVER,    "ring_space",     "0.6 um",     "0.599 um",    {}),
    (DRIVER,    "ring_space",     "10 um",      "10.001 um",   {}),
    (DRIVER,    "ballast",        "2.5 ohm",    "2.49 ohm",    {}),
    (DRIVER,    "ballast",        "4.905 ohm",  "4.906 ohm",   {}),
    (DETECTOR,  "ballast",        "50 ohm",     "49.99 ohm",   {}),
    (DETECTOR,  "ballast",        "334.7 ohm",  "334.71 ohm",  {}),
    (DRIVER,    "finger_current", "1 uA",       "0.999 uA",    {}),
    (DRIVER,    "finger_current", "2 mA",       "2.001 mA",    {}),
    (DETECTOR,  "finger_current", "1.85 mA",    "1.851 mA",    {}),
    (RING,      "inner_space",    "0.6 um",     "0.599 um",    {}),
    (RING,      "inner_space",    "20 um",      "20.001 um",   {}),
    (RING,      "ptap_width",     "0.3 um",     "0.299 um",    {}),
    (RING,      "ptap_width",     "5 um",       "5.001 um",    {}),
    (RING,      "well_space",     "0.3 um",     "0.299 um",    {}),
    (RING,      "well_space",     "5 um",       "5.001 um",    {}),
    (RING,      "ntap_width",     "0.3 um",     "0.299 um",    {}),
    (RING,      "ntap_width",     "5 um",       "5.001 um",    {}),
]

# A mirror with an odd ratio needs an even number of input units. The cmim
# rows keep their stated capacitance within 1 % of the drawn one, so each
# edge of the grid or unit size carries its own capacitance.
EDGES += [
    (MIRROR,    "polarity",       "nmos",       "cmos",        {}),
    (MIRROR,    "ratio",          8,            9,             {}),
    (PAIR,      "ratio",          1,            0,             {}),
    (MIRROR,    "ratio",          5,            6,             {"input_units": 4}),
    (PAIR,      "input_units",    4,            5,             {}),
    (MIRROR,    "input_units",    1,            0,             {}),
    (PAIR,      "input_units",    2,            1,             {}),
    (MIRROR,    "unit_width",     "10 um",      "10.001 um",   {}),
    (MIRROR,    "unit_length",    "10 um",      "10.001 um",   {}),
    (MIRROR,    "unit_length",    "0.13 um",    "0.129 um",    {}),
    (MIRROR,    "unit_fingers",   1,            0,             {}),
    (MIRROR,    "unit_fingers",   8,            9,             {}),
    (MIRROR,    "dummies",        1,            0,             {}),
    (MIRROR,    "dummies",        2,            3,             {}),
    (INPUT,     "device_units",   2,            1,             {}),
    (INPUT,     "device_units",   8,            9,             {}),
    (INPUT,     "device_units",   4,            3,             {}),
    (INPUT,     "unit_fingers",   8,            9,             {}),
    (INPUT,     "unit_width",     "0.3 um",     "0.299 um",    {}),
    (INPUT,     "dummies",        2,            3,             {}),
    (CLAMP,     "unit_fingers",   16,           17,            {}),
    (CLAMP,     "unit_fingers",   1,            0,             {}),
    (CLAMP,     "unit_length",    "10 um",      "10.001 um",   {}),
    (CLAMP,     "dummies",        1,            0,             {}),
    (CIN,       "capacitance",    "6.06 pF",    "6.061 pF",    {}),
    (CIN,       "capacitance",    "5.941 pF",   "5.94 pF",     {}),
    (CDET,      "capacitance",    "0.0106 pF",  "0.0099 pF",   {"unit_width": "2.6 um", "unit_length": "2.6 um",
                                                                "columns": 1, "rows": 1}),
    (COUT,      "capacitance",    "20 pF",      "20.001 pF",   {"columns": 4, "rows": 3}),
    (COUT,      "unit_width",     "1.14 um",    "1.139 um",    {"unit_length": "1.14 um", "columns": 16,
                                                                "rows": 16, "capacitance": "0.5457 pF"}),
    (CIN,       "unit_length",    "70 um",      "70.001 um",   {"unit_width": "70 um", "columns": 1,
                                                                "rows": 1, "capacitance": "7.3612 pF"}),
    (CIN,       "unit_width",     "70 um",      "70.001 um",   {"unit_length": "70 um", "columns": 1,
                                                                "rows": 1, "capacitance": "7.3612 pF"}),
    (COUT,      "unit_length",    "1.14 um",    "1.139 um",    {"unit_width": "1.14 um", "columns": 16,
                                                                "rows": 16, "capacitance": "0.5457 pF"}),
    (CB,        "columns",        16,           17,            {"capacitance": "15.993 pF"}),
    (CB,        "rows",           1,            0,             {"capacitance": "1 pF"}),
    (CB,        "rows",           16,           17,            {"capacitance": "15.993 pF"}),
    (CB,        "columns",        1,            0,             {"capacitance": "1 pF"}),
    (CIN,       "dummy_ring",     1,            2,             {}),
    (CIN,       "dummy_ring",     0,            -1,            {}),
    (LOAD,      "unit",           "100 ohm",    "99.99 ohm",   {}),
    (LOAD,      "unit",           "6535 ohm",   "6535.01 ohm", {}),
    (FEED,      "unit_width",     "0.5 um",     "0.499 um",    {}),
    (FEED,      "unit_width",     "10 um",      "10.001 um",   {}),
    (FEED,      "dummies",        1,            0,             {}),
    (FEED,      "dummies",        2,            3,             {}),
    (FEED,      "ring_width",     "0.3 um",     "0.299 um",    {}),
    (FEED,      "ring_width",     "5 um",       "5.001 um",    {}),
    (FEED,      "ring_space",     "0.6 um",     "0.599 um",    {}),
    (FEED,      "ring_space",     "10 um",      "10.001 um",   {}),
    (FEED,      "resistors",      {"RFEED": "60s"}, {"RFEED": "61s"}, {}),
    (FEED,      "resistors",      {"RFEED": "8p"},  {"RFEED": "9p"},  {}),
    (FEED,      "resistors",      {"RFEED": "8p " * 8}, {"RFEED": "8p " * 8 + "1s"}, {}),
    (FEED,      "resistors",      {"RA": "2s", "RB": "2p", "RC": "2s", "RD": "1s"},
                                  {"RA": "2s", "RB": "2p", "RC": "2s", "RD": "1s", "RE": "2s"}, {}),
    (SENSE,     "resistors",      {"RB": "2s", "RSH": "3s"}, {"RB": "3s", "RSH": "3s"}, {}),
]
EDGE_IDS = [f"{cell}-{field}={inside}" for cell, field, inside, _, _ in EDGES]


@pytest.mark.parametrize("cell, field, inside, past, others", EDGES, ids=EDGE_IDS)
def test_value_just_inside_passes(rows: Rows, write_table: TableWriter,
                                  cell: str, field: str, inside: object, past: object,
                                  others: dict[str, Any]) -> None:
    path = write_table(edited(rows, cell, {**others, field: inside}))
    assert cell in registry.load_table(path)


@pytest.mark.parametrize("cell, field, inside, past, others", EDGES, ids=EDGE_IDS)
def test_value_just_past_fails(rows: Rows, write_table: TableWriter,
                               cell: str, field: str, inside: object, past: object,
                               others: dict[str, Any]) -> None:
    path = write_table(edited(rows, cell, {**others, field: past}))
    with pytest.raises(ParameterError) as caught:
        registry.load_table(path)
    assert (caught.value.cell, caught.value.field) == (cell, field)


# ----------------------------------------------------------------------------
# Reading errors
# ----------------------------------------------------------------------------

GARBLED = [
    pytest.param(DRIVER, "ballast", "5 um", "2.5 ohm to 4.905 ohm", id="ballast-in-um"),
    pytest.param(DRIVER, "ballast", "five ohm", "2.5 ohm to 4.905 ohm", id="ballast-in-words"),
    pytest.param(DRIVER, "ballast_width", "40 ohm", "0.5 um to 50 um", id="width-in-ohm"),
    pytest.param(DRIVER, "ring_width", 0.6, "0.3 um to 5 um", id="bare-float"),
    pytest.param(DRIVER, "ring_space", "1", "0.6 um to 10 um", id="bare-number-text"),
    pytest.param(DRIVER, "emitters", "4", "1 to 10", id="int-as-text"),
    pytest.param(DRIVER, "fingers", True, "1 to 16", id="int-as-bool"),
    pytest.param(DRIVER, "devices", 1.0, "1 to 2", id="devices-as-float"),
    pytest.param(DRIVER, "ballast_strips", "two", "1 to 8", id="strips-in-words"),
    pytest.param(DRIVER, "finger_current", "1 mA a finger", "0.001 mA to 2 mA", id="current-with-words"),
    pytest.param(DRIVER, "finger_current", "1 A", "0.001 mA to 2 mA", id="current-in-amperes"),
    pytest.param(DRIVER, "finger_current", MISSING, "0.001 mA to 2 mA", id="missing-current"),
    pytest.param(RING, "inner_space", MISSING, "0.6 um to 20 um", id="missing"),
    pytest.param(DRIVER, "ballast", MISSING, "2.5 ohm to 4.905 ohm", id="missing-ballast"),
    pytest.param(DETECTOR, "devices", MISSING, "1 to 2", id="missing-devices"),
    pytest.param(DRIVER, "ballast_width", "forty um", "0.5 um to 50 um", id="width-in-words"),
    pytest.param(MIRROR, "polarity", "PMOS", "one of nmos, pmos", id="polarity-in-capitals"),
    pytest.param(MIRROR, "polarity", MISSING, "one of nmos, pmos", id="missing-polarity"),
    pytest.param(MIRROR, "unit_length", "1 ohm", "0.13 um to 10 um", id="length-in-ohm"),
    pytest.param(INPUT, "form", "square", "one of mirror, pair, single", id="form-unknown"),
    pytest.param(INPUT, "form", MISSING, "one of mirror, pair, single", id="missing-form"),
    pytest.param(INPUT, "device_units", "two", "2 to 8", id="units-in-words"),
    pytest.param(INPUT, "device_units", MISSING, "2 to 8", id="missing-units"),
    pytest.param(CLAMP, "unit_fingers", 8.0, "1 to 16", id="fingers-as-float"),
    pytest.param(CLAMP, "polarity", MISSING, "one of nmos, pmos", id="missing-clamp-polarity"),
    pytest.param(CIN, "capacitance", "6 uF", "0.01 pF to 20 pF", id="capacitance-in-uF"),
    pytest.param(CIN, "capacitance", "six pF", "0.01 pF to 20 pF", id="capacitance-in-words"),
    pytest.param(CIN, "columns", MISSING, "1 to 16", id="missing-columns"),
    pytest.param(LOAD, "unit", "660 um", "100 ohm to 6535 ohm at 2 um", id="unit-in-um"),
    pytest.param(LOAD, "resistors", "RL = 4p", "a table of resistor names", id="resistors-as-text"),
    pytest.param(LOAD, "resistors", {"RL": "4x"}, "neither Ns nor Np", id="stage-garbled"),
    pytest.param(LOAD, "resistors", {"RL": "12s2p"}, "neither Ns nor Np", id="stages-run-together"),
    pytest.param(LOAD, "resistors", {"RL": "0s"}, "neither Ns nor Np", id="stage-of-none"),
    pytest.param(LOAD, "resistors", {"RL": 4}, "stages of RL as text", id="stage-as-number"),
    pytest.param(LOAD, "resistors", {"rl": "4p"}, "capitals and digits", id="name-in-lower-case"),
    pytest.param(LOAD, "resistors", {}, "one or more resistors", id="no-resistor"),
    pytest.param(LOAD, "resistors", MISSING, "a table of resistor names", id="missing-resistors"),
]


@pytest.mark.parametrize("cell, field, value, allowed", GARBLED)
def test_garbled_value_names_cell_field_value_and_range(rows: Rows, write_table: TableWriter,
                                                        cell: str, field: str, value: object,
                                                        allowed: str) -> None:
    path = write_table(edited(rows, cell, {field: value}))
    with pytest.raises(ParameterError) as caught:
        registry.load_table(path)

    message = str(caught.value)
    assert cell in message
    assert re.search(rf"\b{field}\b", message)
    assert ("missing" if value is MISSING else str(value)) in message
    assert allowed in message


def test_unknown_field_fails(rows: Rows, write_table: TableWriter) -> None:
    rows[DRIVER]["ballast_length"] = "0.5 um"
    with pytest.raises(ParameterError) as caught:
        registry.load_table(write_table(rows))
    assert caught.value.field == "ballast_length"


@pytest.mark.parametrize("cell, form, field", [
    (MIRROR, "pair",   "ratio"),
    (INPUT,  "single", "device_units"),
    (CLAMP,  "mirror", "ratio"),
])
def test_field_of_another_form_fails(rows: Rows, write_table: TableWriter, cell: str, form: str,
                                     field: str) -> None:
    rows[cell]["form"] = form
    with pytest.raises(ParameterError) as caught:
        registry.load_table(write_table(rows))
    assert (caught.value.cell, caught.value.field) == (cell, field)


@pytest.mark.parametrize("around", ["npn_array_spare", "guard_ring_detector"])
def test_guard_ring_around_needs_an_array(rows: Rows, write_table: TableWriter, around: str) -> None:
    rows[RING]["around"] = around
    with pytest.raises(ParameterError) as caught:
        registry.load_table(write_table(rows))
    assert (caught.value.cell, caught.value.field) == (RING, "around")


# ----------------------------------------------------------------------------
# Kit name
# ----------------------------------------------------------------------------

def test_kit_argument_nokit_fails(rows: Rows, write_table: TableWriter) -> None:
    with pytest.raises(KitError):
        registry.load_table(write_table(rows), kit_name="nokit")


@pytest.mark.parametrize("kit_name", [
    None,
    kit.KIT_NAME,
])
def test_table_for_nokit_fails(rows: Rows, write_table: TableWriter, kit_name: str | None) -> None:
    with pytest.raises(KitError):
        registry.load_table(write_table(rows, kit="nokit"), kit_name=kit_name)


# ----------------------------------------------------------------------------
# Command line on a bad table
# ----------------------------------------------------------------------------

BAD_TABLES = [
    # cell      changes                         kit             words in the message
    (DRIVER,    {"emitters": 11},               kit.KIT_NAME,   [DRIVER, "emitters"]),
    (DETECTOR,  {"ballast": "5 um"},            kit.KIT_NAME,   [DETECTOR, "ballast"]),
    (RING,      {"around": "npn_array_spare"},  kit.KIT_NAME,   [RING, "around"]),
    (DRIVER,    {},                             "nokit",        ["nokit"]),
]


@pytest.mark.parametrize("cell, changes, kit_name, words", BAD_TABLES)
def test_build_writes_nothing_on_a_bad_table(rows: Rows, write_table: TableWriter, tmp_path: Path,
                                             capsys: pytest.CaptureFixture[str], cell: str,
                                             changes: dict[str, Any], kit_name: str, words: list[str]) -> None:
    bad_table = write_table(edited(rows, cell, changes), kit=kit_name)
    out = tmp_path / "out"

    status = main(["--cells", str(bad_table), "build", "--out", str(out), DRIVER])

    assert status == 1
    error = capsys.readouterr().err
    assert all(word in error for word in words)
    assert not out.exists()
