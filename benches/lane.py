#!/usr/bin/env python3
# ============================================================================
# lane.py : PAM4 PRBS7 through channel and receive front end
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from rxlane import measure, pam4, spice

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Operating point of the run
# ----------------------------------------------------------------------------
# The VGA code and sampling phase are stated here until the logic finds them
# on the model. Phase is the 50 % point of ck0's rising edge after the start
# of the first symbol at the source. The source idles at its mean level before
# the first symbol, so the coupling capacitors hold no pattern offset.

VPPD        = 0.200
CODE        = {"tt": 14, "ss": 15, "ff": 15}
PHASE_PS    = {"tt": 35.0, "ss": 35.0, "ff": 35.0}
SETTLE      = 40          # symbols before the comparison starts
COMPARED    = 128
SPARE       = 12          # symbols of latency after the last compared one
EDGE        = 25e-12
CLOCK_EDGE  = 20e-12
INSERTION   = 60e-12      # clk_2g insertion delay assumed at the capture flops
LATCH_LOAD  = "1f"
MAX_STEP    = "1p"
DELAYS      = range(0, 9)
WIRE        = float(os.environ.get("LANE_WIRE_SCALE", "1"))
WIRE_VGA    = float(os.environ.get("LANE_VGA_WIRE_SCALE", "1"))

LATCHES = ["d%d_%d" % (slice_index, bit) for slice_index in range(4) for bit in range(1, 8)]


def source_lines(symbols, vdd):
    levels = pam4.level_volts(symbols, 2 * VPPD)
    lines = []
    for leg, sign in (("p", 1.0), ("n", -1.0)):
        points = pam4.pwl(sign * levels / 2, EDGE, initial=0.0)
        text = pam4.pwl_text(points).split()
        pairs = [" ".join(text[index:index + 8]) for index in range(0, len(text), 8)]
        lines.append("Vsrc%s src%s 0 PWL(" % (leg, leg))
        lines.extend("+ " + pair for pair in pairs)
        lines.append("+ )")
        lines.append("Rsrc%s src%s tx%s 50" % (leg, leg, leg))
        lines.append("Ctx%s tx%s 0 150f" % (leg, leg))
        lines.append("Cac%s tx%s ac%s 100n" % (leg, leg, leg))
    lines.append("Xchannel acp acn padp padn channel")
    return lines


def clock_lines(phase):
    lines = []
    for index in range(4):
        start = (phase + index * 125e-12 - CLOCK_EDGE / 2) % 500e-12
        lines.append("Vck%d cks%d 0 PULSE(0 {vdd} %.4e %.4e %.4e %.4e 500p)"
                     % (index, index, start, CLOCK_EDGE, CLOCK_EDGE, 250e-12 - CLOCK_EDGE))
        lines.append("Rck%d cks%d ck%d 50" % (index, index, index))
    return lines


def build_deck(env, symbols, code, phase, stop):
    thermometer = " ".join("t%d" % bit for bit in range(1, 16))
    latches = " ".join(LATCHES)
    lines = [spice.deck_head(env, "* lane at %s" % env["corner"]),
             ".include %s" % (ROOT / "benches/parts/channel.sp"),
             ".include %s" % (ROOT / "spice/adc_slice.sp"),
             ".include %s" % (ROOT / "spice/adc.sp"),
             ".include %s" % (ROOT / "spice/rx_afe.sp"),
             "Vfe vdd_fe 0 {vdd}", "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}"]
    lines += source_lines(symbols, env["vdd"])
    lines += clock_lines(phase)
    for bit in range(1, 16):
        lines.append("Vt%d t%d 0 %s" % (bit, bit, "{vdd}" if bit <= code else "0"))
    lines.append("Xafe padp padn ck0 ck1 ck2 ck3 %s %s vdd_fe vdd_adc vdd_clk 0 rx_afe "
                 "cw=%gf cwvga=%gf" % (thermometer, latches, 0.15 * WIRE, 0.15 * WIRE * WIRE_VGA))
    for latch in LATCHES:
        lines.append("Cl_%s %s 0 %s" % (latch, latch, LATCH_LOAD))
    vectors = ["v(xafe.adcp)", "v(xafe.adcn)"] + ["v(%s)" % latch for latch in LATCHES] \
        + ["i(vfe)", "i(vadc)", "i(vclk)"]
    lines.append(spice.control([
        "tran 0.5p %.4e 0 %s" % (stop, MAX_STEP),
        "wrdata lane.dat " + " ".join(vectors),
    ]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    env = spice.signoff_env()
    corner = env["corner"]
    if corner not in CODE:
        raise spice.SimulationError("no code stated for corner %s" % corner)
    code, phase = CODE[corner], PHASE_PS[corner] * 1e-12
    total = SETTLE + COMPARED + SPARE
    symbols = pam4.prbs7_symbols(total)
    periods = total // 4
    stop = phase + periods * 4 * pam4.UI + 2 * 4 * pam4.UI

    folder = Path(env["dir"]) / "lane"
    spice.run(build_deck(env, symbols, code, phase, stop), folder, "lane")
    names = ["adcp", "adcn"] + LATCHES + ["ife", "iadc", "iclk"]
    wave = spice.read_wrdata(folder / "lane.dat", names)
    time = wave["scale"]
    if time[-1] < stop * 0.999:
        raise spice.SimulationError("transient ended at %g s of %g s" % (time[-1], stop))

    # latches at the capture instants
    instants = measure.capture_instants(phase, periods, INSERTION)
    latches = np.stack([np.stack([measure.sample(time, wave["d%d_%d" % (s, b)], instants[:, s])
                                  for b in range(1, 8)], axis=1) for s in range(4)], axis=1)
    codes = measure.thermometer_codes(latches, env["vdd"] / 2)
    received = measure.symbols_from_codes(measure.interleave(codes))
    delay, errors = measure.align(received, symbols, SETTLE, COMPARED, DELAYS)

    # eye at the ADC input over the compared symbols
    diff = wave["adcp"] - wave["adcn"]
    first_sent = SETTLE - delay
    eye, eye_delay, theta, heights = measure.lane_eye(time, diff, symbols, first_sent, COMPARED,
                                                      0.0, DELAYS)

    instants = (first_sent + eye_delay + np.arange(COMPARED)) * pam4.UI + theta
    levels = measure.level_means(measure.sample(time, diff, instants, "levels"),
                                 symbols[first_sent:first_sent + COMPARED])

    # energy over the compared symbols
    start = phase + SETTLE * pam4.UI
    stop_energy = start + COMPARED * pam4.UI
    power = measure.mean_power(time, [(env["vdd"], -wave["ife"]), (env["vdd"], -wave["iadc"]),
                                      (env["vdd"], -wave["iclk"])], start, stop_energy)
    energy = measure.energy_per_bit(power, 2 / pam4.UI)

    print("vga_code = %d" % code)
    print("phase_ps = %.1f" % (phase * 1e12))
    print("vppd_mv = %.0f" % (VPPD * 1e3))
    print("latency_symbols = %d" % delay)
    print("symbols_checked = %d" % COMPARED)
    print("symbol_errors = %d" % errors)
    print("eye_mv = %.2f" % (eye * 1e3))
    for index, height in enumerate(heights):
        print("eye%d_mv = %.2f" % (index, height * 1e3))
    print("eye_centre_ps = %.1f" % ((eye_delay * pam4.UI + theta) * 1e12))
    for index, level in enumerate(levels):
        print("level%d_mv = %.2f" % (index, level * 1e3))
    print("power_mw = %.3f" % (power * 1e3))
    print("energy_pj_per_bit = %.4f" % (energy * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print("lane: %s" % error, file=sys.stderr)
        sys.exit(1)
