# ============================================================================
# test_ber.py : BER estimate of a draw from its eye
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from rxlane import ber
from rxlane.ber import BerError

CASES = Path(__file__).absolute().parent / "cases" / "ber"
DELTA = 6.25e-12

# levels at -180, -60, +60, +180 mV, thresholds halfway
LEVELS = np.array([-0.18, -0.06, 0.06, 0.18])
LADDER = np.array([-0.12, 0.0, 0.12])


def flat_eye(half=None, eye=1, symbols=(0, 1, 2, 3, 3, 2, 1, 0)):
    """Samples of SYMBOLS on LEVELS; with HALF, eye EYE's two edges sit HALF from its threshold."""
    symbols = np.array(symbols)
    samples = LEVELS[symbols].copy()
    if half is not None:
        centre = LADDER[eye]
        samples[symbols == eye] = centre - half
        samples[symbols == eye + 1] = centre + half
    return samples, symbols


def run(samples, symbols, thresholds=None, offset=0.0, noise=4e-3, jitter=0.0,
        early=None, late=None, name="draw"):
    thresholds = np.array([LADDER]) if thresholds is None else thresholds
    early = samples if early is None else early
    late = samples if late is None else late
    return ber.estimate(name, samples, early, late, DELTA, symbols, thresholds, offset,
                        noise, jitter)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_single_eye_gives_the_q_function():
    # middle eye 20 mV each side of its threshold, the others 60 mV: at 4 mV
    # the outer eyes add nothing and SER = 2 Q(5) / 4
    samples, symbols = flat_eye(half=0.020, eye=1)
    result = run(samples, symbols)
    expected = 2 * norm.sf(0.020 / 0.004) / 4 / 2
    assert 10 ** result.log10_ber == pytest.approx(expected, rel=1e-6)
    assert result.q_min == pytest.approx(5.0)
    assert result.distance_min_v == pytest.approx(0.020)


def test_halving_the_noise_squares_the_exponent():
    samples, symbols = flat_eye(half=0.020, eye=1)
    wide = run(samples, symbols, noise=8e-3)
    assert 10 ** wide.log10_ber == pytest.approx(2 * norm.sf(2.5) / 8, rel=1e-6)


def test_offset_moves_every_sample_up():
    # +5 mV of front-end offset: the middle eye's lower edge is 25 mV below
    # its threshold and the upper 15 mV above it
    samples, symbols = flat_eye(half=0.020, eye=1)
    result = run(samples, symbols, offset=0.005)
    expected = (norm.sf(25 / 4) + norm.sf(15 / 4)) / 8
    assert 10 ** result.log10_ber == pytest.approx(expected, rel=1e-6)
    assert result.distance_min_v == pytest.approx(0.015)


def test_threshold_offset_moves_the_other_way():
    samples, symbols = flat_eye(half=0.020, eye=1)
    result = run(samples, symbols, thresholds=np.array([LADDER + [0.0, 0.005, 0.0]]))
    expected = (norm.sf(25 / 4) + norm.sf(15 / 4)) / 8
    assert 10 ** result.log10_ber == pytest.approx(expected, rel=1e-6)


def test_slices_are_averaged():
    # slice 1's middle threshold 10 mV high: (slice 0 + slice 1) / 2
    samples, symbols = flat_eye(half=0.020, eye=1)
    thresholds = np.array([LADDER, LADDER + [0.0, 0.010, 0.0]])
    result = run(samples, symbols, thresholds=thresholds)
    slice0 = 2 * norm.sf(5.0) / 8
    slice1 = (norm.sf(30 / 4) + norm.sf(10 / 4)) / 8
    assert 10 ** result.log10_ber == pytest.approx((slice0 + slice1) / 2, rel=1e-6)
    assert result.q_min == pytest.approx(2.5)


def test_jitter_acts_through_the_edge_slope():
    # the middle eye's upper edge rises 3 mV/ps through the instants, so
    # 1 ps rms of jitter adds 3 mV to its 4 mV of noise: sigma 5 mV
    samples, symbols = flat_eye(half=0.020, eye=1)
    slope = 3e-3 / 1e-12
    early, late = samples.copy(), samples.copy()
    early[symbols == 2] -= slope * DELTA
    late[symbols == 2] += slope * DELTA
    result = run(samples, symbols, jitter=1e-12, early=early, late=late)
    expected = (norm.sf(20 / 4) + norm.sf(20 / 5)) / 8
    assert 10 ** result.log10_ber == pytest.approx(expected, rel=1e-6)
    assert result.jitter_v == pytest.approx(3e-3)
    assert result.sigma_v == pytest.approx(5e-3)


def test_a_closed_eye_gives_a_rate_near_one_half_per_edge():
    samples, symbols = flat_eye(half=-0.010, eye=1)
    result = run(samples, symbols, noise=1e-4)
    assert 10 ** result.log10_ber == pytest.approx(2 / 8, rel=1e-6)


def test_worst_edge_sample_counts():
    # one sample of level 1 10 mV higher than the others sets its edge
    samples, symbols = flat_eye(half=0.020, eye=1, symbols=(0, 1, 1, 2, 3, 2, 1, 0))
    samples[2] += 0.010
    result = run(samples, symbols)
    expected = (norm.sf(10 / 4) + norm.sf(20 / 4)) / 8
    assert 10 ** result.log10_ber == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------------
# Worst and average over draws
# ----------------------------------------------------------------------------

def draws():
    samples, symbols = flat_eye(half=0.020, eye=1)
    good = run(samples, symbols, noise=3e-3, name="draw_1")
    bad = run(samples, symbols, noise=5e-3, name="draw_2")
    return good, bad


def test_worst_in_both_orders():
    good, bad = draws()
    assert bad.log10_ber > good.log10_ber
    assert ber.worst([good, bad]).name == "draw_2"
    assert ber.worst([bad, good]).name == "draw_2"


def test_average_is_of_the_rates_not_the_logs():
    good, bad = draws()
    mean = (10 ** good.log10_ber + 10 ** bad.log10_ber) / 2
    assert ber.average_log10([good, bad]) == pytest.approx(math.log10(mean), abs=1e-9)
    assert ber.average_log10([bad, good]) == pytest.approx(math.log10(mean), abs=1e-9)
    assert ber.average_log10([good, bad]) > (good.log10_ber + bad.log10_ber) / 2


def test_no_draw_fails():
    with pytest.raises(BerError):
        ber.worst([])
    with pytest.raises(BerError):
        ber.average_log10([])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", ["nan", "short", "level", "symbol", "thresholds",
                                    "falling", "noise", "delta", "silent"])
def test_garbled_input_fails(change):
    samples, symbols = flat_eye(half=0.020, eye=1)
    thresholds = np.array([LADDER])
    noise, delta = 4e-3, DELTA
    if change == "nan":
        samples[3] = np.nan
    elif change == "short":
        samples = samples[:-1]
    elif change == "level":
        symbols = np.where(symbols == 3, 2, symbols)
    elif change == "symbol":
        symbols = symbols.copy()
        symbols[0] = 4
    elif change == "thresholds":
        thresholds = np.array([[-0.12, 0.0]])
    elif change == "falling":
        thresholds = np.array([[0.12, 0.0, -0.12]])
    elif change == "noise":
        noise = -1e-3
    elif change == "delta":
        delta = 0.0
    elif change == "silent":
        noise = 0.0
    with pytest.raises(BerError):
        ber.estimate("draw", samples, samples, samples, delta, symbols, thresholds, 0.0,
                     noise, 0.0)


# ----------------------------------------------------------------------------
# Offsets of the model
# ----------------------------------------------------------------------------

def test_offsets_file_is_read_by_slice_and_latch():
    slices, front_end = ber.read_offsets(CASES / "offsets.txt")
    assert slices.shape == (4, 7)
    assert slices[0, 0] == pytest.approx(-1.4e-3)
    assert slices[1, 2] == pytest.approx((9 - 14) * 1e-4)
    assert slices[3, 6] == pytest.approx(1.3e-3)
    assert front_end == pytest.approx(-1.5e-3)


def test_decision_thresholds_take_latches_one_three_five():
    slices, _ = ber.read_offsets(CASES / "offsets.txt")
    ladder = np.array([-0.18, -0.12, -0.06, 0.0, 0.06, 0.12, 0.18])
    found = ber.decision_thresholds(ladder, slices)
    assert found.shape == (4, 3)
    assert found[2] == pytest.approx([-0.12 + (15 - 14) * 1e-4, (17 - 14) * 1e-4,
                                      0.12 + (19 - 14) * 1e-4])


@pytest.mark.parametrize("name", ["offsets_missing.txt", "offsets_repeated.txt",
                                  "offsets_garbled.txt", "offsets_nan.txt", "absent.txt"])
def test_bad_offsets_file_fails(name):
    with pytest.raises(BerError):
        ber.read_offsets(CASES / name)
