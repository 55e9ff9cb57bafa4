#!/usr/bin/env python3
# ============================================================================
# lane2.py : two lanes on one ladder, aggressor active and quiet
# ============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import lane
from rxlane import characterise, coupling, measure, nodesets, pam4, rnm, spice
from rxlane import params as model_params
from rxlane import cpu

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Operating point of the run
# ----------------------------------------------------------------------------
# Lane a is the victim at the lane's 200 mVppd on the lane's PRBS7. Lane b is
# the aggressor at 800 mVppd on the same polynomial from another seed, whose
# symbols are the victim's 64 symbols on, half a PRBS7 period apart. Each lane
# gets the code and phase that the model finds on its own symbols, from one
# characterisation and one model build. Settling, compared and spare symbols
# are the lane bench's.

VICTIM_VPPD    = lane.VPPD
AGGRESSOR_VPPD = lane.VPPD_HIGH
AGGRESSOR_SEED = 0x7E
LANES          = ("a", "b")
TAPS           = ("r_m3", "r_m2", "r_m1", "r_0", "r_p1", "r_p2", "r_p3", "vref")
SUPPLIES       = ("vdd_fe", "vdd_adc", "vdd_clk")
THRESHOLDS     = (1, 2, 3)  # comparator k takes r_pk against r_mk
SETTLED_FROM   = 64        # compared symbols before the settled ripple's window
WORKERS        = 2


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def host_subckt(name, symbols, vppd):
    """One lane's host, coupling and channel in a subcircuit of its own,
    sending SYMBOLS, or holding both legs at 0 V when SYMBOLS is None."""
    if symbols is None:
        lines = pam4.host_lines(lambda sign: "0")
    else:
        lines = pam4.prbs_host_lines(symbols, vppd, lane.EDGE)
    return [".subckt %s padp padn" % name] + lines + [".ends %s" % name]


def clock_subckt(name, phase):
    """One lane's four phases through 50 ohm, or held at 0 V when PHASE is None."""
    if phase is None:
        lines = ["Vck%d cks%d 0 0" % (index, index) for index in range(4)] \
            + ["Rck%d cks%d ck%d 50" % (index, index, index) for index in range(4)]
    else:
        lines = lane.clock_lines(phase)
    return [".subckt %s ck0 ck1 ck2 ck3" % name] + lines + [".ends %s" % name]


def lane_ports(suffix):
    thermometer = " ".join("t%d_%s" % (bit, suffix) for bit in range(1, 16))
    latches = " ".join("%s_%s" % (latch, suffix) for latch in lane.LATCHES)
    return ("padp_{0} padn_{0} ck0_{0} ck1_{0} ck2_{0} ck3_{0} ".format(suffix)
            + thermometer + " " + latches)


# From 0 V the deck's operating point left plain Newton for gmin stepping at
# every corner. The bias design's starts for each lane at its own code, with
# every comparator in reset and its latch inputs low, converge first time. At
# tt and ff they reach gmin stepping's point within 3 uV on every written net;
# at ss gmin stepping left some latches set where these leave all of them
# balanced, as at tt and ff.

def node_sets(vdd, victim_code, aggressor_code):
    groups = [nodesets.ladder(vdd)]
    for suffix, code in zip(LANES, (victim_code, aggressor_code)):
        starts = nodesets.lane_front(vdd, code)
        starts.update(nodesets.converter(vdd, clock_high=False, instance="xadc",
                                         latch_inputs=True))
        groups.append({"x%s.%s" % (suffix, net): volts for net, volts in starts.items()})
    return nodesets.lines(*groups, prefix="xpair.")


def build_deck(env, victim, aggressor, stop):
    """The two-lane deck; VICTIM and AGGRESSOR are (symbols, vppd, code, phase),
    the aggressor's symbols and phase None when it is quiet."""
    lines = [spice.deck_head(env, "* two lanes at %s" % env["corner"]),
             ".include %s" % (ROOT / "benches/parts/channel_ladder.sp"),
             ".include %s" % (ROOT / "benches/parts/package.sp"),
             ".include %s" % (ROOT / "spice/adc_slice.sp"),
             ".include %s" % (ROOT / "spice/adc.sp"),
             ".include %s" % (ROOT / "spice/rx_lane.sp"),
             ".include %s" % (ROOT / "spice/supply_decap.sp"),
             ".include %s" % (ROOT / "spice/rx_pair.sp")]

    # board and package
    lines += ["Vfe board_fe 0 {vdd}", "Vadc board_adc 0 {vdd}", "Vclk board_clk 0 {vdd}",
              "Xpackage board_fe board_adc board_clk vdd_fe vdd_adc vdd_clk package"]

    # each lane's host, clocks and code
    for suffix, (symbols, vppd, code, phase) in zip(LANES, (victim, aggressor)):
        lines += host_subckt("host_%s" % suffix, symbols, vppd)
        lines += clock_subckt("clocks_%s" % suffix, phase)
        lines.append("Xhost_%s padp_%s padn_%s host_%s" % (suffix, suffix, suffix, suffix))
        lines.append("Xclocks_{0} ck0_{0} ck1_{0} ck2_{0} ck3_{0} clocks_{0}".format(suffix))
        for bit in range(1, 16):
            lines.append("Vt%d_%s t%d_%s 0 %s" % (bit, suffix, bit, suffix,
                                                   "{vdd}" if bit <= code else "0"))
        for latch in lane.LATCHES:
            lines.append("Cl_%s_%s %s_%s 0 %s" % (latch, suffix, latch, suffix, lane.LATCH_LOAD))

    lines.append("Xpair %s %s vdd_fe vdd_adc vdd_clk 0 rx_pair cw=%gf cwvga=%gf"
                 % (lane_ports("a"), lane_ports("b"), 0.15 * lane.WIRE,
                    0.15 * lane.WIRE * lane.WIRE_VGA))
    lines += node_sets(env["vdd"], victim[2], aggressor[2])
    lines.append(spice.control([
        "tran 0.5p %.4e 0 %s" % (stop, lane.MAX_STEP),
        "wrdata lane2.dat " + " ".join("v(%s)" % vector for vector in vectors()),
    ]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def vectors():
    """Nets written by the deck, in the order that column_names gives them."""
    nets = []
    for suffix in LANES:
        nets += ["xpair.x%s.adcp" % suffix, "xpair.x%s.adcn" % suffix]
        nets += ["%s_%s" % (latch, suffix) for latch in lane.LATCHES]
    return nets + ["xpair.%s" % tap for tap in TAPS] + list(SUPPLIES)


def column_names():
    names = []
    for suffix in LANES:
        names += ["adcp_%s" % suffix, "adcn_%s" % suffix]
        names += ["%s_%s" % (latch, suffix) for latch in lane.LATCHES]
    return names + list(TAPS) + list(SUPPLIES)


def lane_wave(wave, suffix):
    """One lane's columns under the names that the lane bench's functions read."""
    names = ["adcp", "adcn"] + lane.LATCHES
    return {name: wave["%s_%s" % (name, suffix)] for name in names}


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def received(time, wave, symbols, phase, vdd):
    """Latency and symbol errors of one lane, as the lane bench decodes them."""
    periods = -(-symbols.size // 4)
    instants = measure.capture_instants(phase, periods, lane.INSERTION)
    latches = np.stack([np.stack([measure.sample(time, wave["d%d_%d" % (s, b)], instants[:, s])
                                  for b in range(1, 8)], axis=1) for s in range(4)], axis=1)
    codes = measure.thermometer_codes(latches, vdd / 2)
    decoded = measure.symbols_from_codes(measure.interleave(codes))
    return measure.align(decoded, symbols, lane.SETTLE, lane.COMPARED, lane.DELAYS)


def victim_figures(time, wave, symbols, phase, t_sample, vdd):
    """Errors, latency and eyes of the victim in one run."""
    delay, errors = received(time, wave, symbols, phase, vdd)
    first_sent = lane.SETTLE - delay
    sampling = phase + t_sample + (lane.SETTLE + np.arange(lane.COMPARED)) * pam4.UI
    eyes = lane.eyes(time, wave["adcp"] - wave["adcn"], symbols, sampling, first_sent)
    return {"latency": delay, "errors": errors, "eyes": eyes}


def ripples(time, wave, start, stop):
    """Peak ripple of each tap and supply, and of each threshold's tap pair."""
    found = {net: coupling.peak_ripple(time, wave[net], start, stop, net)
             for net in TAPS + SUPPLIES}
    for k in THRESHOLDS:
        found["threshold%d" % k] = coupling.peak_ripple(
            time, wave["r_p%d" % k] - wave["r_m%d" % k], start, stop, "threshold %d" % k)
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def operating_point(model, folder, symbols, vppd):
    folder.mkdir(parents=True, exist_ok=True)
    code, phase_steps, _, _, chosen = lane.model_operating_point(model, vppd, folder, symbols)
    if not chosen.margin_met:
        print("lane2: FLAG at %.0f mVppd no instant keeps %.0f ps of margin either side on the "
              "model's eye; the widest, %.2f ps early and %.2f ps late, is used"
              % (vppd * 1e3, lane.MIN_MARGIN * 1e12, chosen.early * 1e12, chosen.late * 1e12),
              file=sys.stderr)
    return code, phase_steps * lane.STEP


def run_deck(env, folder, victim, aggressor, stop):
    spice.run(build_deck(env, victim, aggressor, stop), folder, "lane2")
    wave = spice.read_wrdata(folder / "lane2.dat", column_names())
    if wave["scale"][-1] < stop * 0.999:
        raise spice.SimulationError("transient ended at %g s of %g s" % (wave["scale"][-1], stop))
    return wave


def main():
    env = spice.signoff_env()
    if not lane.corner_listed(env):
        print("lane2: not run at %s, since LANE_CORNERS=%s holds the corners of this bench's "
              "rows" % (env["corner"], os.environ["LANE_CORNERS"]), file=sys.stderr)
        print("not_run_at_corner = 1")
        return
    folder = Path(env["dir"])
    count = lane.SETTLE + lane.COMPARED + lane.SPARE
    victim_symbols = pam4.prbs7_symbols(count)
    aggressor_symbols = pam4.prbs7_symbols(count, AGGRESSOR_SEED)
    model = lane.build_model(env, folder, victim_symbols)
    aggressor_file = folder / "aggressor_symbols.txt"
    aggressor_file.write_text("".join("%d\n" % symbol for symbol in aggressor_symbols))
    aggressor_model = dict(model, symbol_file=aggressor_file)

    # code and phase of each lane on the model
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        victim_run = pool.submit(operating_point, model, folder / "model_victim",
                                 victim_symbols, VICTIM_VPPD)
        aggressor_run = pool.submit(operating_point, aggressor_model, folder / "model_aggressor",
                                    aggressor_symbols, AGGRESSOR_VPPD)
        victim_code, victim_phase = victim_run.result()
        aggressor_code, aggressor_phase = aggressor_run.result()

    # both decks, the victim's symbols alike in each
    periods = -(-count // 4)
    stop = max(victim_phase, aggressor_phase) + (periods + 2) * 4 * pam4.UI
    victim = (victim_symbols, VICTIM_VPPD, victim_code, victim_phase)
    active = (aggressor_symbols, AGGRESSOR_VPPD, aggressor_code, aggressor_phase)
    quiet = (None, AGGRESSOR_VPPD, aggressor_code, None)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(run_deck, env, folder / name, victim, aggressor, stop)
                for name, aggressor in (("active", active), ("quiet", quiet))]
        active_wave, quiet_wave = [run.result() for run in runs]

    # victim in both runs, aggressor in the active one
    t_sample = model["t_sample"]
    found = {}
    for name, wave in (("active", active_wave), ("quiet", quiet_wave)):
        found[name] = victim_figures(wave["scale"], lane_wave(wave, "a"), victim_symbols,
                                     victim_phase, t_sample, env["vdd"])
    aggressor_latency, aggressor_errors = received(active_wave["scale"],
                                                   lane_wave(active_wave, "b"),
                                                   aggressor_symbols, aggressor_phase, env["vdd"])
    loss = coupling.eye_loss(found["quiet"]["eyes"]["sampling"],
                             found["active"]["eyes"]["sampling"])
    loss_best = coupling.eye_loss(found["quiet"]["eyes"]["best"], found["active"]["eyes"]["best"])

    # ripple over the victim's compared window, and over its settled half
    # The taps and vdd_adc are still settling from the start of the run, ringing
    # at the package's resonance, when the window opens. The victim's eyes have
    # forgotten it by then, so the last half of the window gives the ripple
    # that stays.
    start = victim_phase + lane.SETTLE * pam4.UI
    end = start + lane.COMPARED * pam4.UI
    settled = start + SETTLED_FROM * pam4.UI
    ripple = {"active": ripples(active_wave["scale"], active_wave, start, end),
              "active_settled": ripples(active_wave["scale"], active_wave, settled, end),
              "quiet_settled": ripples(quiet_wave["scale"], quiet_wave, settled, end)}
    worst_tap, worst_tap_ripple = measure.highest({tap: ripple["active"][tap] for tap in TAPS},
                                                   "tap ripple")
    worst_supply, worst_supply_ripple = measure.highest(
        {net: ripple["active"][net] for net in SUPPLIES}, "supply ripple")

    offset = (aggressor_phase - victim_phase) % (4 * pam4.UI)
    lines = [("lane2_victim_vppd_mv", "%.0f" % (VICTIM_VPPD * 1e3)),
             ("lane2_victim_vga_code", "%d" % victim_code),
             ("lane2_victim_phase_ps", "%.2f" % (victim_phase * 1e12)),
             ("lane2_aggressor_vppd_mv", "%.0f" % (AGGRESSOR_VPPD * 1e3)),
             ("lane2_aggressor_vga_code", "%d" % aggressor_code),
             ("lane2_aggressor_phase_ps", "%.2f" % (aggressor_phase * 1e12)),
             ("lane2_clock_offset_ps", "%.2f" % (offset * 1e12)),
             ("lane2_t_sample_ps", "%.2f" % (t_sample * 1e12))]
    for name, suffix in (("active", ""), ("quiet", "_quiet")):
        figures = found[name]
        eyes = figures["eyes"]
        lines += [("lane2_victim_errors" + suffix, "%d" % figures["errors"]),
                  ("lane2_victim_symbols" + suffix, "%d" % lane.COMPARED),
                  ("lane2_victim_latency%s_symbols" % suffix, "%d" % figures["latency"]),
                  ("lane2_eye%s_mv" % suffix, "%.2f" % (eyes["best"] * 1e3)),
                  ("lane2_eye_sampling%s_mv" % suffix, "%.2f" % (eyes["sampling"] * 1e3)),
                  ("lane2_margin_early%s_ps" % suffix, "%.2f" % (eyes["early"] * 1e12)),
                  ("lane2_margin_late%s_ps" % suffix, "%.2f" % (eyes["late"] * 1e12))]
    lines += [("lane2_eye_loss_mv", "%.2f" % (loss * 1e3)),
              ("lane2_eye_loss_best_mv", "%.2f" % (loss_best * 1e3))]
    for name, suffix in (("active", ""), ("active_settled", "_settled"),
                         ("quiet_settled", "_quiet_settled")):
        lines += [("lane2_ripple_%s%s_mv" % (net, suffix), "%.3f" % (value * 1e3))
                  for net, value in ripple[name].items()]
    lines += [("lane2_ripple_taps_mv", "%.3f" % (worst_tap_ripple * 1e3)),
              ("lane2_ripple_supplies_mv", "%.3f" % (worst_supply_ripple * 1e3)),
              ("lane2_aggressor_errors", "%d" % aggressor_errors),
              ("lane2_aggressor_symbols", "%d" % lane.COMPARED),
              ("lane2_aggressor_latency_symbols", "%d" % aggressor_latency)]
    for name, text in lines:
        print("%s = %s" % (name, text))
    print("lane2: ripple is the largest |v - mean| of a net over the victim's compared window "
          "(_settled: over its last %d symbols), the mean over time; worst tap %s, worst supply %s"
          % (lane.COMPARED - SETTLED_FROM, worst_tap, worst_supply), file=sys.stderr)


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rnm.ModelError,
            model_params.ParameterError, characterise.CharacteriseError) as error:
        print("lane2: %s" % error, file=sys.stderr)
        sys.exit(1)
