#!/usr/bin/env python3
# ============================================================================
# afe_offset.py : CTLE and VGA offset at the ADC input
# ============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import mismatch, spice
from rxlane import nodesets as starts
from rxlane.frontend import log_value, nearest_code, nodesets, offset_figures
from rxlane import cpu
from rxlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

SEEDS       = range(1, 21)
WORKERS     = 4
CELLS       = ["rx_term", "bias", "ctle", "vga"]
SHARES      = ["ctle", "vga", "bias"]
SHARES_FLAG = "AFE_OFFSET_SHARES"   # 1 adds each cell's share; no row reads it
TARGET_DB   = 7.4         # VGA gain that 200 mVppd needs at the slow corner
CODES       = range(16)
ADC_PARTS   = [ROOT / "spice" / "adc_slice.sp", ROOT / "spice" / "adc.sp",
               ROOT / "spice" / "adc_single.sp"]
THERMOMETER = " ".join("t%d" % bit for bit in range(1, 16))
LATCHES     = " ".join("d%d_%d" % (s, b) for s in range(4) for b in range(1, 8))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def keep_cell(text, draws, cell):
    """TEXT with the delvtrand of every device outside CELL removed."""
    for draw in draws:
        if draw.subckt == cell:
            continue
        token = " delvtrand=%.6e" % draw.value
        if text.count(token) != 1:
            raise ValueError("draw of %s %s is not unique in the netlist" % (draw.subckt, draw.device))
        text = text.replace(token, "")
    return text


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def front_end(env, netlist, inputs):
    lines = ["* afe_offset at %s" % env["corner"],
             ".include %s" % env["header"],
             ".include %s" % netlist]
    lines += [".include %s" % part for part in ADC_PARTS]
    lines += ["Vfe vdd 0 {vdd}",
              "Xbias vbn_ctle vbn_vga vdd 0 bias",
              "Xterm %s vcm vdd 0 rx_term" % inputs,
              "Xctle %s ctlep ctlen vbn_ctle vdd 0 ctle" % inputs,
              "Xvga ctlep ctlen adcp adcn %s vbn_vga vref vdd 0 vga" % THERMOMETER]
    # clocks held low: the comparators stay in reset and load only by their gates
    lines += ["Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}",
              "Xadc adcp adcn 0 0 0 0 %s vref vdd_adc vdd_clk 0 adc_single" % LATCHES]
    return lines


def start_lines(vdd, code, pads):
    """Node sets from the bias design at CODE: the front end's, the VGA's
    loops and the comparators' in reset with their latch inputs low. From
    0 V plain Newton fails on these decks and gmin stepping passes the
    neutraliser dummies' internal nodes, whose source and drain are one
    net, through singular matrices."""
    return starts.lines(starts.lane_front(vdd, code, pads),
                        starts.adc(vdd, clock_high=False, latch_inputs=True))


def code_lines(code, vdd):
    return ["Vt%d t%d 0 %s" % (bit, bit, vdd if bit <= code else 0) for bit in range(1, 16)]


def gain_deck(env, netlist, code):
    """VGA gain at 100 MHz at CODE, from the CTLE outputs to the ADC input.

    One deck a code, each with its own code's starts: in one deck that
    altered the code between ac analyses, every code but the first began
    from the wrong gate-pole inverter states and fell back to gmin stepping.
    """
    lines = front_end(env, netlist, "padp padn")
    lines += ["Vsrc srcp srcn dc 0 ac 1", "Rsrcp srcp padp 50", "Rsrcn srcn padn 50"]
    lines += code_lines(code, env["vdd"])
    lines += start_lines(env["vdd"], code, ("padp", "padn", "vcm"))
    steps = [spice.OP_SHUNT, "ac lin 1 100e6 100e6",
             "let gain_code%d = db(v(adcp,adcn)/v(ctlep,ctlen))" % code,
             "print gain_code%d" % code]
    lines.append(spice.control(steps))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def gain_table(env, folder, netlist):
    """Gains of every code in dB, one deck a code on WORKERS threads."""
    def one(code):
        name = "gain_code%d" % code
        log = spice.run(gain_deck(env, netlist, code), folder / name, name)
        return log_value(log, name, name)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, CODES))


def offset_deck(env, netlist, code, initial=(), dump=False):
    """Offset at the ADC input at CODE; INITIAL holds .nodeset lines, and DUMP
    writes every node voltage to op_nodes.txt."""
    lines = front_end(env, netlist, "pad pad")
    lines += code_lines(code, env["vdd"])
    lines += list(initial) or start_lines(env["vdd"], code, ("pad", "vcm"))
    steps = [spice.OP_SHUNT, "op", "let offset = v(adcp,adcn)", "print offset"]
    if dump:
        steps += ["set width=1000", "print all > op_nodes.txt"]
    lines.append(spice.control(steps))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_offset(env, folder, name, text, code, initial=(), dump=False):
    netlist = folder / (name + ".net")
    netlist.write_text(text)
    log = spice.run(offset_deck(env, netlist, code, initial, dump), folder, name)
    return log_value(log, "offset", name)


def run_seed(env, folder, text, seed, code, initial, shares):
    """Offset of one draw, and with SHARES of each share with the other cells'
    draws removed."""
    folder.mkdir(parents=True, exist_ok=True)
    drawn, draws = mismatch.apply(text, seed, cells=CELLS)
    mismatch.write_record(folder / ("draws_%02d.txt" % seed), draws, seed)
    total = run_offset(env, folder, "seed_%02d" % seed, drawn, code, initial)
    if not shares:
        return total, {}
    return total, {cell: run_offset(env, folder, "seed_%02d_%s" % (seed, cell),
                                    keep_cell(drawn, draws, cell), code, initial)
                   for cell in SHARES}


def shares_wanted():
    text = os.environ.get(SHARES_FLAG, "0")
    if text not in ("0", "1"):
        raise ValueError("%s=%r is neither 0 nor 1" % (SHARES_FLAG, text))
    return text == "1"


def main():
    env = spice.signoff_env()
    with_shares = shares_wanted()
    folder = Path(env["dir"]) / "afe_offset"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(env["netlist"]).read_text()
    for cell in CELLS:
        if not spice.has_subckt(text, cell):
            raise spice.SimulationError("no %s subcircuit in %s" % (cell, env["netlist"]))
    for part in ADC_PARTS:
        if not part.is_file():
            raise spice.SimulationError("%s is missing: the VGA needs its real load" % part)

    # code from the gain table
    nominal = folder / "nominal.net"
    nominal.write_text(text)
    gains = gain_table(env, folder, nominal)
    code = nearest_code(gains, TARGET_DB)

    # draws
    # Plain Newton fails on this deck from a cold start and gmin stepping
    # costs about 1 s a draw, so each draw starts from the nominal point.
    systematic = run_offset(env, folder, "nominal_op", text, code, dump=True)
    initial = nodesets(folder / "op_nodes.txt")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_seed, env, folder / ("seed_%02d" % seed), text, seed, code,
                               initial, with_shares)
                   for seed in SEEDS]
        results = [future.result() for future in futures]
    totals = [total for total, _ in results]
    shares = {cell: [share[cell] for _, share in results] for cell in SHARES if with_shares}

    sigma, largest = offset_figures(totals)
    print("vga_code = %d" % code)
    print("vga_gain_db = %.3f" % gains[code])
    print("afe_offset_nominal_mv = %.3f" % (systematic * 1e3))
    print("afe_offset_sigma_mv = %.3f" % (sigma * 1e3))
    print("afe_offset_max_mv = %.3f" % (largest * 1e3))
    for cell in shares:
        print("afe_offset_%s_sigma_mv = %.3f" % (cell, offset_figures(shares[cell])[0] * 1e3))
    print("draws = %d" % len(totals))
    return 0


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        sys.exit(main())
    except (spice.SimulationError, mismatch.MismatchError, MeasureError, ValueError) as error:
        print("afe_offset: %s" % error, file=sys.stderr)
        sys.exit(1)
