# ============================================================================
# ber.py : BER estimate of one mismatch draw from an eye
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, logsumexp

LEVELS = 4
EYES   = 3
LOG10  = math.log(10)


class BerError(ValueError):
    pass


@dataclass(frozen=True)
class DrawEstimate:
    name: str
    log10_ber: float
    log10_ser: float
    q_min: float              # nearest edge over its own sigma, worst slice
    distance_min_v: float     # nearest edge to its threshold, worst slice
    noise_v: float            # rms at the slice
    jitter_v: float           # largest edge's rms
    sigma_v: float            # largest edge's total rms


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def finite_array(values, what, dimensions=None):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise BerError("%s: not numeric: %s" % (what, error))
    if dimensions is not None and values.ndim != dimensions:
        raise BerError("%s: %d dimensions, expected %d" % (what, values.ndim, dimensions))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BerError("%s: empty or not finite" % what)
    return values


def eye_edges(samples, symbols):
    """Top of levels 0..2 and bottom of levels 1..3 at the instants: (tops, bottoms)."""
    samples = finite_array(samples, "samples", 1)
    try:
        symbols = np.asarray(symbols, dtype=int)
    except (TypeError, ValueError) as error:
        raise BerError("symbols: not integers: %s" % error)
    if symbols.shape != samples.shape:
        raise BerError("samples and symbols differ in length")
    if symbols.min() < 0 or symbols.max() >= LEVELS:
        raise BerError("a symbol lies outside 0..3")
    groups = [samples[symbols == level] for level in range(LEVELS)]
    if any(group.size == 0 for group in groups):
        raise BerError("a level is never sent")
    tops = np.array([groups[level].max() for level in range(EYES)])
    bottoms = np.array([groups[level + 1].min() for level in range(EYES)])
    return tops, bottoms


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def log_q(distance, sigma):
    """Natural log of Q(distance / sigma), elementwise, for sigma > 0."""
    distance = np.asarray(distance, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if np.any(sigma <= 0):
        raise BerError("sigma must be positive")
    return log_ndtr(-distance / sigma)


def estimate(name, samples, early, late, delta_s, symbols, thresholds, offset_v,
             noise_v, jitter_s):
    """BER estimate of one draw from its noise-free eye at the sampling instants.

    SAMPLES holds the ADC input at the sampling instants and EARLY and LATE
    the same symbols DELTA_S before and after them. Every slice samples at
    the same point of the symbol, so every slice sees the whole eye.
    THRESHOLDS[slice] holds that slice's three decision thresholds (k = -2,
    0 and +2, offsets included), and OFFSET_V, the front-end offset at the
    ADC input, moves every sample.

    Each eye has two edges: the top of the level below its threshold and the
    bottom of the level above it. An edge's distance from its threshold is
    taken with Gaussian noise NOISE_V (rms at the slice) and the jitter
    JITTER_S (rms) through that edge's own slope, as Q(distance / sigma).
    Every level has a probability of 1/4, so a slice's SER is a quarter of
    the sum over the six edges, and with Gray coding a symbol error costs
    one bit of two. The draw's rate is the mean over its slices. Every
    symbol of a level is taken at that level's worst sample, which makes
    the estimate an upper bound on a pattern's own rate.
    """
    if not (isinstance(delta_s, (int, float)) and delta_s > 0 and math.isfinite(delta_s)):
        raise BerError("%s: the slope step must be positive" % name)
    for value, what in ((noise_v, "noise"), (jitter_s, "jitter"), (offset_v, "offset")):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BerError("%s: %s is not a finite number" % (name, what))
    if noise_v < 0 or jitter_s < 0:
        raise BerError("%s: noise and jitter must not be negative" % name)
    thresholds = finite_array(thresholds, "thresholds", 2)
    if thresholds.shape[1] != EYES:
        raise BerError("%s: each slice needs three decision thresholds" % name)
    if np.any(np.diff(thresholds, axis=1) <= 0):
        raise BerError("%s: a slice's thresholds do not rise" % name)

    tops, bottoms = eye_edges(np.asarray(samples, dtype=float) + offset_v, symbols)
    tops_early, bottoms_early = eye_edges(np.asarray(early, dtype=float) + offset_v, symbols)
    tops_late, bottoms_late = eye_edges(np.asarray(late, dtype=float) + offset_v, symbols)

    # jitter through each edge's slope
    top_jitter = jitter_s * np.abs(tops_late - tops_early) / (2 * delta_s)
    bottom_jitter = jitter_s * np.abs(bottoms_late - bottoms_early) / (2 * delta_s)
    top_sigma = np.hypot(noise_v, top_jitter)
    bottom_sigma = np.hypot(noise_v, bottom_jitter)
    if np.any(top_sigma <= 0) or np.any(bottom_sigma <= 0):
        raise BerError("%s: the total sigma is zero" % name)

    # six edges a slice, against that slice's thresholds
    below = thresholds - tops[None, :]
    above = bottoms[None, :] - thresholds
    logs = np.concatenate([log_q(below, top_sigma[None, :]),
                           log_q(above, bottom_sigma[None, :])], axis=1)
    log_ser_slices = logsumexp(logs, axis=1) - math.log(LEVELS)
    log_ser = logsumexp(log_ser_slices) - math.log(thresholds.shape[0])
    q = np.concatenate([below / top_sigma[None, :], above / bottom_sigma[None, :]], axis=1)
    return DrawEstimate(
        name=name,
        log10_ber=float((log_ser - math.log(2)) / LOG10),
        log10_ser=float(log_ser / LOG10),
        q_min=float(q.min()),
        distance_min_v=float(np.concatenate([below, above], axis=1).min()),
        noise_v=float(noise_v),
        jitter_v=float(max(top_jitter.max(), bottom_jitter.max())),
        sigma_v=float(max(top_sigma.max(), bottom_sigma.max())))


# ----------------------------------------------------------------------------
# Over draws
# ----------------------------------------------------------------------------

def worst(estimates):
    """The draw with the highest BER; the first of equals."""
    estimates = list(estimates)
    if not estimates:
        raise BerError("no draw to pick the worst of")
    return max(estimates, key=lambda item: item.log10_ber)


def average_log10(estimates):
    """log10 of the mean of the draws' BERs."""
    estimates = list(estimates)
    if not estimates:
        raise BerError("no draw to average")
    values = np.array([item.log10_ber for item in estimates], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BerError("a draw's estimate is not finite")
    return float((logsumexp(values * LOG10) - math.log(values.size)) / LOG10)


# ----------------------------------------------------------------------------
# Mismatch draws of the model
# ----------------------------------------------------------------------------

def read_offsets(path, slices=4, latches=7):
    """Slice offsets [slice, latch] and the front-end residual offset (volts)
    from the model's +offsets file; a missing, repeated or garbled entry fails."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BerError("offsets: %s" % error)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BerError("%s:%d: expected key, index and value" % (path, number))
        try:
            key, index, value = fields[0], int(fields[1]), float(fields[2])
        except ValueError:
            raise BerError("%s:%d: garbled entry %r" % (path, number, line))
        if not math.isfinite(value):
            raise BerError("%s:%d: value is not finite" % (path, number))
        if (key, index) in found:
            raise BerError("%s:%d: %s %d repeated" % (path, number, key, index))
        found[(key, index)] = value
    expected = [("slice_offset_v", index) for index in range(slices * latches)] \
        + [("vga_offset_in_v", 0), ("fe_offset_residual_v", 0)]
    missing = [entry for entry in expected if entry not in found]
    extra = [entry for entry in found if entry not in expected]
    if missing or extra:
        raise BerError("%s: entries missing %s, unknown %s" % (path, missing[:3], extra[:3]))
    slice_offsets = np.array([found[("slice_offset_v", index)]
                              for index in range(slices * latches)]).reshape(slices, latches)
    return slice_offsets, found[("fe_offset_residual_v", 0)]


def decision_thresholds(ladder, slice_offsets):
    """Each slice's thresholds k = -2, 0, +2 (latches 1, 3, 5) with its offsets."""
    ladder = finite_array(ladder, "ladder thresholds", 1)
    slice_offsets = finite_array(slice_offsets, "slice offsets", 2)
    if ladder.size != 7 or slice_offsets.shape[1] != 7:
        raise BerError("seven thresholds a slice expected")
    chosen = [1, 3, 5]
    return ladder[None, chosen] + slice_offsets[:, chosen]
