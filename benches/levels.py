#!/usr/bin/env python3
# ============================================================================
# levels.py : PAM4 level spacing at the ADC input at 800 mVppd
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import levels, pam4, spice
from rxlane.measure import MeasureError
from rxlane import cpu

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# Each level is held for 12 UI, and the pattern is the order-2 de Bruijn
# sequence, so that every level follows every level once in four. The tail
# of the previous symbol then scales all four levels alike and leaves their
# ratio alone. A lead-in symbol makes the sequence cyclic. The source idles
# at 0 V differential first, as a balanced pattern leaves the coupling
# capacitors. Codes 0 to 3 span -5.6 to -1.4 dB over the corners, so they
# hold every code that the loop can settle on at 800 mVppd (need -4.7 dB at
# ss to -1.9 dB at ff, the upper code of the bracketing pair held).

VPPD        = 0.800
LEAD        = [3]
SYMBOLS     = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3]
HOLD        = 12 * pam4.UI
WINDOW      = 4 * pam4.UI
IDLE        = 1e-9
EDGE        = 25e-12
CODES       = range(0, 4)
WORKERS     = 2
MAX_STEP    = "5p"
ADC_PARTS   = ["spice/adc_slice.sp", "spice/adc.sp", "spice/rx_afe.sp"]
LATCHES     = " ".join("d%d_%d" % (s, b) for s in range(4) for b in range(1, 8))
THERMOMETER = " ".join("t%d" % bit for bit in range(1, 16))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def leg_points(sign):
    """One leg's steps: IDLE at 0 V, then each symbol held HOLD with EDGE ramps."""
    volts = sign * pam4.level_volts(LEAD + SYMBOLS, 2 * VPPD) / 2
    return pam4.pwl(volts, EDGE, start=IDLE, ui=HOLD, initial=0.0)


def build_deck(env, stop, code):
    for name in ADC_PARTS + ["benches/parts/channel_ladder.sp"]:
        if not (ROOT / name).is_file():
            raise spice.SimulationError("%s is missing" % name)
    lines = [spice.deck_head(env, "* levels at %s, code %d" % (env["corner"], code)),
             ".include %s" % (ROOT / "benches/parts/channel_ladder.sp")]
    lines += [".include %s" % (ROOT / name) for name in ADC_PARTS]
    lines += ["Vfe vdd_fe 0 {vdd}", "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}"]
    lines += pam4.host_lines(lambda sign: pam4.pwl_source(leg_points(sign)))

    # clocks held low: the comparators stay in reset and load by their gates
    lines.append("Vck ck 0 0")
    lines += ["Vt%d t%d 0 %s" % (bit, bit, "{vdd}" if bit <= code else "0") for bit in range(1, 16)]
    lines.append("Xafe padp padn ck ck ck ck %s %s vdd_fe vdd_adc vdd_clk 0 rx_afe"
                 % (THERMOMETER, LATCHES))

    # Each code runs in a deck of its own with steps of at most 5 ps. With
    # 10 ps, and after an alter, the transient stopped near 0.1 ns at tt and
    # ff (timestep too small on the source's 150 fF node).
    lines.append(spice.control([spice.OP_SHUNT, "tran 0.5p %.4e 0 %s" % (stop, MAX_STEP),
                                "wrdata levels.dat v(xafe.adcp,xafe.adcn)"]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run_code(env, folder, stop, code):
    run = folder / ("code_%d" % code)
    spice.run(build_deck(env, stop, code), run, "levels")
    wave = spice.read_wrdata(run / "levels.dat", ["diff"])
    if wave["scale"][-1] < stop * 0.999:
        raise spice.SimulationError("code %d: transient ended at %g s of %g s"
                                    % (code, wave["scale"][-1], stop))
    start = IDLE + len(LEAD) * HOLD
    return levels.settled_levels(wave["scale"], wave["diff"], SYMBOLS, start, HOLD, WINDOW)


def main():
    env = spice.signoff_env()
    folder = Path(env["dir"]) / "levels"
    stop = IDLE + len(LEAD + SYMBOLS) * HOLD + 2 * pam4.UI
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {code: pool.submit(run_code, env, folder, stop, code) for code in CODES}
        found = {code: futures[code].result() for code in CODES}
    ratios = {code: levels.spacing_ratio(found[code]) for code in CODES}
    code, ratio = levels.worst(ratios)

    print("vppd_mv = %.0f" % (VPPD * 1e3))
    for other in CODES:
        print("rlm_code%d = %.4f" % (other, ratios[other]))
    print("worst_code = %d" % code)
    for index, value in enumerate(found[code]):
        print("level%d_mv = %.2f" % (index, value * 1e3))
    print("rlm_800 = %.4f" % ratio)
    return 0


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        print("levels: %s" % error, file=sys.stderr)
        sys.exit(1)
