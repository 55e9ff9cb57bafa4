# ============================================================================
# test_pam4.py : PRBS7 pattern, Gray mapping and source waveform
# ============================================================================

import numpy as np
import pytest

from rxlane import pam4


def test_prbs7_recurrence_and_period():
    bits = pam4.prbs7(400)
    for index in range(7, bits.size):
        assert bits[index] == bits[index - 7] ^ bits[index - 6]
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        pam4.prbs7(10, seed=0)


def test_gray_map_msb_first():
    assert list(pam4.symbols_from_bits([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    assert list(pam4.symbols_from_bits([1, 0, 0, 1])) == [3, 1]


def test_odd_bit_count_fails():
    with pytest.raises(ValueError):
        pam4.symbols_from_bits([1, 0, 1])


def test_symbol_pattern_repeats_every_127():
    symbols = pam4.prbs7_symbols(300)
    assert np.array_equal(symbols[:127], symbols[127:254])
    assert sorted(set(symbols.tolist())) == [0, 1, 2, 3]


def test_levels_outer_at_half_swing():
    volts = pam4.level_volts([0, 1, 2, 3], 0.4)
    assert volts == pytest.approx([-0.2, -0.2 / 3, 0.2 / 3, 0.2])


def test_pwl_edges():
    points = pam4.pwl([1.0, 1.0, -1.0], 25e-12, initial=0.0)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((25e-12, 1.0))
    assert points[2] == pytest.approx((250e-12, 1.0))
    assert points[3] == pytest.approx((275e-12, -1.0))
    assert points[-1] == pytest.approx((375e-12, -1.0))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_pwl_edge_longer_than_ui_fails():
    with pytest.raises(ValueError):
        pam4.pwl([0.0, 1.0], 200e-12)
