# ============================================================================
# test_slice_sizes.py : comparator sizes and input load of a slice
# ============================================================================

import pytest

from rxlane import slice_sizes
from rxlane.slice_sizes import SizeError

SMALL = "mi=8 ml=6 mt=6 mp=4 cc=85f rb=16meg"
PLAIN = "\n".join("X%s inp inn a b clk o on vdd vss comparator cw={cw} %s" % (name, SMALL)
                  for name in slice_sizes.COMPARATORS) + "\n"

# 128 fins of gate and neutraliser at 0.035 fF and 0.15 fF of wire, in series with 85 fF
SMALL_INPUT = 4.63 * 85 / (4.63 + 85)


def femto(value):
    """Farads in fF, so that pytest.approx compares them relatively."""
    return value * 1e15


def sized(name, line):
    return "\n".join(line if other == name else "X%s a b comparator %s" % (other, SMALL)
                     for other in slice_sizes.COMPARATORS) + "\n"


def test_the_slice_sizes_its_decision_and_full_scale_comparators():
    sizes = slice_sizes.comparator_sizes()
    for name in ("km3", "km2", "k0", "kp2", "kp3"):
        assert femto(sizes[name].pop("cc")) == pytest.approx(860)
        assert sizes[name] == pytest.approx({"mi": 16, "ml": 9, "mt": 10, "mp": 6, "rb": 1.625e6})
    for name in ("km1", "kp1"):
        assert femto(sizes[name].pop("cc")) == pytest.approx(440)
        assert sizes[name] == pytest.approx({"mi": 8, "ml": 6, "mt": 6, "mp": 4, "rb": 3.25e6})


def test_continuation_and_comment_are_read():
    text = sized("kp3", "Xkp3 a b comparator mi=19\n+ ml=14 mt=7 mp=9 cc=0.2p rb=5m $ mi=2 in a comment")
    found = slice_sizes.comparator_sizes(text)["kp3"]
    assert femto(found.pop("cc")) == pytest.approx(200)
    assert found == pytest.approx({"mi": 19, "ml": 14, "mt": 7, "mp": 9, "rb": 5e-3})


@pytest.mark.parametrize("text, value", [("8", 8.0), ("165f", 165e-15), ("8meg", 8e6),
                                         ("8MEG", 8e6), ("5m", 5e-3), ("1.5e-13", 1.5e-13),
                                         ("2k", 2e3), ("0.2p", 0.2e-12)])
def test_spice_numbers(text, value):
    assert slice_sizes.number(text, "x") == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    (sized("k0", "Xk0 a b comparator mi=8 ml=6 mt=3 cc=85f rb=16meg"), "no mp"),
    (sized("k0", "Xk0 a b comparator mi=8 ml=6 mt=3 mp=4 rb=16meg"), "no cc"),
    (sized("k0", "Xk0 a b comparator mi={n} ml=6 mt=3 mp=4 cc=85f rb=16meg"), "not a positive"),
    (sized("k0", "Xk0 a b comparator mi=0 ml=6 mt=3 mp=4 cc=85f rb=16meg"), "not a positive"),
    (sized("k0", "Xk0 a b comparator mi=8 ml=6 mt=3 mp=4 cc=85ff rb=16meg"), "not a positive"),
    (sized("k0", "Xk0 a b comparator mi=8 ml=6 mt=3 mp=4 cc=-85f rb=16meg"), "not a positive"),
    (sized("k0", "* Xk0 removed"), "no comparator k0"),
    (PLAIN + "Xkp1 a b comparator %s\n" % SMALL, "placed twice"),
])
def test_bad_slices_fail(text, message):
    with pytest.raises(SizeError, match=message):
        slice_sizes.comparator_sizes(text)


def test_small_comparator_load():
    sizes = slice_sizes.comparator_sizes(PLAIN)
    assert femto(slice_sizes.gate_capacitance(sizes["k0"])) == pytest.approx(4.63)
    assert femto(slice_sizes.input_capacitance(sizes["k0"])) == pytest.approx(SMALL_INPUT)
    assert femto(slice_sizes.other_slices(sizes)) == pytest.approx(21 * SMALL_INPUT + 10)
    assert femto(slice_sizes.shared_input(sizes, "k0")) == pytest.approx(27 * SMALL_INPUT + 10)
    assert slice_sizes.farads(54.6e-15) == "54.60f"


def test_load_follows_the_fingers_and_the_series_capacitor():
    big = "Xkp3 a b comparator mi=16 ml=6 mt=3 mp=4 cc=%s rb=8meg"
    sizes = slice_sizes.comparator_sizes(sized("kp3", big % "170f"))
    gate = 256 * 0.035 + 0.15
    assert femto(slice_sizes.input_capacitance(sizes["kp3"])) == pytest.approx(gate * 170 / (170 + gate))
    assert femto(slice_sizes.slice_input(sizes)) == pytest.approx(6 * SMALL_INPUT + gate * 170 / (170 + gate))
    assert femto(slice_sizes.shared_input(sizes, "kp3")) == pytest.approx(
        3 * femto(slice_sizes.slice_input(sizes)) + 6 * SMALL_INPUT + 10)
    # a coupling capacitor equal to the gate halves the load
    small_cc = slice_sizes.comparator_sizes(sized("kp3", big % "9.11f"))
    assert femto(slice_sizes.input_capacitance(small_cc["kp3"])) == pytest.approx(gate / 2)


def test_the_adc_load_on_each_vga_output():
    sizes = slice_sizes.comparator_sizes()
    total = slice_sizes.other_slices(sizes) + slice_sizes.slice_input(sizes)
    assert femto(total) == pytest.approx(226.9, abs=0.1)


def test_the_adc_input_wire_matches_the_netlist():
    text = (slice_sizes.ROOT / "spice" / "adc.sp").read_text()
    assert "Cw_inp  inp  vss {200*cw/3}" in text
    assert femto(slice_sizes.INPUT_WIRE) == pytest.approx(200 * 0.15 / 3)


def test_logical_lines_join_continuations_only_to_a_line_before_them():
    text = "+ orphan\nXa in out\n+ mi=8\n+ ml=6\n* note\nXb in out"
    assert slice_sizes.logical_lines(text) == ["+ orphan", "Xa in out  mi=8  ml=6", "* note",
                                               "Xb in out"]
    assert slice_sizes.logical_lines("") == []
