# ============================================================================
# test_cases.py : checks of the model's acquisition and hold runs
# ============================================================================

import pytest

from rxlane import cases
from rxlane.cases import CaseError

LOCKED = {"prbs_lock_rises": 1, "prbs_words": 5152, "prbs_checker_words": 5120}
CLEAN = dict(LOCKED, agc_done=1, agc_fail=0, failures=0, live_words=2592, prbs_lock=1,
             final_code=12)


def test_one_lock_and_agreeing_counts_pass():
    assert cases.lock_count_problem(LOCKED) is None
    # the checker's unit of 256 words and the closing reads
    assert cases.lock_count_problem(dict(LOCKED, prbs_words=5120 + 319)) is None
    assert cases.lock_count_problem(dict(LOCKED, prbs_words=5120)) is None


@pytest.mark.parametrize("rises", [0, 2, 3])
def test_lock_that_rose_other_than_once_fails(rises):
    assert "rose %d times" % rises in cases.lock_count_problem(dict(LOCKED, prbs_lock_rises=rises))


@pytest.mark.parametrize("counted, checker", [(5152, 2560), (5120 + 320, 5120), (5152, 5376)])
def test_word_counts_that_disagree_fail(counted, checker):
    """A relock after the first unit, half the words, or the checker ahead."""
    problem = cases.lock_count_problem(dict(LOCKED, prbs_words=counted,
                                            prbs_checker_words=checker))
    assert problem == "the checker counted %d words locked, the testbench %d" % (checker, counted)


@pytest.mark.parametrize("name", sorted(LOCKED))
def test_missing_lock_figure_fails(name):
    result = dict(LOCKED)
    del result[name]
    with pytest.raises(CaseError, match=name):
        cases.lock_count_problem(result)


def test_clean_acquisition_passes():
    assert cases.acquisition_problem(CLEAN, 2560) is None


@pytest.mark.parametrize("change, words", [
    ({"agc_done": 0}, "no clean acquisition"),
    ({"agc_fail": 1}, "no clean acquisition"),
    ({"failures": 1}, "no clean acquisition"),
    ({"live_words": 2559}, "held 2559 words in the live state, fewer than 2560"),
    ({"live_words": 0}, "held 0 words"),
    ({"prbs_lock": 0}, "without PRBS lock"),
    ({"prbs_lock_rises": 2}, "rose 2 times"),
    ({"prbs_checker_words": 2560}, "the checker counted 2560 words")])
def test_acquisition_problems(change, words):
    assert words in cases.acquisition_problem(dict(CLEAN, **change), 2560)


def test_acquisition_without_live_figure_fails():
    result = dict(CLEAN)
    del result["live_words"]
    with pytest.raises(CaseError, match="live_words"):
        cases.acquisition_problem(result, 2560)
