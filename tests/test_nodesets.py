# ============================================================================
# test_nodesets.py : operating-point starts from the bias design
# ============================================================================

import pytest

from rxlane import nodesets


def test_front_end_follows_vdd():
    nominal = nodesets.front_end(0.70, 0)
    slow = nodesets.front_end(0.665, 15)
    assert nominal["padp"] == pytest.approx(0.450)
    assert nominal["vcm"] == pytest.approx(0.450)
    assert nominal["inn"] == pytest.approx(0.500)
    assert nominal["outp"] == pytest.approx(0.465)
    assert nominal["xvga.gtp"] == pytest.approx(0.500)
    assert nominal["xvga.sn"] == pytest.approx(0.240)
    assert slow["padn"] == pytest.approx(0.4275)
    assert slow["xvga.yp"] == pytest.approx(0.480 * 0.95)


def test_adc_clock_states():
    low = nodesets.adc(0.70, clock_high=False)
    high = nodesets.adc(0.735, clock_high=True, instance="xadc_2", vref="vref_2")
    assert low["xadc.xadc.xs3.clk"] == 0.0
    assert low["xadc.xadc.xs3.xclk.mid"] == pytest.approx(0.70)
    assert low["xadc.xadc.xs0.xkp3.latl"] == pytest.approx(0.70)
    assert high["xadc_2.xadc.xs0.clk"] == pytest.approx(0.735)
    assert high["xadc_2.xadc.xs0.xclk.mid"] == 0.0
    assert high["xadc_2.xadc.xs2.xk0.dl"] == pytest.approx(0.070 * 1.05)
    assert high["vref_2"] == pytest.approx(0.465 * 1.05)
    assert low["xadc.r_m3"] == pytest.approx(0.450 - 3 * 0.029796)
    assert low["xadc.r_p3"] == pytest.approx(0.450 + 3 * 0.029796)
    assert len([net for net in low if net.endswith(".latr")]) == 28


def test_lines_split_and_format():
    text = nodesets.lines({"a%d" % index: 0.1 * index for index in range(10)})
    assert len(text) == 2
    assert text[0].startswith(".nodeset v(a0)=0.0000 v(a1)=0.1000 ")
    assert text[1] == ".nodeset v(a8)=0.8000 v(a9)=0.9000"


def test_node_set_twice_fails():
    with pytest.raises(nodesets.NodesetError):
        nodesets.lines({"vref": 0.465}, {"vref": 0.465})


def test_nothing_to_set_fails():
    with pytest.raises(nodesets.NodesetError):
        nodesets.lines({})


@pytest.mark.parametrize("vdd", [0.0, 7.0, float("nan")])
def test_bad_vdd_fails(vdd):
    with pytest.raises(nodesets.NodesetError):
        nodesets.front_end(vdd, 0)


def test_ladder_and_slice_alone():
    taps = nodesets.ladder(0.70, "ref_%s")
    assert taps["ref_p2"] == pytest.approx(0.450 + 2 * 0.029796)
    assert nodesets.ladder(0.70)["r_m1"] == pytest.approx(0.450 - 0.029796)
    assert taps["vref"] == pytest.approx(0.465)
    one = nodesets.adc_slice(0.665, clock_high=False, instance="xdut")
    assert one["xdut.clk"] == 0.0
    assert one["xdut.xkm1.dr"] == pytest.approx(0.665)
    assert len(one) == 2 + 7 * 4


def test_gate_pole_inverters_follow_the_code():
    values = nodesets.front_end(0.735, 3)
    assert [values["xvga.tb%d" % k] for k in range(1, 7)] == [0.0, 0.0, 0.0, 0.735, 0.735, 0.735]
    assert values["xctle.sp"] == pytest.approx(0.212 * 1.05)
    assert all(nodesets.front_end(0.70, 15)["xvga.tb%d" % k] == 0.0 for k in range(1, 7))


@pytest.mark.parametrize("code", [-1, 16, 2.5])
def test_bad_code_fails(code):
    with pytest.raises(nodesets.NodesetError):
        nodesets.front_end(0.70, code)


def test_comparator_in_reset():
    values = nodesets.comparator_reset(0.735, "xc0_kp2", ("out0_kp2", "outn0_kp2"))
    assert values["xc0_kp2.latl"] == pytest.approx(0.735)
    assert values["xc0_kp2.snx"] == pytest.approx(0.735)
    assert values["xc0_kp2.setb"] == 0.0
    assert values["xc0_kp2.rstb"] == 0.0
    assert values["out0_kp2"] == 0.0
    assert values["outn0_kp2"] == pytest.approx(0.735)
    assert len(values) == 10
    with pytest.raises(nodesets.NodesetError):
        nodesets.comparator_reset(7.0, "xc0_kp2", ("out0_kp2", "outn0_kp2"))


def test_clock_buffer_states():
    low = nodesets.clock_buffer(0.665, False, "clk0", "xclk0")
    high = nodesets.clock_buffer(0.665, True, "clk1", "xclk1")
    assert low == {"clk0": 0.0, "xclk0.mid": pytest.approx(0.665)}
    assert high == {"clk1": pytest.approx(0.665), "xclk1.mid": 0.0}


def test_vga_loops_and_branches():
    nominal = nodesets.vga_loops(0.70)
    fast = nodesets.vga_loops(0.735, vga="xafe.xvga")
    assert nominal["xvga.cms"] == pytest.approx(0.465)
    assert nominal["xvga.cmo"] == pytest.approx(0.420)
    assert nominal["xvga.b15b"] == pytest.approx(0.240)
    assert nominal["xvga.m6n"] == 0.0
    assert "xvga.b16a" not in nominal and "xvga.m7p" not in nominal
    assert fast["xafe.xvga.cd"] == pytest.approx(0.300 * 1.05)


def test_adc_latch_inputs_only_in_reset():
    reset = nodesets.adc(0.70, clock_high=False, latch_inputs=True)
    evaluating = nodesets.adc(0.70, clock_high=True, latch_inputs=True)
    assert reset["xadc.xadc.xs1.xkm3.setb"] == 0.0
    assert reset["xadc.xadc.xs1.xkm3.rstb"] == 0.0
    assert len([net for net in reset if net.endswith(".setb")]) == 28
    assert not any(net.endswith(".setb") for net in evaluating)
    assert not any(net.endswith(".setb") for net in nodesets.adc(0.70, clock_high=False))


def test_lines_prefix():
    text = nodesets.lines({"vcm": 0.45}, {"xadc.r_0": 0.45}, prefix="xafe.")
    assert text == [".nodeset v(xafe.vcm)=0.4500 v(xafe.xadc.r_0)=0.4500"]
    with pytest.raises(nodesets.NodesetError):
        nodesets.lines({"vcm": 0.45}, {"vcm": 0.45}, prefix="xafe.")


def test_converter_on_shared_ladder():
    slices = nodesets.converter(0.70, clock_high=False, instance="xpair.xadc_b")
    assert slices["xpair.xadc_b.xs3.clk"] == 0.0
    assert len([net for net in slices if net.endswith(".latr")]) == 28
    assert not any(".r_" in net or "vref" in net for net in slices)


def test_lane_front_holds_the_parents_nets_and_the_vga_loops():
    values = nodesets.lane_front(0.7, 3)
    assert values["ctlep"] == pytest.approx(nodesets.CTLE_OUT)
    assert values["adcn"] == pytest.approx(nodesets.VGA_OUT)
    assert values["vcm"] == pytest.approx(nodesets.TERMINATION) and "padp" not in values
    assert values["xvga.tb3"] == 0.0 and values["xvga.tb4"] == 0.7
    assert all(key in values for key in nodesets.vga_loops(0.7))
    assert "pad" in nodesets.lane_front(0.7, 0, pads=("pad", "vcm"))
