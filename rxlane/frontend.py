# ============================================================================
# frontend.py : termination, CTLE and offset measurements
# ============================================================================

import re
from pathlib import Path

import numpy as np

from rxlane import measure, spice, vga_measure
from rxlane.measure import MeasureError

HARMONICS = 9
TIE_DB    = 1e-6          # ngspice prints seven digits, so closer gains cannot be told apart


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def log_value(log, name, where="log"):
    """Number that ngspice printed as 'NAME = value'; missing, repeated or garbled fails."""
    pattern = re.compile(r"^[ \t]*%s[ \t]*=(.*)$" % re.escape(name), re.M)
    found = pattern.findall(log)
    if not found:
        raise spice.SimulationError("%s: %s missing" % (where, name))
    if len(found) > 1:
        raise spice.SimulationError("%s: %s printed %d times" % (where, name, len(found)))
    text = found[0].strip()
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError("%s: %s is garbled: '%s'" % (where, name, text))
    if not np.isfinite(value):
        raise spice.SimulationError("%s: %s is %s" % (where, name, text))
    return value


# ----------------------------------------------------------------------------
# Termination
# ----------------------------------------------------------------------------

def settle_time(time, values, final, band):
    """Time after which VALUES stays within BAND of FINAL, by linear interpolation.

    The waveform must start outside the band and end inside it. The run must
    also last at least twice the settle time, because a waveform that enters
    the band just before the end has not shown that it stays there.
    """
    time, values = measure.check_waveform(time, values, "settling")
    if values.ndim != 1:
        raise MeasureError("settling: more than one waveform")
    if not np.all(np.isfinite(time)):
        raise MeasureError("settling: non-finite time")
    if not np.isfinite(final):
        raise MeasureError("settling: final value is not finite")
    if not np.isfinite(band) or band <= 0:
        raise MeasureError("settling: band must be positive")

    error = np.abs(values - final)
    if error[-1] > band:
        raise MeasureError("settling: not within %g V by the end of the run" % band)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        raise MeasureError("settling: waveform never leaves the %g V band" % band)

    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    settle = float(time[last] + fraction * (time[last + 1] - time[last]))
    if time[-1] - time[0] < 2 * (settle - time[0]):
        raise MeasureError("settling: run ends %g s after a settle time of %g s, too short"
                           % (time[-1] - time[0], settle - time[0]))
    return settle


# ----------------------------------------------------------------------------
# CTLE
# ----------------------------------------------------------------------------

def response_figures(freq, gain_db, dc_freq=1e7, mark=4e9):
    """dc gain, peak gain, its frequency, the gain at MARK and that gain over dc, in dB."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if gain_db.shape != freq.shape:
        raise MeasureError("ac sweep: gain and frequency differ in length")
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("ac sweep: non-finite gain")

    magnitude = 10 ** (gain_db / 20)
    dc = vga_measure.gain_db(freq, magnitude, at=dc_freq, what="ctle dc gain")
    at_mark = vga_measure.gain_db(freq, magnitude, at=mark, what="ctle gain")

    # peak
    peak_index = int(np.argmax(gain_db))
    if peak_index == freq.size - 1:
        raise MeasureError("ac sweep: gain still rising at the end of the sweep")
    if peak_index == 0:
        raise MeasureError("ac sweep: gain falls from the start of the sweep, no peak")
    return {"dc": dc, "peak": float(gain_db[peak_index]), "peak_freq": float(freq[peak_index]),
            "at_mark": at_mark, "mark_over_dc": at_mark - dc}


def transfer_linearity(vin, vout, level, harmonics=HARMONICS, points=1024):
    """THD and end-point compression of a dc transfer curve driven to +-LEVEL.

    The curve is read by interpolation along a sine of peak LEVEL, and the
    harmonics of that output give the THD. The compression compares the
    mean output at +-LEVEL with the small-signal slope at zero times LEVEL.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.size < 5 or vin.shape != vout.shape:
        raise MeasureError("transfer curve is empty or its lengths disagree")
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise MeasureError("transfer curve holds a non-finite point")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("transfer curve input does not increase")
    if not np.isfinite(level) or level <= 0:
        raise MeasureError("level must be positive")
    if not 2 <= harmonics < points // 2:
        raise MeasureError("harmonics must lie between 2 and %d" % (points // 2 - 1))
    if vin[0] > -level or vin[-1] < level:
        raise MeasureError("transfer curve does not reach +-%g V" % level)
    if not vin[0] < 0 < vin[-1]:
        raise MeasureError("transfer curve does not cross zero input")

    # small-signal slope
    step = min(level / 20, (vin[-1] - vin[0]) / 20)
    slope = (np.interp(step, vin, vout) - np.interp(-step, vin, vout)) / (2 * step)
    if slope == 0:
        raise MeasureError("transfer curve is flat at zero input")

    # harmonics of a sine through the curve
    phase = 2 * np.pi * np.arange(points) / points
    wave = np.interp(level * np.sin(phase), vin, vout)
    spectrum = np.abs(np.fft.rfft(wave)) / points
    fundamental = spectrum[1]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the output")
    thd = np.sqrt(np.sum(spectrum[2:harmonics + 1] ** 2)) / fundamental

    ends = (np.interp(level, vin, vout) - np.interp(-level, vin, vout)) / 2
    compression = 1 - ends / (slope * level)
    return {"thd": float(thd), "compression": float(compression), "slope": float(slope)}


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def nearest_code(gains_db, target_db):
    """Code whose gain is nearest TARGET_DB.

    A tie within TIE_DB fails, and so does a target outside the table's range,
    since the edge code would then be taken without giving the gain asked for.
    """
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or gains.size == 0 or not np.all(np.isfinite(gains)):
        raise MeasureError("gain table is empty or holds a non-finite gain")
    if not np.isfinite(target_db):
        raise MeasureError("target gain is not finite")
    if not gains.min() <= target_db <= gains.max():
        raise MeasureError("%g dB lies outside the gain table, %g to %g dB"
                           % (target_db, gains.min(), gains.max()))
    distance = np.abs(gains - target_db)
    order = np.argsort(distance, kind="stable")
    if gains.size > 1 and distance[order[1]] - distance[order[0]] <= TIE_DB:
        raise MeasureError("codes %d and %d are equally near %g dB" % (order[0], order[1], target_db))
    return int(order[0])


def offset_figures(offsets):
    """Sample sigma and largest magnitude of a set of dc offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2:
        raise MeasureError("offsets: at least two draws are needed")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("offsets: non-finite offset")
    return float(np.std(offsets, ddof=1)), float(np.max(np.abs(offsets)))


def nodesets(path, per_line=8):
    """.nodeset lines from the node voltages that ngspice's 'print all' wrote
    to PATH; device-internal nodes and branch currents are left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError("operating point %s is missing" % path)
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip():
            raise MeasureError("%s line %d: garbled node voltage %r" % (path, number, line))
        name, text = fields[0].strip(), fields[1].strip()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError("%s line %d: garbled value %r" % (path, number, text))
        if not np.isfinite(value):
            raise MeasureError("%s line %d: %s is %s" % (path, number, name, text))
        if any(mark in name for mark in "#(@["):
            continue
        found.append("v(%s)=%s" % (name, text))
    if not found:
        raise MeasureError("operating point %s holds no node voltage" % path)
    return [".nodeset " + " ".join(found[index:index + per_line])
            for index in range(0, len(found), per_line)]
