#!/usr/bin/env python3
# ============================================================================
# gain_room.py : gain rooms of codes 0 and 15 through the chain
# ============================================================================

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from rxlane import pam4, room, spice
from rxlane.frontend import log_value
from rxlane.measure import MeasureError
from rxlane import cpu

ROOT = Path(__file__).resolve().parent.parent
CROSSED = ROOT / "crossed" / "crossed.toml"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Each case is the code and input of one room. The source idles at 0 V
# differential before the first symbol, as in the lane, and the comparison
# takes one PRBS7 period after about 40 symbols of settling.

CASES       = {"room_200": (15, 0.200, True), "room_120": (15, 0.120, False),
               "room_800": (0, 0.800, False)}
SETTLE      = 40
PERIOD      = 127
DELAYS      = range(0, 9)
EDGE        = 25e-12
MAX_STEP    = "5p"
WORKERS     = 3
ADC_PARTS   = ["spice/adc_slice.sp", "spice/adc.sp", "spice/rx_afe.sp"]
CHANNEL     = "benches/parts/channel_ladder.sp"
LATCHES     = " ".join("d%d_%d" % (s, b) for s in range(4) for b in range(1, 8))
THERMOMETER = " ".join("t%d" % bit for bit in range(1, 16))
TAPS        = ["v(xafe.xadc.r_p3)", "v(xafe.xadc.r_m3)"]
OUTPUTS     = {"ctle": ["v(xafe.ctlep)", "v(xafe.ctlen)"],
               "vga": ["v(xafe.adcp)", "v(xafe.adcn)"]}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def tail_probes(tails, block):
    return ["v(xafe.x%s.%s)" % (block, node) for node in tails[block]]


def probes(tails):
    return TAPS + OUTPUTS["ctle"] + OUTPUTS["vga"] + tail_probes(tails, "ctle") \
        + tail_probes(tails, "vga")


def build_deck(env, header, condition, case, symbols, stop, tails):
    code, vppd, _ = CASES[case]
    for name in ADC_PARTS + [CHANNEL]:
        if not (ROOT / name).is_file():
            raise spice.SimulationError("%s is missing" % name)
    lines = ["* gain_room %s at %s, code %d" % (case, condition["name"], code),
             ".include %s" % header,
             ".include %s" % env["netlist"],
             ".include %s" % (ROOT / CHANNEL)]
    lines += [".include %s" % (ROOT / name) for name in ADC_PARTS]
    lines += ["Vfe vdd_fe 0 {vdd}", "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}"]
    lines += pam4.prbs_host_lines(symbols, vppd, EDGE)

    # clocks held low: the comparators stay in reset and load by their gates
    lines.append("Vck ck 0 0")
    lines += ["Vt%d t%d 0 %s" % (bit, bit, "{vdd}" if bit <= code else "0") for bit in range(1, 16)]
    lines.append("Xafe padp padn ck ck ck ck %s %s vdd_fe vdd_adc vdd_clk 0 rx_afe"
                 % (THERMOMETER, LATCHES))

    # steps of at most 5 ps, as in the levels bench
    lines.append(spice.control([spice.OP_SHUNT, "op", "print " + " ".join(probes(tails)),
                                "tran 0.5p %.4e 0 %s" % (stop, MAX_STEP),
                                "wrdata gain_room.dat v(xafe.adcp,xafe.adcn)"]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(env, kept, condition, case, folder, symbols, stop, tails):
    run = folder / condition["name"] / case
    run.mkdir(parents=True, exist_ok=True)
    header = run / "condition.spice"
    header.write_text(room.condition_header(kept, condition))
    log = spice.run(build_deck(env, header, condition, case, symbols, stop, tails), run,
                    "gain_room")
    wave = spice.read_wrdata(run / "gain_room.dat", ["diff"])
    if wave["scale"][-1] < stop * 0.999:
        raise spice.SimulationError("%s at %s: transient ended at %g s of %g s"
                                    % (case, condition["name"], wave["scale"][-1], stop))
    where = "%s at %s" % (case, condition["name"])
    point = {probe: log_value(log, probe, where) for probe in probes(tails)}
    level, eye, delay, theta = room.outer_level(wave["scale"], wave["diff"], symbols, SETTLE,
                                                PERIOD, DELAYS)
    threshold = room.outer_threshold(point[TAPS[0]], point[TAPS[1]])
    _, _, above = CASES[case]
    return {"room": room.room_db(level, threshold, above), "level": level,
            "threshold": threshold, "eye": eye, "point": point}


def mean_of(point, names):
    return float(np.mean([point[name] for name in names]))


def main():
    env = spice.signoff_env()
    process = os.environ.get("SIGNOFF_PROCESS", "")
    folder = Path(env["dir"]) / "gain_room"
    own = {name: env[name] for name in ("vdd", "temp", "rscale", "cscale")}
    kept = room.corner_header(Path(env["header"]).read_text(errors="replace"), process, own)
    netlist = Path(env["netlist"]).read_text(errors="replace")
    tails = {"ctle": room.pair_sources(netlist, "ctle"), "vga": room.pair_sources(netlist, "vga")}
    crossed = room.crossings(CROSSED)
    runs = room.conditions(env["corner"], process, own, crossed)

    total = SETTLE + PERIOD + max(DELAYS) + 2
    symbols = pam4.prbs7_symbols(total)
    stop = total * pam4.UI
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(condition["name"], case): pool.submit(run_case, env, kept, condition, case,
                                                          folder, symbols, stop, tails)
                   for condition in runs for case in CASES}
        found = {key: future.result() for key, future in futures.items()}

    # per condition
    for condition in runs:
        name = condition["name"]
        print("%s_vdd_v = %.4g" % (name, condition["vdd"]))
        print("%s_temp_c = %.4g" % (name, condition["temp"]))
        print("%s_rscale = %.4g" % (name, condition["rscale"]))
        print("%s_cscale = %.4g" % (name, condition["cscale"]))
        for case in CASES:
            result = found[(name, case)]
            print("%s_%s_db = %.3f" % (name, case, result["room"]))
            print("%s_%s_outer_mv = %.2f" % (name, case, result["level"] * 1e3))
            print("%s_%s_eye_mv = %.2f" % (name, case, result["eye"] * 1e3))
        print("%s_threshold_mv = %.2f" % (name, found[(name, "room_200")]["threshold"] * 1e3))
        point = found[(name, "room_200")]["point"]
        print("%s_ctle_out_cm_v = %.4f" % (name, mean_of(point, OUTPUTS["ctle"])))
        print("%s_ctle_tail_v = %.4f" % (name, mean_of(point, tail_probes(tails, "ctle"))))
        for code, case in ((15, "room_200"), (0, "room_800")):
            point = found[(name, case)]["point"]
            print("%s_code%d_vga_out_cm_v = %.4f" % (name, code, mean_of(point, OUTPUTS["vga"])))
            print("%s_code%d_vga_tail_v = %.4f" % (name, code,
                                                   mean_of(point, tail_probes(tails, "vga"))))

    # rows
    own_name = runs[0]["name"]
    others = [condition["name"] for condition in runs[1:]]
    for case in ("room_200", "room_800"):
        where, value = room.worst({condition["name"]: found[(condition["name"], case)]["room"]
                                   for condition in runs})
        print("%s_min_db = %.3f" % (case, value))
        print("worst %s at %s" % (case, where))
    # The 120 mVppd room binds at a locked corner's own conditions alone, so a
    # crossing run gives its own as the stretch figure.
    if own_name in crossed:
        spread = {own_name: found[(own_name, "room_120")]["room"]}
    else:
        print("room_120_db = %.3f" % found[(own_name, "room_120")]["room"])
        spread = {name: found[(name, "room_120")]["room"] for name in others}
    if spread:
        where, value = room.worst(spread)
        print("room_120_crossed_min_db = %.3f" % value)
        print("worst room_120 of the other conditions at %s" % where)
    print("conditions = %d" % len(runs))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("gain_room_cpu_s = %.0f" % (usage.ru_utime + usage.ru_stime))
    return 0


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        print("gain_room: %s" % error, file=sys.stderr)
        sys.exit(1)
