# ============================================================================
# vga_measure.py : gain, bandwidth, group delay and steps of the VGA
# ============================================================================

import numpy as np
from scipy.optimize import least_squares

from rxlane.measure import MeasureError

REFERENCE_HZ    = 100e6
BAND_HZ         = (100e6, 4e9)
ZERO_FIT_HZ     = (100e6, 40e9)
FIT_STARTS_HZ   = (3e9, 6e9, 12e9, 25e9, 50e9)
LOG_TAU_RANGE   = (np.log(1e-14), np.log(1e-9))
FIT_EVALUATIONS = 4000
FIT_RMS_MAX     = 0.02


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


def _ratio_fit(s, ratios, start):
    """Least-squares fit of the ratio model on log(ratio), from log time constants START."""
    count = len(ratios)
    targets = np.concatenate([np.log(ratio) for ratio in ratios])

    def terms(log_tau):
        value = s * np.exp(np.clip(log_tau, *LOG_TAU_RANGE))
        return np.log(1 + value), value / (1 + value)

    def model(params):
        reference_zero, reference_zero_slope = terms(params[0])
        reference_pole, reference_pole_slope = terms(params[1])
        logs, slopes = [], []
        for index in range(count):
            zero, zero_slope = terms(params[2 + 3 * index])
            pole, pole_slope = terms(params[3 + 3 * index])
            logs.append(params[4 + 3 * index] + zero - pole + reference_pole - reference_zero)
            slopes.append((zero_slope, pole_slope))
        return np.concatenate(logs), slopes, reference_zero_slope, reference_pole_slope

    def split(values):
        return np.concatenate([values.real, values.imag])

    def residual(params):
        return split(model(params)[0] - targets)

    def jacobian(params):
        _, slopes, reference_zero_slope, reference_pole_slope = model(params)
        points = s.size
        matrix = np.zeros((count * points, 2 + 3 * count), dtype=complex)
        for index, (zero_slope, pole_slope) in enumerate(slopes):
            rows = slice(index * points, (index + 1) * points)
            matrix[rows, 0] = -reference_zero_slope
            matrix[rows, 1] = reference_pole_slope
            matrix[rows, 2 + 3 * index] = zero_slope
            matrix[rows, 3 + 3 * index] = -pole_slope
            matrix[rows, 4 + 3 * index] = 1
        return np.vstack([matrix.real, matrix.imag])

    return least_squares(residual, start, jac=jacobian, method="lm",
                         xtol=1e-12, ftol=1e-12, max_nfev=FIT_EVALUATIONS)


def degeneration_zeros_hz(freq, responses, reference=-1, band=ZERO_FIT_HZ, what="zero"):
    """Zero of the input transconductance of each code, from gain ratios.

    Every code shares the load and the input devices, so H_code/H_ref is the
    ratio of the two degenerated transconductances g/(1 + g Z_s). With
    Z_s = R || 1/(sC) (R taking in the output resistance of the tails and
    the pair) each one is (1 + s tau)/(1 + s p), tau = R C its zero and
    p = tau/(1 + g R) its own pole, so

        H_code/H_ref = K (1 + s tau_code)(1 + s p_ref) / ((1 + s p_code)(1 + s tau_ref)).

    tau_ref and p_ref are shared by every ratio, which fixes them even where a
    code's zero coincides with the reference's, as long as one code's zero
    differs from it. Where every zero is the same, no gain ratio shows it. All codes are fitted at once on
    the logarithm of each ratio over BAND. Returns the zeros in code order, the reference's among
    them, and the rms of the fit's residual in nepers and radians.
    """
    freq = np.asarray(freq, dtype=float)
    responses = [_sweep(freq, response, "%s, code %d" % (what, code))[1]
                 for code, response in enumerate(responses)]
    if len(responses) < 3:
        raise MeasureError("%s: need three or more codes" % what)
    _covers(freq, band[0], band[1], what)
    reference = range(len(responses))[reference]
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("%s: fewer than 10 points inside the fit band" % what)
    s = 2j * np.pi * freq[inside]
    codes = [code for code in range(len(responses)) if code != reference]
    ratios = [responses[code][inside] / responses[reference][inside] for code in codes]

    # starts
    # The reference's zero is swept over five starts, because a start far
    # from it lets the fit settle with the reference's pair on the wrong roots.
    best = None
    for start_hz in FIT_STARTS_HZ:
        tau = 1 / (2 * np.pi * start_hz)
        start = [np.log(tau), np.log(tau / 2.7)]
        for ratio in ratios:
            gain = abs(ratio[0])
            start += [np.log(tau * 1.25), np.log(tau * 1.25 * gain / 2.7), np.log(gain)]
        solution = _ratio_fit(s, ratios, np.array(start))
        if best is None or solution.cost < best.cost:
            best = solution

    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if not np.isfinite(rms) or rms > FIT_RMS_MAX:
        raise MeasureError("%s: gain ratios do not fit one zero and pole a code (rms %.3g)" % (what, rms))
    zeros = [0.0] * len(responses)
    taus = np.exp(np.clip(best.x, *LOG_TAU_RANGE))
    zeros[reference] = float(1 / (2 * np.pi * taus[0]))
    for index, code in enumerate(codes):
        zeros[code] = float(1 / (2 * np.pi * taus[2 + 3 * index]))
    return zeros, rms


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


# ----------------------------------------------------------------------------
# Over ADC states
# ----------------------------------------------------------------------------

WORSE = {"gain_range_db": min,
         "step_min_db":   min,
         "step_max_db":   max,
         "bw_min_hz":     min,
         "gd_var_max_s":  max,
         "zero_min_hz":   min}


def worse_of_states(states):
    """The worse of each figure over the ADC states, from {state: code_figures(...)}."""
    if not states:
        raise MeasureError("states: no ADC state measured")
    worst = {}
    for name, pick in WORSE.items():
        values = []
        for state, figures in states.items():
            value = figures.get(name)
            if value is None or not np.isfinite(value):
                raise MeasureError("states: %s missing or non-finite in state %s" % (name, state))
            values.append(float(value))
        worst[name] = pick(values)
    return worst
