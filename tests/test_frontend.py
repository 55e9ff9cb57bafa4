# ============================================================================
# test_frontend.py : termination, CTLE and offset measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from rxlane import frontend
from rxlane.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "frontend"
FREQ = np.logspace(6, np.log10(40e9), 50 * 4 + 1)


# ----------------------------------------------------------------------------
# Log values
# ----------------------------------------------------------------------------

def test_log_values_with_their_signs():
    log = (CASES / "op.log").read_text()
    assert frontend.log_value(log, "v(vcm)") == 0.45
    assert frontend.log_value(log, "real(zin)") == pytest.approx(99.99909)
    assert frontend.log_value(log, "imag(zin)") == pytest.approx(-0.301590)


def test_log_value_does_not_take_a_longer_name():
    log = (CASES / "op.log").read_text()
    assert frontend.log_value(log, "gain_code1") == pytest.approx(-4.512)
    assert frontend.log_value(log, "gain_code10") == pytest.approx(5.388)


@pytest.mark.parametrize("name", ["v(outp)", "v(outn)", "i(vctle)", "zin", "offset", "v(vcm)"])
def test_log_value_fails_when_garbled_doubled_or_missing(name):
    log = (CASES / "garbled.log").read_text()
    with pytest.raises(SimulationError):
        frontend.log_value(log, name)


def test_log_value_fails_on_an_empty_log():
    with pytest.raises(SimulationError):
        frontend.log_value("", "v(vcm)")


# ----------------------------------------------------------------------------
# Settle time
# ----------------------------------------------------------------------------

TAU = 160e-6
FINAL = 0.45
BAND = 5e-3
TIME = np.linspace(0, 4e-3, 4001)


def test_settle_of_a_rising_exponential():
    values = FINAL * (1 - np.exp(-TIME / TAU))
    expected = TAU * np.log(FINAL / BAND)
    assert frontend.settle_time(TIME, values, FINAL, BAND) == pytest.approx(expected, rel=1e-3)


def test_settle_of_a_falling_exponential():
    values = FINAL + 0.1 * np.exp(-TIME / TAU)
    expected = TAU * np.log(0.1 / BAND)
    assert frontend.settle_time(TIME, values, FINAL, BAND) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_the_start_of_the_run():
    start = 1e-3
    time = start + TIME
    values = FINAL * (1 - np.exp(-TIME / TAU))
    expected = start + TAU * np.log(FINAL / BAND)
    assert frontend.settle_time(time, values, FINAL, BAND) == pytest.approx(expected, rel=1e-3)


def test_settle_takes_the_last_exit_from_the_band():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0])
    values = FINAL + np.array([-0.1, 0.0, 0.0, 0.02, 0.0, 0.0])
    # the error falls from 20 mV to 0 between 3 s and 4 s and crosses 5 mV at 3.75 s
    assert frontend.settle_time(time, values, FINAL, BAND) == pytest.approx(3.75)


def test_settle_fails_when_the_run_ends_outside_the_band():
    values = FINAL * (1 - np.exp(-TIME / (4 * TAU)))
    with pytest.raises(ValueError):
        frontend.settle_time(TIME, values, FINAL, BAND)


def test_settle_fails_when_the_band_is_entered_late_in_the_run():
    values = FINAL * TIME / TIME[-1]
    with pytest.raises(ValueError):
        frontend.settle_time(TIME, values, FINAL, BAND)


def test_settle_fails_when_the_waveform_never_leaves_the_band():
    with pytest.raises(ValueError):
        frontend.settle_time(TIME, np.full(TIME.size, FINAL + 1e-3), FINAL, BAND)


@pytest.mark.parametrize("case", ["nan_sample", "nan_time", "nan_final", "zero_band", "nan_band",
                                  "short", "empty", "lengths", "backwards", "two_waves"])
def test_settle_fails_on_bad_input(case):
    time = TIME.copy()
    values = FINAL * (1 - np.exp(-TIME / TAU))
    final, band = FINAL, BAND
    if case == "nan_sample":
        values[100] = np.nan
    elif case == "nan_time":
        time[100] = np.nan
    elif case == "nan_final":
        final = np.nan
    elif case == "zero_band":
        band = 0.0
    elif case == "nan_band":
        band = np.nan
    elif case == "short":
        time, values = time[:1], values[:1]
    elif case == "empty":
        time, values = [], []
    elif case == "lengths":
        values = values[:-1]
    elif case == "backwards":
        time = time[::-1]
    elif case == "two_waves":
        values = np.vstack([values, values])
    with pytest.raises(ValueError):
        frontend.settle_time(time, values, final, band)


# ----------------------------------------------------------------------------
# CTLE ac response
# ----------------------------------------------------------------------------

ZERO_HZ = 1.5e9
POLE_HZ = 6e9
DC_DB = -3.0


def peaking_db(freq):
    # K (1 + s/wz) / (1 + s/wp)^2, whose peak lies at sqrt(fp^2 - 2 fz^2)
    s = 1j * np.asarray(freq)
    response = 10 ** (DC_DB / 20) * (1 + s / ZERO_HZ) / (1 + s / POLE_HZ) ** 2
    return 20 * np.log10(np.abs(response))


def test_response_of_a_peaking_stage():
    figures = frontend.response_figures(FREQ, peaking_db(FREQ))
    peak_hz = np.sqrt(POLE_HZ ** 2 - 2 * ZERO_HZ ** 2)
    assert figures["dc"] == pytest.approx(DC_DB, abs=1e-3)
    assert figures["peak_freq"] == pytest.approx(peak_hz, rel=0.025)
    assert figures["peak"] == pytest.approx(peaking_db(peak_hz), abs=0.01)
    assert figures["peak"] - figures["dc"] == pytest.approx(6.301, abs=0.01)
    assert figures["at_mark"] == pytest.approx(peaking_db(4e9), abs=0.01)
    assert figures["at_mark"] == pytest.approx(2.897, abs=0.01)
    assert figures["mark_over_dc"] == pytest.approx(5.897, abs=0.01)


def test_response_with_a_dc_gain_above_unity():
    figures = frontend.response_figures(FREQ, peaking_db(FREQ) + 9.0)
    assert figures["dc"] == pytest.approx(DC_DB + 9.0, abs=1e-3)
    assert figures["peak"] - figures["dc"] == pytest.approx(6.301, abs=0.01)
    assert figures["mark_over_dc"] == pytest.approx(5.897, abs=0.01)


@pytest.mark.parametrize("zero_hz, pole_hz, expected", [(3e9, 6e9, 1.243), (1.5e9, 3e9, 0.217)])
def test_response_relative_gain_of_other_stages(zero_hz, pole_hz, expected):
    # a later zero lifts 4 GHz less over dc, and an earlier pair of poles cuts it
    s = 1j * FREQ
    gain = -3.0 + 20 * np.log10(np.abs((1 + s / zero_hz) / (1 + s / pole_hz) ** 2))
    figures = frontend.response_figures(FREQ, gain)
    assert figures["mark_over_dc"] == pytest.approx(expected, abs=0.01)
    assert figures["dc"] == pytest.approx(-3.0, abs=1e-3)


def test_response_fails_while_still_rising():
    with pytest.raises(ValueError):
        frontend.response_figures(FREQ, 20 * np.log10(np.abs(1 + 1j * FREQ / ZERO_HZ)))


def test_response_fails_without_a_peak():
    with pytest.raises(ValueError):
        frontend.response_figures(FREQ, 20 * np.log10(np.abs(1 / (1 + 1j * FREQ / POLE_HZ))))


@pytest.mark.parametrize("case", ["nan", "lengths", "backwards", "narrow", "short", "empty"])
def test_response_fails_on_bad_input(case):
    freq = FREQ.copy()
    gain = peaking_db(FREQ)
    if case == "nan":
        gain[50] = np.nan
    elif case == "lengths":
        gain = gain[:-1]
    elif case == "backwards":
        freq, gain = freq[::-1], gain[::-1]
    elif case == "narrow":
        keep = freq < 3e9
        freq, gain = freq[keep], gain[keep]
    elif case == "short":
        freq, gain = freq[:2], gain[:2]
    elif case == "empty":
        freq, gain = [], []
    with pytest.raises(ValueError):
        frontend.response_figures(freq, gain)


# ----------------------------------------------------------------------------
# CTLE transfer curve
# ----------------------------------------------------------------------------

VIN = np.linspace(-0.6, 0.6, 1201)
LEVEL = 0.42


def polynomial(a1, a2, a3):
    return a1 * VIN + a2 * VIN ** 2 + a3 * VIN ** 3


def expected_polynomial(a1, a2, a3, level=LEVEL):
    # v = L sin: v^2 gives L^2/2 at 2f and v^3 gives 3L^3/4 at f and L^3/4 at 3f
    fundamental = a1 * level + 0.75 * a3 * level ** 3
    thd = np.hypot(a2 * level ** 2 / 2, a3 * level ** 3 / 4) / abs(fundamental)
    step = level / 20
    compression = 1 - (a1 + a3 * level ** 2) / (a1 + a3 * step ** 2)
    return thd, compression


def test_linearity_of_a_compressive_cubic():
    result = frontend.transfer_linearity(VIN, polynomial(0.7, 0.0, -0.25), LEVEL)
    thd, compression = expected_polynomial(0.7, 0.0, -0.25)
    assert result["thd"] == pytest.approx(thd, rel=1e-3)
    assert result["thd"] == pytest.approx(0.01653, rel=2e-3)
    assert result["compression"] == pytest.approx(compression, rel=1e-3)
    assert result["compression"] == pytest.approx(0.0629, rel=2e-3)
    assert result["slope"] == pytest.approx(0.7, rel=1e-3)


def test_expansion_gives_negative_compression():
    result = frontend.transfer_linearity(VIN, polynomial(0.7, 0.0, 0.25), LEVEL)
    thd, compression = expected_polynomial(0.7, 0.0, 0.25)
    assert compression < 0
    assert result["compression"] == pytest.approx(compression, rel=1e-3)
    assert result["thd"] == pytest.approx(thd, rel=1e-3)


def test_inverting_curve_gives_the_same_figures():
    plain = frontend.transfer_linearity(VIN, polynomial(0.7, 0.0, -0.25), LEVEL)
    inverted = frontend.transfer_linearity(VIN, -polynomial(0.7, 0.0, -0.25), LEVEL)
    assert inverted["slope"] == pytest.approx(-0.7, rel=1e-3)
    assert inverted["thd"] == pytest.approx(plain["thd"], rel=1e-9)
    assert inverted["compression"] == pytest.approx(plain["compression"], rel=1e-9)


def test_second_harmonic_and_dc_offset():
    result = frontend.transfer_linearity(VIN, 0.05 + polynomial(0.7, 0.3, 0.0), LEVEL)
    thd, compression = expected_polynomial(0.7, 0.3, 0.0)
    assert thd == pytest.approx(0.3 * LEVEL / (2 * 0.7))
    assert result["thd"] == pytest.approx(thd, rel=1e-3)
    assert result["compression"] == pytest.approx(0.0, abs=1e-6)


def test_second_and_third_harmonics_add_in_power():
    result = frontend.transfer_linearity(VIN, polynomial(0.7, 0.3, -0.25), LEVEL)
    thd, _ = expected_polynomial(0.7, 0.3, -0.25)
    assert result["thd"] == pytest.approx(thd, rel=1e-3)


def test_thd_counts_harmonics_up_to_the_last_one_named():
    vout = polynomial(0.7, 0.0, -0.25)
    thd, _ = expected_polynomial(0.7, 0.0, -0.25)
    assert frontend.transfer_linearity(VIN, vout, LEVEL, harmonics=3)["thd"] == pytest.approx(thd, rel=1e-3)
    assert frontend.transfer_linearity(VIN, vout, LEVEL, harmonics=2)["thd"] < thd / 100


def test_linearity_of_tanh():
    amplitude, knee = 0.3, LEVEL
    vout = amplitude * np.tanh(VIN / knee)

    def harmonic(n):
        return quad(lambda theta: amplitude * np.tanh(LEVEL * np.sin(theta) / knee) * np.sin(n * theta),
                    0, 2 * np.pi, limit=200)[0] / np.pi

    thd = np.sqrt(sum(harmonic(n) ** 2 for n in (3, 5, 7, 9))) / harmonic(1)
    result = frontend.transfer_linearity(VIN, vout, LEVEL)
    assert result["thd"] == pytest.approx(thd, rel=0.01)
    assert result["compression"] == pytest.approx(1 - np.tanh(1.0), abs=2e-3)


@pytest.mark.parametrize("case", ["nan_out", "nan_in", "lengths", "backwards", "short", "narrow",
                                  "positive", "flat", "zero_level", "negative_level", "nan_level",
                                  "one_harmonic"])
def test_linearity_fails_on_bad_input(case):
    vin, vout = VIN.copy(), polynomial(0.7, 0.0, -0.25)
    level, harmonics = LEVEL, frontend.HARMONICS
    if case == "nan_out":
        vout[600] = np.nan
    elif case == "nan_in":
        vin[600] = np.nan
    elif case == "lengths":
        vout = vout[:-1]
    elif case == "backwards":
        vin, vout = vin[::-1], vout[::-1]
    elif case == "short":
        vin, vout = vin[:4], vout[:4]
    elif case == "narrow":
        keep = np.abs(vin) < 0.3
        vin, vout = vin[keep], vout[keep]
    elif case == "positive":
        vin = vin + 1.0
    elif case == "flat":
        vout = np.full(vin.size, 0.5)
    elif case == "zero_level":
        level = 0.0
    elif case == "negative_level":
        level = -LEVEL
    elif case == "nan_level":
        level = np.nan
    elif case == "one_harmonic":
        harmonics = 1
    with pytest.raises(ValueError):
        frontend.transfer_linearity(vin, vout, level, harmonics)


# ----------------------------------------------------------------------------
# Nearest code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gains, code", [([1.0, 2.5], 1), ([2.5, 1.0], 0),
                                         ([7.0, 7.9], 0), ([7.9, 7.0], 1),
                                         ([6.9, 7.8], 1), ([7.8, 6.9], 0)])
def test_nearest_code_on_either_side(gains, code):
    assert frontend.nearest_code(gains, 7.4 if min(gains) > 5 else 2.0) == code


def test_nearest_code_in_a_sixteen_code_table():
    gains = -5.6 + 1.1 * np.arange(16)
    assert frontend.nearest_code(gains, 7.4) == 12
    assert frontend.nearest_code(gains[::-1], 7.4) == 3


@pytest.mark.parametrize("gains, target", [([1.0, 3.0], 2.0), ([3.0, 1.0], 2.0),
                                           ([7.3, 7.5], 7.4), ([7.5, 7.3], 7.4),
                                           ([0.0, 7.3, 9.0, 7.5], 7.4)])
def test_nearest_code_fails_on_a_tie(gains, target):
    with pytest.raises(ValueError):
        frontend.nearest_code(gains, target)


@pytest.mark.parametrize("gains, target", [([1.0, 2.0], 2.5), ([1.0, 2.0], 0.5), ([], 1.0),
                                           ([1.0, np.nan, 3.0], 2.2), ([[1.0, 2.0]], 1.2),
                                           ([1.0, 2.0], np.nan)])
def test_nearest_code_fails_on_bad_input(gains, target):
    with pytest.raises(ValueError):
        frontend.nearest_code(gains, target)


# ----------------------------------------------------------------------------
# Offset figures
# ----------------------------------------------------------------------------

def test_offset_sigma_is_the_sample_sigma():
    sigma, largest = frontend.offset_figures(np.array([1.0, 2.0, 3.0, 4.0]) * 1e-3)
    assert sigma == pytest.approx(np.sqrt(5 / 3) * 1e-3, rel=1e-9)
    assert largest == pytest.approx(4e-3)


def test_offset_sigma_is_taken_about_the_mean():
    sigma, largest = frontend.offset_figures(np.array([10.0, 11.0, 12.0]) * 1e-3)
    assert sigma == pytest.approx(1e-3, rel=1e-9)
    assert largest == pytest.approx(12e-3)


@pytest.mark.parametrize("offsets", [[-5e-3, 2e-3, 1e-3], [2e-3, 1e-3, -5e-3],
                                     [5e-3, -2e-3, -1e-3], [-2e-3, -1e-3, 5e-3]])
def test_offset_largest_is_by_magnitude(offsets):
    sigma, largest = frontend.offset_figures(offsets)
    assert largest == pytest.approx(5e-3)
    assert sigma == pytest.approx(np.std([5e-3, -2e-3, -1e-3], ddof=1))


@pytest.mark.parametrize("offsets", [[1e-3], [], [1e-3, np.nan], [1e-3, np.inf], [[1e-3, 2e-3]]])
def test_offset_fails_on_bad_input(offsets):
    with pytest.raises(ValueError):
        frontend.offset_figures(offsets)


# ----------------------------------------------------------------------------
# Node sets
# ----------------------------------------------------------------------------

def test_nodesets_keep_node_voltages_alone():
    lines = frontend.nodesets(CASES / "op_nodes.txt", per_line=2)
    assert lines == [".nodeset v(adcn)=4.647944e-01 v(adcp)=4.647945e-01",
                     ".nodeset v(ctlen)=5.001877e-01 v(xvga.tail)=2.103300e-01"]


def test_nodesets_of_a_missing_file_fail(tmp_path):
    with pytest.raises(frontend.MeasureError):
        frontend.nodesets(tmp_path / "op_nodes.txt")


@pytest.mark.parametrize("text", ["", "adcp 0.46\n", "adcp = 0.4.6\n", "adcp = nan\n",
                                  " = 0.46\n", "vadc#branch = 1e-3\n"])
def test_nodesets_of_a_garbled_or_empty_file_fail(tmp_path, text):
    path = tmp_path / "op_nodes.txt"
    path.write_text(text)
    with pytest.raises(frontend.MeasureError):
        frontend.nodesets(path)
