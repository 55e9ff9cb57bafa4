# ============================================================================
# fit.py : rational fits, model taps and large-signal curves
# ============================================================================

from dataclasses import dataclass

import numpy as np

from rxlane.pam4 import STEP


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _sweep(freq, response, what):
    try:
        freq = np.asarray(freq, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise FitError("%s: sweep is not numeric: %s" % (what, error))
    if freq.ndim != 1 or freq.size < 3 or response.shape != freq.shape:
        raise FitError("%s: sweep is empty or its length disagrees with frequency" % what)
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(response)):
        raise FitError("%s: non-finite point in the sweep" % what)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError("%s: frequencies are not positive and increasing" % what)
    if not np.any(response != 0):
        raise FitError("%s: response is zero everywhere" % what)
    return freq, response


def _positive(value, name):
    if not np.isfinite(value) or value <= 0:
        raise FitError("%s must be positive and finite, not %r" % (name, value))


# ----------------------------------------------------------------------------
# Rational fit
# ----------------------------------------------------------------------------

@dataclass
class Rational:
    """H(s) = constant + sum of residue / (s - pole); poles come in conjugate pairs."""
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    error: float = float("nan")     # rms relative error over the fitted sweep

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        terms = self.residues[None, :] / (s[:, None] - self.poles[None, :])
        return self.constant + terms.sum(axis=1)

    def dc(self):
        return float(np.real(self.constant - np.sum(self.residues / self.poles)))


def _starting_poles(freq, count):
    """Lightly damped pairs spread on a log axis over the sweep, and a real pole if COUNT is odd."""
    pairs = count // 2
    poles = []
    if pairs:
        omegas = 2 * np.pi * np.logspace(np.log10(freq[0]), np.log10(freq[-1]), pairs)
        for omega in omegas:
            poles += [complex(-omega / 100, omega), complex(-omega / 100, -omega)]
    if count % 2:
        poles.append(complex(-2 * np.pi * np.sqrt(freq[0] * freq[-1]), 0))
    return np.array(poles)


def _basis(s, poles):
    """Real-coefficient basis: 1/(s-a) for a real pole, and for a pair (a, a*)
    the two columns 1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*)."""
    columns = []
    kinds = []
    index = 0
    while index < poles.size:
        pole = poles[index]
        if pole.imag == 0:
            columns.append(1 / (s - pole))
            kinds.append("real")
            index += 1
        else:
            first, second = 1 / (s - pole), 1 / (s - np.conj(pole))
            columns += [first + second, 1j * first - 1j * second]
            kinds += ["pair", "pair"]
            index += 2
    return np.column_stack(columns), kinds


def _lstsq(matrix, target, weight):
    matrix = matrix * weight[:, None]
    target = target * weight
    real = np.vstack([matrix.real, matrix.imag])
    value = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(real, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(real / scale, value, rcond=None)[0]
    return solution / scale


def _clean(poles):
    """Conjugate pairs in (a, a*) order with a.imag > 0, real poles alone, all stable."""
    poles = np.where(poles.real > 0, -np.conj(poles), poles)
    real = poles[np.abs(poles.imag) <= 1e-9 * np.abs(poles)].real
    upper = poles[poles.imag > 1e-9 * np.abs(poles)]
    ordered = []
    for pole in sorted(upper, key=abs):
        ordered += [pole, np.conj(pole)]
    ordered += [complex(value, 0) for value in sorted(real, key=abs)]
    return np.array(ordered)


def _relocate(s, response, poles, weight):
    """One vector-fitting iteration: the zeros of the weighting function sigma."""
    basis, kinds = _basis(s, poles)
    count = basis.shape[1]
    matrix = np.column_stack([basis, np.ones_like(s), -response[:, None] * basis])
    solution = _lstsq(matrix, response, weight)
    sigma = solution[count + 1:]

    # real state-space form of sigma - 1; its zeros are eig(A - b c)
    a = np.zeros((count, count))
    b = np.zeros(count)
    index = 0
    while index < count:
        pole = poles[index]
        if kinds[index] == "real":
            a[index, index] = pole.real
            b[index] = 1
            index += 1
        else:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index] = 2
            index += 2
    zeros = np.linalg.eigvals(a - np.outer(b, sigma))
    if not np.all(np.isfinite(zeros)):
        raise FitError("pole relocation gave a non-finite pole")
    return _clean(zeros)


def _residues(s, response, poles, weight, constant):
    basis, kinds = _basis(s, poles)
    matrix = np.column_stack([basis, np.ones_like(s)]) if constant else basis
    solution = _lstsq(matrix, response, weight)
    residues = []
    index = 0
    while index < poles.size:
        if kinds[index] == "real":
            residues.append(complex(solution[index], 0))
            index += 1
        else:
            residue = complex(solution[index], solution[index + 1])
            residues += [residue, np.conj(residue)]
            index += 2
    return np.array(residues), float(solution[-1]) if constant else 0.0


def vector_fit(freq, response, count, iterations=30, constant=True, what="fit"):
    """Rational fit of COUNT stable poles to a frequency response (vector fitting).

    Each point is weighted by 1/|H|, so the fit holds the relative error
    alike at the peak and in the roll-off. COUNT poles are started as lightly
    damped pairs spread over the sweep and relocated ITERATIONS times; an
    unstable pole is mirrored into the left half plane.
    """
    freq, response = _sweep(freq, response, what)
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise FitError("%s: pole count must be a positive integer" % what)
    if 2 * freq.size < 2 * count + 1:
        raise FitError("%s: %d points can't fix %d poles" % (what, freq.size, count))
    if np.any(response == 0):
        raise FitError("%s: zero response in the sweep" % what)
    s = 2j * np.pi * freq
    weight = 1 / np.abs(response)
    poles = _starting_poles(freq, count)
    for _ in range(iterations):
        poles = _relocate(s, response, poles, weight)
    residues, offset = _residues(s, response, poles, weight, constant)
    model = Rational(poles, residues, offset)
    error = np.abs(model(freq) - response) / np.abs(response)
    model.error = float(np.sqrt(np.mean(error ** 2)))
    if not np.isfinite(model.error):
        raise FitError("%s: fit is not finite" % what)
    return model


def fit_until(freq, response, tolerance, counts=range(2, 17), what="fit"):
    """The fit with the fewest poles whose rms relative error is below TOLERANCE."""
    best = None
    for count in counts:
        model = vector_fit(freq, response, count, what=what)
        if best is None or model.error < best.error:
            best = model
        if model.error <= tolerance:
            return model
    raise FitError("%s: no fit within %.3g rms relative error (best %.3g with %d poles)"
                   % (what, tolerance, best.error, best.poles.size))


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
# A tap is the response weighted by a triangle of one step on each side of
# its instant, the kernel of an input interpolated linearly between steps.
# The taps then add up to the dc gain and add no half-step delay.

def rational_taps(model, count, step=STEP):
    """COUNT taps of a rational response, exact for its poles and residues."""
    _positive(step, "step")
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise FitError("tap count must be a positive integer")
    poles = np.asarray(model.poles, dtype=complex)
    residues = np.asarray(model.residues, dtype=complex)
    if np.any(poles.real >= 0):
        raise FitError("an unstable pole has no taps")
    x = poles * step
    first = residues * (np.exp(x) - 1 - x) / (poles ** 2 * step)
    inner = residues * (np.exp(x) + np.exp(-x) - 2) / (poles ** 2 * step)
    index = np.arange(1, count)
    taps = np.empty(count)
    taps[0] = np.real(first.sum()) + model.constant
    taps[1:] = np.real((inner[None, :] * np.exp(np.outer(index, x))).sum(axis=1))
    return taps


def sweep_taps(freq, response, count, step=STEP, causal_tolerance=0.01, what="taps"):
    """COUNT taps from a sweep on a uniform grid f, 2f, ... up to at least 1/STEP.

    The integral of H(f) times the triangle's spectrum, step * sinc^2(f step),
    is summed by the trapezoid rule. The triangle's spectrum is zero at 1/STEP,
    so the sweep needs to go no higher. Below the first point the response is
    held at its magnitude there, so a high-pass far below the grid (such as
    ac-coupling) is left out. Taps before time zero are computed as a check:
    more than CAUSAL_TOLERANCE of the largest tap there means the grid is too
    coarse for the response's length.
    """
    freq, response = _sweep(freq, response, what)
    _positive(step, "step")
    spacing = freq[0]
    if not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise FitError("%s: sweep must be uniform and start at its own spacing" % what)
    if freq[-1] < (1 - 1e-9) / step:
        raise FitError("%s: sweep ends at %g Hz, below 1/step = %g Hz" % (what, freq[-1], 1 / step))
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise FitError("%s: tap count must be a positive integer" % what)
    if 1 / spacing < 2 * count * step:
        raise FitError("%s: grid spacing %g Hz folds a %d-tap response" % (what, spacing, count))

    grid = np.concatenate([[0.0], freq])
    values = np.concatenate([[np.abs(response[0]) * np.sign(response[0].real or 1.0)], response])
    inside = grid <= 1 / step
    grid, values = grid[inside], values[inside]
    weights = np.full(grid.size, spacing)
    weights[0] = weights[-1] = spacing / 2
    spectrum = values * step * np.sinc(grid * step) ** 2 * weights

    def at(index):
        return 2 * np.real(np.exp(2j * np.pi * np.outer(index * step, grid)) @ spectrum)

    taps = at(np.arange(count))
    before = at(-np.arange(1, count + 1))
    largest = np.max(np.abs(taps))
    if largest == 0:
        raise FitError("%s: all taps are zero" % what)
    if np.max(np.abs(before)) > causal_tolerance * largest:
        raise FitError("%s: response before time zero reaches %.3g of the largest tap"
                       % (what, np.max(np.abs(before)) / largest))
    return taps


def trim_taps(taps, tolerance=1e-3, sum_tolerance=None, what="taps"):
    """TAPS cut after the last one above TOLERANCE of the largest.

    A slow tail of small taps can still hold much of the sum, so the cut is
    moved out until what it drops is at most SUM_TOLERANCE (TOLERANCE if not
    given) of the sum. A response that needs its last tap to meet either rule
    has not decayed, which fails.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size == 0 or not np.all(np.isfinite(taps)):
        raise FitError("%s: taps are empty or not finite" % what)
    sum_tolerance = tolerance if sum_tolerance is None else sum_tolerance
    largest = np.max(np.abs(taps))
    if largest == 0:
        raise FitError("%s: all taps are zero" % what)
    total = taps.sum()
    above = np.nonzero(np.abs(taps) > tolerance * largest)[0]
    tails = np.abs(total - np.cumsum(taps))
    short = np.nonzero(tails <= sum_tolerance * max(abs(total), largest))[0]
    last = max(int(above[-1]), int(short[0]))
    if last == taps.size - 1:
        raise FitError("%s: response has not decayed within %d taps" % (what, taps.size))
    return taps[:last + 1]


def taps_response(taps, freq, step=STEP):
    """Frequency response of a tap filter, for checks."""
    taps = np.asarray(taps, dtype=float)
    freq = np.asarray(freq, dtype=float)
    return np.exp(-2j * np.pi * np.outer(freq * step, np.arange(taps.size))) @ taps


def peak_delay(taps, step=STEP):
    """Instant of the largest tap, refined by a parabola through its neighbours."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size < 3 or not np.all(np.isfinite(taps)):
        raise FitError("peak delay: need three or more finite taps")
    index = int(np.argmax(np.abs(taps)))
    if 0 < index < taps.size - 1:
        before, here, after = np.abs(taps[index - 1:index + 2])
        bend = before - 2 * here + after
        shift = 0.5 * (before - after) / bend if bend != 0 else 0.0
    else:
        shift = 0.0
    return (index + shift) * step


# ----------------------------------------------------------------------------
# High-pass corner
# ----------------------------------------------------------------------------

def highpass_time_constant(freq, response, reference, what="high-pass"):
    """1/(2 pi f) at the highest frequency below REFERENCE where the gain is
    3 dB under its value at REFERENCE, log-interpolated."""
    freq, response = _sweep(freq, response, what)
    if not freq[0] < reference <= freq[-1]:
        raise FitError("%s: reference %g Hz is outside the sweep" % (what, reference))
    if np.any(response == 0):
        raise FitError("%s: zero response in the sweep" % what)
    magnitude = 20 * np.log10(np.abs(response))
    level = np.interp(np.log10(reference), np.log10(freq), magnitude) - 3.0
    below = np.nonzero((freq < reference) & (magnitude < level))[0]
    if below.size == 0:
        raise FitError("%s: gain never falls 3 dB below its value at %g Hz" % (what, reference))
    index = below[-1]
    if index + 1 >= freq.size or freq[index + 1] > reference:
        raise FitError("%s: no sweep point between the corner and the reference" % what)
    low, high = magnitude[index] - level, magnitude[index + 1] - level
    log_low, log_high = np.log10(freq[index]), np.log10(freq[index + 1])
    corner = 10 ** (log_low + (log_high - log_low) * (-low) / (high - low))
    return float(1 / (2 * np.pi * corner))


# ----------------------------------------------------------------------------
# Large-signal curves
# ----------------------------------------------------------------------------

def transfer_curve(linear, actual, points, span=None, what="curve"):
    """Monotonic curve from the linear output to the actual one.

    LINEAR and ACTUAL are paired samples in any order (a swept dc transfer or
    a transient). The range, or SPAN if given, is split into POINTS equal
    bins, and each curve point is the mean of its bin's pairs at the mean of
    its bin's linear values. Every bin must hold a pair, and the curve must
    rise strictly.
    """
    try:
        linear = np.asarray(linear, dtype=float)
        actual = np.asarray(actual, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError("%s: not numeric: %s" % (what, error))
    if linear.ndim != 1 or linear.size < 2 * points or actual.shape != linear.shape:
        raise FitError("%s: too few pairs or lengths disagree" % what)
    if not np.all(np.isfinite(linear)) or not np.all(np.isfinite(actual)):
        raise FitError("%s: non-finite sample" % what)
    if not isinstance(points, (int, np.integer)) or points < 3:
        raise FitError("%s: need three or more points" % what)
    low, high = (linear.min(), linear.max()) if span is None else span
    if not high > low:
        raise FitError("%s: linear output does not vary" % what)
    edges = np.linspace(low, high, points + 1)
    which = np.clip(np.searchsorted(edges, linear, side="right") - 1, 0, points - 1)
    inside = (linear >= low) & (linear <= high)
    counts = np.bincount(which[inside], minlength=points)
    if np.any(counts == 0):
        raise FitError("%s: bin %d of %d holds no sample" % (what, int(np.argmin(counts)), points))
    centre = np.bincount(which[inside], weights=linear[inside], minlength=points) / counts
    value = np.bincount(which[inside], weights=actual[inside], minlength=points) / counts
    if np.any(np.diff(value) <= 0):
        raise FitError("%s: curve does not rise strictly" % what)
    return centre, value


def extend_curve(curve_in, curve_out, factor):
    """A curve with one more point at each end, FACTOR times as far out along
    the slope of its last segment. The slope must be positive."""
    curve_in = np.asarray(curve_in, dtype=float)
    curve_out = np.asarray(curve_out, dtype=float)
    if curve_in.ndim != 1 or curve_in.size < 2 or curve_out.shape != curve_in.shape:
        raise FitError("curve to extend is too short or its lengths disagree")
    if not factor > 1 or not curve_in[0] < 0 < curve_in[-1]:
        raise FitError("a curve through zero extends by a factor above 1")
    ends = []
    for first, second in ((0, 1), (-1, -2)):
        slope = (curve_out[first] - curve_out[second]) / (curve_in[first] - curve_in[second])
        if not slope > 0:
            raise FitError("curve end slope %g is not positive" % slope)
        far = curve_in[first] * factor
        ends.append((far, curve_out[first] + slope * (far - curve_in[first])))
    return (np.concatenate([[ends[0][0]], curve_in, [ends[1][0]]]),
            np.concatenate([[ends[0][1]], curve_out, [ends[1][1]]]))


def curve_slope(curve_in, curve_out, width):
    """Slope of a curve through zero, over +-WIDTH."""
    curve_in = np.asarray(curve_in, dtype=float)
    curve_out = np.asarray(curve_out, dtype=float)
    if not curve_in[0] < -width and width < curve_in[-1]:
        raise FitError("curve does not reach +-%g" % width)
    return float((np.interp(width, curve_in, curve_out) - np.interp(-width, curve_in, curve_out))
                 / (2 * width))


# ----------------------------------------------------------------------------
# Bracket searches
# ----------------------------------------------------------------------------

def narrow(low, high, trials, decisions, rising=True, what="search"):
    """New bracket from trials inside (LOW, HIGH).

    The decision is 0 at LOW and 1 at HIGH when RISING (1 then 0 otherwise).
    TRIALS must lie strictly inside the bracket; their decisions must change
    once, and the bracket shrinks to the two trials around the change.
    """
    trials = np.asarray(trials, dtype=float)
    decisions = np.asarray(decisions)
    if not low < high:
        raise FitError("%s: bracket is empty" % what)
    if trials.ndim != 1 or trials.size == 0 or decisions.shape != trials.shape:
        raise FitError("%s: trials and decisions disagree" % what)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise FitError("%s: a decision is neither 0 nor 1" % what)
    if np.any(trials <= low) or np.any(trials >= high):
        raise FitError("%s: a trial lies outside the bracket" % what)
    order = np.argsort(trials)
    trials, decisions = trials[order], decisions[order]
    values = np.concatenate([[low], trials, [high]])
    states = np.concatenate([[0], decisions if rising else 1 - decisions, [1]])
    changes = np.nonzero(np.diff(states))[0]
    if changes.size != 1:
        raise FitError("%s: decisions change %d times inside the bracket" % (what, changes.size))
    return float(values[changes[0]]), float(values[changes[0] + 1])
