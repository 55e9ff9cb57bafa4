#!/usr/bin/env python3
# ============================================================================
# gain_room.py : gain rooms and 800 mVppd level spacing through the chain
# ============================================================================

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from rxlane import levels, nodesets, pam4, room, spice
from rxlane.frontend import log_value
from rxlane.measure import MeasureError
from rxlane import cpu

ROOT = Path(__file__).resolve().parent.parent
CROSSED = ROOT / "crossed" / "crossed.toml"

# ----------------------------------------------------------------------------
# Rooms
# ----------------------------------------------------------------------------
# Each case is the code and input of one room. The source idles at 0 V
# differential before the first symbol, as in the lane, and the comparison
# takes one PRBS7 period after SETTLE symbols of settling.

CASES       = {"room_200": (15, 0.200, True), "room_120": (15, 0.120, False),
               "room_800": (0, 0.800, False)}
SETTLE      = 28        # checked against 40 in a run at ss
PERIOD      = 127
DELAYS      = range(0, 9)
EDGE        = 25e-12
MAX_STEP    = "5p"
WORKERS     = 3

# ----------------------------------------------------------------------------
# Level spacing
# ----------------------------------------------------------------------------
# At the run's own condition each level of 800 mVppd is held for HOLD_UI in
# the order-2 de Bruijn sequence, so that every level follows every level
# once in four and the tail of the previous symbol scales all four levels
# alike. A lead-in symbol makes the sequence cyclic, and IDLE_UI at 0 V come
# first. Code 0 holds its levels in the same transient, after the PRBS of
# room_800. The loop settles 800 mVppd on codes 0 to 3 over the corners.

LEVEL_VPPD  = CASES["room_800"][1]
LEVEL_CODES = range(0, 4)
LEAD        = [3]
SYMBOLS     = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3]
HOLD_UI     = 12        # the levels still move at the end of 12 UI
WINDOW      = 4 * pam4.UI
IDLE_UI     = 8

# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

ADC_PARTS   = ["spice/adc_slice.sp", "spice/adc.sp", "spice/adc_single.sp", "spice/rx_afe.sp"]
CHANNEL     = "benches/parts/channel_ladder.sp"
LATCHES     = " ".join("d%d_%d" % (s, b) for s in range(4) for b in range(1, 8))
THERMOMETER = " ".join("t%d" % bit for bit in range(1, 16))
TAPS        = ["v(xafe.xadc.r_p3)", "v(xafe.xadc.r_m3)"]
OUTPUTS     = {"ctle": ["v(xafe.ctlep)", "v(xafe.ctlen)"],
               "vga": ["v(xafe.adcp)", "v(xafe.adcn)"]}


# ----------------------------------------------------------------------------
# Node sets
# ----------------------------------------------------------------------------
# From 0 V, plain Newton fails at every corner and the operating point falls
# back to gmin stepping. Starts at the bias design's values let it converge
# first time: the front end's, the comparators' in reset with their latch
# inputs low, and at code 15 the VGA's loops and branches as well.

def node_sets(vdd, code):
    """Node set lines of the chain at supply VDD and VGA code CODE."""
    return nodesets.lines(nodesets.lane_front(vdd, code),
                          nodesets.adc(vdd, clock_high=False, latch_inputs=True),
                          prefix="xafe.")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def tail_probes(tails, block):
    return ["v(xafe.x%s.%s)" % (block, node) for node in tails[block]]


def probes(tails):
    return TAPS + OUTPUTS["ctle"] + OUTPUTS["vga"] + tail_probes(tails, "ctle") \
        + tail_probes(tails, "vga")


def build_deck(env, header, title, vdd, code, legs, stop, tails):
    for name in ADC_PARTS + [CHANNEL]:
        if not (ROOT / name).is_file():
            raise spice.SimulationError("%s is missing" % name)
    lines = ["* gain_room %s, code %d" % (title, code),
             ".include %s" % header,
             ".include %s" % env["netlist"],
             ".include %s" % (ROOT / CHANNEL)]
    lines += [".include %s" % (ROOT / name) for name in ADC_PARTS]
    lines += ["Vfe vdd_fe 0 {vdd}", "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}"]
    lines += pam4.host_lines(lambda sign: pam4.pwl_source(pam4.pwl(sign * legs, EDGE,
                                                                   initial=0.0)))

    # clocks held low: the comparators stay in reset and load by their gates
    lines.append("Vck ck 0 0")
    lines += ["Vt%d t%d 0 %s" % (bit, bit, "{vdd}" if bit <= code else "0") for bit in range(1, 16)]
    lines.append("Xafe padp padn ck ck ck ck %s %s vdd_fe vdd_adc vdd_clk 0 rx_afe"
                 % (THERMOMETER, LATCHES))
    lines += node_sets(vdd, code)

    # The operating point is read from the transient's first point, since a
    # separate op would solve it a second time. KLU takes about 15 % less CPU
    # than Sparse on this chain, on the same time points.
    lines.append(spice.control([spice.OP_SHUNT, "option klu",
                                "tran 0.5p %.4e 0 %s" % (stop, MAX_STEP),
                                "wrdata gain_room.dat v(xafe.adcp,xafe.adcn)",
                                "print " + " ".join("%s[0]" % probe for probe in probes(tails))]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(env, kept, condition, folder, title, code, legs, stop, tails):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "condition.spice"
    header.write_text(room.condition_header(kept, condition))
    deck = build_deck(env, header, title, condition["vdd"], code, legs, stop, tails)
    log = spice.run(deck, folder, "gain_room")
    wave = spice.read_wrdata(folder / "gain_room.dat", ["diff"])
    if wave["scale"][-1] < stop * 0.999:
        raise spice.SimulationError("%s: transient ended at %g s of %g s"
                                    % (title, wave["scale"][-1], stop))
    point = {probe: log_value(log, probe + "[0]", title) for probe in probes(tails)}
    return wave, point


def run_room(env, kept, condition, case, folder, symbols, tails):
    code, vppd, above = CASES[case]
    held = LEAD + SYMBOLS if case == "room_800" and condition["own"] else []
    legs = levels.source_levels(vppd, symbols, IDLE_UI if held else 0, held, HOLD_UI)
    stop = (legs.size + (2 if held else 0)) * pam4.UI
    title = "%s at %s" % (case, condition["name"])
    wave, point = simulate(env, kept, condition, folder / condition["name"] / case, title,
                           code, legs, stop, tails)
    level, eye, delay, theta = room.outer_level(wave["scale"], wave["diff"], symbols, SETTLE,
                                                PERIOD, DELAYS)
    threshold = room.outer_threshold(point[TAPS[0]], point[TAPS[1]])
    found = {"room": room.room_db(level, threshold, above), "level": level,
             "threshold": threshold, "eye": eye, "delay": delay, "point": point}
    if held:
        start = (symbols.size + IDLE_UI + len(LEAD) * HOLD_UI) * pam4.UI
        found["levels"] = levels.settled_levels(wave["scale"], wave["diff"], SYMBOLS, start,
                                                HOLD_UI * pam4.UI, WINDOW)
    return found


def run_levels(env, kept, condition, code, folder, tails):
    legs = levels.source_levels(LEVEL_VPPD, [], IDLE_UI, LEAD + SYMBOLS, HOLD_UI)
    title = "levels of code %d at %s" % (code, condition["name"])
    wave, _ = simulate(env, kept, condition, folder / condition["name"] / ("levels_%d" % code),
                       title, code, legs, (legs.size + 2) * pam4.UI, tails)
    start = (IDLE_UI + len(LEAD) * HOLD_UI) * pam4.UI
    return {"levels": levels.settled_levels(wave["scale"], wave["diff"], SYMBOLS, start,
                                            HOLD_UI * pam4.UI, WINDOW)}


def mean_of(point, names):
    return float(np.mean([point[name] for name in names]))


def print_levels(level_sets):
    ratios = {code: levels.spacing_ratio(level_sets[code]) for code in LEVEL_CODES}
    code, ratio = levels.worst(ratios)
    print("vppd_mv = %.0f" % (LEVEL_VPPD * 1e3))
    for other in LEVEL_CODES:
        print("rlm_code%d = %.4f" % (other, ratios[other]))
    print("worst_code = %d" % code)
    for index, value in enumerate(level_sets[code]):
        print("level%d_mv = %.2f" % (index, value * 1e3))
    print("rlm_800 = %.4f" % ratio)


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

    symbols = pam4.prbs7_symbols(SETTLE + PERIOD + max(DELAYS) + 2)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(condition["name"], case): pool.submit(run_room, env, kept, condition, case,
                                                          folder, symbols, tails)
                   for condition in runs for case in CASES}
        spacing = {code: pool.submit(run_levels, env, kept, runs[0], code, folder, tails)
                   for code in LEVEL_CODES[1:]}
        found = {key: future.result() for key, future in futures.items()}
        level_sets = {code: future.result()["levels"] for code, future in spacing.items()}
    own_name = runs[0]["name"]
    level_sets[LEVEL_CODES[0]] = found[(own_name, "room_800")]["levels"]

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
            print("%s_%s_delay_ui = %d" % (name, case, result["delay"]))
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
    print_levels(level_sets)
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
