# ============================================================================
# test_enob.py : known answers for the ADC ENOB measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from rxlane import enob
from rxlane.enob import EnobError

CASES = Path(__file__).resolve().parent / "cases" / "enob"


def tone(samples, cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def quantise(values, bits, lsb=1.0):
    """Ideal mid-rise quantiser: codes 0 to 2**bits - 1, thresholds k LSB apart around 0."""
    half = 2 ** (bits - 1)
    return np.clip(np.floor(values / lsb + half), 0, 2 * half - 1).astype(int)


def fft_sinad(values, cycles):
    """SINAD from the FFT: the tone's bin against every other bin but dc."""
    spectrum = np.abs(np.fft.fft(values)) ** 2
    signal = spectrum[cycles] + spectrum[-cycles]
    rest = spectrum.sum() - spectrum[0] - signal
    return 10 * np.log10(signal / rest)


def orthogonal_noise(samples, cycles, rms, seed=4):
    """Noise of exactly RMS with no dc and nothing at the tone."""
    noise = np.random.RandomState(seed).standard_normal(samples)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(samples)])
    noise -= basis @ np.linalg.lstsq(basis, noise, rcond=None)[0]
    return noise * rms / np.sqrt(np.mean(noise ** 2))


# ----------------------------------------------------------------------------
# Code map
# ----------------------------------------------------------------------------

def test_code_values_of_three_bits():
    assert list(enob.code_values(np.arange(8))) == [-3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5]


@pytest.mark.parametrize("codes", [[0, 8], [-1, 3], [1.5, 2], [np.nan, 1], []])
def test_code_values_refuse_bad_codes(codes):
    with pytest.raises(EnobError):
        enob.code_values(codes)


# ----------------------------------------------------------------------------
# Ideal quantisers
# ----------------------------------------------------------------------------

def test_ideal_eight_bits_full_scale():
    samples, cycles = 4096, 1843
    values = tone(samples, cycles, 128 - 1e-9)
    result = enob.sinad(enob.code_values(quantise(values, 8), 8), cycles)
    assert result.enob_bits == pytest.approx(8.0, abs=0.1)


def test_ideal_three_bits_at_ninety_percent():
    samples, cycles = 64, 29
    codes = quantise(tone(samples, cycles, 3.6), 3)
    values = enob.code_values(codes)
    result = enob.sinad(values, cycles)
    assert result.sinad_db == pytest.approx(fft_sinad(values, cycles), abs=1e-6)
    assert result.enob_bits == pytest.approx((fft_sinad(values, cycles) - 1.76) / 6.02, abs=1e-6)
    assert 2.9 < result.enob_bits < 3.1
    assert result.amplitude == pytest.approx(3.6, rel=0.02)


def test_doubled_lsb_halves_the_tone():
    samples, cycles = 64, 29
    right = enob.sinad(enob.code_values(quantise(tone(samples, cycles, 3.6), 3)), cycles)
    enob.check_amplitude(right, 3.6)
    wrong = enob.sinad(enob.code_values(quantise(tone(samples, cycles, 3.6), 3, lsb=2.0)), cycles)
    assert wrong.amplitude == pytest.approx(1.8, abs=0.15)
    with pytest.raises(EnobError):
        enob.check_amplitude(wrong, 3.6)


@pytest.mark.parametrize("amplitude", [1.8, 7.2])
def test_amplitude_off_by_two_is_caught(amplitude):
    samples, cycles = 64, 29
    noise = orthogonal_noise(samples, cycles, 0.2)
    result = enob.sinad(tone(samples, cycles, amplitude) + noise, cycles)
    assert result.amplitude == pytest.approx(amplitude, rel=1e-9)
    with pytest.raises(EnobError):
        enob.check_amplitude(result, 3.6)


# ----------------------------------------------------------------------------
# Known added error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rms", [0.1, 0.3])
def test_known_noise(rms):
    samples, cycles = 64, 29
    values = tone(samples, cycles, 3.6) + 0.25 + orthogonal_noise(samples, cycles, rms)
    result = enob.sinad(values, cycles)
    expected = 10 * np.log10(3.6 ** 2 / 2 / rms ** 2)
    assert result.sinad_db == pytest.approx(expected, abs=1e-6)
    assert result.enob_bits == pytest.approx((expected - 1.76) / 6.02, abs=1e-6)
    assert result.offset == pytest.approx(0.25, abs=1e-9)
    assert result.error_rms == pytest.approx(rms, rel=1e-9)


def test_known_third_harmonic():
    samples, cycles = 128, 57
    harmonic = 0.36 * np.sin(2 * np.pi * 3 * cycles * np.arange(samples) / samples + 1.1)
    result = enob.sinad(tone(samples, cycles, 3.6) + harmonic, cycles)
    assert result.sinad_db == pytest.approx(20.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Coherence
# ----------------------------------------------------------------------------

def test_coherent_cycles():
    assert enob.coherent_cycles(64, 2e9, 906.25e6) == 29


@pytest.mark.parametrize("samples, tone_hz", [(64, 900e6), (64, 937.5e6), (64, 1031.25e6),
                                              (16, 875e6)])
def test_coherence_refused(samples, tone_hz):
    # 28.8 cycles, 30 cycles (factor 2 with 64), above Nyquist, too few samples
    with pytest.raises(EnobError):
        enob.coherent_cycles(samples, 2e9, tone_hz)


def test_tone_in_another_bin_is_refused():
    samples = 64
    with pytest.raises(EnobError):
        enob.sinad(tone(samples, 27, 3.6) + orthogonal_noise(samples, 27, 0.1), 29)


def test_noiseless_record_is_refused():
    with pytest.raises(EnobError):
        enob.sinad(tone(64, 29, 3.6), 29)


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------

def test_record_of_ideal_quantiser():
    record = enob.read_record(CASES / "ideal_3bit.txt")
    assert record.sample_rate == 2e9 and record.tone == 906.25e6
    assert list(record.codes) == list(quantise(tone(64, 29, 3.6), 3))
    result = enob.enob(record)
    assert result.sinad_db == pytest.approx(19.806, abs=0.001)
    assert result.enob_bits == pytest.approx(2.998, abs=0.001)


def test_record_round_trip(tmp_path):
    codes = quantise(tone(64, 29, 3.0, 1.0), 3)
    words = [enob.thermometer_word([k < code for k in range(7)]) for code in codes]
    enob.write_record(tmp_path / "record.txt", 2e9, 906.25e6, codes, words)
    assert list(enob.read_record(tmp_path / "record.txt").codes) == list(codes)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "truncated.txt", "short.txt",
                                  "noncoherent.txt", "disagree.txt"])
def test_bad_records_fail(name):
    with pytest.raises(EnobError):
        enob.enob(enob.read_record(CASES / name))


# ----------------------------------------------------------------------------
# Static thresholds
# ----------------------------------------------------------------------------

def test_static_enob_of_ideal_thresholds():
    samples, cycles = 4096, 1843
    values = enob.code_values(quantise(tone(samples, cycles, 3.6), 3))
    expected = (fft_sinad(values, cycles) - 1.76) / 6.02
    result = enob.static_enob(np.arange(-3, 4), 3.6)
    assert result.enob_bits == pytest.approx(expected, abs=1e-6)
    assert result.enob_bits == pytest.approx(2.999, abs=0.002)


def test_static_enob_falls_with_a_moved_threshold():
    moved = np.arange(-3.0, 4.0)
    moved[0] -= 0.5
    assert enob.static_enob(moved, 3.6).enob_bits < enob.static_enob(np.arange(-3, 4), 3.6).enob_bits - 0.1


def test_static_enob_of_doubled_thresholds_halves_the_tone():
    result = enob.static_enob(2.0 * np.arange(-3, 4), 3.6)
    with pytest.raises(EnobError):
        enob.check_amplitude(result, 3.6)


@pytest.mark.parametrize("thresholds", [[1.0, 0.0, 2.0], [], [0.0, np.nan]])
def test_quantise_refuses_bad_thresholds(thresholds):
    with pytest.raises(EnobError):
        enob.quantise([0.5], thresholds)


# ----------------------------------------------------------------------------
# Figures over draws
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{3: 2.8, 7: 2.6}, {7: 2.6, 3: 2.8}])
def test_worst_in_both_orders(figures):
    assert enob.worst(figures) == (7, 2.6)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(EnobError):
        enob.worst({})
    with pytest.raises(EnobError):
        enob.worst({1: float("nan"), 2: 2.0})


def test_threshold_rms():
    lsb = 0.06
    ideal = lsb * np.arange(-3, 4)
    rows = np.array([ideal + 0.004, ideal - 0.004])
    rows[0, 6] += 0.006
    # 13 errors of 4 mV and one of 10 mV
    expected = np.sqrt((13 * 0.004 ** 2 + 0.010 ** 2) / 14)
    assert enob.threshold_rms(rows, lsb) == pytest.approx(expected, rel=1e-9)
    assert enob.threshold_rms(rows, 2 * lsb) > 0.05


@pytest.mark.parametrize("rows", [np.zeros((2, 6)), np.full((1, 7), np.nan), np.zeros((0, 7))])
def test_threshold_rms_refuses_bad_rows(rows):
    with pytest.raises(EnobError):
        enob.threshold_rms(rows, 0.06)


# ----------------------------------------------------------------------------
# Threshold sigma per comparator
# ----------------------------------------------------------------------------

def test_threshold_sigmas_about_their_own_mean():
    # km3 alternates +-2 mV about a 5 mV mean, kp3 is offset alone, k0 ramps 0 to 9 mV
    errors = np.zeros((10, 7))
    errors[:, 0] = 5e-3 + 2e-3 * np.array([1, -1] * 5)
    errors[:, 6] = 7e-3
    errors[:, 3] = 1e-3 * np.arange(10)
    sigmas = enob.threshold_sigmas(errors)
    assert list(sigmas) == ["km3", "km2", "km1", "k0", "kp1", "kp2", "kp3"]
    assert sigmas["km3"] == pytest.approx(2e-3 * np.sqrt(10 / 9), rel=1e-9)
    assert sigmas["k0"] == pytest.approx(np.sqrt(55 / 6) * 1e-3, rel=1e-9)
    assert sigmas["kp3"] == pytest.approx(0.0, abs=1e-15)
    assert sigmas["km2"] == 0.0
    assert enob.threshold_sigmas(2 * errors)["km3"] == pytest.approx(2 * sigmas["km3"])


@pytest.mark.parametrize("errors", [np.zeros((10, 6)), np.zeros((1, 7)), np.zeros(7),
                                    np.full((10, 7), np.nan), [["x"] * 7] * 10])
def test_threshold_sigmas_refuse_bad_errors(errors):
    with pytest.raises(EnobError):
        enob.threshold_sigmas(errors)


@pytest.mark.parametrize("order", [("km3", "kp3"), ("kp3", "km3")])
def test_worst_offset_in_both_orders(order):
    sigmas = {"km3": 4e-3, "km2": 3e-3, "km1": 9e-3, "k0": 3e-3, "kp1": 9e-3, "kp2": 3e-3,
              "kp3": 5e-3}
    sigmas = {name: sigmas[name] for name in list(order) + ["km2", "km1", "k0", "kp1", "kp2"]}
    assert enob.worst_offset(sigmas) == ("kp3", 5e-3)
    sigmas["km3"], sigmas["kp3"] = 5e-3, 4e-3
    assert enob.worst_offset(sigmas) == ("km3", 5e-3)


def test_worst_offset_leaves_out_the_small_comparators():
    sigmas = {name: 1e-3 for name in enob.OFFSET_NAMES}
    sigmas.update(km1=20e-3, kp1=20e-3, k0=2e-3)
    assert enob.worst_offset(sigmas) == ("k0", 2e-3)


@pytest.mark.parametrize("change", [{"kp2": None}, {"k0": float("nan")}, {"km2": object()},
                                    {"km3": -1e-3}, {"kp3": "garbled"}])
def test_worst_offset_refuses_missing_or_garbled(change):
    sigmas = {name: 1e-3 for name in enob.THRESHOLD_NAMES}
    for name, value in change.items():
        if value is None:
            del sigmas[name]
        else:
            sigmas[name] = value
    with pytest.raises(EnobError):
        enob.worst_offset(sigmas)
