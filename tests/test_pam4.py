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


# ----------------------------------------------------------------------------
# Host lines
# ----------------------------------------------------------------------------

def leg_values(lines, leg):
    """Time-value pairs of the PWL source of LEG in deck LINES."""
    start = lines.index("Vsrc%s src%s 0 PWL(" % (leg, leg))
    numbers = []
    for line in lines[start + 1:]:
        if line == "+ )":
            break
        numbers += [float(word) for word in line[2:].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_prbs_host_lines_levels_edges_and_signs():
    text = "\n".join(pam4.prbs_host_lines([3, 0], 0.2, 25e-12))
    lines = text.split("\n")
    expected = [(0.0, 0.0), (25e-12, 0.1), (125e-12, 0.1), (150e-12, -0.1), (250e-12, -0.1)]
    for leg, sign in (("p", 1), ("n", -1)):
        got = leg_values(lines, leg)
        assert len(got) == len(expected)
        for (time, value), (want_time, want_value) in zip(got, expected):
            assert time == pytest.approx(want_time, abs=1e-15)
            assert value == pytest.approx(sign * want_value, abs=1e-9)
    for leg in "pn":
        assert "Rsrc%s src%s tx%s 50" % (leg, leg, leg) in lines
        assert "Ctx%s tx%s 0 150f" % (leg, leg) in lines
        assert "Cac%s tx%s ac%s 100n" % (leg, leg, leg) in lines
    assert lines[-1] == "Xchannel acp acn padp padn channel"


def test_pwl_source_folds_without_losing_pairs():
    points = [(index * 1e-12, 0.001 * index) for index in range(11)]
    value = pam4.pwl_source(points)
    lines = value.split("\n")
    assert lines[0] == "PWL(" and lines[-1] == "+ )"
    assert all(len(line[2:].split()) <= 8 for line in lines[1:-1])
    words = " ".join(line[2:] for line in lines[1:-1]).split()
    assert len(words) == 22
    assert float(words[-1]) == pytest.approx(0.010)


def test_host_lines_takes_its_pads_and_drive():
    lines = pam4.host_lines(lambda sign: "dc 0 ac %g" % (0.5 * sign), pads="rpadp rpadn")
    assert "Vsrcp srcp 0 dc 0 ac 0.5" in lines
    assert "Vsrcn srcn 0 dc 0 ac -0.5" in lines
    assert lines[-1] == "Xchannel acp acn rpadp rpadn channel"


def test_prbs_host_lines_rejects_an_edge_longer_than_a_symbol():
    with pytest.raises(ValueError):
        pam4.prbs_host_lines([0, 3], 0.2, 200e-12)
