# ============================================================================
# test_levels.py : settled PAM4 levels and level-spacing ratio
# ============================================================================

import numpy as np
import pytest

from rxlane import levels
from rxlane.measure import MeasureError

HOLD = 2e-9
WINDOW = 0.5e-9
START = 1e-9
SYMBOLS = [1, 2, 0, 3, 2, 1, 3, 0]


def staircase(values, tail=0.0, step=1e-12):
    """Each symbol's level, approached from the previous one with a 0.1 ns time constant.

    TAIL adds a decaying offset from the first symbol on, which is below
    1e-6 V before the first window, so it must not move the measured levels.
    """
    time = np.arange(0, START + len(SYMBOLS) * HOLD + step / 2, step)
    wave = np.zeros_like(time)
    position = np.floor((time - START) / HOLD)
    previous = 0.0
    for index, symbol in enumerate(SYMBOLS):
        inside = position == index
        elapsed = time[inside] - (START + index * HOLD)
        target = values[symbol]
        wave[inside] = target + (previous - target) * np.exp(-elapsed / 0.1e-9)
        previous = target
    wave[position >= len(SYMBOLS)] = previous
    wave += tail * np.exp(-np.clip(time - START, 0, None) / 0.1e-9) * (time >= START)
    return time, wave


def test_levels_of_a_known_staircase():
    values = [-0.30, -0.12, 0.08, 0.27]
    time, wave = staircase(values, tail=0.05)
    found = levels.settled_levels(time, wave, SYMBOLS, START, HOLD, WINDOW)
    assert found == pytest.approx(values, abs=1e-6)


def test_window_is_taken_at_the_end_of_each_symbol():
    values = [-0.3, -0.1, 0.1, 0.3]
    time, wave = staircase(values)
    # a window covering whole symbols averages in the edges and misses the levels
    whole = levels.settled_levels(time, wave, SYMBOLS, START, HOLD, HOLD)
    assert not np.allclose(whole, values, atol=1e-3)
    # one symbol late, every level is read off its successor
    late = levels.settled_levels(time, wave, SYMBOLS[1:] + [0], START, HOLD, WINDOW)
    assert not np.allclose(late, values, atol=1e-3)


def test_ratio_of_equal_spacing_is_one():
    assert levels.spacing_ratio([-0.3, -0.1, 0.1, 0.3]) == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[-0.25, -0.1, 0.1, 0.3], [-0.3, -0.1, 0.1, 0.25]])
def test_ratio_takes_the_smaller_outer_spacing_either_side(values):
    assert levels.spacing_ratio(values) == pytest.approx(0.75)


def test_ratio_of_a_halved_outer_spacing():
    assert levels.spacing_ratio([-0.2, -0.1, 0.1, 0.2]) == pytest.approx(0.5)


def test_ratio_is_not_inverted():
    # outer spacing wider than the inner one gives a ratio above 1
    assert levels.spacing_ratio([-0.35, -0.1, 0.1, 0.35]) == pytest.approx(1.25)


@pytest.mark.parametrize("values", [[0.3, 0.1, -0.1, -0.3], [-0.3, 0.1, -0.1, 0.3],
                                    [-0.3, -0.1, -0.1, 0.3], [-0.3, -0.1, 0.1],
                                    [-0.3, -0.1, np.nan, 0.3]])
def test_ratio_fails_on_swapped_missing_or_garbled_levels(values):
    with pytest.raises(MeasureError):
        levels.spacing_ratio(values)


def test_worst_in_both_orders():
    assert levels.worst({0: 0.97, 1: 0.90, 2: 0.95}) == (1, pytest.approx(0.90))
    assert levels.worst({0: 0.90, 1: 0.97, 2: 0.95}) == (0, pytest.approx(0.90))
    assert levels.worst({2: 0.95, 3: 0.99}) == (2, pytest.approx(0.95))
    assert levels.worst({2: 0.99, 3: 0.95}) == (3, pytest.approx(0.95))


@pytest.mark.parametrize("ratios", [{}, {0: 0.9, 1: np.nan}])
def test_worst_fails_on_an_empty_or_garbled_table(ratios):
    with pytest.raises(MeasureError):
        levels.worst(ratios)


def test_levels_fail_when_a_level_is_never_sent():
    time, wave = staircase([-0.3, -0.1, 0.1, 0.3])
    with pytest.raises(MeasureError):
        levels.settled_levels(time, wave, [1, 2, 1, 2, 2, 1, 2, 1], START, HOLD, WINDOW)


def test_levels_fail_outside_the_record():
    time, wave = staircase([-0.3, -0.1, 0.1, 0.3])
    with pytest.raises(MeasureError):
        levels.settled_levels(time, wave, SYMBOLS + [0], START, HOLD, WINDOW)
    with pytest.raises(MeasureError):
        levels.settled_levels(time, wave, SYMBOLS, -1.8e-9, HOLD, WINDOW)


@pytest.mark.parametrize("window", [0.0, -1e-10, 3e-9])
def test_levels_fail_on_a_bad_window(window):
    time, wave = staircase([-0.3, -0.1, 0.1, 0.3])
    with pytest.raises(MeasureError):
        levels.settled_levels(time, wave, SYMBOLS, START, HOLD, window)


def test_levels_fail_on_garbled_input():
    time, wave = staircase([-0.3, -0.1, 0.1, 0.3])
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        levels.settled_levels(time, broken, SYMBOLS, START, HOLD, WINDOW)
    with pytest.raises(MeasureError):
        levels.settled_levels(time[::-1], wave, SYMBOLS, START, HOLD, WINDOW)
    with pytest.raises(MeasureError):
        levels.settled_levels(time, wave[:-5], SYMBOLS, START, HOLD, WINDOW)
    with pytest.raises(MeasureError):
        levels.settled_levels(time, wave, [1, 2, 0, 4, 2, 1, 3, 0], START, HOLD, WINDOW)
    with pytest.raises(MeasureError):
        levels.settled_levels(time, wave, [], START, HOLD, WINDOW)


# ----------------------------------------------------------------------------
# Source
# ----------------------------------------------------------------------------

def test_source_sends_then_idles_then_holds():
    found = levels.source_levels(0.8, [0, 3], 2, [1, 2], 3)
    third = 0.4 / 3
    assert found == pytest.approx([-0.4, 0.4, 0, 0, -third, -third, -third, third, third, third])


def test_source_of_prbs_alone_is_a_level_a_ui():
    found = levels.source_levels(0.2, [3, 0, 2], 0, [], 12)
    assert found == pytest.approx([0.1, -0.1, 0.1 / 3])


def test_source_of_held_levels_alone_idles_first():
    found = levels.source_levels(0.8, [], 1, [3, 0], 2)
    assert found == pytest.approx([0, 0.4, 0.4, -0.4, -0.4])


@pytest.mark.parametrize("case", [dict(prbs=[0, 4]), dict(held=[-1]), dict(hold=0),
                                  dict(hold=2.5), dict(idle=-1), dict(vppd=0.0)])
def test_source_fails_on_bad_input(case):
    settings = dict(vppd=0.8, idle=1, prbs=[0, 3], held=[1, 2], hold=2)
    settings.update(case)
    with pytest.raises(MeasureError):
        levels.source_levels(**settings)
