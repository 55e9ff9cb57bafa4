# ============================================================================
# test_needs.py : gain needs, sampling phase and hold span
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
