#!/usr/bin/env python3
# ============================================================================
# ctle_ac.py : CTLE gain, peaking, linearity and current
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import spice
from rxlane.frontend import log_value, response_figures, transfer_linearity
from rxlane import cpu

LOAD_CODE   = 8           # VGA code of the load, t1..t8 high
VGA_OUT_CAP = "110f"      # ADC input load on each VGA output
LEVEL       = 0.420       # differential peak at the pads for the linearity figures
SWEEP       = 1.2         # source sweep limit, open circuit, volts differential


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def load_lines(env):
    """The real VGA at a mid code, loaded as by the ADC."""
    if not spice.has_subckt(Path(env["netlist"]).read_text(errors="replace"), "vga"):
        raise spice.SimulationError("no vga subcircuit in %s: the CTLE needs its real load"
                                    % env["netlist"])
    thermometer = " ".join("t%d" % bit for bit in range(1, 16))
    lines = ["Xvga outp outn vgap vgan %s vbn_vga vref vdd_vga 0 vga" % thermometer,
             "Vvga vdd_vga 0 {vdd}",
             "Cvgap vgap 0 %s" % VGA_OUT_CAP,
             "Cvgan vgan 0 %s" % VGA_OUT_CAP,
             "Xref ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 vref vdd_vga 0 ref_ladder"]
    for bit in range(1, 16):
        lines.append("Vt%d t%d 0 %s" % (bit, bit, "{vdd}" if bit <= LOAD_CODE else "0"))
    return lines


def build_deck(env):
    lines = [spice.deck_head(env, "* ctle_ac at %s" % env["corner"]),
             "Vfe vdd 0 {vdd}",
             "Vctle vdd_ctle 0 {vdd}",
             "Xbias vbn_ctle vbn_vga vdd 0 bias",
             "Xterm padp padn vcm vdd 0 rx_term",
             "Xctle padp padn outp outn vbn_ctle vdd_ctle 0 ctle",
             "",
             "* floating 100 ohm differential source",
             "Vsrc srcp srcn dc 0 ac 1",
             "Rsrcp srcp padp 50",
             "Rsrcn srcn padn 50"]
    lines += load_lines(env)
    lines.append(spice.control([
        "op",
        "print v(outp) v(outn) i(vctle)",
        "ac dec 50 1e6 40e9",
        "let gain = db(v(outp,outn)/v(padp,padn))",
        "wrdata ctle_ac.dat gain",
        "dc vsrc %g %g 0.01" % (-SWEEP, SWEEP),
        "let vin = v(padp,padn)",
        "let vout = v(outp,outn)",
        "wrdata ctle_dc.dat vin vout",
    ]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    env = spice.signoff_env()
    folder = Path(env["dir"]) / "ctle_ac"
    log = spice.run(build_deck(env), folder, "ctle_ac")

    # operating point
    out_cm = (log_value(log, "v(outp)") + log_value(log, "v(outn)")) / 2
    current = -log_value(log, "i(vctle)")

    # ac response
    ac = spice.read_wrdata(folder / "ctle_ac.dat", ["gain"])
    response = response_figures(ac["scale"], ac["gain"])

    # dc transfer
    dc = spice.read_wrdata(folder / "ctle_dc.dat", ["vin", "vout"])
    linear = transfer_linearity(dc["vin"], dc["vout"], LEVEL)

    print("ctle_dc_gain_db = %.3f" % response["dc"])
    print("ctle_peak_gain_db = %.3f" % response["peak"])
    print("ctle_peak_ghz = %.3f" % (response["peak_freq"] / 1e9))
    print("ctle_peaking_db = %.3f" % (response["peak"] - response["dc"]))
    print("ctle_gain_4ghz_db = %.3f" % response["at_mark"])
    print("ctle_gain_4ghz_rel_db = %.3f" % response["mark_over_dc"])
    print("ctle_out_cm_v = %.4f" % out_cm)
    print("ctle_current_ma = %.4f" % (current * 1e3))
    print("ctle_thd_420mv_pct = %.3f" % (100 * linear["thd"]))
    print("ctle_compression_420mv_pct = %.3f" % (100 * linear["compression"]))
    return 0


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print("ctle_ac: %s" % error, file=sys.stderr)
        sys.exit(1)
