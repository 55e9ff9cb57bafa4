# ============================================================================
# test_needs.py : gain needs, phase, instants, hold span, centring, gain tables
# ============================================================================

import numpy as np
import pytest

from rxlane import needs
from rxlane.needs import NeedError


def test_need_of_a_level_below_and_above_its_threshold():
    # half the threshold needs 6 dB more, twice it 6 dB less
    assert needs.need_db(10.0, 0.18, 0.09) == pytest.approx(10.0 + 20 * np.log10(2))
    assert needs.need_db(10.0, 0.18, 0.36) == pytest.approx(10.0 - 20 * np.log10(2))


@pytest.mark.parametrize("args", [(10.0, 0.18, 0.0), (10.0, -0.18, 0.1), (np.nan, 0.18, 0.1)])
def test_need_refuses_bad_input(args):
    with pytest.raises(NeedError):
        needs.need_db(*args)


def test_phase_places_the_sample_at_the_centre():
    # centre 316 ps after a symbol starts, slice decides 50.5 ps after its phase
    phase = needs.sampling_phase(316e-12, 50.5e-12)
    assert phase == 42
    error = (phase * 6.25e-12 + 50.5e-12 - 316e-12) % 125e-12
    assert min(error, 125e-12 - error) <= 3.2e-12
    # a decision later than the centre wraps into the previous clock period
    assert needs.sampling_phase(40e-12, 60e-12) == 77
    with pytest.raises(NeedError):
        needs.sampling_phase(np.nan, 50e-12)


def test_hold_span_in_both_directions():
    assert needs.hold_span(13, 13, 14) == 1
    assert needs.hold_span(14, 12, 14) == 2
    assert needs.hold_span(9, 9, 9) == 0
    with pytest.raises(NeedError):
        needs.hold_span(15, 12, 14)


# sampling instants at a phase
def test_instants_lie_on_the_slice_grid_nearest_the_reference():
    # phase 10 steps, decision 50 ps after it: instants at 112.5 ps + n UI
    instants = needs.instants_at_phase(310e-12, 3, 10, 50e-12)
    assert instants == pytest.approx(np.array([362.5, 487.5, 612.5]) * 1e-12)
    # the nearer instant either side of the reference
    assert needs.instants_at_phase(420e-12, 1, 10, 50e-12) == pytest.approx([362.5e-12])
    assert needs.instants_at_phase(430e-12, 1, 10, 50e-12) == pytest.approx([487.5e-12])
    with pytest.raises(NeedError):
        needs.instants_at_phase(300e-12, 3, 80, 50e-12)
    with pytest.raises(NeedError):
        needs.instants_at_phase(np.nan, 3, 10, 50e-12)


def test_slice_of_each_instant():
    # slice s samples at 10 * 6.25 + 50 ps + s UI, modulo 4 UI
    instants = np.array([112.5, 237.5, 362.5, 487.5, 612.5]) * 1e-12
    assert list(needs.slices_of(instants, 10, 50e-12)) == [0, 1, 2, 3, 0]
    with pytest.raises(NeedError):
        needs.slices_of(instants + 10e-12, 10, 50e-12)
    with pytest.raises(NeedError):
        needs.slices_of([], 10, 50e-12)


# centring
def test_centring_is_a_percentage_of_the_outer_level():
    # a level 20 mV above a 180 mV threshold is 10 % of its 200 mV; the same
    # distance below is 12.5 % of 160 mV
    assert needs.centring_pct(0.200, 0.180) == pytest.approx(10.0)
    assert needs.centring_pct(0.160, 0.180) == pytest.approx(12.5)
    assert needs.centring_pct(0.180, 0.180) == 0.0


@pytest.mark.parametrize("args", [(0.0, 0.18), (0.2, -0.18), (np.nan, 0.18), (0.2, np.inf)])
def test_centring_refuses_bad_input(args):
    with pytest.raises(NeedError):
        needs.centring_pct(*args)


# ----------------------------------------------------------------------------
# Gain table
# ----------------------------------------------------------------------------

def test_sweep_spans_the_largest_code_step_in_either_place():
    assert needs.sweep_steps([0.0, 1.0, 2.204, 3.304], 0.1) == 13
    assert needs.sweep_steps([0.0, 1.204, 2.204, 3.304], 0.1) == 13
    assert needs.sweep_steps([0.0, 1.1, 2.2, 3.404], 0.1) == 13
    # a step of exactly 1.2 dB needs 12 steps, not 13
    assert needs.sweep_steps([0.0, 1.2, 2.3], 0.1) == 12
    assert needs.sweep_steps([0.0, 1.2, 2.3], 0.2) == 6


@pytest.mark.parametrize("gains, step", [([0.0, 1.2, 1.1], 0.1), ([0.0, 0.0], 0.1),
                                         ([0.0, np.nan], 0.1), ([1.0], 0.1),
                                         ([0.0, 1.2], 0.0), ([0.0, 1.2], np.nan)])
def test_sweep_refuses_bad_tables(gains, step):
    with pytest.raises(NeedError):
        needs.sweep_steps(gains, step)


def test_gain_difference_is_the_largest_either_way():
    fresh = [0.0, 1.2, 2.4, 3.6]
    committed = [0.05, 1.2, 2.1, 3.6]
    assert needs.gain_difference_db(fresh, committed) == pytest.approx(0.3)
    assert needs.gain_difference_db(committed, fresh) == pytest.approx(0.3)
    assert needs.gain_difference_db(fresh, fresh) == 0.0


@pytest.mark.parametrize("committed", [[0.0, 1.2, 2.4], [0.0, 1.2, 2.4, np.nan, 4.8], []])
def test_gain_difference_refuses_unlike_tables(committed):
    fresh = [0.0, 1.2, 2.4, 3.6, 4.8] if len(committed) == 5 else [0.0, 1.2, 2.4, 3.6]
    with pytest.raises(NeedError):
        needs.gain_difference_db(fresh, committed)
