# ============================================================================
# test_channel.py : channel ladder, RLGC line and link-budget measurements
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from rxlane import channel
from rxlane.channel import ChannelError

CASES = Path(__file__).parent / "cases" / "channel"

# ladder against the continuous line, up to 8 GHz
LINE_TOP = 8e9
LINE_DB = 0.25
LINE_RAD = 0.05

# transient against the inverse FFT of S21, both for a unit incident pulse
PULSE_STOP = 3e-9
PULSE_START = 50e-12
PULSE_ERROR = 0.005


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def ladder():
    return channel.Ladder()


@pytest.fixture(scope="module")
def fft_grid(ngspice, tmp_path_factory):
    """Ladder S21 from 0 to 160 GHz in 50 MHz steps: 3.125 ps samples over 20 ns."""
    return channel.simulate_ac(tmp_path_factory.mktemp("ac_lin"), "lin 3201 0 160g")


def uniform(freq_top=160e9, step=50e6):
    return np.arange(0, freq_top + step / 2, step)


# ----------------------------------------------------------------------------
# Ladder against the line and the transient
# ----------------------------------------------------------------------------

def test_ladder_matches_rlgc_line(ngspice, ladder, tmp_path):
    freq, s21 = channel.simulate_ac(tmp_path, "dec 40 10meg 8g")
    assert freq[-1] == pytest.approx(LINE_TOP)
    z0, gamma = ladder.z0_gamma(freq)
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                                      z0_port=channel.Z_REF, z0=z0, gamma=gamma)
    line = media.line(1, unit="m").s[:, 1, 0]
    error_db = 20 * np.log10(np.abs(s21) / np.abs(line))
    error_rad = np.angle(s21 / line)
    assert np.abs(error_db).max() < LINE_DB
    assert np.abs(error_rad).max() < LINE_RAD


def test_line_abcd_matches_scikit_rf(ladder):
    freq = np.logspace(7, np.log10(16e9), 50)
    z0, gamma = ladder.z0_gamma(freq)
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                                      z0_port=channel.Z_REF, z0=z0, gamma=gamma)
    expected = media.line(1, unit="m").s[:, 1, 0]
    assert np.abs(channel.s21_from_abcd(ladder.line_abcd(freq)) - expected).max() < 1e-9


def test_parsed_ladder_matches_ngspice(ladder, fft_grid):
    freq, s21 = fft_grid
    assert np.abs(channel.s21_from_abcd(ladder.ladder_abcd(freq)) - s21).max() < 1e-6


def test_ladder_loss_at_dc_and_4ghz(ladder, fft_grid):
    freq, s21 = fft_grid
    assert channel.insertion_loss_db(freq, s21, 0.0) == pytest.approx(0.5, abs=0.05)
    assert 6.8 <= channel.insertion_loss_db(freq, s21, 4e9) <= 7.2


def test_pulse_response_matches_transient(fft_grid, tmp_path):
    time, received = channel.simulate_pulse(tmp_path, PULSE_STOP, start=PULSE_START, step=1e-12)
    fft_time, fft_received = channel.pulse_response(*fft_grid, start=PULSE_START)
    expected = np.interp(time, fft_time, fft_received)
    peak = fft_received.max()
    assert 0.3 < peak < 0.9
    assert np.abs(received - expected).max() < PULSE_ERROR * peak
    assert time[received.argmax()] == pytest.approx(fft_time[fft_received.argmax()], abs=3e-12)


# ----------------------------------------------------------------------------
# Insertion loss
# ----------------------------------------------------------------------------

def test_loss_of_attenuator_file():
    freq, s21 = channel.read_s21(CASES / "attenuator_6db.dat")
    assert channel.insertion_loss_db(freq, s21, 4e9) == pytest.approx(6.0206, abs=1e-4)
    assert channel.insertion_loss_db(freq, -s21, 5e9) == pytest.approx(6.0206, abs=1e-4)


def test_loss_interpolates_in_db():
    freq, s21 = channel.read_s21(CASES / "slope.dat")
    assert channel.insertion_loss_db(freq, s21, 1e9) == pytest.approx(1.0, abs=1e-6)
    assert channel.insertion_loss_db(freq, s21, 2e9) == pytest.approx(3.0, abs=1e-6)
    assert channel.insertion_loss_db(freq, s21, 4e9) == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("at", [0.5e9, 5.1e9])
def test_loss_outside_data_fails(at):
    freq, s21 = channel.read_s21(CASES / "slope.dat")
    with pytest.raises(ChannelError):
        channel.insertion_loss_db(freq, s21, at)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name", ["absent.dat", "garbled.dat", "short_row.dat", "nan.dat",
                                  "empty.dat"])
def test_bad_s21_files_fail(name):
    with pytest.raises(ChannelError):
        channel.read_s21(CASES / name)


def test_falling_frequencies_fail():
    with pytest.raises(ChannelError):
        channel.insertion_loss_db([4e9, 1e9], [0.5, 0.5], 2e9)


# ----------------------------------------------------------------------------
# Pulse and step responses
# ----------------------------------------------------------------------------

def crossing(time, wave, level, rising=True):
    """First time WAVE crosses LEVEL in the given direction, interpolated."""
    above = wave >= level if rising else wave <= level
    index = int(np.argmax(above[1:] & ~above[:-1])) + 1
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def test_pulse_through_delay():
    freq = uniform()
    delay = 100e-12
    time, wave = channel.pulse_response(freq, np.exp(-2j * np.pi * freq * delay), start=PULSE_START)
    assert wave.max() == pytest.approx(1.0, abs=0.01)
    rise = crossing(time, wave, 0.5)
    fall = crossing(time[time > rise], wave[time > rise], 0.5, rising=False)
    assert rise == pytest.approx(PULSE_START + channel.EDGE / 2 + delay, abs=0.5e-12)
    assert fall - rise == pytest.approx(channel.UI, abs=0.5e-12)


def test_pulse_through_inverting_attenuator():
    freq = uniform()
    time, wave = channel.pulse_response(freq, np.full(freq.size, -0.5 + 0j))
    assert wave.min() == pytest.approx(-0.5, abs=0.005)
    assert wave.max() < 0.01


def test_step_through_delay_and_attenuator():
    freq = uniform()
    delay = 80e-12
    time, wave = channel.step_response(freq, 0.5 * np.exp(-2j * np.pi * freq * delay),
                                       edge=channel.EDGE)
    assert wave[time > 1e-9].mean() == pytest.approx(0.5, abs=0.002)
    assert crossing(time, wave, 0.25) == pytest.approx(delay + channel.EDGE / 2, abs=0.5e-12)


def test_step_of_ladder_settles_at_dc(ladder):
    freq = uniform(step=25e6)
    time, wave = channel.step_response(freq, channel.s21_from_abcd(ladder.ladder_abcd(freq)))
    assert wave[np.searchsorted(time, 35e-9)] == pytest.approx(100 / (100 + ladder.params["rdc"]),
                                                                abs=0.01)
    assert np.abs(wave[time < 150e-12]).max() < 0.01


@pytest.mark.parametrize("freq", [np.arange(1, 11) * 1e9, np.array([0, 1, 2, 4, 5]) * 1e9])
def test_fft_needs_uniform_grid_from_dc(freq):
    with pytest.raises(ChannelError):
        channel.pulse_response(freq, np.ones(freq.size, dtype=complex))


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1.24m", 1.24e-3), ("5.42meg", 5.42e6), ("3g", 3e9),
                                         ("10nH", 1e-8), ("{2*x/(4-x)}", 2.0),
                                         ("{sqrt(4p)}", 2e-6), ("{-x**2}", -4.0)])
def test_spice_values(text, value):
    assert channel.spice_value(text, {"x": 2.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{y*2}", "{x+}", "{__import__('os')}", "{x.real}"])
def test_bad_spice_values_fail(text):
    with pytest.raises(ChannelError):
        channel.spice_value(text, {"x": 2.0})


def test_series_resistor_abcd():
    abcd = np.array([[[1.0, 100.0], [0.0, 1.0]]])
    assert channel.s21_from_abcd(abcd)[0] == pytest.approx(0.5)


def test_broken_ladders_fail(tmp_path):
    text = channel.LADDER.read_text()
    cases = {"missing.sp": None,
             "short_leg.sp": text.replace("X02 n01 n02 channel_section\n", ""),
             "no_rs.sp": text.replace(".param rs ", ".param rskin "),
             "one_leg.sp": text.replace("Xlegn inn outn channel_leg\n", "")}
    for name, body in cases.items():
        if body is not None:
            assert body != text
            (tmp_path / name).write_text(body)
        with pytest.raises(ChannelError):
            channel.Ladder(tmp_path / name)
