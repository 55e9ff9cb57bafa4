# ============================================================================
# test_slice_sizes.py : comparator sizes and input load of a slice
# ============================================================================

import pytest

from rxlane import slice_sizes
from rxlane.slice_sizes import SizeError

PLAIN = "\n".join("X%s inp inn a b clk o on vdd vss comparator cw={cw} mi=8 ml=6 mt=3 mp=4" % name
                  for name in slice_sizes.COMPARATORS) + "\n"


def sized(name, line):
    return "\n".join(line if other == name else "X%s a b comparator mi=8 ml=6 mt=3 mp=4" % other
                     for other in slice_sizes.COMPARATORS) + "\n"


def test_the_slice_sizes_its_decision_and_full_scale_comparators():
    sizes = slice_sizes.comparator_sizes()
    for name in ("km3", "km2", "k0", "kp2", "kp3"):
        assert sizes[name] == {"mi": 12, "ml": 9, "mt": 5, "mp": 6}
    for name in ("km1", "kp1"):
        assert sizes[name] == {"mi": 8, "ml": 6, "mt": 3, "mp": 4}


def test_continuation_and_comment_are_read():
    text = sized("kp3", "Xkp3 a b comparator mi=19\n+ ml=14 mt=7 mp=9 $ mi=2 in a comment")
    assert slice_sizes.comparator_sizes(text)["kp3"] == {"mi": 19, "ml": 14, "mt": 7, "mp": 9}


@pytest.mark.parametrize("text, message", [
    (sized("k0", "Xk0 a b comparator mi=8 ml=6 mt=3"), "no mp"),
    (sized("k0", "Xk0 a b comparator mi={n} ml=6 mt=3 mp=4"), "not a positive number"),
    (sized("k0", "Xk0 a b comparator mi=0 ml=6 mt=3 mp=4"), "not a positive number"),
    (sized("k0", "* Xk0 removed"), "no comparator k0"),
    (PLAIN + "Xkp1 a b comparator mi=8 ml=6 mt=3 mp=4\n", "placed twice"),
])
def test_bad_slices_fail(text, message):
    with pytest.raises(SizeError, match=message):
        slice_sizes.comparator_sizes(text)


def test_first_cut_load():
    sizes = slice_sizes.comparator_sizes(PLAIN)
    assert slice_sizes.input_capacitance(sizes["k0"]) == pytest.approx(2.6e-15)
    assert slice_sizes.other_slices(sizes) == pytest.approx(21 * 2.6e-15)
    assert slice_sizes.shared_input(sizes, "k0") == pytest.approx(27 * 2.6e-15)
    assert slice_sizes.farads(54.6e-15) == "54.60f"


def test_load_follows_the_fingers():
    sizes = slice_sizes.comparator_sizes(sized("kp3", "Xkp3 a b comparator mi=16 ml=6 mt=3 mp=4"))
    assert slice_sizes.input_capacitance(sizes["kp3"]) == pytest.approx(5.2e-15)
    assert slice_sizes.slice_input(sizes) == pytest.approx(8 * 2.6e-15)
    assert slice_sizes.shared_input(sizes, "kp3") == pytest.approx(31 * 2.6e-15)
    assert slice_sizes.shared_input(sizes, "km3") == pytest.approx(30 * 2.6e-15)


def test_the_slice_stays_within_twice_the_first_cut():
    ratio = slice_sizes.slice_input(slice_sizes.comparator_sizes()) / (7 * 2.6e-15)
    assert ratio == pytest.approx(76 / 56)
