# ============================================================================
# test_model_ber.py : the model bench's BER figures from held-code eyes
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from rxlane import ber

ROOT = Path(__file__).absolute().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

SIGMAS = {"km3": 9e-3, "km2": 6e-3, "km1": 5e-3, "k0": 4e-3, "kp1": 5e-3, "kp2": 3e-3,
          "kp3": 8e-3}
TABLE = {"fe_offset_sigma_v": [2e-3]}


CORNER_HZ = 0.2e6
SIGNAL_V  = 0.134
WANDER_V  = 1.1876e-3     # 134 mV through 0.2 MHz at 8 GBd


def eye(half):
    """Three eyes HALF either side of their thresholds, 3 mV of noise."""
    return ber.Eye(below=np.full(3, half), above=np.full(3, half), top_sigma=np.full(3, 3e-3),
                   bottom_sigma=np.full(3, 3e-3), noise_v=3e-3, jitter_v=0.0)


def held(half, signal=SIGNAL_V):
    return eye(half), signal


def found(sigmas=SIGMAS, draws=10, corner_hz=CORNER_HZ):
    return {"threshold_sigma_v": dict(sigmas), "draw_thresholds": np.zeros((draws, 7)),
            "coupling_gain": 0.95, "coupling_corner_hz": corner_hz}


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


@pytest.mark.parametrize("codes", [(11, 12), (12, 11)])
def test_worst_code_is_judged_in_either_order(codes):
    eyes = {codes[0]: held(0.030), codes[1]: held(0.020)}
    printed = figures(model.ber_lines("tt", eyes, found(), TABLE))
    narrow = codes[1]
    assert printed["ber_estimate_code"] == narrow
    assert printed["ber_estimate_log10"] == printed["ber_estimate_code%d_log10" % narrow]
    assert printed["ber_estimate_code%d_log10" % codes[0]] < printed["ber_estimate_log10"]


def test_each_decision_comparator_takes_its_own_sigma():
    printed = figures(model.ber_lines("tt", {8: held(0.025)}, found(), TABLE))
    expected = ber.rate(eye(0.025), [6e-3, 4e-3, 3e-3], 2e-3, WANDER_V).log10_ber
    assert printed["ber_estimate_log10"] == pytest.approx(expected, abs=1e-3)
    assert printed["ber_comparator_sigma_km2_mv"] == pytest.approx(6.0)
    assert printed["ber_comparator_sigma_kp2_mv"] == pytest.approx(3.0)
    # a sigma read at twice its size is caught
    doubled = ber.rate(eye(0.025), [12e-3, 8e-3, 6e-3], 2e-3, WANDER_V).log10_ber
    assert doubled - printed["ber_estimate_log10"] > 0.5


def test_wander_from_the_held_levels_and_the_coupling_corner():
    printed = figures(model.ber_lines("tt", {8: held(0.025)}, found(), TABLE))
    assert printed["ber_wander_mv"] == pytest.approx(1.188, abs=1e-3)
    assert printed["ber_signal_rms_mv"] == pytest.approx(134.0)
    assert printed["ber_estimate_no_wander_log10"] < printed["ber_estimate_log10"]
    # a corner four times as high doubles the wander
    higher = figures(model.ber_lines("tt", {8: held(0.025)}, found(corner_hz=4 * CORNER_HZ),
                                     TABLE))
    assert higher["ber_wander_mv"] == pytest.approx(2 * 1.1876, abs=2e-3)
    assert higher["ber_estimate_log10"] > printed["ber_estimate_log10"]


def test_wander_takes_the_worst_code_own_levels():
    eyes = {11: held(0.030, 0.100), 12: held(0.020, 0.200)}
    printed = figures(model.ber_lines("tt", eyes, found(), TABLE))
    assert printed["ber_estimate_code"] == 12
    assert printed["ber_signal_rms_mv"] == pytest.approx(200.0)


def test_interval_ends_and_draws():
    printed = figures(model.ber_lines("tt", {8: held(0.025)}, found(), TABLE))
    assert printed["ber_sigma_low_factor"] == pytest.approx(0.729, abs=1e-3)
    assert printed["ber_sigma_high_factor"] == pytest.approx(1.645, abs=1e-3)
    assert printed["ber_estimate_sigma_low_log10"] < printed["ber_estimate_log10"] \
        < printed["ber_estimate_sigma_high_log10"]
    assert printed["ber_estimate_no_offsets_log10"] < printed["ber_estimate_sigma_low_log10"]
    assert printed["ber_draws"] >= 1000
    assert printed["ber_estimate_drawn_log10"] == pytest.approx(printed["ber_estimate_log10"],
                                                                abs=0.15)
    assert not math.isnan(printed["ber_drawn_median_log10"])


@pytest.mark.parametrize("broken", ["no k0", "no draws", "no sigmas", "no corner",
                                    "garbled corner"])
def test_missing_characterisation_fails(broken):
    given = found()
    if broken == "no k0":
        del given["threshold_sigma_v"]["k0"]
    elif broken == "no draws":
        del given["draw_thresholds"]
    elif broken == "no sigmas":
        del given["threshold_sigma_v"]
    elif broken == "no corner":
        del given["coupling_corner_hz"]
    else:
        given["coupling_corner_hz"] = float("nan")
    with pytest.raises(ber.BerError):
        model.ber_lines("tt", {8: held(0.025)}, given, TABLE)


def test_no_held_code_fails():
    with pytest.raises(ber.BerError):
        model.ber_lines("tt", {}, found(), TABLE)


def test_estimate_with_the_gates_at_their_taps_beside_the_row():
    # the drifted thresholds leave 20 mV to the nearest edge, the taps 25 mV
    eyes = {11: held(0.030), 12: held(0.020)}
    taps = {11: eye(0.030), 12: eye(0.025)}
    printed = figures(model.ber_lines("tt", eyes, found(), TABLE, taps))
    drifted = ber.rate(eye(0.020), [6e-3, 4e-3, 3e-3], 2e-3, WANDER_V).log10_ber
    at_taps = ber.rate(eye(0.025), [6e-3, 4e-3, 3e-3], 2e-3, WANDER_V).log10_ber
    assert printed["ber_estimate_log10"] == pytest.approx(drifted, abs=1e-3)
    assert printed["ber_estimate_taps_log10"] == pytest.approx(at_taps, abs=1e-3)
    assert printed["ber_estimate_taps_log10"] < printed["ber_estimate_log10"] - 0.5
    assert printed["ber_estimate_taps_code"] == 12
    assert printed["ber_distance_min_taps_mv"] == pytest.approx(25.0)
    # the drift leaves the row's own figures as they were
    plain = figures(model.ber_lines("tt", eyes, found(), TABLE))
    assert "ber_estimate_taps_log10" not in plain
    assert plain["ber_estimate_log10"] == printed["ber_estimate_log10"]


def test_tap_eyes_of_other_codes_fail():
    with pytest.raises(ber.BerError):
        model.ber_lines("tt", {11: held(0.030), 12: held(0.020)}, found(), TABLE,
                        {11: eye(0.030)})
