# ============================================================================
# test_coupling.py : ripple, eye loss and the two-lane deck
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from rxlane import coupling, pam4, spice
from rxlane.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lane2"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("lane2_bench", ROOT / "benches" / "lane2.py")
lane2 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane2)


# peak ripple
def test_sine_ripple_is_its_amplitude():
    time = np.linspace(0, 2e-9, 801)
    wave = 0.45 + 2e-3 * np.sin(2 * np.pi * time / 0.5e-9)
    assert coupling.peak_ripple(time, wave, 0, 2e-9) == pytest.approx(2e-3, rel=1e-3)


def test_mean_is_over_time_not_samples():
    # samples crowd on the high half; a sample mean would give 1.8 mV
    time = np.concatenate([np.linspace(0, 0.5e-9, 101)[:-1], np.linspace(0.5e-9, 1e-9, 11)])
    wave = np.where(time < 0.5e-9, 0.501, 0.499)
    assert coupling.peak_ripple(time, wave, 0, 1e-9) == pytest.approx(1e-3, abs=0.05e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_spike_either_way_counts(sign):
    time = np.linspace(0, 1e-9, 1001)
    wave = np.full(time.size, 0.7)
    wave[500] += sign * 5e-3
    assert coupling.peak_ripple(time, wave, 0, 1e-9) == pytest.approx(5e-3, rel=1e-2)


def test_only_the_window_counts():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.full(time.size, 0.7)
    wave[100] += 20e-3
    wave[700] -= 1e-3
    assert coupling.peak_ripple(time, wave, 0.5e-9, 1e-9) == pytest.approx(1e-3, rel=1e-2)


def test_wrdata_case():
    wave = spice.read_wrdata(CASES / "ripple.dat", ["tap", "supply"])
    time = wave["scale"]
    assert coupling.peak_ripple(time, wave["tap"], 0, 1e-9) == pytest.approx(2e-3, rel=1e-3)
    assert coupling.peak_ripple(time, wave["supply"], 0, 1e-9) == pytest.approx(2.94e-3, rel=1e-2)
    assert coupling.peak_ripple(time, wave["supply"], 0, 0.5e-9) == pytest.approx(0, abs=1e-9)


def test_garbled_wrdata_case_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "ripple_garbled.dat", ["tap", "supply"])


@pytest.mark.parametrize("start, stop", [(-1e-12, 1e-9), (0, 1.1e-9), (0.5e-9, 0.5e-9)])
def test_window_outside_or_empty_fails(start, stop):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        coupling.peak_ripple(time, np.zeros(11), start, stop)


def test_bad_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    wave = np.zeros(11)
    wave[3] = np.nan
    with pytest.raises(MeasureError):
        coupling.peak_ripple(time, wave, 0, 1e-9)
    with pytest.raises(MeasureError):
        coupling.peak_ripple(time, np.zeros(10), 0, 1e-9)


def test_eye_loss_is_quiet_minus_active():
    assert coupling.eye_loss(quiet=0.050, active=0.045) == pytest.approx(5e-3)
    assert coupling.eye_loss(quiet=0.045, active=0.050) == pytest.approx(-5e-3)


@pytest.mark.parametrize("quiet, active", [(None, 0.05), (0.05, "open"), (float("nan"), 0.05)])
def test_eye_loss_of_a_missing_eye_fails(quiet, active):
    with pytest.raises(MeasureError):
        coupling.eye_loss(quiet, active)


# two-lane deck
ENV = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}


def test_columns_follow_the_written_vectors():
    vectors, names = lane2.vectors(), lane2.column_names()
    assert len(vectors) == len(names) == len(set(names))
    assert vectors[names.index("adcp_a")] == "xpair.xa.adcp"
    assert vectors[names.index("adcn_b")] == "xpair.xb.adcn"
    assert vectors[names.index("d3_7_b")] == "d3_7_b"
    assert vectors[names.index("r_p3")] == "xpair.r_p3"


def test_lane_wave_takes_its_own_lane():
    names = lane2.column_names()
    wave = {name: index for index, name in enumerate(names)}
    victim, aggressor = lane2.lane_wave(wave, "a"), lane2.lane_wave(wave, "b")
    assert victim["adcp"] == names.index("adcp_a")
    assert aggressor["d0_1"] == names.index("d0_1_b")


def test_quiet_aggressor_holds_clocks_and_data():
    symbols = pam4.prbs7_symbols(8)
    victim = (symbols, 0.2, 9, 100e-12)
    active = lane2.build_deck(ENV, victim, (symbols, 0.8, 2, 200e-12), 2e-9)
    quiet = lane2.build_deck(ENV, victim, (None, 0.8, 2, None), 2e-9)
    host_b = quiet[quiet.index(".subckt host_b"):quiet.index(".ends host_b")]
    clocks_b = quiet[quiet.index(".subckt clocks_b"):quiet.index(".ends clocks_b")]
    assert "PWL" not in host_b and "PULSE" not in clocks_b
    assert "Vsrcp srcp 0 0" in host_b and "Vck0 cks0 0 0" in clocks_b
    assert quiet.count("PULSE") == 4 and active.count("PULSE") == 8
    assert quiet[:quiet.index(".subckt host_b")] == active[:active.index(".subckt host_b")]


def test_each_lane_gets_its_own_code():
    symbols = pam4.prbs7_symbols(8)
    deck = lane2.build_deck(ENV, (symbols, 0.2, 9, 100e-12), (symbols, 0.8, 2, 200e-12), 2e-9)
    assert "Vt9_a t9_a 0 {vdd}" in deck and "Vt10_a t10_a 0 0" in deck
    assert "Vt2_b t2_b 0 {vdd}" in deck and "Vt3_b t3_b 0 0" in deck


def test_node_sets_start_each_lane_at_its_own_code():
    symbols = pam4.prbs7_symbols(8)
    deck = lane2.build_deck(ENV, (symbols, 0.2, 9, 100e-12),
                            (symbols, 0.8, 0, 200e-12), 2e-9)
    assert "v(xpair.xa.xvga.tb1)=0.0000" in deck and "v(xpair.xb.xvga.tb1)=0.7000" in deck
    assert "v(xpair.r_p3)=0.5394" in deck and "v(xpair.xb.xadc.xs3.xkp3.dl)=0.7000" in deck


def test_threshold_ripple_is_of_the_tap_pair():
    time = np.linspace(0, 1e-9, 101)
    common = 1e-3 * np.sin(2 * np.pi * time / 0.5e-9)
    wave = {net: np.full(time.size, 0.45) + common for net in lane2.TAPS + lane2.SUPPLIES}
    wave["r_p2"] = wave["r_p2"] + 2e-3 * np.sin(2 * np.pi * time / 0.25e-9)
    found = lane2.ripples(time, wave, 0, 1e-9)
    assert found["r_0"] == pytest.approx(1e-3, rel=1e-2)
    assert found["threshold1"] == pytest.approx(0, abs=1e-12)
    assert found["threshold2"] == pytest.approx(2e-3, rel=1e-2)
