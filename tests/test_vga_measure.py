# ============================================================================
# test_vga_measure.py : VGA gain, bandwidth, group delay, steps and zero
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxlane import spice, vga_measure
from rxlane.vga_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vga"
_spec = importlib.util.spec_from_file_location("vga_ac_bench", ROOT / "benches" / "vga_ac.py")
vga_ac = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vga_ac)
FREQ = np.logspace(7, np.log10(40e9), 401)


def first_order(freq, pole_hz, gain=1.0):
    return gain / (1 + 1j * freq / pole_hz)


def bessel3(freq, bandwidth_hz):
    # 15 / (s^3 + 6 s^2 + 15 s + 15) has its -3 dB point at 1.7557 rad/s and 1 s of delay
    omega0 = 2 * np.pi * bandwidth_hz / 1.7557
    s = 1j * 2 * np.pi * freq / omega0
    return 15 / (s ** 3 + 6 * s ** 2 + 15 * s + 15)


# gain
def test_gain_of_a_flat_response():
    assert vga_measure.gain_db(FREQ, np.full(FREQ.size, 2.0 + 0j)) == pytest.approx(6.0206, abs=1e-3)


def test_gain_ignores_sign():
    assert vga_measure.gain_db(FREQ, np.full(FREQ.size, -0.5 + 0j)) == pytest.approx(-6.0206, abs=1e-3)


# bandwidth
def test_bandwidth_of_first_order():
    response = first_order(FREQ, 5e9, gain=3.0)
    assert vga_measure.bandwidth_hz(FREQ, response) == pytest.approx(5e9, rel=0.01)


def test_bandwidth_of_bessel():
    assert vga_measure.bandwidth_hz(FREQ, bessel3(FREQ, 6e9)) == pytest.approx(6e9, rel=0.01)


def test_bandwidth_with_peaking_takes_the_falling_edge():
    s = 1j * FREQ / 4e9
    response = 1 / (1 + 0.6 * s + s ** 2)
    edge = vga_measure.bandwidth_hz(FREQ, response)
    assert edge > 4e9
    magnitude = np.abs(1 / (1 + 0.6 * (1j * edge / 4e9) + (1j * edge / 4e9) ** 2))
    assert 20 * np.log10(magnitude) == pytest.approx(-3.0, abs=0.05)


def test_bandwidth_fails_when_the_gain_never_falls():
    with pytest.raises(MeasureError):
        vga_measure.bandwidth_hz(FREQ, first_order(FREQ, 100e9))


# group delay
def test_delay_of_first_order():
    pole = 5e9
    tau = 1 / (2 * np.pi * pole)
    delay = vga_measure.group_delay(FREQ, first_order(FREQ, pole))
    expected = tau / (1 + (FREQ / pole) ** 2)
    assert delay[10:-10] == pytest.approx(expected[10:-10], rel=0.01)
    assert delay[0] > 0


def test_delay_of_pure_delay_and_its_variation():
    delay = 40e-12
    response = np.exp(-2j * np.pi * FREQ * delay)
    assert vga_measure.group_delay(FREQ, response) == pytest.approx(np.full(FREQ.size, delay), rel=1e-3)
    assert vga_measure.delay_variation(FREQ, response) == pytest.approx(0.0, abs=1e-15)


def test_delay_variation_of_first_order():
    pole = 5e9
    tau = 1 / (2 * np.pi * pole)
    expected = tau / (1 + (0.1 / 5) ** 2) - tau / (1 + (4 / 5) ** 2)
    got = vga_measure.delay_variation(FREQ, first_order(FREQ, pole))
    assert got == pytest.approx(expected, rel=0.02)


def test_delay_variation_of_bessel_at_5ghz():
    # an ideal third-order Bessel of 5 GHz varies by about 1.2 ps over 0.1..4 GHz
    got = vga_measure.delay_variation(FREQ, bessel3(FREQ, 5e9))
    assert 1.0e-12 < got < 1.4e-12
    delay = vga_measure.group_delay(FREQ, bessel3(FREQ, 5e9))
    assert delay[0] == pytest.approx(1.7557 / (2 * np.pi * 5e9), rel=0.01)


def test_delay_variation_needs_the_band():
    short = FREQ[FREQ < 2e9]
    with pytest.raises(MeasureError):
        vga_measure.delay_variation(short, first_order(short, 5e9))


# degeneration zero
def degenerated(freq, gm, resistor, output_conductance, capacitance, gate_capacitance=36e-15):
    # gm/(1 + gm Z_s), Z_s = R_s || 1/(s C_s) || r_out, behind a common third-order load
    s = 2j * np.pi * freq
    source = 1 / (1 / resistor + output_conductance + s * capacitance)
    gate = gm + s * gate_capacitance
    load = 1 / (1 + s / (2 * np.pi * 6e9)) ** 3
    return gate / (1 + gate * source) * load


def code_ladder(freq, capacitances):
    # four codes: 80 % of code 0's source conductance from the output resistance
    output_conductance = 0.8 / 1000
    conductances = [1 / 1000, 1 / 600, 1 / 350, 1 / 200]
    responses = [degenerated(freq, 7.2e-3, 1 / (conductance - output_conductance), output_conductance, capacitance)
                 for conductance, capacitance in zip(conductances, capacitances)]
    zeros = [conductance / (2 * np.pi * capacitance) for conductance, capacitance in zip(conductances, capacitances)]
    return responses, zeros


def test_zero_takes_in_the_output_conductance():
    responses, zeros = code_ladder(FREQ, [20e-15] * 4)
    fitted, rms = vga_measure.degeneration_zeros_hz(FREQ, responses)
    assert fitted[0] == pytest.approx(zeros[0], rel=0.01)
    assert fitted[0] == pytest.approx(7.96e9, rel=0.01)
    assert fitted[:3] == pytest.approx(zeros[:3], rel=0.01)
    assert rms < 1e-3


def test_zero_shared_with_the_reference():
    # codes 1 to 3 at 27 ps, as with a capacitor beside each branch, code 0 apart
    tau = 27e-12
    responses, zeros = code_ladder(FREQ, [20e-15] + [conductance * tau for conductance in (1 / 600, 1 / 350, 1 / 200)])
    fitted, _ = vga_measure.degeneration_zeros_hz(FREQ, responses)
    assert fitted == pytest.approx([zeros[0]] + [1 / (2 * np.pi * tau)] * 3, rel=0.01)
    assert zeros[0] == pytest.approx(7.96e9, rel=0.01)


def test_zero_with_another_reference():
    responses, zeros = code_ladder(FREQ, [20e-15, 24e-15, 30e-15, 40e-15])
    fitted, _ = vga_measure.degeneration_zeros_hz(FREQ, responses, reference=2)
    assert fitted == pytest.approx(zeros, rel=0.01)


def test_zero_fit_fails_when_the_ratios_are_not_degeneration():
    responses, _ = code_ladder(FREQ, [20e-15] * 4)
    responses[1] = responses[1] * np.exp(-2j * np.pi * FREQ * 30e-12)
    with pytest.raises(MeasureError):
        vga_measure.degeneration_zeros_hz(FREQ, responses)


def test_zero_fit_needs_its_band_and_codes():
    responses, _ = code_ladder(FREQ, [20e-15] * 4)
    short = FREQ < 10e9
    with pytest.raises(MeasureError):
        vga_measure.degeneration_zeros_hz(FREQ[short], [response[short] for response in responses])
    with pytest.raises(MeasureError):
        vga_measure.degeneration_zeros_hz(FREQ, responses[:2])
    with pytest.raises(MeasureError):
        vga_measure.degeneration_zeros_hz(FREQ, responses[:3] + [responses[3][:-1]])


# worst cases over codes
def test_steps_pick_the_smallest_and_largest():
    gains = [-5.6, -4.5, -3.6, -2.3, -1.2]
    figures = vga_measure.code_figures(gains, [6e9] * 5, [1e-12] * 5, [8e9] * 5)
    assert figures["gain_range_db"] == pytest.approx(4.4)
    assert figures["step_min_db"] == pytest.approx(0.9)
    assert figures["step_max_db"] == pytest.approx(1.3)


def test_falling_step_is_negative():
    figures = vga_measure.code_figures([0.0, 1.0, 0.8, 2.0], [6e9] * 4, [1e-12] * 4, [8e9] * 4)
    assert figures["step_min_db"] == pytest.approx(-0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_delay_and_zero_in_both_orders(order):
    bandwidths = [7e9, 5.2e9, 6e9][::order]
    variations = [2e-12, 7.5e-12, 3e-12][::order]
    zeros = [6.1e9, 30e9, 9e9][::order]
    figures = vga_measure.code_figures([0.0, 1.0, 2.0], bandwidths, variations, zeros)
    assert figures["bw_min_hz"] == 5.2e9
    assert figures["gd_var_max_s"] == 7.5e-12
    assert figures["zero_min_hz"] == 6.1e9


# missing or garbled input
@pytest.mark.parametrize("freq, response", [
    (np.array([]), np.array([])),
    (FREQ, np.full(FREQ.size - 1, 1.0 + 0j)),
    (FREQ[::-1], np.full(FREQ.size, 1.0 + 0j)),
    (FREQ, np.where(FREQ > 1e9, np.nan, 1.0) + 0j),
    (FREQ, np.zeros(FREQ.size, dtype=complex)),
])
def test_bad_sweep_fails(freq, response):
    with pytest.raises(MeasureError):
        vga_measure.gain_db(freq, response, at=1e9)


def test_reference_outside_the_sweep_fails():
    high = FREQ[FREQ > 1e9]
    with pytest.raises(MeasureError):
        vga_measure.gain_db(high, np.ones(high.size, dtype=complex))


def test_unequal_code_lists_fail():
    with pytest.raises(MeasureError):
        vga_measure.code_figures([0.0, 1.0], [6e9], [1e-12, 1e-12], [8e9, 8e9])


def test_missing_code_value_fails():
    with pytest.raises(MeasureError):
        vga_measure.code_figures([0.0, np.nan], [6e9, 6e9], [1e-12, 1e-12], [8e9, 8e9])


def test_written_sweep_reads_back():
    data = spice.read_wrdata(CASES / "first_order.dat", ["hr", "hi"])
    response = data["hr"] + 1j * data["hi"]
    assert vga_measure.bandwidth_hz(data["scale"], response) == pytest.approx(5e9, rel=0.01)


def test_garbled_sweep_file_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "garbled.dat", ["hr", "hi"])


# worse of the ADC states
def state_figures(gain_range, step_min, step_max, bandwidth, variation, zero):
    return {"gain_range_db": gain_range, "step_min_db": step_min, "step_max_db": step_max,
            "bw_min_hz": bandwidth, "gd_var_max_s": variation, "zero_min_hz": zero}


@pytest.mark.parametrize("order", [1, -1])
def test_worse_state_in_both_orders(order):
    states = [("reset", state_figures(16.3, 1.03, 1.16, 5.5e9, 36.3e-12, 2.7e9)),
              ("eval", state_figures(16.1, 0.98, 1.21, 5.2e9, 40.4e-12, 2.9e9))][::order]
    worst = vga_measure.worse_of_states(dict(states))
    assert worst == state_figures(16.1, 0.98, 1.21, 5.2e9, 40.4e-12, 2.7e9)


def test_worse_state_fails_on_a_missing_figure():
    partial = state_figures(16.3, 1.03, 1.16, 5.5e9, 36.3e-12, 2.7e9)
    del partial["gd_var_max_s"]
    with pytest.raises(MeasureError):
        vga_measure.worse_of_states({"reset": state_figures(16.3, 1.03, 1.16, 5.5e9, 36.3e-12, 2.7e9),
                                     "eval": partial})
    with pytest.raises(MeasureError):
        vga_measure.worse_of_states({})
    with pytest.raises(MeasureError):
        vga_measure.worse_of_states({"eval": state_figures(16.3, 1.03, np.nan, 5.5e9, 36.3e-12, 2.7e9)})


# bench parameters and ADC load
BENCH_ENV = {"corner": "ss", "header": "header.spice", "netlist": "cells.spice", "vdd": 0.665}


@pytest.mark.parametrize("text, count", [(None, 1), ("1", 1), ("2", 2)])
def test_adc_load_count(monkeypatch, text, count):
    if text is None:
        monkeypatch.delenv("VGA_ADC_LOAD", raising=False)
    else:
        monkeypatch.setenv("VGA_ADC_LOAD", text)
    assert vga_ac.adc_load() == count


@pytest.mark.parametrize("text", ["two", "2.5", "0", "9", ""])
def test_adc_load_garbled_fails(monkeypatch, text):
    monkeypatch.setenv("VGA_ADC_LOAD", text)
    with pytest.raises(spice.SimulationError):
        vga_ac.adc_load()


@pytest.mark.parametrize("count", [1, 2])
def test_each_adc_hangs_on_the_output(count):
    lines, starts = vga_ac.load_lines(BENCH_ENV, count, clock=0)
    adcs = [line for line in lines if line.startswith("Xadc")]
    assert len(starts) == count
    assert len(adcs) == count
    assert all(line.split()[1:3] == ["outp", "outn"] for line in adcs)
    assert adcs[0].split()[-5] == "vref"
    assert len({line.split()[-5] for line in adcs}) == count


def test_clocks_follow_the_state():
    reset = [line for line in vga_ac.load_lines(BENCH_ENV, 2, clock=0)[0] if line.startswith("Vck")]
    held = [line for line in vga_ac.load_lines(BENCH_ENV, 2, clock=1)[0] if line.startswith("Vck")]
    assert reset == ["Vck ck 0 0"]
    assert held == ["Vck ck 0 {vdd}"]


def test_decks_of_the_two_states_differ_only_in_the_clock():
    reset = vga_ac.build_deck(BENCH_ENV, 1.0, 2, vga_ac.STATES["reset"], 5).splitlines()
    held = vga_ac.build_deck(BENCH_ENV, 1.0, 2, vga_ac.STATES["eval"], 5).splitlines()
    assert len(reset) == len(held)
    differ = [pair for pair in zip(reset, held) if pair[0] != pair[1]]
    assert differ[0] == ("Vck ck 0 0", "Vck ck 0 {vdd}")
    assert all(one.startswith(".nodeset") and other.startswith(".nodeset") for one, other in differ[1:])


def test_deck_holds_its_code():
    deck = vga_ac.build_deck(BENCH_ENV, 1.0, 1, vga_ac.STATES["reset"], 5)
    high = [line for line in deck.splitlines() if line.startswith("Vt") and not line.endswith(" 0")]
    assert [line.split()[0] for line in high] == ["Vt%d" % bit for bit in range(1, 6)]
    assert "v(xvga.tb5)=0.0000" in deck and "v(xvga.tb6)=" in deck
    assert "vga_05.dat" in deck and "vga_04.dat" not in deck


def test_ctle_driven_through_the_termination():
    deck = vga_ac.build_deck(BENCH_ENV, 1.0, 1, vga_ac.STATES["reset"], 0).splitlines()
    sources = [line for line in deck if line.startswith("V") and "src" in line]
    assert sources == ["Vsrc srcp srcn dc 0 ac 1"]
    assert "Xterm padp padn vcm vdd 0 rx_term" in deck
    assert not any(line.startswith("Vcm") for line in deck)
