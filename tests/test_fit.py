# ============================================================================
# test_fit.py : rational fits, taps, curves and bracket searches
# ============================================================================

import numpy as np
import pytest

from rxlane import fit
from rxlane.fit import FitError

FREQ = np.logspace(7, np.log10(100e9), 200)
S = 2j * np.pi * FREQ
GRID = np.arange(1, 3201) * 50e6          # uniform sweep up to 1/step
STEP = fit.STEP


def low_pass(s, pole_hz, gain=1.0):
    return gain / (1 + s / (2 * np.pi * pole_hz))


def resonant(s, natural_hz, damping, gain):
    omega = 2 * np.pi * natural_hz
    return gain * omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)


def corner_hz(taps, level_db=-3.0):
    freq = np.linspace(1e6, 40e9, 40001)
    magnitude = 20 * np.log10(np.abs(fit.taps_response(taps, freq)))
    below = np.nonzero(magnitude < magnitude[0] + level_db)[0]
    return freq[below[0]]


# rational fit
def test_one_pole_recovered():
    model = fit.vector_fit(FREQ, low_pass(S, 5e9, 2.0), 1)
    assert model.poles[0].real == pytest.approx(-2 * np.pi * 5e9, rel=1e-6)
    assert model.poles[0].imag == 0
    assert model.dc() == pytest.approx(2.0, rel=1e-6)
    assert model.error < 1e-6


def test_two_poles_recovered():
    model = fit.vector_fit(FREQ, resonant(S, 8e9, 0.4, -1.5), 2)
    omega = 2 * np.pi * 8e9
    expected = omega * complex(-0.4, np.sqrt(1 - 0.4 ** 2))
    upper = model.poles[model.poles.imag > 0][0]
    assert upper.real == pytest.approx(expected.real, rel=1e-5)
    assert upper.imag == pytest.approx(expected.imag, rel=1e-5)
    assert model.dc() == pytest.approx(-1.5, rel=1e-5)


def test_fit_with_a_zero_and_delay_meets_its_tolerance():
    response = 0.7 * (1 + S / (2 * np.pi * 1.3e9)) * low_pass(S, 4e9) * low_pass(S, 9e9) \
        * np.exp(-S * 15e-12)
    model = fit.fit_until(FREQ, response, 0.005)
    assert model.error <= 0.005
    assert model.dc() == pytest.approx(0.7, rel=0.01)
    assert np.all(model.poles.real < 0)


def test_fit_that_cannot_meet_its_tolerance_fails():
    with pytest.raises(FitError):
        fit.fit_until(FREQ, np.exp(-S * 400e-12), 1e-4, counts=range(2, 5))


@pytest.mark.parametrize("freq, response", [
    (FREQ[:2], np.ones(2)),
    (FREQ, np.ones(FREQ.size - 1)),
    (FREQ[::-1], np.ones(FREQ.size)),
    (FREQ, np.where(FREQ > 1e9, np.nan, 1.0)),
    (FREQ, np.zeros(FREQ.size)),
    ("garbled", np.ones(3)),
])
def test_garbled_sweep_fails(freq, response):
    with pytest.raises(FitError):
        fit.vector_fit(freq, response, 2)


# taps of a rational response
def test_taps_of_a_low_pass_sum_to_its_dc_gain_and_keep_its_corner():
    model = fit.vector_fit(FREQ, low_pass(S, 5e9, 2.0), 1)
    taps = fit.rational_taps(model, 400)
    assert taps.sum() == pytest.approx(2.0, rel=1e-6)
    assert corner_hz(taps) == pytest.approx(5e9, rel=0.02)
    # linear interpolation between steps rolls off by 0.1 dB at 10 GHz, so the
    # corner there is 3 % low, still far from a factor of 2
    assert corner_hz(fit.rational_taps(fit.vector_fit(FREQ, low_pass(S, 10e9, 2.0), 1), 400)) \
        == pytest.approx(10e9, rel=0.04)


def test_taps_of_a_known_exponential():
    # tap k of 1/(1 + s tau) is the exponential seen through the triangle of one step
    tau = 20e-12
    model = fit.vector_fit(FREQ, low_pass(S, 1 / (2 * np.pi * tau)), 1)
    taps = fit.rational_taps(model, 50)
    time = np.linspace(0, 60 * STEP, 600001)
    impulse = np.exp(-time / tau) / tau
    for index in (0, 1, 5):
        kernel = np.clip(1 - np.abs(time - index * STEP) / STEP, 0, None)
        assert taps[index] == pytest.approx(np.trapezoid(impulse * kernel, time), rel=1e-4)


def test_unstable_model_has_no_taps():
    model = fit.Rational(np.array([complex(1e9, 0)]), np.array([complex(1e9, 0)]), 0.0)
    with pytest.raises(FitError):
        fit.rational_taps(model, 10)


# taps of a sweep
def test_sweep_taps_hold_delay_sign_and_dc():
    s = 2j * np.pi * GRID
    taps = fit.sweep_taps(GRID, low_pass(s, 5e9, 0.5) * np.exp(-s * 100e-12), 200)
    reference = fit.rational_taps(fit.vector_fit(FREQ, low_pass(S, 5e9, 0.5), 1), 200)
    assert taps.sum() == pytest.approx(0.5, rel=1e-3)
    assert np.max(np.abs(taps[16:] - reference[:184])) < 2e-3 * reference.max()
    assert np.max(np.abs(taps[:15])) < 2e-3 * reference.max()


def test_sweep_taps_of_pure_delays_peak_at_the_delay():
    s = 2j * np.pi * GRID
    # a Gaussian low-pass has an impulse response symmetric about its delay
    for delay in (50e-12, 200e-12):
        taps = fit.sweep_taps(GRID, np.exp(-(GRID / 20e9) ** 2) * np.exp(-s * delay), 100)
        assert fit.peak_delay(taps) == pytest.approx(delay, abs=0.3e-12)
        assert taps.sum() == pytest.approx(1.0, rel=1e-3)


def test_sweep_taps_refuse_a_short_or_coarse_sweep():
    s = 2j * np.pi * GRID
    response = low_pass(s, 5e9)
    with pytest.raises(FitError):
        fit.sweep_taps(GRID[:1000], response[:1000], 100)
    with pytest.raises(FitError):
        fit.sweep_taps(GRID[::2], response[::2], 100)
    with pytest.raises(FitError):
        fit.sweep_taps(GRID, response, 2000)
    # a response longer than the grid's period wraps round before time zero
    with pytest.raises(FitError):
        fit.sweep_taps(GRID, response * np.exp(-s * 15e-9), 100)


def test_trim_keeps_the_sum_and_refuses_an_undecayed_response():
    taps = 0.3 * 0.5 ** np.arange(40)
    kept = fit.trim_taps(taps, 1e-3)
    assert kept.size == 10
    assert kept.sum() == pytest.approx(taps.sum(), rel=1e-3)
    with pytest.raises(FitError):
        fit.trim_taps(0.3 * 0.9 ** np.arange(20), 1e-3)
    with pytest.raises(FitError):
        fit.trim_taps([], 1e-3)


def test_trim_follows_a_slow_tail_for_its_sum():
    taps = np.concatenate([[1.0, 0.5], np.full(300, 2e-3), np.zeros(20)])
    # the tail sums to 0.6 of 2.1: kept when it matters, cut when it does not
    assert fit.trim_taps(taps, 5e-3, sum_tolerance=0.5).size == 2
    kept = fit.trim_taps(taps, 5e-3, sum_tolerance=0.01)
    assert kept.size == 292
    assert abs(taps.sum() - kept.sum()) <= 0.01 * taps.sum()


# high-pass corner
def test_highpass_time_constant_of_first_order():
    freq = np.logspace(2, 8, 121)
    tau = 8e-6
    s = 2j * np.pi * freq
    assert fit.highpass_time_constant(freq, 3 * s * tau / (1 + s * tau), 100e6) \
        == pytest.approx(tau, rel=0.01)
    # with a dc floor of a loop gain of 15 the corner stays at (1 + 15) / tau_filter
    loop = 3 * (1 + s * 16 * tau) / (16 + s * 16 * tau)
    assert fit.highpass_time_constant(freq, loop, 100e6) == pytest.approx(tau, rel=0.03)


def test_highpass_without_a_corner_fails():
    freq = np.logspace(2, 8, 121)
    with pytest.raises(FitError):
        fit.highpass_time_constant(freq, np.ones(freq.size), 100e6)
    with pytest.raises(FitError):
        fit.highpass_time_constant(freq, np.ones(freq.size), 1e9)


# curves
def test_tanh_curve_recovered_in_any_order():
    rng = np.random.RandomState(3)
    linear = rng.uniform(-1, 1, 20000)
    actual = 0.4 * np.tanh(linear / 0.4)
    centre, value = fit.transfer_curve(linear, actual, 41)
    assert np.max(np.abs(value - 0.4 * np.tanh(centre / 0.4))) < 2e-4
    assert fit.curve_slope(centre, value, 0.05) == pytest.approx(1.0, abs=0.01)
    reverse = fit.transfer_curve(linear[::-1], actual[::-1], 41)
    assert np.allclose(reverse[1], value)


def test_extended_curve_keeps_its_end_slopes_in_both_directions():
    centre = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    value = np.array([-0.6, -0.4, 0.0, 0.45, 0.55])
    wide_in, wide_out = fit.extend_curve(centre, value, 3)
    assert wide_in[[0, -1]] == pytest.approx([-3.0, 3.0])
    assert wide_out[0] == pytest.approx(-0.6 - 0.4 * 2)
    assert wide_out[-1] == pytest.approx(0.55 + 0.2 * 2)
    assert np.all(np.diff(wide_out) > 0)
    with pytest.raises(FitError):
        fit.extend_curve(centre, np.array([-0.6, -0.4, 0.0, 0.55, 0.55]), 3)
    with pytest.raises(FitError):
        fit.extend_curve(centre, value, 0.5)


def test_curve_that_folds_back_or_has_gaps_fails():
    linear = np.linspace(-1, 1, 2001)
    with pytest.raises(FitError):
        fit.transfer_curve(linear, np.sin(2 * linear), 41)
    with pytest.raises(FitError):
        fit.transfer_curve(linear[np.abs(linear) > 0.2], np.tanh(linear[np.abs(linear) > 0.2]), 41)
    with pytest.raises(FitError):
        fit.transfer_curve(linear, np.where(linear > 0.5, np.nan, linear), 41)


# bracket searches
def test_narrow_rising_and_falling():
    assert fit.narrow(0.0, 1.0, [0.25, 0.5, 0.75], [0, 1, 1]) == (0.25, 0.5)
    assert fit.narrow(0.0, 1.0, [0.75, 0.25, 0.5], [1, 0, 1]) == (0.25, 0.5)
    # a step that acts before the clock flips the decision to its new value
    assert fit.narrow(-60.0, 20.0, [-40.0, -20.0, 0.0], [1, 1, 0], rising=False) == (-20.0, 0.0)
    assert fit.narrow(-60.0, 20.0, [-40.0, -20.0, 0.0], [1, 1, 1], rising=False) == (0.0, 20.0)


@pytest.mark.parametrize("trials, decisions", [
    ([0.25, 0.5, 0.75], [1, 0, 1]),
    ([0.25, 0.5], [0, 1, 1]),
    ([0.25, 1.5], [0, 1]),
    ([0.25, 0.5], [0, 2]),
])
def test_narrow_refuses_bad_trials(trials, decisions):
    with pytest.raises(FitError):
        fit.narrow(0.0, 1.0, trials, decisions)
