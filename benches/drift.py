# ============================================================================
# drift.py : threshold drift of the coupled comparator gates in traffic
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import drift, frontend, nodesets, pam4, slice_sizes, spice, thresholds   # noqa: E402
from rxlane import ladder_share as share                             # noqa: E402
from rxlane.measure import MeasureError                              # noqa: E402
from rxlane import cpu                                               # noqa: E402

SLICE = ROOT / "spice" / "adc_slice.sp"

# ----------------------------------------------------------------------------
# Timing and stimulus
# ----------------------------------------------------------------------------
# One slice on the ladder, its input through the VGA's output resistance a
# leg and the other three slices as capacitance, sees PAM4 at the held code:
# outer levels on the outer threshold referred to the input, the outer taps'
# span over the full-scale comparators' a. The
# deck starts at zero differential, and the symbols repeat with a period of
# PATTERN symbols, each level equally often on every slice, so the pattern's
# mean is zero and two adjacent windows of one period differ only by the
# slow charge on the gates.

UI           = pam4.UI
PERIOD       = 4 * UI
CLOCK_EDGE   = 20e-12
CLOCK_OHMS   = 50
FIRST_EDGE   = 400e-12     # 50 % point of the slice's first clock edge
DATA_EDGE    = 25e-12
LATCH_LOAD   = "1f"
PATTERN      = 512         # symbols a period, 64 ns
SEED         = 23
WARM         = 8e-9        # from the first symbol to the first window, while the taps settle
WINDOWS      = 2
WINDOWS_FLAG = "DRIFT_WINDOWS"   # more windows for a proof run; CI leaves it unset
MAX_STEP     = "5p"
RELTOL       = 1e-4        # traffic run only: at the default 1e-3 the gates' charge does not balance
AC_HZ        = 0.2e6       # near the high-pass corner, where a and tau are both well conditioned
LSB_AT_07    = thresholds.LSB_AT_07
OUTER        = ("km3", "kp3")


def lsb(vdd):
    return LSB_AT_07 * vdd / 0.7


def common_mode(vdd):
    """The VGA's output common mode, held to the ladder's vref: 1162.5 of 1750 ohm."""
    return vdd * 1162.5 / 1750


def gate_node(name, gate):
    return "xs.x%s.g%s" % (name, gate)


def offset_vector(name, gate, taps):
    return "v(%s,%s)" % (gate_node(name, gate), taps[name][gate])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def symbols(count, seed=SEED):
    """COUNT symbols, COUNT a multiple of 16: on each of the four slices'
    edges every level comes equally often, in an order drawn from SEED."""
    if count % 16:
        raise MeasureError("a pattern of %d symbols cannot hold every level equally on four slices"
                           % count)
    generator = np.random.default_rng(seed)
    out = np.empty(count, dtype=int)
    for phase in range(4):
        out[phase::4] = generator.permutation(np.repeat(np.arange(4), count // 16))
    return out


def traffic_points(outer, stop):
    """PWL of the differential input, outer levels at +-OUTER: zero until the
    first symbol, then the repeated pattern, each symbol centred on an edge of
    the 8 GBd clock."""
    start = FIRST_EDGE - UI / 2
    repeats = int(np.ceil((stop - start) / (PATTERN * UI))) + 1
    levels = pam4.level_volts(np.tile(symbols(PATTERN), repeats), 2 * outer)
    return pam4.pwl(levels, DATA_EDGE, start=start, initial=0.0)


def pwl_source(points, per_line=8):
    """A PWL source's value with times to 0.1 fs.

    pam4.pwl_source writes five significant digits, which round a time past
    100 ns to 10 ps and past 1 us to 100 ps, so the symbols' edges of a
    microsecond deck would move from pattern to pattern.
    """
    text = " ".join("%.10e %.7f" % (time, value) for time, value in points).split()
    folded = ["+ " + " ".join(text[index:index + per_line]) for index in range(0, len(text), per_line)]
    return "\n".join(["PWL("] + folded + ["+ )"])


def circuit(env, leg_ohms, points, other_load, starts=None):
    vdd = env["vdd"]
    common = common_mode(vdd)
    if not SLICE.is_file():
        raise MeasureError("%s is missing" % SLICE)
    lines = [spice.deck_head(env, "* drift: one slice in PAM4 traffic").rstrip("\n"),
             ".include %s" % SLICE,
             "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}",
             "Xlad r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 vref vdd_adc 0 ref_ladder"]

    lines.append("* clock")
    lines += ["Vck cks 0 pulse(0 %.4f %.4e %.4e %.4e %.4e %.4e)"
              % (vdd, FIRST_EDGE - CLOCK_EDGE / 2, CLOCK_EDGE, CLOCK_EDGE, PERIOD / 2 - CLOCK_EDGE, PERIOD),
              "Rck cks ck %d" % CLOCK_OHMS]

    lines.append("* input through the VGA's output resistance, the other slices as load")
    for name, node, sign, phase in (("p", "inp", 1, 0), ("n", "inn", -1, 180)):
        source = pwl_source([(t, common + sign * v / 2) for t, v in points])
        lines += ["Vs%s s%s 0 dc %.6f ac 0.5 %d %s" % (name, name, common, phase, source),
                  "Rs%s s%s %s %.3f" % (name, name, node, leg_ohms),
                  "Co%s %s 0 %s" % (name, node, slice_sizes.farads(other_load))]

    lines.append("* slice")
    outputs = " ".join("d%d" % bit for bit in range(1, 8))
    lines.append("Xs inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck %s vdd_adc vdd_clk 0 adc_slice"
                 % outputs)
    lines += ["Cl%d d%d 0 %s" % (bit, bit, LATCH_LOAD) for bit in range(1, 8)]
    if starts is None:
        lines += nodesets.lines(nodesets.ladder(vdd), nodesets.adc_slice(vdd, False, "xs"))
    else:
        lines += list(starts)
    return lines


def coupling_deck(env, leg_ohms, taps, other_load):
    """Operating point and a small-signal point of every judged gate."""
    lines = circuit(env, leg_ohms, [(0.0, 0.0), (1e-9, 0.0)], other_load)
    control = ["op"]
    rest = [offset_vector(name, gate, taps) for name in drift.JUDGED for gate in drift.GATES]
    control += ["let rest%d = %s" % (index, vector) for index, vector in enumerate(rest)]
    control.append("let span = v(r_p3) - v(r_m3)")
    control.append("wrdata rest.dat span %s" % " ".join("rest%d" % index for index in range(len(rest))))
    control += ["set width=1000", "print all > op_nodes.txt"]
    control.append("ac lin 1 %g %g" % (AC_HZ, AC_HZ))
    ratios = []
    for name in drift.JUDGED:
        for gate, node in (("p", "inp"), ("n", "inn")):
            ratios.append("v(%s)/v(%s)" % (gate_node(name, gate), node))
    control += ["let ratio%d = %s" % (index, ratio) for index, ratio in enumerate(ratios)]
    control.append("wrdata ratio.dat %s" % " ".join("real(ratio%d) imag(ratio%d)" % (index, index)
                                                   for index in range(len(ratios))))
    lines.append(spice.control(control))
    return "\n".join(lines) + "\n.end\n"


def traffic_deck(env, leg_ohms, taps, other_load, outer, stop, starts):
    """The traffic run at RELTOL, started from STARTS, the node sets of the
    coupling deck's operating point: at ff the tighter tolerance alone did
    not converge from the bias design's starts."""
    lines = circuit(env, leg_ohms, traffic_points(outer, stop), other_load, starts)
    lines.insert(1, ".option reltol=%g" % RELTOL)
    vectors = ["v(inp)", "v(inn)"] + [offset_vector(name, gate, taps)
                                for name in drift.JUDGED for gate in drift.GATES]
    # at the tighter tolerance steps near 1e-16 s occur, below wrdata's nine digits
    lines.append(spice.control(["set numdgt=14", "tran 1p %.5e 0 %s" % (stop, MAX_STEP),
                                "wrdata traffic.dat %s" % " ".join(vectors)]))
    return "\n".join(lines) + "\n.end\n", vectors


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure_coupling(env, folder, leg_ohms, taps, other_load):
    """({name: {gate: offset at the operating point}}, {name: {gate: (a, tau)}},
    the span of the outer taps)."""
    spice.run(coupling_deck(env, leg_ohms, taps, other_load), folder, "coupling")
    pairs = [(name, gate) for name in drift.JUDGED for gate in drift.GATES]
    rest_data = spice.read_wrdata(folder / "rest.dat",
                                  ["span"] + ["rest%d" % index for index in range(len(pairs))])
    span = float(rest_data["span"][0])
    if not span > 0:
        raise MeasureError("the outer taps span %g V" % span)
    names = []
    for index in range(len(pairs)):
        names += ["re%d" % index, "im%d" % index]
    ratio_data = spice.read_wrdata(folder / "ratio.dat", names)
    rest = {name: {} for name in drift.JUDGED}
    gates = {name: {} for name in drift.JUDGED}
    for index, (name, gate) in enumerate(pairs):
        rest[name][gate] = float(rest_data["rest%d" % index][0])
        ratio = complex(ratio_data["re%d" % index][0], ratio_data["im%d" % index][0])
        gates[name][gate] = drift.coupling(ratio, AC_HZ)
    return rest, gates, span


def window_count():
    text = os.environ.get(WINDOWS_FLAG)
    if text is None:
        return WINDOWS
    try:
        value = int(text)
    except ValueError:
        raise MeasureError("%s=%r is not a whole number" % (WINDOWS_FLAG, text))
    if not 2 <= value <= 200:
        raise MeasureError("%s=%r is not 2 to 200" % (WINDOWS_FLAG, text))
    return value


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    env = spice.signoff_env()
    netlist = Path(env["netlist"]).read_text()
    for cell in ("comparator", "clk_buf", "ref_ladder", "vga"):
        if not spice.has_subckt(netlist, cell):
            raise MeasureError("no %s subcircuit in %s" % (cell, env["netlist"]))
    folder = Path(env["dir"]) / "drift"
    vdd = env["vdd"]
    slice_text = SLICE.read_text(errors="replace")
    taps = drift.gate_taps(slice_text)
    other_load = slice_sizes.other_slices(slice_sizes.comparator_sizes(slice_text))
    leg_ohms = share.vga_leg_ohms(env, folder / "zout")
    rest, gates, span = measure_coupling(env, folder / "coupling", leg_ohms, taps, other_load)
    a_outer = float(np.mean([gates[name][gate][0] for name in OUTER for gate in drift.GATES]))
    outer = span / a_outer

    count = window_count()
    period = PATTERN * UI
    start = FIRST_EDGE - UI / 2 + WARM
    stop = start + count * period + 10e-12
    starts = frontend.nodesets(folder / "coupling" / "op_nodes.txt")
    deck, vectors = traffic_deck(env, leg_ohms, taps, other_load, outer, stop, starts)
    spice.run(deck, folder / "traffic", "traffic")
    data = spice.read_wrdata(folder / "traffic" / "traffic.dat", vectors)
    time = data["scale"]

    # rising edges of the slice's clock in the second window, for the phase means
    rising = FIRST_EDGE + PERIOD * np.arange(int(np.ceil((start + period - FIRST_EDGE) / PERIOD)),
                                             int(np.floor((start + 2 * period - FIRST_EDGE) / PERIOD)))

    print("vga_leg_ohms = %.2f" % leg_ohms)
    print("outer_level_mv = %.2f" % (outer * 1e3))
    print("outer_level_lsb = %.4f" % (outer / lsb(vdd)))
    print("pattern_symbols = %d" % PATTERN)
    print("windows = %d" % count)
    common = common_mode(vdd)
    inputs = {"p": data["v(inp)"] - common, "n": data["v(inn)"] - common}
    shifts = {}
    for name in drift.JUDGED:
        moved, early = {}, {}
        for gate in drift.GATES:
            a, tau = gates[name][gate]
            label = "%s_%s" % (name, gate)
            offset = data[offset_vector(name, gate, taps)]
            residue = offset - drift.high_pass(time, inputs[gate], a, tau, "input of %s" % label)
            means = drift.window_means(time, residue, start, period, count, "gate %s" % label)
            final, moved[gate] = drift.settling(means, start, period, tau, FIRST_EDGE)
            evaluation, reset = drift.phase_means(time, offset, rising, PERIOD / 2)
            print("a_%s = %.4f" % (label, a))
            print("tau_%s_ns = %.1f" % (label, tau * 1e9))
            print("gate_%s_rest_mv = %.3f" % (label, rest[name][gate] * 1e3))
            print("gate_%s_evaluation_mv = %.3f" % (label, (evaluation - rest[name][gate]) * 1e3))
            print("gate_%s_reset_mv = %.3f" % (label, (reset - rest[name][gate]) * 1e3))
            print("gate_%s_start_mean_mv = %.3f" % (label, (final - moved[gate] - rest[name][gate]) * 1e3))
            print("gate_%s_final_mean_mv = %.3f" % (label, (final - rest[name][gate]) * 1e3))
            print("gate_%s_move_mv = %.3f" % (label, moved[gate] * 1e3))
            if count > 2:
                _, early[gate] = drift.settling(means[:2], start, period, tau, FIRST_EDGE)
                print("gate_%s_move_two_windows_mv = %.3f" % (label, early[gate] * 1e3))
                print("window means of gate %s (mV): %s"
                      % (label, " ".join("%.4f" % (value * 1e3) for value in means)))
        a_mean = np.mean([gates[name][gate][0] for gate in drift.GATES])
        shifts[name] = drift.threshold_shift(moved, a_mean)
        print("drift_%s_mv = %.3f" % (name, shifts[name] * 1e3))
        if count > 2:
            print("drift_%s_two_windows_mv = %.3f" % (name, drift.threshold_shift(early, a_mean) * 1e3))
    worst_name, worst = drift.largest(shifts)
    print("threshold_drift_mv = %.3f" % (abs(worst) * 1e3))
    print("threshold_drift_signed_mv = %.3f" % (worst * 1e3))
    print("worst drift at comparator %s" % worst_name)


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        main()
    except (spice.SimulationError, MeasureError, slice_sizes.SizeError) as error:
        print("drift bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
