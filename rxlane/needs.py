# ============================================================================
# needs.py : gain needs, phase, instants, hold span, centring, gain tables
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


# ----------------------------------------------------------------------------
# Sampling instants and centring
# ----------------------------------------------------------------------------

def instants_at_phase(reference, count, phase_steps, t_sample, step=STEP,
                      steps=STEPS_PER_CLOCK):
    """COUNT instants one UI apart where the slices sample, nearest REFERENCE.

    Slice s samples at phase_steps * step + t_sample + s * UI, modulo one
    clock period, so every instant lies on that grid of UIs. The first
    instant is the one within half a UI of REFERENCE, the instant of the
    first symbol at some other phase.
    """
    values = np.array([reference, t_sample], dtype=float)
    if not np.all(np.isfinite(values)) or count <= 0:
        raise NeedError("instants: non-finite time or no symbol")
    if not 0 <= phase_steps < steps:
        raise NeedError("instants: phase %r outside 0..%d" % (phase_steps, steps - 1))
    ui = steps * step / 4
    offset = (phase_steps * step + t_sample - reference) % ui
    if offset >= ui / 2:
        offset -= ui
    return reference + offset + np.arange(count) * ui


def slices_of(instants, phase_steps, t_sample, step=STEP, steps=STEPS_PER_CLOCK):
    """Slice (0..3) that samples at each of INSTANTS; an instant off the grid fails."""
    instants = np.asarray(instants, dtype=float)
    ui = steps * step / 4
    position = (instants - phase_steps * step - t_sample) / ui
    if instants.size == 0 or not np.all(np.isfinite(position)):
        raise NeedError("slices: no finite instant")
    if np.abs(position - np.round(position)).max() > 1e-3:
        raise NeedError("slices: an instant is off the slices' sampling grid")
    return (np.round(position).astype(int) % 4).astype(int)


def centring_pct(outer_level, outer_threshold):
    """Distance of the outer level from the outer threshold, in % of the outer level."""
    values = np.array([outer_level, outer_threshold], dtype=float)
    if not np.all(np.isfinite(values)):
        raise NeedError("centring: non-finite input")
    if outer_level <= 0 or outer_threshold <= 0:
        raise NeedError("centring: level and threshold must be positive")
    return float(100 * abs(outer_level - outer_threshold) / outer_level)


# ----------------------------------------------------------------------------
# Gain table
# ----------------------------------------------------------------------------

def code_steps_db(gains_db):
    """Gain steps between adjacent codes of a table that rises with the code."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)):
        raise NeedError("gain table: needs two or more finite gains")
    steps = np.diff(gains)
    if np.any(steps <= 0):
        raise NeedError("gain table: the gain does not rise with the code")
    return steps


def sweep_steps(gains_db, step_db):
    """Sweep steps of STEP_DB that span the largest step between codes."""
    if not np.isfinite(step_db) or step_db <= 0:
        raise NeedError("sweep: step must be positive")
    largest = float(code_steps_db(gains_db).max())
    return int(np.ceil(round(largest / step_db, 6)))


def gain_difference_db(gains_db, reference_db):
    """Largest difference of a code's gain between two tables of the same codes."""
    gains = np.asarray(gains_db, dtype=float)
    reference = np.asarray(reference_db, dtype=float)
    if gains.shape != reference.shape or gains.ndim != 1 or gains.size == 0:
        raise NeedError("gain tables of %s and %s codes" % (gains.shape, reference.shape))
    if not np.all(np.isfinite(gains)) or not np.all(np.isfinite(reference)):
        raise NeedError("gain tables: non-finite gain")
    return float(np.abs(gains - reference).max())
