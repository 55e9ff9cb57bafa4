# ============================================================================
# test_characterise.py : slice searches, parameter file and corner setup
# ============================================================================

import numpy as np
import pytest

from rxlane import characterise as char
from rxlane import params, progress, spice
from rxlane.characterise import CharacteriseError
from rxlane.measure import MeasureError

PERIOD = char.PERIOD


# ----------------------------------------------------------------------------
# Synthetic trials
# ----------------------------------------------------------------------------

def latch_record(overdrives, tau=10e-12, start=30e-12, gain=2.0):
    """Latch differential of consecutive cycles, growing as overdrive * e^(t/tau)
    from START after each edge, clipped at 0.6 V."""
    time_axis = np.arange(0, char.edge_time(len(overdrives)), 0.25e-12)
    value = np.zeros_like(time_axis)
    for cycle, overdrive in enumerate(overdrives):
        after = time_axis - char.edge_time(cycle) - start
        inside = (after >= 0) & (after < 0.4 * PERIOD)
        value[inside] = np.clip(gain * overdrive * np.exp(after[inside] / tau), -0.6, 0.6)
    return time_axis, value


# threshold from a pair of trials
def test_pair_interpolation_finds_a_threshold_in_either_order():
    threshold = 0.0123
    levels = (-0.03, 0.03)
    time_axis, value = latch_record([levels[0] - threshold, levels[1] - threshold])
    low, high, offset = char.split_differential(time_axis, value, 0, 1)
    assert char.interpolate_pair(levels[0], levels[1], low, high) == pytest.approx(threshold, abs=1e-6)
    high_first, low_second, _ = char.split_differential(time_axis, value, 1, 0)
    assert char.interpolate_pair(levels[1], levels[0], high_first, low_second) \
        == pytest.approx(threshold, abs=1e-6)
    assert offset > 30e-12


def test_pair_on_one_side_or_without_growth_fails():
    time_axis, value = latch_record([0.01, 0.02])
    with pytest.raises(CharacteriseError):
        char.split_differential(time_axis, value, 0, 1)
    time_axis, value = latch_record([-1e-9, 1e-9], tau=1)
    with pytest.raises(CharacteriseError):
        char.split_differential(time_axis, value, 0, 1)


def test_newton_step_and_its_bracket():
    slope = 40.0
    threshold = 0.0031
    levels = [0.0025, 0.0035]
    values = [slope * (level - threshold) for level in levels]
    assert char.newton(levels, values, slope, (-0.03, 0.03)) == pytest.approx(threshold)
    # a guess outside the bracket falls back to its middle
    assert char.newton(levels, values, slope, (0.01, 0.02)) == pytest.approx(0.015)


def test_failed_proof_narrows_the_right_side():
    assert char.narrow_failed((-0.03, 0.03), 0.010, 1, 1) == pytest.approx((-0.03, 0.0095))
    assert char.narrow_failed((-0.03, 0.03), 0.010, 0, 0) == pytest.approx((0.0105, 0.03))
    with pytest.raises(CharacteriseError):
        char.narrow_failed((-0.03, 0.03), 0.010, 1, 0)


def test_bracket_of_unordered_trials():
    values = [0.09, -0.03, 0.03, -0.09]
    assert char.bracket(values, [1, 0, 1, 0], "test") == (1, 2)
    with pytest.raises(CharacteriseError):
        char.bracket(values, [1, 1, 0, 0], "test")
    with pytest.raises(CharacteriseError):
        char.bracket(values, [0, 0, 0, 0], "test")


# sampling instant and output delay
def test_step_crossings_keep_the_sign_of_the_delay():
    time_axis = np.arange(0, char.edge_time(3), 0.25e-12)
    value = np.full(time_axis.size, -0.03)
    delays = [-20e-12, 35e-12, 80e-12]
    for cycle, delay in enumerate(delays):
        switch = char.edge_time(cycle) + delay
        value[(time_axis >= switch) & (time_axis < char.edge_time(cycle) + 0.45 * PERIOD)] = 0.03
    found = char.step_crossings(time_axis, value, [0, 1, 2])
    assert found == pytest.approx(delays, abs=0.5e-12)


def test_step_crossing_twice_in_a_cycle_fails():
    time_axis = np.arange(0, char.edge_time(1), 0.25e-12)
    value = np.where(np.sin(2 * np.pi * time_axis / 40e-12) > 0, 0.03, -0.03)
    with pytest.raises(CharacteriseError):
        char.step_crossings(time_axis, value, [0])


def test_output_delays_of_rising_and_falling_edges():
    time_axis = np.arange(0, char.edge_time(4), 0.25e-12)
    value = np.zeros_like(time_axis)
    value[time_axis > char.edge_time(1) + 120e-12] = 0.7
    value[time_axis > char.edge_time(2) + 95e-12] = 0.0
    delays = char.output_delays(time_axis, value, [1, 2, 3], 0.7)
    assert delays == pytest.approx([120e-12, 95e-12], abs=0.5e-12)


def test_output_toggling_twice_fails():
    time_axis = np.arange(0, char.edge_time(2), 0.25e-12)
    value = np.zeros_like(time_axis)
    value[(time_axis > char.edge_time(1) + 100e-12) & (time_axis < char.edge_time(1) + 200e-12)] = 0.7
    with pytest.raises(CharacteriseError):
        char.output_delays(time_axis, value, [1], 0.7)
    with pytest.raises(MeasureError):
        char.output_delays(time_axis[:1], value[:1], [1], 0.7)


# input waveform
def test_input_points_rise_in_time_and_refuse_bad_trials():
    points = char.input_points([("level", 0.0), ("step", 40e-12), ("level", 0.1)], 0.45, 0.06)
    times = [time for time, _ in points]
    assert np.all(np.diff(times) > 0)
    assert points[-1][1] == 0.0
    assert max(value for _, value in points) == pytest.approx(0.1)
    with pytest.raises(CharacteriseError):
        char.input_points([("step", -300e-12)], 0.45, 0.06)
    with pytest.raises(CharacteriseError):
        char.input_points([("ramp", 0.0)], 0.45, 0.06)


# ----------------------------------------------------------------------------
# Netlist and corner
# ----------------------------------------------------------------------------

def test_comparator_copies_are_renamed_and_drawn_apart():
    text = (char.ROOT / "spice" / "comparator.sp").read_text()
    names, drawn, draws = char.comparator_copies(text, 1)
    assert len(names) == 7 and len(set(names)) == 7
    for name in names:
        assert ".subckt %s " % name in drawn and ".ends %s" % name in drawn
    values = {}
    for draw in draws:
        values.setdefault(draw.device, []).append(draw.value)
    assert all(len(set(found)) == 7 for found in values.values())
    with pytest.raises(CharacteriseError):
        char.comparator_copies(".subckt ctle a b\n.ends ctle\n", 1)


def test_comparator_copies_carry_their_instance_sizes():
    text = (char.ROOT / "spice" / "comparator.sp").read_text()
    names, drawn, draws = char.comparator_copies(text, 1)
    signal = {draw.subckt: draw for draw in draws if draw.device == "Nsigp"}
    latch = {draw.subckt: draw for draw in draws if draw.device == "Nlnl"}
    tail = {draw.subckt: draw for draw in draws if draw.device == "Ntl"}
    for name, copy in zip(char.COMPARATORS, names):
        big = name not in ("km1", "kp1")
        assert signal[copy].sigma == pytest.approx(30e-3 / np.sqrt(128 if big else 64))
        assert latch[copy].sigma == pytest.approx(30e-3 / np.sqrt(72 if big else 48))
        assert tail[copy].nfin == (10 if big else 6)
    header = [line for line in drawn.splitlines() if line.startswith("+ params")]
    assert header[0] == "+ params: cw=0.15f mi=16 ml=9 mt=10 mp=6 cc=8.6e-13 rb=1.625e+06"
    assert header[2] == "+ params: cw=0.15f mi=8 ml=6 mt=6 mp=4 cc=4.4e-13 rb=3.25e+06"


def test_cell_copy_sets_defaults():
    text = ".subckt cmp a vss\n+ params: cw=0.15f mi=8 ml=6\nN1 a a vss vss n nfin=8 m={mi}\n" \
           ".ends cmp\n"
    copy = char.cell_copy(text, "cmp", "cmp_s1_k0", {"mi": "19", "ml": "14"})
    assert copy.splitlines()[:3] == [".subckt cmp_s1_k0 a vss", "+ params: cw=0.15f mi=19 ml=14",
                                     "N1 a a vss vss n nfin=8 m={mi}"]
    with pytest.raises(CharacteriseError):
        char.cell_copy(text, "cmp", "cmp_s1_k0", {"mt": "7"})


def test_draw_deck_places_each_comparator_at_its_size():
    groups = [["comparator"] * 7]
    plans = [{name: [0.0, -0.03, 0.03] for name in char.COMPARATORS}]
    deck, _ = char.draw_deck(wire_env(), "/run/copies.net", groups, plans, 0.4, 300.0, 0.057)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith(("Xc", "Cp"))}
    assert lines["Xc0_k0"].endswith(" comparator mi=16 ml=9 mt=10 mp=6 cc=8.6e-13 rb=1.625e+06")
    assert lines["Xc0_kp1"].endswith(" comparator mi=8 ml=6 mt=6 mp=4 cc=4.4e-13 rb=3.25e+06")
    # 3 x 54.24 fF of other slices, 10 fF of input wire and the own slice less
    # the comparator itself
    assert float(lines["Cp0_k0"].split()[-1][:-1]) == pytest.approx(217.93, abs=0.01)
    assert float(lines["Cp0_kp1"].split()[-1][:-1]) == pytest.approx(222.36, abs=0.01)


def test_draw_deck_starts_in_reset():
    groups = [["comparator"] * 7, ["comparator"] * 7]
    plans = [{name: [0.0, -0.03, 0.03] for name in char.COMPARATORS}] * 2
    deck, _ = char.draw_deck(wire_env(), "/run/copies.net", groups, plans, 0.4, 300.0, 0.057)
    starts = dict(item.split("=") for line in deck.splitlines() if line.startswith(".nodeset")
                  for item in line.split()[1:])
    assert float(starts["v(r_p3)"]) == pytest.approx((0.450 + 3 * 0.029796) * 0.95, abs=1e-4)
    assert float(starts["v(clk1)"]) == 0.0
    assert float(starts["v(xclk1.mid)"]) == pytest.approx(0.665)
    assert float(starts["v(xc1_km3.dr)"]) == pytest.approx(0.665)
    assert float(starts["v(xc0_kp3.rstb)"]) == 0.0
    assert float(starts["v(out1_k0)"]) == 0.0
    assert float(starts["v(outn1_k0)"]) == pytest.approx(0.665)
    assert len(starts) == 8 + 2 * 2 + 2 * 7 * 10
    assert deck.index(".nodeset") < deck.index(".control")


def test_offset_decks_start_from_the_undrawn_solution():
    nominal = char.offset_deck(wire_env(), "/run/nominal.net", None, 15)
    assert "print all > nominal_code15.txt" in nominal
    assert "v(xvga.tb1)=0.0000" in nominal
    initial = [".nodeset v(outp)=0.4861 v(xvga.lpp)=0.4859"]
    drawn = char.offset_deck(wire_env(), "/run/seed_02.net", 0.4647, 0, initial)
    assert [line for line in drawn.splitlines() if line.startswith(".nodeset")] == initial
    assert ".ic v(xvga.lpp)=0.464700 v(xvga.lpn)=0.464700" in drawn
    assert "print all" not in drawn


def test_standalone_env_of_a_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    models = tmp_path / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").write_text("* models\n")
    env = char.standalone_env("ss", tmp_path / "run")
    header = (tmp_path / "run" / "header.spice").read_text()
    assert "7nm_SS.pm" in header and ".param vdd=0.665" in header and ".temp 105" in header
    assert ".param rscale=1.2" in header and ".param cscale=1.2" in header
    netlist = (tmp_path / "run" / "cells.spice").read_text()
    for cell in char.CELLS:
        assert ".subckt %s " % cell in netlist
    assert env["vdd"] == pytest.approx(0.665) and env["rscale"] == pytest.approx(1.2)
    with pytest.raises(CharacteriseError):
        char.standalone_env("tt", tmp_path / "run")
    with pytest.raises(CharacteriseError):
        char.standalone_env("sf", tmp_path / "run")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def complete_values():
    return {"step_s": [6.25e-12], "chan_taps": [3], "chan_tap": [0.1, 0.2, 0.1],
            "ctle_taps": [2], "ctle_tap": [0.5, 0.2],
            "ctle_curve_points": [3], "ctle_curve_in": [-1, 0, 1], "ctle_curve_out": [-0.5, 0, 0.5],
            "vga_taps": [2], "vga_tap": np.ones(32),
            "vga_curve_points": [3], "vga_curve_in": np.tile([-1, 0, 1], 16),
            "vga_curve_out": np.tile([-0.5, 0, 0.5], 16),
            "vga_hp_tau_s": [3e-6], "vga_offset_in_sigma_v": [8e-3], "fe_offset_sigma_v": [2e-3],
            "slice_threshold_v": np.arange(-3, 4) * 0.06, "slice_offset_sigma_v": [7e-3] * 7,
            "slice_t_sample_s": [50e-12], "slice_t_output_s": [130e-12],
            "vga_gain_db": np.linspace(-5, 11, 16)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.par"
    params.write(path, complete_values(), ["Generated for a test."])
    text = path.read_text()
    assert text.startswith("# Generated for a test.\n")
    assert "chan_tap 2 1.000000000e-01" in text
    back = params.read(path)
    assert back["vga_tap"].size == 32
    assert back["slice_threshold_v"][6] == pytest.approx(0.18)


@pytest.mark.parametrize("change", [
    lambda v: v.pop("vga_hp_tau_s"),
    lambda v: v.update(chan_tap=[0.1, 0.2]),
    lambda v: v.update(fe_offset_sigma_v=[np.nan]),
    lambda v: v.update(chan_taps=[2.5]),
    lambda v: v.update(extra_key=[1.0]),
    lambda v: v.update(slice_offset_sigma_v=[7e-3]),
    lambda v: v.update(slice_offset_sigma_v=[7e-3] * 6 + [np.inf]),
])
def test_parameter_file_refuses_incomplete_values(tmp_path, change):
    values = complete_values()
    change(values)
    with pytest.raises(params.ParameterError):
        params.write(tmp_path / "model.par", values, [])


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("step_s 0", "step_s zero"),
    lambda text: text + "chan_tap 1 1.0\n",
    lambda text: text.replace("chan_tap 1 ", "chan_tap 7 "),
    lambda text: text.replace("vga_hp_tau_s 0 3.000000000e-06", "vga_hp_tau_s 0 3.0e-06 s"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slice_t_")),
    lambda text: "\n".join(line for line in text.splitlines()
                           if not line.startswith("slice_offset_sigma_v 6 ")),
    lambda text: text.replace("slice_offset_sigma_v 3 7.000000000e-03", "slice_offset_sigma_v 3 x"),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "model.par"
    params.write(path, complete_values(), [])
    path.write_text(garble(path.read_text()))
    with pytest.raises(params.ParameterError):
        params.read(path)
    with pytest.raises(params.ParameterError):
        params.read(tmp_path / "missing.par")


# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------

def wire_env(wire=None, wire_vga=None):
    env = {"dir": "/run", "header": "/run/header.spice", "netlist": "/run/cells.spice",
           "corner": "ss", "vdd": 0.665, "temp": 105.0, "rscale": 1.2, "cscale": 1.2}
    if wire is not None:
        env["wire_scale"] = wire
    if wire_vga is not None:
        env["vga_wire_scale"] = wire_vga
    return env


def test_wire_loads_of_each_scale():
    assert char.wire_load(wire_env()) == "0.15f"
    assert char.wire(wire_env()) == "" and char.wire(wire_env(1, 1), vga=True) == ""
    assert char.wire(wire_env(1, 2)) == "" and char.wire(wire_env(1, 2), vga=True) == " cw=0.3f"
    assert char.wire(wire_env(2, 1)) == " cw=0.3f"
    assert char.wire(wire_env(2, 1), vga=True) == " cw=0.3f"
    assert char.wire(wire_env(2, 2), vga=True) == " cw=0.6f"


@pytest.mark.parametrize("scales", [(0, 1), (1, -2), ("two", 1), (1, float("nan")), (1e3, 1)])
def test_bad_wire_scales_fail(scales):
    with pytest.raises(CharacteriseError):
        char.wire_scales(wire_env(*scales))


def test_chain_deck_doubles_only_the_loads_asked_for():
    plain = char.chain_deck(wire_env())
    assert " cw=" not in plain
    assert char.chain_deck(wire_env(1, 1)) == plain
    vga = char.chain_deck(wire_env(1, 2)).splitlines()
    changed = [new for old, new in zip(plain.splitlines(), vga) if old != new]
    assert len(vga) == len(plain.splitlines()) and len(changed) == 1
    assert changed[0].startswith("Xvga ") and changed[0].endswith(" vga cw=0.3f")
    every = char.chain_deck(wire_env(2, 1))
    for name in ("Xbias", "Xterm", "Xctle", "Xvga"):
        line = [line for line in every.splitlines() if line.startswith(name + " ")]
        assert len(line) == 1 and line[0].endswith(" cw=0.3f")


def test_draw_deck_scales_its_own_wire_capacitors():
    groups = [["comparator"] * 7]
    plans = [{name: [0.0, -0.03, 0.03] for name in char.COMPARATORS}]
    plain, _ = char.draw_deck(wire_env(), "/run/copies.net", groups, plans, 0.4, 300.0, 0.057)
    doubled, _ = char.draw_deck(wire_env(2, 1), "/run/copies.net", groups, plans, 0.4, 300.0,
                                0.057)
    assert "Cwclk0 clk0 0 0.15f" in plain and "Cwclk0 clk0 0 0.3f" in doubled
    assert plain.count(" 0.15f") == 8 and doubled.count(" 0.3f") == 8
    assert " cw=" not in plain and doubled.count(" cw=0.3f") == 9


def test_cell_copy_renames_one_subcircuit():
    text = "* cells\n.subckt clk_buf in out vdd vss\nN1 a b c d nmos\n.ends clk_buf\n" \
           ".subckt other a\n.ends\n"
    copy = char.cell_copy(text, "clk_buf", "clk_buf_s3")
    assert copy.startswith(".subckt clk_buf_s3 in out vdd vss\n")
    assert copy.rstrip().endswith(".ends clk_buf_s3")
    assert "other" not in copy
    with pytest.raises(CharacteriseError):
        char.cell_copy(text, "comparator", "comparator_s1_k0")


# ----------------------------------------------------------------------------
# VGA ramps
# ----------------------------------------------------------------------------

def test_ramp_scales_cut_only_the_gain_above_the_limit():
    gains = np.linspace(-5.0, 14.0, char.CODES)
    scales = char.ramp_scales(gains)
    assert np.all(scales[gains <= char.RAMP_GAIN_DB] == 1.0)
    top = 10 ** ((char.RAMP_GAIN_DB - 14.0) / 20)
    assert scales[-1] == pytest.approx(top, rel=1e-9)
    assert scales[-1] == pytest.approx(0.501, abs=0.001)       # 6 dB above 8 dB
    # every cut code's ramp times its gain lands on the same product
    cut = gains > char.RAMP_GAIN_DB
    products = scales[cut] * 10 ** (gains[cut] / 20)
    assert np.allclose(products, 10 ** (char.RAMP_GAIN_DB / 20))
    # the order of the codes does not matter
    assert np.allclose(char.ramp_scales(gains[::-1]), scales[::-1])


@pytest.mark.parametrize("gains", [np.zeros(15), np.full(char.CODES, np.nan), "abc"])
def test_ramp_scales_refuse_a_wrong_gain_list(gains):
    with pytest.raises((CharacteriseError, ValueError)):
        char.ramp_scales(gains)


def test_ramp_points_rise_then_fall_to_the_peak():
    points = char.ramp_points(0.25)
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    assert times == sorted(times) and times[-1] <= char.SEGMENT * (1 + 1e-9)
    assert values[0] == 0.0 and values[-1] == 0.0
    assert max(values) == pytest.approx(0.25) and min(values) == pytest.approx(-0.25)
    assert values.index(max(values)) < values.index(min(values))


def curve_env(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* test\n")
    netlist.write_text("* cells\n")
    return {"dir": str(tmp_path), "header": str(header), "netlist": str(netlist),
            "corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0,
            "seed": "1"}


@pytest.mark.parametrize("code", [0, 5, 15])
def test_curve_deck_holds_its_code_and_scales_its_ramp(tmp_path, code):
    deck = char.curve_deck(curve_env(tmp_path), code, 0.5)
    lines = deck.splitlines()
    for bit in range(1, 16):
        assert ("Vt%d t%d 0 %s" % (bit, bit, "{vdd}" if bit <= code else "0")) in lines
    source = next(line for line in lines if line.startswith("Vsrc srcp srcn"))
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    assert max(numbers[1::2]) == pytest.approx(0.5 * char.PAD_RAMP)
    assert min(numbers[1::2]) == pytest.approx(-0.5 * char.PAD_RAMP)
    assert "wrdata vga_tran_%02d.dat vin vout" % code in deck
    assert "ctle_dc.dat" not in deck
    assert "ctle_dc.dat" in char.curve_deck(curve_env(tmp_path), code, 0.5, ctle_sweep=True)


# ----------------------------------------------------------------------------
# Stair of the comparator draws
# ----------------------------------------------------------------------------

def kicked_record(overdrives, kick, tau=10e-12, start=30e-12, gain=2.0):
    """latch_record with a constant KICK added over each evaluation, as a
    comparator's own imbalance shows before its input has grown."""
    time_axis = np.arange(0, char.edge_time(len(overdrives)), 0.25e-12)
    value = np.zeros_like(time_axis)
    for cycle, overdrive in enumerate(overdrives):
        after = time_axis - char.edge_time(cycle) - start
        inside = (after >= 0) & (after < 0.4 * PERIOD)
        value[inside] = np.clip(gain * overdrive * np.exp(after[inside] / tau) + kick,
                                -0.6, 0.6)
    return time_axis, value


STAIR = [-0.02, -0.01, 0.0, 0.01, 0.02]


def test_stair_estimate_between_its_bracket():
    threshold = 0.0043
    time_axis, value = latch_record([0.0] + [level - threshold for level in STAIR])
    estimate, (slope, offset) = char.stair_estimate(time_axis, value, STAIR, [1, 2, 3, 4, 5],
                                                    2, 3)
    assert estimate == pytest.approx(threshold, abs=1e-6)
    assert slope > 0 and offset > 30e-12


def test_stair_widens_a_pair_that_shares_a_sign():
    # level 0 lies 0.2 mV under the threshold and still shows the kick's sign
    threshold = 0.0002
    time_axis, value = kicked_record([0.0] + [level - threshold for level in STAIR], 0.003)
    with pytest.raises(CharacteriseError):
        char.split_differential(time_axis, value, 3, 4)
    estimate, _ = char.stair_estimate(time_axis, value, STAIR, [1, 2, 3, 4, 5], 2, 3)
    assert 0.0 <= estimate <= 0.01
    assert estimate == pytest.approx(threshold, abs=0.5e-3)


def test_stair_without_a_splitting_pair_fails():
    time_axis, value = kicked_record([0.0] + [0.001] * 5, 0.0)
    with pytest.raises(CharacteriseError):
        char.stair_estimate(time_axis, value, STAIR, [1, 2, 3, 4, 5], 2, 3)


def test_draw_stair_starts_at_zero_differential():
    points = char.input_points([("level", 0.0), ("level", 0.135)], 0.45, 0.06, first=0.0)
    assert points[0] == (0.0, 0.0)
    assert char.input_points([("level", -0.225)], 0.45, 0.06)[0] == (0.0, 0.0)
    with pytest.raises(CharacteriseError):
        char.input_points([("level", 0.0)], 0.45, 0.06, first=-0.225)
    assert min(char.DRAW_STAIR) == pytest.approx(-0.045)
    assert max(char.DRAW_STAIR) == pytest.approx(0.045)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def test_deck_reported_as_it_starts(tmp_path, monkeypatch):
    monkeypatch.setattr(progress, "FOLDER", None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    started = []

    def run(deck, folder, name):
        started.append((tmp_path / progress.FILE).read_text())
        return "log of %s" % name

    monkeypatch.setattr(char.spice, "run", run)
    char.TIMES.clear()
    assert char.spice_run("* deck", tmp_path / "vga", "vga_07", "vga", "VGA code 7 of 15") \
        == "log of vga_07"
    assert started[0].rstrip().endswith(" characterise: VGA code 7 of 15")
    assert set(char.TIMES) == {"vga"}


def test_deck_not_run_without_a_progress_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(progress, "FOLDER", None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setattr(char.spice, "run", lambda *arguments: pytest.fail("deck was run"))
    with pytest.raises(progress.ProgressError):
        char.spice_run("* deck", tmp_path / "vga", "vga_07", "vga", "VGA code 7 of 15")


# ----------------------------------------------------------------------------
# Trials on coupled gates
# ----------------------------------------------------------------------------

def test_every_level_is_stepped_from_zero():
    trials = [("level", -0.225), ("level", 0.03), ("level", 0.031), ("step", 40e-12)]
    points = char.input_points(trials, 0.45, 0.06)
    for cycle, (kind, value) in enumerate(trials):
        edge = char.edge_time(cycle)
        inside = [(time, level) for time, level in points
                  if edge - char.LEVEL_LEAD <= time <= edge + char.PERIOD / 2 + 2 * char.LEVEL_TAIL]
        assert inside[0] == (pytest.approx(edge - char.LEVEL_LEAD), 0.0)
        assert inside[-1][1] == 0.0
        held = value if kind == "level" else char.STEP_LEVEL
        # the level holds from before the edge to past the falling edge
        assert np.interp(edge + 0.2e-9, *zip(*points)) == pytest.approx(held)
        assert np.interp(edge - char.LEVEL_LEAD / 2, *zip(*points)) \
            == pytest.approx(value if kind == "level" else -char.STEP_LEVEL)
    # between trials the input rests at zero
    assert np.interp(char.edge_time(1) - char.LEVEL_LEAD - 10e-12, *zip(*points)) == 0.0


def coupling_record(folder, gain, corner, state):
    freq = np.logspace(3, 9, 121)
    ratio = 1j * freq / corner
    response = gain * ratio / (1 + ratio)
    rows = np.column_stack([freq, response.real, freq, response.imag])
    np.savetxt(folder / ("coupling_%s.dat" % state), rows)


def test_coupling_of_a_known_rc(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "spice_run", lambda *arguments: "")
    coupling_record(tmp_path, 0.97, 0.2e6, "reset")
    found = char.measure_coupling(wire_env(), tmp_path, 0.45)
    assert found["coupling_gain"] == pytest.approx(0.97, rel=1e-4)
    assert found["coupling_corner_hz"] == pytest.approx(0.2e6, rel=0.01)
    # twice the corner and half the gain are read as such
    coupling_record(tmp_path, 0.485, 0.4e6, "reset")
    found = char.measure_coupling(wire_env(), tmp_path, 0.45)
    assert found["coupling_gain"] == pytest.approx(0.485, rel=1e-4)
    assert found["coupling_corner_hz"] == pytest.approx(0.4e6, rel=0.01)


def test_coupling_deck_drives_both_inputs_in_reset():
    deck = char.coupling_deck(wire_env(), 0.45)
    assert "Vsp inp 0 dc 0.450000 ac 0.5" in deck
    assert "Vsn inn 0 dc 0.450000 ac 0.5 180" in deck
    assert "alter vck dc = 0.0000" in deck and "coupling_reset.dat" in deck
    assert " comparator mi=16 " in deck and " cc=8.6e-13 " in deck
    assert "v(xc.dl)=0.665" in deck


@pytest.mark.parametrize("change", ["missing", "nan", "flat"])
def test_garbled_coupling_record_fails(tmp_path, monkeypatch, change):
    monkeypatch.setattr(char, "spice_run", lambda *arguments: "")
    coupling_record(tmp_path, 0.97, 0.2e6, "reset")
    path = tmp_path / "coupling_reset.dat"
    if change == "missing":
        path.unlink()
    elif change == "nan":
        path.write_text(path.read_text().replace("e+03", "e+03 nan", 1))
    else:
        rows = np.loadtxt(path)
        rows[:, 1], rows[:, 3] = 0.97, 0.0
        np.savetxt(path, rows)
    with pytest.raises((CharacteriseError, MeasureError, spice.SimulationError)):
        char.measure_coupling(wire_env(), tmp_path, 0.45)


# timing trials
def test_timing_trials_follow_one_conditioning_cycle_each():
    trials = char.timing_trials([20e-12, 40e-12], 0.06)
    assert trials == [("level", pytest.approx(-0.225)), ("step", 20e-12),
                      ("level", pytest.approx(-0.225)), ("step", 40e-12)]
    assert [kind for kind, _ in trials[1::2]] == ["step", "step"]
    assert char.timing_trials([], 0.06) == []
