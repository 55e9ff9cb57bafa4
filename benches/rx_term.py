#!/usr/bin/env python3
# ============================================================================
# rx_term.py : termination bias, input resistance and power-up settling
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import pam4, spice
from rxlane.frontend import log_value, settle_time
from rxlane import cpu

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "parts" / "channel_ladder.sp"

RAMP        = 1e-6        # supply ramp, 0 to vdd
STOP        = 4e-3        # about 20 time constants of the coupling at the slow corner
MAX_STEP    = 2e-6
BAND        = 5e-3        # settled once within 5 mV of the final centre tap
END_MARGIN  = 0.5e-3      # the run must end this close to the final value


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(env):
    lines = [spice.deck_head(env, "* rx_term at %s" % env["corner"]),
             ".include %s" % CHANNEL,
             "",
             "* termination alone, steady supply",
             "Vdd vdd 0 {vdd}",
             "Xterm padp padn vcm vdd 0 rx_term",
             "Iin padn padp dc 0 ac 1",
             "",
             "* power-up through the host network",
             "Vramp vddr 0 PWL(0 0 %g {vdd})" % RAMP,
             "Xramp rpadp rpadn rvcm vddr 0 rx_term"]
    lines += pam4.host_lines(lambda sign: "0", pads="rpadp rpadn")
    lines.append(spice.control([
        "op",
        "print v(vcm)",
        "ac lin 1 100e6 100e6",
        "let zin = v(padp,padn)",
        "print real(zin) imag(zin)",
        "tran %g %g 0 %g" % (RAMP / 20, STOP, MAX_STEP),
        "wrdata rx_term_tran.dat v(rvcm)",
    ]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    env = spice.signoff_env()
    if not CHANNEL.is_file():
        raise spice.SimulationError("channel model %s is missing" % CHANNEL)
    folder = Path(env["dir"]) / "rx_term"
    log = spice.run(build_deck(env), folder, "rx_term")

    vcm = log_value(log, "v(vcm)")
    resistance = log_value(log, "real(zin)")

    # power-up settling
    wave = spice.read_wrdata(folder / "rx_term_tran.dat", ["vcm"])
    if wave["scale"][-1] < STOP * 0.999:
        raise spice.SimulationError("transient ended at %g s of %g s" % (wave["scale"][-1], STOP))
    if abs(wave["vcm"][-1] - vcm) > END_MARGIN:
        raise spice.SimulationError("centre tap ends %.2f mV from its final value"
                                    % (1e3 * abs(wave["vcm"][-1] - vcm)))
    settle = settle_time(wave["scale"], wave["vcm"], vcm, BAND)

    print("vcm_v = %.4f" % vcm)
    print("term_ohm = %.3f" % resistance)
    print("vcm_settle_us = %.2f" % (settle * 1e6))
    return 0


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print("rx_term: %s" % error, file=sys.stderr)
        sys.exit(1)
