# ============================================================================
# levels.py : settled PAM4 levels and level-spacing ratio
# ============================================================================

import numpy as np

from rxlane import pam4
from rxlane.measure import MeasureError, check_waveform, lowest

LEVELS = 4


def source_levels(vppd, prbs, idle, held, hold):
    """The p leg of the bench source in each UI, the n leg being its negative.

    The PRBS symbols one UI each, then IDLE UI at 0 V, then each held symbol
    for HOLD UI, with the outer levels at +-VPPD/2 at the pads.
    """
    symbols = np.concatenate([np.asarray(prbs, dtype=float), np.asarray(held, dtype=float)])
    if not np.all(np.isin(symbols, np.arange(LEVELS))):
        raise MeasureError("source: symbol outside 0..3")
    if int(idle) != idle or idle < 0 or int(hold) != hold or hold < 1:
        raise MeasureError("source: idle and hold must be whole UI, hold at least one")
    if not vppd > 0:
        raise MeasureError("source: amplitude must be positive")
    return np.concatenate([pam4.level_volts(prbs, 2 * vppd) / 2, np.zeros(int(idle)),
                           np.repeat(pam4.level_volts(held, 2 * vppd) / 2, int(hold))])


def settled_levels(time, diff, symbols, start, hold, window):
    """Mean of each PAM4 level over the last WINDOW seconds of its symbols.

    Symbol k holds from start + k*hold to start + (k+1)*hold. Every level
    must be sent, and every window must lie inside the record.
    """
    time, diff = check_waveform(time, diff, "levels")
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0:
        raise MeasureError("levels: no symbols")
    if not np.all(np.isin(symbols, np.arange(LEVELS))):
        raise MeasureError("levels: symbol outside 0..3")
    if not 0 < window <= hold:
        raise MeasureError("levels: window must be positive and no longer than a symbol")

    sums = np.zeros(LEVELS)
    counts = np.zeros(LEVELS)
    for index, symbol in enumerate(symbols):
        stop = start + (index + 1) * hold
        begin = stop - window
        if begin < time[0] or stop > time[-1]:
            raise MeasureError("levels: symbol %d lies outside the record" % index)
        inside = (time > begin) & (time < stop)
        grid = np.concatenate(([begin], time[inside], [stop]))
        mean = np.trapezoid(np.interp(grid, time, diff), grid) / window
        sums[symbol] += mean
        counts[symbol] += 1
    if np.any(counts == 0):
        raise MeasureError("levels: level %d never sent" % int(np.nonzero(counts == 0)[0][0]))
    return sums / counts


def spacing_ratio(levels):
    """Smaller outer spacing over the inner spacing of four rising levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LEVELS,) or not np.all(np.isfinite(levels)):
        raise MeasureError("spacing: need four finite levels")
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise MeasureError("spacing: levels do not rise from symbol 0 to 3")
    return float(min(steps[0], steps[2]) / steps[1])


def worst(ratios):
    """Key and value of the smallest ratio in a {key: ratio} table."""
    return lowest(ratios, "ratio")
