# ============================================================================
# vga_measure.py : gain, bandwidth, group delay and steps of the VGA
# ============================================================================

import numpy as np

from rxlane.measure import MeasureError

REFERENCE_HZ = 100e6
BAND_HZ      = (100e6, 4e9)
ZERO_FIT_HZ  = (100e6, 10e9)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _sweep(freq, response, what):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or response.shape != freq.shape:
        raise MeasureError("%s: sweep is empty or its length disagrees with frequency" % what)
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(response)):
        raise MeasureError("%s: non-finite point in the sweep" % what)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("%s: frequencies are not positive and increasing" % what)
    if np.any(response == 0):
        raise MeasureError("%s: zero response in the sweep" % what)
    return freq, response


def _covers(freq, low, high, what):
    if low < freq[0] or high > freq[-1]:
        raise MeasureError("%s: sweep %g..%g Hz does not cover %g..%g Hz"
                           % (what, freq[0], freq[-1], low, high))


# ----------------------------------------------------------------------------
# Single response
# ----------------------------------------------------------------------------

def gain_db(freq, response, at=REFERENCE_HZ, what="gain"):
    """Magnitude in dB at AT, interpolated on a log-frequency axis."""
    freq, response = _sweep(freq, response, what)
    _covers(freq, at, at, what)
    magnitude = 20 * np.log10(np.abs(response))
    return float(np.interp(np.log10(at), np.log10(freq), magnitude))


def bandwidth_hz(freq, response, reference=REFERENCE_HZ, what="bandwidth"):
    """First frequency above REFERENCE where the gain is 3 dB below its value there."""
    freq, response = _sweep(freq, response, what)
    level = gain_db(freq, response, reference, what) - 3.0
    magnitude = 20 * np.log10(np.abs(response))
    above = np.nonzero(freq > reference)[0]
    below = above[magnitude[above] < level]
    if below.size == 0:
        raise MeasureError("%s: gain never falls 3 dB below its %g Hz value" % (what, reference))
    index = below[0]
    if index == 0:
        raise MeasureError("%s: sweep starts below the -3 dB level" % what)
    high, low = magnitude[index - 1] - level, magnitude[index] - level
    log_low, log_high = np.log10(freq[index - 1]), np.log10(freq[index])
    return float(10 ** (log_low + (log_high - log_low) * high / (high - low)))


def group_delay(freq, response, what="group delay"):
    """Group delay in seconds, -d(phase)/d(omega) of the unwrapped phase."""
    freq, response = _sweep(freq, response, what)
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq)


def delay_variation(freq, response, band=BAND_HZ, what="group delay"):
    """Largest less smallest group delay inside BAND, in seconds."""
    freq, response = _sweep(freq, response, what)
    _covers(freq, band[0], band[1], what)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 5:
        raise MeasureError("%s: fewer than 5 points inside %g..%g Hz" % (what, band[0], band[1]))
    delay = group_delay(freq, response, what)[inside]
    return float(delay.max() - delay.min())


def _source_loop(freq, source_ratio, what):
    freq, ratio = _sweep(freq, source_ratio, what)
    if np.any(ratio == 1):
        raise MeasureError("%s: source follows the gate exactly" % what)
    return freq, ratio / (1 - ratio)


def source_time_constant(freq, source_ratio, band=ZERO_FIT_HZ, what="zero"):
    """Time constant of the degeneration R and source-node C, from T = v(sp,sn)/v(inp,inn).

    T/(1-T) is the loop gain of the source node, K (1 + s ta) / (1 + s tz): the
    device gm with its gate-source capacitance over the degeneration R with the
    source-node C. tz is found by a linear least-squares fit across BAND.
    """
    freq, loop = _source_loop(freq, source_ratio, what)
    _covers(freq, band[0], band[1], what)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 5:
        raise MeasureError("%s: fewer than 5 points inside the fit band" % what)
    loop = loop[inside]
    s = 2j * np.pi * freq[inside]

    # loop (1 + s tz) = K + K ta s, unknowns K, K ta, tz
    matrix = np.column_stack([np.ones_like(s), s, -s * loop])
    matrix = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([loop.real, loop.imag])
    scale = np.abs(matrix).max(axis=0)
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    tau = solution[2]
    if not np.isfinite(tau) or tau <= 0:
        raise MeasureError("%s: fitted source-node time constant %g s is not positive" % (what, tau))
    return float(tau)


def source_loop_gain(freq, source_ratio, at=REFERENCE_HZ, what="zero"):
    """Low-frequency T/(1-T), gm times the degeneration resistance of one side."""
    freq, loop = _source_loop(freq, source_ratio, what)
    _covers(freq, at, at, what)
    value = float(np.interp(np.log10(at), np.log10(freq), loop.real))
    if value <= 0:
        raise MeasureError("%s: source loop gain %g is not positive" % (what, value))
    return value


def degeneration_zeros_hz(freq, source_ratios, what="zero"):
    """Zero of the input transconductance for each code.

    The time constant is fitted at the code with the most degeneration, where
    it is largest and best resolved. At the other codes the source-node C is
    taken as equal and the resistance is scaled by the loop gain gm R, since gm
    does not change with the code. Switches that are on add a little C, so the
    higher zeros are slightly optimistic; the lowest is measured directly.
    """
    loops = [source_loop_gain(freq, ratio, what=what) for ratio in source_ratios]
    if not loops:
        raise MeasureError("%s: no codes" % what)
    worst = int(np.argmax(loops))
    tau = source_time_constant(freq, source_ratios[worst], what=what)
    return [float(loops[worst] / (2 * np.pi * tau * loop)) for loop in loops]


# ----------------------------------------------------------------------------
# Over codes
# ----------------------------------------------------------------------------

def steps_db(gains):
    """Gain steps between adjacent codes; gains must be in code order."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)):
        raise MeasureError("steps: need two or more finite gains")
    return np.diff(gains)


def code_figures(gains, bandwidths, variations, zeros):
    """Worst cases over the codes, lists in code order, in dB, Hz, s and Hz."""
    lists = [np.asarray(values, dtype=float) for values in (gains, bandwidths, variations, zeros)]
    if len({values.size for values in lists}) != 1:
        raise MeasureError("codes: lists of unequal length")
    for values in lists:
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasureError("codes: non-finite or missing value")
    gains, bandwidths, variations, zeros = lists
    steps = steps_db(gains)
    return {"gain_range_db": float(gains[-1] - gains[0]),
            "step_min_db": float(steps.min()),
            "step_max_db": float(steps.max()),
            "bw_min_hz": float(bandwidths.min()),
            "gd_var_max_s": float(variations.max()),
            "zero_min_hz": float(zeros.min())}
