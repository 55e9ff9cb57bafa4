# ============================================================================
# test_room.py : gain rooms, conditions and corner headers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from rxlane import pam4, room
from rxlane.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "room"
UI = pam4.UI


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

def test_crossings_of_a_configuration():
    found = room.crossings(CASES / "crossed.toml")
    assert list(found) == ["ss_cold", "ff_hot_low", "ss_low_rc"]
    assert found["ss_low_rc"] == {"name": "ss_low_rc", "process": "ss", "vdd": 0.665,
                                  "temp": 105.0, "rscale": 0.8, "cscale": 0.7}


def test_crossings_of_the_project():
    found = room.crossings(ROOT / "crossed" / "crossed.toml")
    assert sorted(name for name, value in found.items() if value["process"] == "ss") == [
        "ss_cold", "ss_cold_low_rc", "ss_low_rc"]
    assert sorted(name for name, value in found.items() if value["process"] == "ff") == [
        "ff_high_rc", "ff_hot_low"]


@pytest.mark.parametrize("case", ["crossed_incomplete.toml", "crossed_garbled.toml",
                                  "crossed_empty.toml", "absent.toml"])
def test_crossings_fail_on_a_bad_file(case):
    with pytest.raises(MeasureError):
        room.crossings(CASES / case)


SS_OWN = {"vdd": 0.665, "temp": 105.0, "rscale": 1.2, "cscale": 1.2}
TT_OWN = {"vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}


def test_conditions_at_a_locked_corner_add_its_crossings():
    found = room.conditions("ss", "ss", SS_OWN, room.crossings(CASES / "crossed.toml"))
    assert [condition["name"] for condition in found] == ["ss", "ss_cold", "ss_low_rc"]
    assert [condition["own"] for condition in found] == [True, False, False]
    assert found[0]["rscale"] == 1.2 and found[2]["cscale"] == 0.7 and found[1]["temp"] == 0


def test_conditions_at_tt_spread_r_and_c_together():
    found = room.conditions("tt", "tt", TT_OWN, room.crossings(CASES / "crossed.toml"))
    assert [(c["name"], c["rscale"], c["cscale"]) for c in found] == [
        ("tt", 1.0, 1.0), ("tt_low_rc", 0.8, 0.8), ("tt_high_rc", 1.2, 1.2)]
    assert all(c["vdd"] == 0.7 and c["temp"] == 25.0 for c in found)


def test_conditions_at_a_crossing_take_it_alone():
    own = {"vdd": 0.665, "temp": 0.0, "rscale": 1.2, "cscale": 1.2}
    found = room.conditions("ss_cold", "ss", own, room.crossings(CASES / "crossed.toml"))
    assert [(c["name"], c["own"]) for c in found] == [("ss_cold", True)]


def test_conditions_fail_on_an_unknown_process():
    with pytest.raises(MeasureError):
        room.conditions("sf", "sf", SS_OWN, room.crossings(CASES / "crossed.toml"))


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

def test_header_keeps_the_models_and_drops_the_conditions():
    kept = room.corner_header((CASES / "header_ss.spice").read_text(), "ss", SS_OWN)
    assert ".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm" in kept
    assert not any(line.startswith((".temp", ".param")) for line in kept)
    text = room.condition_header(kept, {"name": "ss_cold", "vdd": 0.735, "temp": 0.0,
                                        "rscale": 0.8, "cscale": 1.2})
    assert text.splitlines()[-4:] == [".temp 0", ".param vdd=0.735", ".param rscale=0.8",
                                      ".param cscale=1.2"]
    assert "7nm_SS.pm" in text and "seed=1" in text


@pytest.mark.parametrize("case, process", [("header_ss.spice", "ff"), ("header_ss.spice", "tt"),
                                           ("header_two_models.spice", "ss"),
                                           ("header_no_temp.spice", "ss"),
                                           ("header_no_rscale.spice", "ss"),
                                           ("header_garbled.spice", "ss"),
                                           ("header_ss.spice", "")])
def test_header_fails_when_not_the_corners(case, process):
    with pytest.raises(MeasureError):
        room.corner_header((CASES / case).read_text(), process, SS_OWN)


@pytest.mark.parametrize("name, value", [("temp", 0.0), ("vdd", 0.735), ("rscale", 0.8),
                                         ("cscale", 1.0)])
def test_header_fails_when_its_values_are_not_the_corners(name, value):
    with pytest.raises(MeasureError):
        room.corner_header((CASES / "header_ss.spice").read_text(), "ss",
                           dict(SS_OWN, **{name: value}))


def test_header_fails_when_empty():
    with pytest.raises(MeasureError):
        room.corner_header("", "ss", SS_OWN)


@pytest.mark.parametrize("name, value", [("vdd", 0.0), ("rscale", -1.0), ("temp", np.nan)])
def test_condition_header_refuses_a_bad_value(name, value):
    condition = dict(SS_OWN, name="ss")
    condition[name] = value
    with pytest.raises(MeasureError):
        room.condition_header([], condition)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_sources_of_a_direct_pair():
    assert room.pair_sources((CASES / "cells.spice").read_text(), "ctle") == ["sp", "sn"]


def test_sources_of_a_coupled_pair_over_a_continuation():
    assert room.pair_sources((CASES / "cells.spice").read_text(), "vga") == ["srcp", "srcn"]


def test_sources_through_gate_resistors():
    assert room.pair_sources((CASES / "cells.spice").read_text(), "gated") == ["tp", "tn"]


def test_sources_prefer_gates_on_the_port():
    # the termination reaches vcm, whose device must not count
    assert room.pair_sources((CASES / "cells.spice").read_text(), "termed") == ["sp", "sn"]


@pytest.mark.parametrize("name", ["split", "open", "absent"])
def test_sources_fail_when_not_one_a_side(name):
    with pytest.raises(MeasureError):
        room.pair_sources((CASES / "cells.spice").read_text(), name)


# ----------------------------------------------------------------------------
# Threshold and room
# ----------------------------------------------------------------------------

def test_outer_threshold_of_the_ladder():
    # taps 0.54 V and 0.36 V: the outer comparator trips at 180 mV differential
    assert room.outer_threshold(0.54, 0.36) == pytest.approx(0.180)
    assert room.outer_threshold(0.54 * 0.95, 0.36 * 0.95) == pytest.approx(0.171)


@pytest.mark.parametrize("taps", [(0.36, 0.54), (0.45, 0.45), (np.nan, 0.36), (0.54, np.inf)])
def test_outer_threshold_fails_on_swapped_or_bad_taps(taps):
    with pytest.raises(MeasureError):
        room.outer_threshold(*taps)


def test_room_above_and_below():
    assert room.room_db(0.36, 0.18, True) == pytest.approx(6.0206, abs=1e-4)
    assert room.room_db(0.09, 0.18, True) == pytest.approx(-6.0206, abs=1e-4)
    assert room.room_db(0.09, 0.18, False) == pytest.approx(6.0206, abs=1e-4)
    assert room.room_db(0.36, 0.18, False) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("values", [(0.0, 0.18), (0.1, -0.18), (np.nan, 0.18)])
def test_room_fails_on_bad_input(values):
    with pytest.raises(MeasureError):
        room.room_db(values[0], values[1], True)


@pytest.mark.parametrize("table", [{"ss": 1.5, "ss_cold": -0.4}, {"ss_cold": -0.4, "ss": 1.5}])
def test_worst_in_either_order(table):
    assert room.worst(table) == ("ss_cold", -0.4)


@pytest.mark.parametrize("table", [{}, {"ss": np.nan, "ss_cold": 1.0}])
def test_worst_fails_on_an_empty_or_bad_table(table):
    with pytest.raises(MeasureError):
        room.worst(table)


# ----------------------------------------------------------------------------
# Outer level
# ----------------------------------------------------------------------------

SETTLE, PERIOD = 40, 127
SENT = pam4.prbs7_symbols(SETTLE + PERIOD + 12)
DELAY = 3
EDGE = 50e-12


def stream(top=0.2, bottom=-0.2, delay=DELAY, edge=EDGE):
    """Levels with linear edges of EDGE, symbol k starting at (k + DELAY) UI."""
    levels = bottom + (top - bottom) * SENT / 3.0
    time = np.arange(0, (SENT.size + delay) * UI, 1e-12)
    wave = np.full(time.size, levels[0])
    for index, level in enumerate(levels):
        begin = (index + delay) * UI
        previous = levels[index - 1] if index else levels[0]
        inside = time >= begin
        ramp = np.clip((time[inside] - begin) / edge, 0, 1)
        wave[inside] = previous + (level - previous) * ramp
    return time, wave


def test_outer_level_of_a_symmetric_stream():
    time, wave = stream()
    level, eye, delay, theta = room.outer_level(time, wave, SENT, SETTLE, PERIOD, range(0, 9))
    assert level == pytest.approx(0.2, rel=1e-6)
    assert eye == pytest.approx(0.4 / 3, rel=1e-6)
    assert delay == DELAY
    assert EDGE <= theta < UI


def test_outer_level_is_half_the_outer_spread_about_an_offset():
    time, wave = stream(top=0.25, bottom=-0.15)
    level, _, _, _ = room.outer_level(time, wave, SENT, SETTLE, PERIOD, range(0, 9))
    assert level == pytest.approx(0.2, rel=1e-6)


def test_outer_level_of_an_inverted_stream_fails():
    time, wave = stream(top=-0.2, bottom=0.2)
    with pytest.raises(MeasureError):
        room.outer_level(time, wave, SENT, SETTLE, PERIOD, range(0, 9))


def test_outer_level_fails_on_a_closed_eye():
    time, wave = stream()
    wave = wave + 0.2 * np.random.default_rng(1).standard_normal(time.size)
    with pytest.raises(MeasureError):
        room.outer_level(time, wave, SENT, SETTLE, PERIOD, range(0, 9))


@pytest.mark.parametrize("case", ["nan", "short", "unsent", "lengths"])
def test_outer_level_fails_on_bad_input(case):
    time, wave = stream()
    sent, first = SENT, SETTLE
    if case == "nan":
        wave[5000] = np.nan
    elif case == "short":
        time, wave = time[:10000], wave[:10000]
    elif case == "unsent":
        sent = SENT[:SETTLE + PERIOD - 1]
    elif case == "lengths":
        wave = wave[:-1]
    with pytest.raises(MeasureError):
        room.outer_level(time, wave, sent, first, PERIOD, range(0, 9))
