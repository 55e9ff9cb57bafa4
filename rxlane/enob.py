# ============================================================================
# enob.py : ENOB of a coherently sampled ADC record
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rxlane.measure import MeasureError, lowest
from rxlane.slice_sizes import COMPARATORS

BITS        = 3
MIN_SAMPLES = 32
COHERENCE   = 1e-9        # relative distance of tone x samples / rate from a whole number
HEADER      = ("sample_rate_hz", "tone_hz", "samples")


class EnobError(ValueError):
    pass


@dataclass
class Record:
    sample_rate: float
    tone: float
    codes: np.ndarray


@dataclass
class Result:
    enob_bits: float
    sinad_db: float
    amplitude: float      # fitted tone, peak, in LSB
    offset: float         # fitted dc, in LSB
    error_rms: float      # rms of noise and distortion, in LSB
    cycles: int
    samples: int


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def code_values(codes, bits=BITS):
    """Centre of each code in LSB: code c of 2**bits gives c - (2**bits - 1)/2."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise EnobError("codes must be one non-empty list")
    if codes.dtype.kind not in "iu":
        as_float = np.asarray(codes, dtype=float)
        if not np.all(np.isfinite(as_float)) or np.any(as_float != np.round(as_float)):
            raise EnobError("codes must be whole numbers")
        codes = as_float.astype(int)
    top = 2 ** bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise EnobError("code outside 0 to %d" % top)
    return codes - top / 2.0


def thermometer_word(bits):
    """The thermometer as text, lowest comparator first."""
    return "".join("1" if bit else "0" for bit in bits)


# ----------------------------------------------------------------------------
# Record file
# ----------------------------------------------------------------------------

def write_record(path, sample_rate, tone, codes, words):
    """One row a sample: index, code and the thermometer word it came from."""
    if len(codes) != len(words):
        raise EnobError("%d codes but %d thermometer words" % (len(codes), len(words)))
    rows = ["# sample_rate_hz %.9e" % sample_rate,
            "# tone_hz %.9e" % tone,
            "# samples %d" % len(codes),
            "# sample code thermometer"]
    rows += ["%d %d %s" % (index, code, word) for index, (code, word) in enumerate(zip(codes, words))]
    Path(path).write_text("\n".join(rows) + "\n")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise EnobError("record %s is missing" % path)
    header, codes = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = "%s line %d" % (path, number)
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "#":
            if len(fields) == 3 and fields[1] in HEADER:
                if fields[1] in header:
                    raise EnobError("%s: %s given twice" % (where, fields[1]))
                try:
                    header[fields[1]] = float(fields[2])
                except ValueError:
                    raise EnobError("%s: garbled %s" % (where, fields[1]))
            continue
        if len(fields) != 3:
            raise EnobError("%s: expected sample, code and thermometer" % where)
        index, code, word = fields
        if not index.isdigit() or int(index) != len(codes):
            raise EnobError("%s: sample %s out of order" % (where, index))
        if not code.isdigit():
            raise EnobError("%s: garbled code %s" % (where, code))
        if set(word) - {"0", "1"} or len(word) != 2 ** BITS - 1:
            raise EnobError("%s: garbled thermometer %s" % (where, word))
        if word.count("1") != int(code):
            raise EnobError("%s: code %s disagrees with thermometer %s" % (where, code, word))
        codes.append(int(code))
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise EnobError("%s: no %s in the header" % (path, ", ".join(missing)))
    declared = header["samples"]
    if declared != len(codes):
        raise EnobError("%s: %d samples declared, %d found" % (path, declared, len(codes)))
    if not (header["sample_rate_hz"] > 0 and header["tone_hz"] > 0):
        raise EnobError("%s: sample rate and tone must be positive" % path)
    return Record(header["sample_rate_hz"], header["tone_hz"], np.array(codes, dtype=int))


# ----------------------------------------------------------------------------
# Coherence and SINAD
# ----------------------------------------------------------------------------

def coherent_cycles(samples, sample_rate, tone):
    """Whole tone cycles in the record; they must be prime to the sample count
    so that every sample lands on its own phase."""
    if samples < MIN_SAMPLES:
        raise EnobError("record of %d samples is shorter than %d" % (samples, MIN_SAMPLES))
    exact = tone * samples / sample_rate
    cycles = int(round(exact))
    if abs(exact - cycles) > COHERENCE * max(exact, 1.0):
        raise EnobError("tone is not coherent: %.6f cycles in %d samples" % (exact, samples))
    if not 0 < cycles < samples / 2:
        raise EnobError("%d cycles in %d samples lies outside the first Nyquist zone"
                        % (cycles, samples))
    if math.gcd(cycles, samples) != 1:
        raise EnobError("%d cycles share a factor with %d samples, so phases repeat"
                        % (cycles, samples))
    return cycles


def sinad(values, cycles):
    """Three-parameter sine fit at the known tone (for a coherent record it is
    the tone's FFT bin); everything else but dc is noise and distortion."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < MIN_SAMPLES:
        raise EnobError("record of %d samples is shorter than %d" % (values.size, MIN_SAMPLES))
    if not np.all(np.isfinite(values)):
        raise EnobError("record holds a non-finite value")
    samples = values.size
    coherent_cycles(samples, 1.0, cycles / samples)

    # the tone must be the strongest line, or the record is not the tone claimed
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    strongest = int(np.argmax(spectrum[1:])) + 1
    if strongest != cycles:
        raise EnobError("strongest line in bin %d, the tone is in bin %d" % (strongest, cycles))

    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(samples)])
    fitted, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ fitted
    amplitude = float(np.hypot(fitted[0], fitted[1]))
    error_rms = float(np.sqrt(np.mean(residual ** 2)))
    if error_rms <= 1e-12 * amplitude:
        raise EnobError("record holds no noise or distortion, so its SINAD is unbounded")
    ratio = 20 * np.log10(amplitude / np.sqrt(2) / error_rms)
    return Result(enob_bits=float((ratio - 1.76) / 6.02), sinad_db=float(ratio),
                  amplitude=amplitude, offset=float(fitted[2]), error_rms=error_rms,
                  cycles=cycles, samples=samples)


def enob(record, bits=BITS):
    cycles = coherent_cycles(record.codes.size, record.sample_rate, record.tone)
    return sinad(code_values(record.codes, bits), cycles)


def check_amplitude(result, expected, tolerance=0.2):
    """The fitted tone must be the one applied: a wrong LSB or drive scales it."""
    if not expected > 0:
        raise EnobError("expected amplitude must be positive")
    if abs(result.amplitude / expected - 1) > tolerance:
        raise EnobError("tone of %.3f LSB where %.3f LSB was applied"
                        % (result.amplitude, expected))


# ----------------------------------------------------------------------------
# Static thresholds
# ----------------------------------------------------------------------------

def quantise(values, thresholds):
    """Code of each value: the count of THRESHOLDS (rising) below it."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.ndim != 1 or thresholds.size == 0 or not np.all(np.isfinite(thresholds)):
        raise EnobError("thresholds must be one finite list")
    if np.any(np.diff(thresholds) <= 0):
        raise EnobError("thresholds must rise")
    values = np.asarray(values, dtype=float)
    return np.count_nonzero(values[:, None] > thresholds[None, :], axis=1)


def static_enob(thresholds, amplitude, samples=4096, cycles=1843, phase=0.3):
    """ENOB of an ideal sampler with these thresholds (LSB) on a dense coherent tone."""
    values = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)
    return sinad(code_values(quantise(values, thresholds), BITS), cycles)


# ----------------------------------------------------------------------------
# Figures over draws
# ----------------------------------------------------------------------------

def worst(figures):
    """(key, value) of the lowest of a {key: figure} set."""
    try:
        return lowest(figures, "figure")
    except MeasureError as error:
        raise EnobError(str(error))


def threshold_rms(thresholds, lsb):
    """rms of every threshold less k LSB (k = -3 to 3) over all draws and
    comparators; THRESHOLDS holds one row of seven a draw, in volts."""
    thresholds = np.asarray(thresholds, dtype=float)
    count = 2 ** BITS - 1
    if thresholds.ndim != 2 or thresholds.shape[1] != count or thresholds.shape[0] == 0:
        raise EnobError("thresholds must be rows of %d" % count)
    if not np.all(np.isfinite(thresholds)) or not lsb > 0:
        raise EnobError("thresholds and LSB must be finite, the LSB positive")
    ideal = lsb * (np.arange(count) - (count - 1) / 2)
    return float(np.sqrt(np.mean((thresholds - ideal[None, :]) ** 2)))


# ----------------------------------------------------------------------------
# Threshold sigma per comparator
# ----------------------------------------------------------------------------
# Only the decision comparators (k = -2, 0, +2) and the full-scale ones
# (k = +-3) set the error rate and the AGC's centring.

THRESHOLD_NAMES = tuple(COMPARATORS)
OFFSET_NAMES    = ("km3", "km2", "k0", "kp2", "kp3")


def threshold_sigmas(errors):
    """{name: sigma} of each threshold's error about its own mean over the
    draws, with the n - 1 divisor; ERRORS holds one row of seven a draw, in
    THRESHOLD_NAMES order."""
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise EnobError("threshold errors must be numbers")
    count = len(THRESHOLD_NAMES)
    if errors.ndim != 2 or errors.shape[1] != count:
        raise EnobError("threshold errors must be rows of %d" % count)
    if errors.shape[0] < 2:
        raise EnobError("a sigma needs at least two draws, %d given" % errors.shape[0])
    if not np.all(np.isfinite(errors)):
        raise EnobError("threshold errors must be finite")
    sigmas = np.std(errors, axis=0, ddof=1)
    return {name: float(value) for name, value in zip(THRESHOLD_NAMES, sigmas)}


def worst_offset(sigmas, names=OFFSET_NAMES):
    """(name, sigma) of the largest of SIGMAS over NAMES; every name must be there."""
    missing = [name for name in names if name not in sigmas]
    if missing or not names:
        raise EnobError("no sigma for %s" % ", ".join(missing or ["any comparator"]))
    values = {}
    for name in names:
        try:
            values[name] = float(sigmas[name])
        except (TypeError, ValueError):
            raise EnobError("sigma of %s is not a number" % name)
        if not (np.isfinite(values[name]) and values[name] >= 0):
            raise EnobError("sigma of %s is %r" % (name, sigmas[name]))
    name = max(names, key=lambda key: values[key])
    return name, values[name]
