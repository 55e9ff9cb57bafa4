# ============================================================================
# needs.py : gain needs, sampling phase and hold span of the model
# ============================================================================

import numpy as np

from rxlane.pam4 import STEP

STEPS_PER_CLOCK = 80


class NeedError(ValueError):
    pass


def need_db(gain_db, outer_threshold, outer_level):
    """VGA gain that puts the outer level on the outer threshold, from a run at GAIN_DB."""
    values = np.array([gain_db, outer_threshold, outer_level], dtype=float)
    if not np.all(np.isfinite(values)):
        raise NeedError("need: non-finite input")
    if outer_threshold <= 0 or outer_level <= 0:
        raise NeedError("need: threshold and level must be positive")
    return float(gain_db + 20 * np.log10(outer_threshold / outer_level))


def sampling_phase(centre, t_sample, step=STEP, steps=STEPS_PER_CLOCK):
    """Phase in steps (0 to STEPS-1) at which a slice deciding T_SAMPLE after its
    phase samples at CENTRE after a symbol's start, modulo one clock period."""
    if not np.isfinite(centre) or not np.isfinite(t_sample):
        raise NeedError("phase: non-finite time")
    period = steps * step
    return int(round(((centre - t_sample) % period) / step)) % steps


def hold_span(final_code, lowest, highest):
    """Largest distance from the final code of the codes held."""
    if not lowest <= final_code <= highest:
        raise NeedError("hold: final code %d outside %d..%d" % (final_code, lowest, highest))
    return int(max(highest - final_code, final_code - lowest))
