# ============================================================================
# characterise.py : block measurements on transistors for the model
# ============================================================================

import argparse
import os
import re
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import (ber, comparator_measure, drift_table, fit, mismatch, nodesets, pam4, params,
                    progress, slice_sizes, spice, thresholds, vga_measure)
from rxlane.frontend import log_value, offset_figures
from rxlane.frontend import nodesets as nodesets_from
from rxlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "parts" / "channel_ladder.sp"
SLICE = ROOT / "spice" / "adc_slice.sp"
ADC = ROOT / "spice" / "adc.sp"
ADC_SINGLE = ROOT / "spice" / "adc_single.sp"
CELLS = ["rx_term", "bias", "ctle", "vga", "comparator", "clk_buf", "ref_ladder"]

STEP        = fit.STEP
CODES       = 16
WORKERS     = 2
THERMOMETER = " ".join("t%d" % bit for bit in range(1, 16))
LATCHES     = " ".join("d%d_%d" % (s, b) for s in range(4) for b in range(1, 8))

# channel and CTLE sweep: uniform to 1/step for the channel's taps
GRID_HZ     = 100e6
GRID_POINTS = 1600
LOAD_CODE   = 8           # VGA code behind the CTLE in the channel and CTLE sweep
VGA_LOAD    = "110f"      # ADC input on each VGA output where the ADC is not placed
Z_AT_HZ     = 4e9         # VGA output impedance taken here as the slices' source

# VGA per code, with the real ADC
VGA_SWEEP   = "ac dec 12 30e6 160e9"
HP_SWEEP    = "ac dec 6 100 300e6"
HP_CODES    = (0, 8, 15)
FIT_ERROR   = 0.02        # rms relative error of a rational fit
TAP_TRIM    = 1e-3
CHAN_SUM_TRIM = 0.01
VGA_SUM_TRIM  = 5e-3      # a fit can leave a slow pole of tiny residue at one code
LIMITS      = {"chan_taps": 512, "ctle_taps": 128, "vga_taps": 64, "curve_points": 128}
WIRE_FF     = 0.15        # the cells' own wire load of a local net, before the env's scales

# large-signal curves
CURVE_POINTS = 41
PAD_SWEEP    = 1.2        # open-circuit source, V differential: +-0.6 V at the pads
PAD_RAMP     = 1.2        # open-circuit source peak of the VGA's transient ramps
RAMP_GAIN_DB = 8.0        # codes of more gain get a ramp cut by their excess, see ramp_scales
RAMP_START   = 0.3e-9     # rest before the ramp
RAMP_RISE    = 4e-9       # ramp up; then twice that down, and once back to rest
SEGMENT      = RAMP_START + 4 * RAMP_RISE
CURVE_SLOPE  = 0.05       # tolerated disagreement of the curve's slope with the taps
CURVE_REACH  = 3.0        # tables end at three times the measured span, see measure_curves

# front-end offset
OFFSET_SEEDS = range(1, 9)
OFFSET_CELLS = ["rx_term", "bias", "ctle", "vga"]

# slice
PERIOD        = 500e-12
CLOCK_EDGE    = 20e-12
FIRST_EDGE    = 400e-12
INPUT_EDGE    = 5e-12
LEVEL_LEAD    = 150e-12   # a trial's step from zero, before its edge
LEVEL_TAIL    = 10e-12    # back to zero this long after the falling edge
LATCH_LOAD    = "1f"
LSB_AT_07     = 0.06
STEP_LEVEL    = 0.030     # +-half an LSB around threshold 0 for the timing trials
STEP_TRIALS   = (20e-12, 40e-12, 60e-12, 80e-12)
VERIFY_V      = 0.5e-3
VERIFY_S      = 1e-12
ROUNDS        = 6
LATCH_SPLIT   = 0.1       # latch differential at which a trial pair is compared
DRAW_SEEDS    = tuple(range(1, 11))
DRAW_STAIR    = tuple(np.arange(-45, 46, 10) * 1e-3)   # 4.3 sigma of 10.4 mV either side
DRAW_VERIFY   = 1e-3      # an offset to 1 mV moves a sigma of 7 mV by under 1 %
COMPARATORS   = slice_sizes.COMPARATORS


RUNS = threading.Semaphore(WORKERS)
TIMES = {}
TIMES_LOCK = threading.Lock()
report = progress.reporter("characterise")


class CharacteriseError(RuntimeError):
    pass


def spice_run(deck, folder, name, part, step):
    """spice.run with at most WORKERS decks at once; the run's time is added to PART.

    STEP is reported as the deck starts.
    """
    with RUNS:
        report(step)
        start = time.time()
        log = spice.run(deck, folder, name)
        elapsed = time.time() - start
    with TIMES_LOCK:
        TIMES[part] = TIMES.get(part, 0.0) + elapsed
    return log


# ----------------------------------------------------------------------------
# Corner environment outside signoff
# ----------------------------------------------------------------------------

def corner_settings(corner):
    """Supply, temperature and scales of CORNER from the locked limits file."""
    limits = ROOT / "signoff" / "lane.limits.toml"
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    for entry in data.get("corner", []):
        if entry["name"] == corner:
            return entry
    raise CharacteriseError("no corner %s in %s" % (corner, limits))


def standalone_env(corner, folder):
    """The header and netlist that signoff writes for a command bench, built here.

    The header names the kit's model file of the process corner, the seed, the
    temperature and the corner parameters; the netlist holds the seven cells.
    """
    settings = corner_settings(corner)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is unset")
    process = settings["process"].upper()
    models = Path(root) / "asap7" / "models" / "ngspice" / ("7nm_%s.pm" % process)
    if not models.is_file():
        raise CharacteriseError("model file %s is missing" % models)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = ["* %s" % corner, ".include %s" % models, ".option seed=1",
             ".temp %g" % settings["temp"], ".param vdd=%g" % settings["vdd"]]
    lines += [".param %s=%s" % (name, value) for name, value in settings.get("params", {}).items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / ("%s.sp" % cell)).read_text() for cell in CELLS))
    scales = settings.get("params", {})
    return {"dir": str(folder), "header": str(header), "netlist": str(netlist), "corner": corner,
            "vdd": float(settings["vdd"]), "temp": float(settings["temp"]),
            "rscale": float(scales.get("rscale", 1.0)), "cscale": float(scales.get("cscale", 1.0)),
            "seed": "1"}


# ----------------------------------------------------------------------------
# Shared deck parts
# ----------------------------------------------------------------------------

def wire_scales(env):
    """Scale of every wire load and the VGA's own on top of it (env keys
    wire_scale and vga_wire_scale, both 1 when absent)."""
    scales = []
    for key in ("wire_scale", "vga_wire_scale"):
        value = env.get(key, 1.0)
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise CharacteriseError("%s %r is not a number" % (key, value))
        if not 0 < value < 100:
            raise CharacteriseError("%s %g is out of range" % (key, value))
        scales.append(value)
    return scales


def wire_load(env, vga=False):
    """Wire load of a local net as a SPICE value (the VGA's own with VGA)."""
    wire, wire_vga = wire_scales(env)
    return "%gf" % (WIRE_FF * wire * (wire_vga if vga else 1.0))


def wire(env, vga=False):
    """cw of a cell instance; nothing where the load is the cells' own default,
    so that decks at the default scales stay as they always were."""
    load = wire_load(env, vga)
    return "" if load == "%gf" % WIRE_FF else " cw=%s" % load


def code_sources(code):
    return ["Vt%d t%d 0 %s" % (bit, bit, "{vdd}" if bit <= code else "0") for bit in range(1, 16)]


def adc_load(env):
    for path in (SLICE, ADC, ADC_SINGLE):
        if not path.is_file():
            raise CharacteriseError("%s is missing: the VGA needs its real load" % path)
    return [".include %s" % SLICE, ".include %s" % ADC, ".include %s" % ADC_SINGLE,
            "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}", "Vck ck 0 0",
            "Xadc outp outn ck ck ck ck %s vref vdd_adc vdd_clk 0 adc_single%s" % (LATCHES, wire(env))]


def reference(env):
    """The ladder, for the VGA's output common-mode reference where no ADC is placed."""
    return ["Xref ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 vref vdd 0 ref_ladder" + wire(env)]


def starts(env, code, pads=("padp", "padn", "vcm"), ctle_out=("inp", "inn"), ladder="ref_%s",
           adc_clock=None):
    """.nodeset lines of the front end at VGA CODE, with the reference ladder
    or, given ADC_CLOCK (high or low), the whole ADC."""
    groups = [nodesets.front_end(env["vdd"], code, pads, ctle_out=ctle_out)]
    if adc_clock is None:
        groups.append(nodesets.ladder(env["vdd"], ladder))
    else:
        groups.append(nodesets.adc(env["vdd"], adc_clock))
    return nodesets.lines(*groups)


def front_end(env, netlist=None):
    return [spice.deck_head(env, "* characterise at %s" % env["corner"]).rstrip("\n")
            if netlist is None else
            "* characterise at %s\n.include %s\n.include %s"
            % (env["corner"], env["header"], netlist),
            "Vfe vdd 0 {vdd}",
            "Xbias vbn_ctle vbn_vga vdd 0 bias" + wire(env)]


# ----------------------------------------------------------------------------
# Channel and CTLE: ac from the source to the CTLE output
# ----------------------------------------------------------------------------

def chain_deck(env):
    if not CHANNEL.is_file():
        raise CharacteriseError("channel model %s is missing" % CHANNEL)
    lines = front_end(env) + [".include %s" % CHANNEL]
    lines += pam4.host_lines(lambda sign: "dc 0 ac %g" % (0.5 * sign))
    lines += ["Xterm padp padn vcm vdd 0 rx_term" + wire(env),
              "Xctle padp padn ctlep ctlen vbn_ctle vdd 0 ctle" + wire(env),
              "Xvga ctlep ctlen outp outn %s vbn_vga vref vdd 0 vga%s" % (THERMOMETER, wire(env, True)),
              "Cloadp outp 0 %s" % VGA_LOAD, "Cloadn outn 0 %s" % VGA_LOAD,
              "Iz outp outn dc 0 ac 0"] + reference(env)
    lines += code_sources(LOAD_CODE)
    lines += starts(env, LOAD_CODE, ctle_out=("ctlep", "ctlen"))
    lines.append(spice.control([
        "op",
        "let out_cm = (v(outp)+v(outn))/2",
        "print out_cm",
        "ac lin %d %g %g" % (GRID_POINTS, GRID_HZ, GRID_HZ * GRID_POINTS),
        "let chan = v(padp,padn)/v(srcp,srcn)",
        "let ctle = v(ctlep,ctlen)/v(padp,padn)",
        "wrdata chain.dat real(chan) imag(chan) real(ctle) imag(ctle)",
        "alter @vsrcp[acmag]=0", "alter @vsrcn[acmag]=0", "alter @iz[acmag]=1",
        "ac lin 3 1e9 %g" % (2 * Z_AT_HZ - 1e9),
        "let zout = v(outp,outn)",
        "wrdata zout.dat real(zout) imag(zout)"]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_chain(env, folder):
    log = spice_run(chain_deck(env), folder, "chain", "channel and ctle", "channel and CTLE")
    data = spice.read_wrdata(folder / "chain.dat", ["cr", "ci", "tr", "ti"])
    freq = data["scale"]
    channel = data["cr"] + 1j * data["ci"]
    ctle = data["tr"] + 1j * data["ti"]

    # The skin effect leaves a slow tail, so the channel is cut by its sum.
    chan_taps = fit.trim_taps(fit.sweep_taps(freq, channel, 800, what="channel"), TAP_TRIM,
                              CHAN_SUM_TRIM, "channel")

    # CTLE: rational fit on a log-spaced subset of the uniform sweep
    picks = np.unique(np.round(np.logspace(0, np.log10(freq.size), 150)).astype(int) - 1)
    ctle_fit = fit.fit_until(freq[picks], ctle[picks], FIT_ERROR, what="ctle")
    ctle_taps = fit.trim_taps(fit.rational_taps(ctle_fit, 400), TAP_TRIM, what="ctle")

    # VGA output impedance with the 110 fF loads taken off; Iz draws its
    # current out of outp, so the impedance is -v(outp,outn)
    zdata = spice.read_wrdata(folder / "zout.dat", ["zr", "zi"])
    total = -(np.interp(Z_AT_HZ, zdata["scale"], zdata["zr"])
              + 1j * np.interp(Z_AT_HZ, zdata["scale"], zdata["zi"]))
    admittance = 1 / total - 2j * np.pi * Z_AT_HZ * 110e-15 / 2
    leg_ohms = float(np.real(1 / admittance)) / 2
    if not 10 < leg_ohms < 5000:
        raise CharacteriseError("VGA output resistance %g ohm a leg is not credible" % leg_ohms)
    return {"chan_taps": chan_taps, "ctle_taps": ctle_taps, "ctle_fit": ctle_fit,
            "ctle_4ghz_db": float(20 * np.log10(np.abs(np.interp(4e9, freq, np.abs(ctle))))),
            "vga_leg_ohms": leg_ohms, "vga_out_cm": log_value(log, "out_cm", "chain")}


# ----------------------------------------------------------------------------
# VGA per code: ac with the real ADC, and the offset loop's corner
# ----------------------------------------------------------------------------

def vga_deck(env, code):
    lines = front_end(env)
    lines += ["Vsrc srcp srcn dc 0 ac 1",
              "Rsp srcp padp 50", "Rsn srcn padn 50",
              "Xterm padp padn vcm vdd 0 rx_term" + wire(env),
              "Xctle padp padn inp inn vbn_ctle vdd 0 ctle" + wire(env),
              "Xvga inp inn outp outn %s vbn_vga vref vdd 0 vga%s" % (THERMOMETER, wire(env, True))]
    lines += code_sources(code) + adc_load(env)
    lines += starts(env, code, adc_clock=False)
    return "\n".join(lines) + "\n"


def vga_control(code):
    # Without the shunt, the operating points after each code's alter fell
    # back to a transient operating point at ss_cold and ss_cold_low_rc,
    # nodesets and 1000 iterations notwithstanding; vga_ac runs with both.
    control = [spice.OP_SHUNT, spice.OP_ITERATIONS,
               VGA_SWEEP, "let gain = v(outp,outn)/v(inp,inn)",
               "wrdata vga_%02d.dat real(gain) imag(gain)" % code]
    if code in HP_CODES:
        control += [HP_SWEEP, "let gain = v(outp,outn)/v(inp,inn)",
                    "wrdata vga_hp_%02d.dat real(gain) imag(gain)" % code]
    return spice.control(control) + ".end\n"


def measure_vga(env, folder):
    # one deck a code, since the starts of the gate-pole inverters follow it
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda code: spice_run(vga_deck(env, code) + vga_control(code), folder,
                                             "vga_%02d" % code, "vga",
                                             "VGA code %d of %d" % (code, CODES - 1)),
                      range(CODES)))
    fits, taps, gains = [], [], []
    for code in range(CODES):
        data = spice.read_wrdata(folder / ("vga_%02d.dat" % code), ["hr", "hi"])
        response = data["hr"] + 1j * data["hi"]
        gains.append(vga_measure.gain_db(data["scale"], response, what="vga code %d" % code))
        model = fit.fit_until(data["scale"], response, FIT_ERROR, what="vga code %d" % code)
        fits.append(model)
        taps.append(fit.trim_taps(fit.rational_taps(model, 400), TAP_TRIM, VGA_SUM_TRIM,
                                  what="vga code %d" % code))
    length = max(tap.size for tap in taps)
    table = np.array([np.pad(tap, (0, length - tap.size)) for tap in taps])

    taus = {}
    for code in HP_CODES:
        data = spice.read_wrdata(folder / ("vga_hp_%02d.dat" % code), ["hr", "hi"])
        taus[code] = fit.highpass_time_constant(data["scale"], data["hr"] + 1j * data["hi"], 100e6,
                                                what="vga code %d high-pass" % code)
    return {"vga_taps": table, "vga_fits": fits, "vga_gain_db": np.array(gains), "hp_tau": taus}


# ----------------------------------------------------------------------------
# Large-signal curves: CTLE by dc sweep, VGA by transient ramps at every code
# ----------------------------------------------------------------------------

def ramp_scales(gain_db):
    """Each code's ramp as a fraction of PAD_RAMP: whole up to RAMP_GAIN_DB of
    gain, cut by the excess above it.

    The full ramp drives code 15 to about four times the VGA's output limit,
    and the curve's +-10 % around zero then reaches where the static curve
    of code 15 is expansive, with bins 0.1 V wide near zero (the note on the
    VGA's large-signal ramp). Cut this way, every code's linear output
    peaks near the same value, still about twice the output limit, and the
    table's bins near zero are as narrow at code 15 as at code 8.
    """
    gain_db = np.asarray(gain_db, dtype=float)
    if gain_db.shape != (CODES,) or not np.all(np.isfinite(gain_db)):
        raise CharacteriseError("ramp scales need %d finite VGA gains" % CODES)
    return np.minimum(1.0, 10 ** ((RAMP_GAIN_DB - gain_db) / 20))


def ramp_points(peak):
    """Source PWL of one leg (sign +1): RAMP_START at rest, RAMP_RISE up to
    PEAK of PAD_RAMP, twice that down to -PEAK, and RAMP_RISE back."""
    return [(0.0, 0.0), (RAMP_START, 0.0), (RAMP_START + RAMP_RISE, peak),
            (RAMP_START + 3 * RAMP_RISE, -peak), (RAMP_START + 4 * RAMP_RISE, 0.0)]


def curve_deck(env, code, peak, ctle_sweep=False):
    """One VGA code held from the operating point on, under one ramp.

    Each code runs in a deck of its own, from its own operating point, and
    the ramp rises over 4 ns: with 1 ns ramps the CTLE's peaking turned
    each corner of the ramp into a fast edge at the VGA's input, and the
    output then lagged its taps through zero at the highest codes (the note
    on the VGA's large-signal ramp).
    """
    wave = "dc 0 pwl(%s)" % " ".join("%.5e %.6f" % (t, v * PAD_RAMP)
                                     for t, v in ramp_points(peak))
    lines = front_end(env)
    lines += ["* floating source, so that the termination sets the common mode",
              "Vsrc srcp srcn %s" % wave,
              "Rsp srcp padp 50", "Rsn srcn padn 50",
              "Xterm padp padn vcm vdd 0 rx_term" + wire(env),
              "Xctle padp padn inp inn vbn_ctle vdd 0 ctle" + wire(env),
              "Xvga inp inn outp outn %s vbn_vga vref vdd 0 vga%s" % (THERMOMETER, wire(env, True)),
              "Cloadp outp 0 %s" % VGA_LOAD, "Cloadn outn 0 %s" % VGA_LOAD] + reference(env)
    lines += code_sources(code)
    lines += starts(env, code)
    control = []
    if ctle_sweep:
        control += ["dc vsrc %g %g 0.02" % (-PAD_SWEEP, PAD_SWEEP),
                    "let vin = v(padp,padn)", "let vout = v(inp,inn)",
                    "wrdata ctle_dc.dat vin vout"]
    control += ["tran 2p %.5e 0 5p" % SEGMENT,
                "let vin = v(inp,inn)", "let vout = v(outp,outn)",
                "linearize vin vout",
                "wrdata vga_tran_%02d.dat vin vout" % code]
    lines.append(spice.control(control))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_curves(env, folder, vga_taps, vga_gain_db):
    """CTLE and VGA curves; the VGA's linear output is its taps run over its own input.

    The taps of both blocks overshoot (the CTLE's add up to 1.9 in magnitude
    against 0.7), so the linear output of the model can pass the largest
    value that a real input reaches. Each table is therefore carried on to
    CURVE_REACH times its measured span along the slope of its last segment,
    where the block is already saturated. A VGA code whose ramp was cut
    (ramp_scales) is carried as far as its full ramp would have reached.
    """
    scales = ramp_scales(vga_gain_db)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda code: spice_run(curve_deck(env, code, scales[code],
                                                        ctle_sweep=code == 0),
                                             folder, "curves_%02d" % code, "curves",
                                             "VGA curve, code %d of %d" % (code, CODES - 1)),
                      range(CODES)))
    dc = spice.read_wrdata(folder / "ctle_dc.dat", ["vin", "vout"])
    vin, vout = dc["vin"], dc["vout"] - np.interp(0.0, dc["vin"], dc["vout"])
    slope = (np.interp(0.01, vin, vout) - np.interp(-0.01, vin, vout)) / 0.02
    ctle_in, ctle_out = fit.transfer_curve(slope * vin, vout, CURVE_POINTS - 2, what="ctle curve")
    ctle_in, ctle_out = fit.extend_curve(ctle_in, ctle_out, CURVE_REACH)

    curve_in, curve_out, slopes = [], [], []
    for code in range(CODES):
        tran = spice.read_wrdata(folder / ("vga_tran_%02d.dat" % code), ["vin", "vout"])
        time_axis = tran["scale"]
        grid = np.arange(0, time_axis[-1], STEP)
        vin = np.interp(grid, time_axis, tran["vin"])
        vout = np.interp(grid, time_axis, tran["vout"])
        linear = np.convolve(vin, vga_taps[code])[:grid.size]
        inside = (grid > RAMP_START) & (grid < SEGMENT - 0.05e-9)
        x, y = linear[inside], vout[inside] - np.interp(RAMP_START, grid, vout)
        span = min(-x.min(), x.max())
        centre, value = fit.transfer_curve(x, y, CURVE_POINTS - 2, (-span, span),
                                           what="vga curve code %d" % code)
        slope = fit.curve_slope(centre, value, 0.1 * span)
        if abs(slope - 1) > CURVE_SLOPE:
            raise CharacteriseError("VGA code %d: transient slope %.3f disagrees with its taps"
                                    % (code, slope))
        centre, value = fit.extend_curve(centre, value, CURVE_REACH / scales[code])
        curve_in.append(centre)
        curve_out.append(value)
        slopes.append(slope)
    return {"ctle_curve_in": ctle_in, "ctle_curve_out": ctle_out,
            "vga_curve_in": np.array(curve_in), "vga_curve_out": np.array(curve_out),
            "vga_curve_slopes": np.array(slopes), "ctle_dc_slope": slope}


# ----------------------------------------------------------------------------
# Front-end offset over fixed-seed draws
# ----------------------------------------------------------------------------

def offset_deck(env, netlist, loop_node_volts, code, initial=()):
    """Closed-loop offset at CODE from op, and the offset with the loop
    held open: the filter outputs are held at their nominal voltage through the
    operating point of a short transient, so the loop injects only the
    preamplifier's own imbalance.

    Without LOOP_NODE_VOLTS the deck is the undrawn one and writes its
    operating point to nominal_codeNN.txt. INITIAL holds .nodeset lines, the
    bias design's when empty.
    """
    lines = front_end(env, netlist)
    lines += ["Xterm pad pad vcm vdd 0 rx_term" + wire(env),
              "Xctle pad pad ctlep ctlen vbn_ctle vdd 0 ctle" + wire(env),
              "Xvga ctlep ctlen outp outn %s vbn_vga vref vdd 0 vga%s" % (THERMOMETER, wire(env, True))]
    lines += reference(env) + code_sources(code)
    if initial:
        lines += list(initial)
    else:
        lines += starts(env, code, pads=("pad", "vcm"), ctle_out=("ctlep", "ctlen"))
    if loop_node_volts is not None:
        lines.append(".ic v(xvga.lpp)=%.6f v(xvga.lpn)=%.6f" % (loop_node_volts, loop_node_volts))
    # An offset is microvolts between two 0.47 V outputs, and reltol's 1e-3
    # let a Newton solve from the bias design stop 15 uV from a 1e-6 one.
    control = ["option reltol=1e-5", "op", "let closed%d = v(outp,outn)" % code,
               "print closed%d" % code]
    if loop_node_volts is None:
        control += ["print v(xvga.lpp)", "set width=1000",
                    "print all > nominal_code%02d.txt" % code]
    else:
        control += ["tran 1p 2p", "let open%d = v(outp,outn)[0]" % code, "print open%d" % code]
    lines.append(spice.control(control))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_offsets(env, folder, vga_gain_db):
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(env["netlist"]).read_text()
    nominal = folder / "nominal.net"
    nominal.write_text(text)
    # A drawn preamplifier moves the offset loop's nodes by tens of millivolts,
    # and from the bias design plain Newton then failed on some seeds, so
    # every seed starts from the undrawn deck's solution at its code.
    initial = {}
    for code in (0, 15):
        name = "nominal_code%02d" % code
        log = spice_run(offset_deck(env, nominal, None, code), folder, name, "front-end offset",
                        "front-end offset, undrawn, code %d" % code)
        initial[code] = nodesets_from(folder / (name + ".txt"))
        if code == 0:
            loop_node = log_value(log, "v(xvga.lpp)", name)
    closed = {0: [], 15: []}
    inputs = []
    gain0, gain15 = 10 ** (vga_gain_db[0] / 20), 10 ** (vga_gain_db[15] / 20)
    for seed in OFFSET_SEEDS:
        drawn, draws = mismatch.apply(text, seed, cells=OFFSET_CELLS)
        name = "seed_%02d" % seed
        mismatch.write_record(folder / ("draws_%02d.txt" % seed), draws, seed)
        (folder / (name + ".net")).write_text(drawn)
        opened = {}
        for code in (0, 15):
            # one deck a code, since the starts of the gate-pole inverters follow it
            log = spice_run(offset_deck(env, folder / (name + ".net"), loop_node, code,
                                        initial[code]),
                            folder, "%s_code%02d" % (name, code), "front-end offset",
                            "front-end offset, seed %d of %d, code %d"
                            % (seed, len(OFFSET_SEEDS), code))
            closed[code].append(log_value(log, "closed%d" % code, name))
            opened[code] = log_value(log, "open%d" % code, name)
        # the code changes the output offset by the gain step times the
        # input-referred offset; the injection's own part does not change
        open0, open15 = opened[0], opened[15]
        inputs.append((open15 - open0) / (gain15 - gain0))
    return {"fe_offset_sigma_v": max(offset_figures(closed[code])[0] for code in (0, 15)),
            "fe_sigma_by_code": {code: offset_figures(closed[code])[0] for code in (0, 15)},
            "vga_offset_in_sigma_v": offset_figures(inputs)[0],
            "loop_node_v": loop_node}


# ----------------------------------------------------------------------------
# Slice: thresholds, sampling instant and output delay
# ----------------------------------------------------------------------------
# A trial is one clock period. Its input steps from zero 150 ps before its
# edge and returns to zero after the falling edge, or for a timing trial
# steps to -A there and on to +A at a set time. Each comparator's latch differential is read at a fixed time
# after the edge, when the larger of two trials' differentials reaches
# LATCH_SPLIT; before the latch saturates it is proportional to the input
# less the threshold, so a pair of trials on either side gives the threshold
# by interpolation. Trials just either side of the estimate then prove it.

def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def input_points(trials, common, lsb, first=0.0):
    """PWL points (time, differential) of a list of trials: ('level', v) or ('step', delay).

    The comparators' gates are coupled through Cc and rest at their taps
    through Rb, so the operating point stores the input of time zero on
    them. Every deck therefore starts at zero differential, and each trial
    steps from zero to its input LEVEL_LEAD before its edge and back to zero
    after the falling edge, so that no level is reached from another held
    level. FIRST (zero unless given) is kept only to refuse another start.
    """
    if first != 0.0:
        raise CharacteriseError("a deck starts at zero differential, not %g V" % first)
    points = [(0.0, 0.0)]
    for cycle, (kind, value) in enumerate(trials):
        start = edge_time(cycle) - LEVEL_LEAD
        end = edge_time(cycle) + PERIOD / 2 + LEVEL_TAIL
        if kind == "level":
            points += [(start, 0.0), (start + INPUT_EDGE, value),
                       (end, value), (end + INPUT_EDGE, 0.0)]
        elif kind == "step":
            switch = edge_time(cycle) + value - INPUT_EDGE / 2
            if switch < start + 2 * INPUT_EDGE:
                raise CharacteriseError("step trial at %g s is too early" % value)
            points += [(start, 0.0), (start + INPUT_EDGE, -STEP_LEVEL),
                       (switch, -STEP_LEVEL), (switch + INPUT_EDGE, STEP_LEVEL),
                       (end, STEP_LEVEL), (end + INPUT_EDGE, 0.0)]
        else:
            raise CharacteriseError("unknown trial %r" % kind)
    return points


def pwl_leg(points, common, sign):
    return "pwl(%s)" % " ".join("%.5e %.6f" % (t, common + sign * v / 2) for t, v in points)


def clock_line(vdd):
    return ("Vck ck_src 0 pulse(0 %.4f %.4e %.4e %.4e %.4e %.4e)"
            % (vdd, FIRST_EDGE - CLOCK_EDGE / 2, CLOCK_EDGE, CLOCK_EDGE, PERIOD / 2 - CLOCK_EDGE,
               PERIOD))


def slice_deck(env, trials, common, leg_ohms, lsb):
    """The nominal slice on the shared ladder, driven through the VGA's output resistance."""
    points = input_points(trials, common, lsb)
    lines = [spice.deck_head(env, "* slice trials at %s" % env["corner"]).rstrip("\n"),
             ".include %s" % SLICE,
             "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}", "Vlad vdd_lad 0 {vdd}",
             clock_line(env["vdd"]), "Rck ck_src ck 50",
             "Vsp sp 0 %s" % pwl_leg(points, common, 1),
             "Vsn sn 0 %s" % pwl_leg(points, common, -1),
             "Rsp sp inp %.3f" % leg_ohms, "Rsn sn inn %.3f" % leg_ohms,
             "Cop inp 0 %s" % other_slices(), "Con inn 0 %s" % other_slices(),
             "Xlad r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 vref vdd_lad 0 ref_ladder" + wire(env),
             "Xdut inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck d1 d2 d3 d4 d5 d6 d7 "
             "vdd_adc vdd_clk 0 adc_slice" + wire(env)]
    lines += ["Cl%d d%d 0 %s" % (j, j, LATCH_LOAD) for j in range(1, 8)]
    lines += nodesets.lines(nodesets.ladder(env["vdd"]),
                            nodesets.adc_slice(env["vdd"], clock_high=False, instance="xdut"))
    vectors = ["v(inp,inn)"] + ["v(d%d)" % j for j in range(1, 8)]
    vectors += ["v(xdut.x%s.%s)" % (name, side) for name in COMPARATORS
                for side in ("latl", "latr")]
    stop = edge_time(len(trials)) - 0.05 * PERIOD
    lines.append(spice.control(["tran 1p %.5e 0 5p" % stop,
                                "wrdata slice.dat %s" % " ".join(vectors)]))
    lines.append(".end")
    return "\n".join(lines) + "\n", vectors


def read_trials(folder, vectors, count, vdd, name="slice.dat"):
    data = spice.read_wrdata(folder / name, vectors)
    time_axis = data["scale"]
    if time_axis[-1] < edge_time(count - 1) + 0.9 * PERIOD:
        raise CharacteriseError("slice transient ended at %g s" % time_axis[-1])
    return data, time_axis


def decisions(time_axis, output, count, vdd):
    instants = [edge_time(cycle) + 0.9 * PERIOD for cycle in range(count)]
    return comparator_measure.levels_at(time_axis, output, instants, vdd)


def split_differential(time_axis, difference, first, second):
    """Latch differentials of cycles FIRST and SECOND at the instant after their
    edges when the larger of them first reaches LATCH_SPLIT."""
    offsets = np.arange(0, 0.45 * PERIOD, 0.25e-12)
    one = np.interp(edge_time(first) + offsets, time_axis, difference)
    two = np.interp(edge_time(second) + offsets, time_axis, difference)
    reached = np.nonzero(np.maximum(np.abs(one), np.abs(two)) >= LATCH_SPLIT)[0]
    if reached.size == 0:
        raise CharacteriseError("latch differential never reaches %g V" % LATCH_SPLIT)
    index = reached[0]
    if one[index] * two[index] >= 0:
        raise CharacteriseError("latch differentials of a bracketing pair share a sign")
    return one[index], two[index], offsets[index]


def latch_at(time_axis, difference, cycle, offset):
    return float(np.interp(edge_time(cycle) + offset, time_axis, difference))


def newton(levels, differentials, slope, bracket_now):
    """Threshold from two trials near it, kept inside the bracket.

    The slope of the latch differential against the input is taken from the
    two trials themselves where it has the sign of SLOPE (from the coarse
    pair), which holds better than the coarse slope this close to threshold.
    """
    local = (differentials[1] - differentials[0]) / (levels[1] - levels[0])
    if local * slope > 0:
        slope = local
    guess = float(np.mean([level - value / slope for level, value in zip(levels, differentials)]))
    low, high = bracket_now
    return guess if low < guess < high else (low + high) / 2


def interpolate_pair(x_one, x_two, d_one, d_two):
    return x_one + (x_two - x_one) * (0 - d_one) / (d_two - d_one)


def bracket(values, states, what):
    """Highest value decided 0 and lowest decided 1; the decisions must rise once with VALUES."""
    order = np.argsort(values)
    values, states = np.asarray(values)[order], np.asarray(states)[order]
    if np.any(np.diff(states) < 0) or states[0] != 0 or states[-1] != 1:
        raise CharacteriseError("%s: decisions %s do not rise once over the trials"
                                % (what, "".join(str(int(s)) for s in states)))
    first_one = int(np.argmax(states))
    return order[first_one - 1], order[first_one]


def output_delays(time_axis, output, cycles, vdd):
    """Clock-to-output delays of the cycles in which OUTPUT changes."""
    instants, _ = comparator_measure.crossings(time_axis, output, vdd / 2)
    delays = []
    for cycle in cycles:
        inside = instants[(instants > edge_time(cycle)) & (instants < edge_time(cycle) + PERIOD)]
        if inside.size > 1:
            raise CharacteriseError("output toggles twice in cycle %d" % cycle)
        if inside.size:
            delays.append(float(inside[0] - edge_time(cycle)))
    return delays


def measure_slice(env, folder, common, leg_ohms):
    vdd = env["vdd"]
    lsb = LSB_AT_07 * vdd / 0.7
    outputs = ["v(d%d)" % j for j in range(1, 8)]

    # coarse trials: every threshold between two levels half an LSB away, then
    # input steps at set delays after the edge around threshold 0
    levels = [(index - 3.5) * lsb for index in range(8)]
    trials = [("level", -3.75 * lsb)] + [("level", value) for value in levels]
    step_cycles = list(range(len(trials) + 1, len(trials) + 2 * len(STEP_TRIALS), 2))
    trials += timing_trials(STEP_TRIALS, lsb)
    deck, vectors = slice_deck(env, trials, common, leg_ohms, lsb)
    spice_run(deck, folder / "coarse", "slice", "slice", "slice, coarse trials")
    data, time_axis = read_trials(folder / "coarse", vectors, len(trials), vdd)
    states = np.array([decisions(time_axis, data[name], len(trials), vdd) for name in outputs])

    level_cycles = list(range(1, 9))
    estimates, brackets, slopes = [], [], []
    for index, name in enumerate(COMPARATORS):
        what = "comparator %s" % name
        low, high = bracket([levels[cycle - 1] for cycle in level_cycles],
                            states[index, level_cycles], what)
        difference = data["v(xdut.x%s.latl)" % name] - data["v(xdut.x%s.latr)" % name]
        d_low, d_high, offset = split_differential(time_axis, difference, level_cycles[low],
                                                   level_cycles[high])
        estimates.append(interpolate_pair(levels[low], levels[high], d_low, d_high))
        brackets.append((levels[low], levels[high]))
        slopes.append(((d_high - d_low) / (levels[high] - levels[low]), offset))

    # sampling instant: the instant after the edge at which the step crosses
    # threshold 0 at the ADC input, bracketed by the decisions
    crossing = step_crossings(time_axis, data["v(inp,inn)"], step_cycles)
    lag = float(np.mean(np.array(crossing) - np.array(STEP_TRIALS)))
    low, high = bracket(-np.array(crossing), states[3, step_cycles], "sampling instant")
    timing = (crossing[high], crossing[low])

    # clock-to-output at half an LSB of overdrive
    half_lsb = []
    for name in outputs:
        half_lsb += output_delays(time_axis, data[name], level_cycles + step_cycles, vdd)

    # Proof: trials either side of every threshold estimate, and steps that
    # split the sampling instant's bracket. The latch differential does not
    # track a step that lands inside the integration, so the instant is
    # bisected rather than interpolated.
    thresholds = list(estimates)
    settled = [False] * 7
    small = []
    for round_number in range(ROUNDS):
        proof = [("level", -3.75 * lsb)]
        tested = [index for index in range(7) if not settled[index]]
        for index in tested:
            proof += [("level", thresholds[index] - VERIFY_V),
                      ("level", thresholds[index] + VERIFY_V)]
        first_step = len(proof)
        delays = []
        if timing[1] - timing[0] > 2 * VERIFY_S:
            delays = list(np.linspace(timing[0], timing[1], 6)[1:-1] - lag)
            proof += timing_trials(delays, lsb)
        if len(proof) == 1:
            break
        deck, vectors = slice_deck(env, proof, common, leg_ohms, lsb)
        spice_run(deck, folder / "proof", "slice", "slice",
                  "slice, proof round %d" % (round_number + 1))
        data, time_axis = read_trials(folder / "proof", vectors, len(proof), vdd)
        states = np.array([decisions(time_axis, data[name], len(proof), vdd) for name in outputs])
        for position, index in enumerate(tested):
            below, above = states[index, 1 + 2 * position], states[index, 2 + 2 * position]
            if (below, above) == (0, 1):
                settled[index] = True
                small += output_delays(time_axis, data[outputs[index]],
                                       [1 + 2 * position, 2 + 2 * position], vdd)
                continue
            brackets[index] = narrow_failed(brackets[index], thresholds[index], below, above)
            slope, offset = slopes[index]
            difference = data["v(xdut.x%s.latl)" % COMPARATORS[index]] \
                - data["v(xdut.x%s.latr)" % COMPARATORS[index]]
            near = [latch_at(time_axis, difference, cycle, offset)
                    for cycle in (1 + 2 * position, 2 + 2 * position)]
            thresholds[index] = newton([thresholds[index] - VERIFY_V, thresholds[index] + VERIFY_V],
                                       near, slope, brackets[index])
            settled[index] = brackets[index][1] - brackets[index][0] <= 4 * VERIFY_V
        if delays:
            cycles = list(range(first_step + 1, first_step + 2 * len(delays), 2))
            crossing = step_crossings(time_axis, data["v(inp,inn)"], cycles)
            lag = float(np.mean(np.array(crossing) - np.array(delays)))
            timing = fit.narrow(timing[0], timing[1], crossing, states[3, cycles], rising=False,
                                what="sampling instant")
    if not all(settled) or timing[1] - timing[0] > 2 * VERIFY_S:
        raise CharacteriseError("slice trials not confirmed after %d rounds: thresholds %s, "
                                "brackets %s mV, sampling instant %.2f to %.2f ps"
                                % (ROUNDS, "".join(str(int(s)) for s in settled),
                                   ["%.2f..%.2f" % (a * 1e3, b * 1e3) for a, b in brackets],
                                   timing[0] * 1e12, timing[1] * 1e12))
    return {"thresholds": np.array(thresholds), "t_sample": sum(timing) / 2,
            "t_output": float(np.max(half_lsb)), "t_output_mean": float(np.mean(half_lsb)),
            "t_output_small": float(np.max(small)), "lsb": lsb}


def timing_trials(delays, lsb):
    """Step trials at DELAYS after the edge, each after a conditioning cycle at
    -3.75 LSB, so the step trial is the second of each pair.

    A decision leaves part of its kick on the coupled gates, which hold it
    through Rb for microseconds: at ss the threshold of comparator 0 sits
    about 1 mV higher after a decision of 1 than after a 0. A step that
    crosses near the sampling instant moves that integral by about 1 mV in
    0.8 ps, so steps that follow one another decide by their neighbours' and
    the bisection changes more than once. Each step trial therefore follows
    the same decisions, those of the deck's first trial.
    """
    trials = []
    for delay in delays:
        trials += [("level", -3.75 * lsb), ("step", delay)]
    return trials


def narrow_failed(bracket_now, estimate, below, above, step=VERIFY_V):
    """Bracket of a threshold whose proof failed: both trials above it (1, 1) or
    both below (0, 0). A proof of (1, 0) contradicts itself and fails.

    The previous trial's kickback on the ladder taps moves a threshold by up
    to about 1 mV, so a bracket of 2 mV is taken as settled at its middle.
    """
    low, high = bracket_now
    if (below, above) == (1, 1):
        return (low, min(high, estimate - step))
    if (below, above) == (0, 0):
        return (max(low, estimate + step), high)
    raise CharacteriseError("threshold trials at %.2f mV decide 1 below and 0 above"
                            % (estimate * 1e3))


def step_crossings(time_axis, differential, cycles):
    """Instant after each cycle's edge at which the step crosses zero upward."""
    instants, _ = comparator_measure.crossings(time_axis, differential, 0.0, "rise")
    found = []
    for cycle in cycles:
        inside = instants[(instants > edge_time(cycle) - 0.2 * PERIOD)
                          & (instants < edge_time(cycle) + 0.4 * PERIOD)]
        if inside.size != 1:
            raise CharacteriseError("step trial %d crosses zero %d times" % (cycle, inside.size))
        found.append(float(inside[0] - edge_time(cycle)))
    return found


# ----------------------------------------------------------------------------
# Comparator offset over fixed-seed draws
# ----------------------------------------------------------------------------
# A subcircuit instantiated twice shares its draws, so every drawn comparator
# is a renamed copy of the cell. Each comparator gets its own input through
# the VGA's output resistance, loaded as if it shared it with its slice, so
# all of a seed's comparators can be searched in one deck.

def cell_copy(netlist_text, cell, copy, defaults=None):
    """The subcircuit CELL of NETLIST_TEXT renamed COPY, so that a copy can take
    draws of its own (a subcircuit placed twice shares its draws). DEFAULTS
    replaces parameter defaults on its .subckt line, so that the draws see
    the sizes of the one instance that the copy stands for."""
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*\n?" % re.escape(cell), netlist_text,
                      re.M | re.S | re.I)
    if not match:
        raise CharacteriseError("no %s subcircuit in the netlist" % cell)
    text = re.sub(r"^(\.subckt\s+)%s\b" % re.escape(cell), r"\g<1>%s" % copy, match.group(0),
                  flags=re.M | re.I)
    text = re.sub(r"^(\.ends)\b.*$", r"\1 %s" % copy, text, flags=re.M | re.I)
    if defaults:
        lines = text.splitlines()
        end = 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        header = "\n".join(lines[:end])
        for key, value in defaults.items():
            header, count = re.subn(r"(\s%s\s*=\s*)\S+" % re.escape(key), r"\g<1>%s" % value,
                                    header, flags=re.I)
            if count != 1:
                raise CharacteriseError("%s has no single parameter %s" % (cell, key))
        text = "\n".join([header] + lines[end:])
    return text if text.endswith("\n") else text + "\n"


def comparator_texts(netlist_text, seed, sizes=None):
    """Names and text of one copy of the comparator for each of a slice's
    instances, with that instance's sizes (SIZES, from spice/adc_slice.sp when
    not given) as its defaults."""
    sizes = slice_sizes.comparator_sizes() if sizes is None else sizes
    names = ["comparator_s%d_%s" % (seed, name) for name in COMPARATORS]
    texts = [cell_copy(netlist_text, "comparator", copy,
                       {size: "%g" % sizes[name][size] for size in slice_sizes.SIZES})
             for name, copy in zip(COMPARATORS, names)]
    return names, "".join(texts)


def comparator_copies(netlist_text, seed, sizes=None):
    names, text = comparator_texts(netlist_text, seed, sizes)
    drawn, draws = mismatch.apply(text, seed, cells=names)
    return names, drawn, draws


def other_slices():
    """The other three slices' inputs on each VGA output, as a SPICE value."""
    return slice_sizes.farads(slice_sizes.other_slices(slice_sizes.comparator_sizes()))


def draw_deck(env, copies_path, groups, plans, common, leg_ohms, lsb, sizes=None):
    """PLANS[group][comparator] is a list of input differentials, one a cycle.
    Each comparator takes its instance's SIZES (from spice/adc_slice.sp when
    not given) and the rest of the ADC's input as a capacitor."""
    sizes = slice_sizes.comparator_sizes() if sizes is None else sizes
    refs = {"km3": ("r_m3", "r_p3"), "km2": ("r_m2", "r_p2"), "km1": ("r_m1", "r_p1"),
            "k0": ("r_0", "r_0"), "kp1": ("r_p1", "r_m1"), "kp2": ("r_p2", "r_m2"),
            "kp3": ("r_p3", "r_m3")}
    lines = [spice.deck_head(env, "* comparator draws at %s" % env["corner"]).rstrip("\n"),
             ".include %s" % copies_path,
             "Vadc vdd_adc 0 {vdd}", "Vclk vdd_clk 0 {vdd}", "Vlad vdd_lad 0 {vdd}",
             clock_line(env["vdd"]), "Rck ck_src ck 50",
             "Xlad r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 vref vdd_lad 0 ref_ladder" + wire(env)]
    vectors = []
    resting = [nodesets.ladder(env["vdd"])]
    for group, cells in enumerate(groups):
        resting.append(nodesets.clock_buffer(env["vdd"], False, "clk%d" % group, "xclk%d" % group))
        lines += ["Xclk%d ck clk%d vdd_clk 0 clk_buf%s" % (group, group, wire(env)),
                  "Cwclk%d clk%d 0 %s" % (group, group, wire_load(env))]
        for name, cell in zip(COMPARATORS, cells):
            tag = "%d_%s" % (group, name)
            shared = slice_sizes.farads(slice_sizes.shared_input(sizes, name))
            points = input_points([("level", value) for value in plans[group][name]], common, lsb,
                                  first=0.0)
            refp, refn = refs[name]
            lines += ["Vp%s sp%s 0 %s" % (tag, tag, pwl_leg(points, common, 1)),
                      "Vn%s sn%s 0 %s" % (tag, tag, pwl_leg(points, common, -1)),
                      "Rp%s sp%s inp%s %.3f" % (tag, tag, tag, leg_ohms),
                      "Rn%s sn%s inn%s %.3f" % (tag, tag, tag, leg_ohms),
                      "Cp%s inp%s 0 %s" % (tag, tag, shared),
                      "Cn%s inn%s 0 %s" % (tag, tag, shared),
                      "Xc%s inp%s inn%s %s %s clk%d out%s outn%s vdd_adc 0 %s%s %s"
                      % (tag, tag, tag, refp, refn, group, tag, tag, cell, wire(env),
                         slice_sizes.parameters(sizes[name])),
                      "Cl%s out%s 0 %s" % (tag, tag, LATCH_LOAD),
                      "Cw%s outn%s 0 %s" % (tag, tag, wire_load(env))]
            vectors += ["v(out%s)" % tag, "v(xc%s.latl)" % tag, "v(xc%s.latr)" % tag]
            resting.append(nodesets.comparator_reset(env["vdd"], "xc%s" % tag,
                                                     ("out%s" % tag, "outn%s" % tag)))
    lines += nodesets.lines(*resting)
    count = len(next(iter(plans[0].values())))
    stop = edge_time(count) - 0.05 * PERIOD
    lines.append(spice.control(["tran 1p %.5e 0 5p" % stop,
                                "wrdata draws.dat %s" % " ".join(vectors)]))
    lines.append(".end")
    return "\n".join(lines) + "\n", vectors


def stair_estimate(time_axis, difference, levels, cycles, low, high):
    """Threshold between stair levels LOW and HIGH, and (slope, read offset).

    A level within a fraction of a millivolt of the threshold barely splits
    its latch by the time the other level's latch is read, and may still
    show the other sign there. The pair is then widened by one level on
    either side, and the estimate kept inside the decisions' bracket.
    """
    last = len(levels) - 1
    for first, second in ((low, high), (low - 1, high), (low, high + 1), (low - 1, high + 1)):
        if first < 0 or second > last:
            continue
        try:
            d_first, d_second, offset = split_differential(time_axis, difference,
                                                           cycles[first], cycles[second])
        except CharacteriseError:
            continue
        guess = interpolate_pair(levels[first], levels[second], d_first, d_second)
        slope = (d_second - d_first) / (levels[second] - levels[first])
        return float(np.clip(guess, levels[low], levels[high])), (slope, offset)
    raise CharacteriseError("no stair pair around %.1f mV splits the latch"
                            % ((levels[low] + levels[high]) / 2 * 1e3))


def search_thresholds(env, folder, cells, copies_path, common, leg_ohms, centres, lsb, sizes):
    """Thresholds {name: volts} of one set of comparators CELLS, one deck.

    A stair of held levels around each nominal threshold brackets it, the
    latch differentials of the bracketing pair place it, and trials
    DRAW_VERIFY either side prove it, as in the slice trials.
    """
    vdd = env["vdd"]
    groups = [cells]
    stair = [[centres[index] + step for step in DRAW_STAIR] for index in range(len(COMPARATORS))]
    plans = [{name: [0.0] + stair[index] for index, name in enumerate(COMPARATORS)}]
    deck, vectors = draw_deck(env, copies_path, groups, plans, common, leg_ohms, lsb, sizes)
    label = folder.name.replace("_", " ")
    spice_run(deck, folder / "coarse", "draws", "comparator draws",
              "comparator draws, %s, coarse stair" % label)
    count = 1 + len(DRAW_STAIR)
    data, time_axis = read_trials(folder / "coarse", vectors, count, vdd, "draws.dat")
    cycles = list(range(1, count))
    estimate, brackets, slopes = {}, {}, {}
    for index, name in enumerate(COMPARATORS):
        tag = "0_%s" % name
        states = decisions(time_axis, data["v(out%s)" % tag], count, vdd)
        low, high = bracket(stair[index], states[cycles],
                            "comparator %s of %s" % (name, folder.name))
        difference = data["v(xc%s.latl)" % tag] - data["v(xc%s.latr)" % tag]
        brackets[name] = (stair[index][low], stair[index][high])
        estimate[name], slopes[name] = stair_estimate(time_axis, difference, stair[index],
                                                      cycles, low, high)

    done = set()
    for round_number in range(ROUNDS):
        plans = [{name: [0.0, estimate[name] - DRAW_VERIFY, estimate[name] + DRAW_VERIFY]
                  for name in COMPARATORS}]
        deck, vectors = draw_deck(env, copies_path, groups, plans, common, leg_ohms, lsb, sizes)
        proof = folder / ("proof%d" % round_number)
        spice_run(deck, proof, "draws", "comparator draws",
                  "comparator draws, %s, proof round %d" % (label, round_number + 1))
        data, time_axis = read_trials(proof, vectors, 3, vdd, "draws.dat")
        for name in COMPARATORS:
            if name in done:
                continue
            states = decisions(time_axis, data["v(out0_%s)" % name], 3, vdd)
            if (states[1], states[2]) == (0, 1):
                done.add(name)
                continue
            brackets[name] = narrow_failed(brackets[name], estimate[name], states[1], states[2],
                                           DRAW_VERIFY)
            slope, offset = slopes[name]
            difference = data["v(xc0_%s.latl)" % name] - data["v(xc0_%s.latr)" % name]
            near = [latch_at(time_axis, difference, cycle, offset) for cycle in (1, 2)]
            estimate[name] = newton([estimate[name] - DRAW_VERIFY, estimate[name] + DRAW_VERIFY],
                                    near, slope, brackets[name])
            if brackets[name][1] - brackets[name][0] <= 4 * DRAW_VERIFY:
                done.add(name)
        if len(done) == len(COMPARATORS):
            break
    else:
        raise CharacteriseError("comparator draws of %s not confirmed after %d rounds: %s"
                                % (folder.name, ROUNDS,
                                   ", ".join(name for name in COMPARATORS if name not in done)))
    return estimate


def measure_draws(env, folder, common, leg_ohms, centres, lsb):
    """Each comparator's threshold for every seed of DRAW_SEEDS, and each
    comparator's sigma about its own mean over them.

    The seeds are the ENOB bench's, and each copy is drawn as that bench
    draws it, so a seed gives the same devices in both. The model's own
    offsets and the BER estimate both take these sigmas.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(env["netlist"]).read_text()
    sizes = slice_sizes.comparator_sizes()
    decks, paths = {}, {}
    for seed in DRAW_SEEDS:
        names, drawn, draws = comparator_copies(text, seed, sizes)
        mismatch.write_record(folder / ("draws_%02d.txt" % seed), draws, seed)
        name = "seed_%02d" % seed
        paths[name] = folder / ("copies_%02d.net" % seed)
        paths[name].write_text(drawn)
        decks[name] = names

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(search_thresholds, env, folder / name, cells, paths[name],
                                     common, leg_ohms, centres, lsb, sizes)
                   for name, cells in decks.items()}
        found = {name: future.result() for name, future in futures.items()}

    placed = np.array([[found["seed_%02d" % seed][name] for name in COMPARATORS]
                       for seed in DRAW_SEEDS])
    rows = ["# seed " + " ".join("%s_mv" % name for name in COMPARATORS)]
    rows += ["%d " % seed + " ".join("%.3f" % (1e3 * value) for value in row)
             for seed, row in zip(DRAW_SEEDS, placed)]
    (folder / "thresholds.txt").write_text("\n".join(rows) + "\n")
    sigmas = ber.comparator_sigmas(placed, COMPARATORS, COMPARATORS)
    return {"draw_thresholds": placed, "threshold_sigma_v": sigmas,
            "slice_offset_sigma_v": np.array([sigmas[name] for name in COMPARATORS])}


# ----------------------------------------------------------------------------
# Input coupling of a decision comparator
# ----------------------------------------------------------------------------
# The gate's gain from the ADC input is a high-pass, a jwT / (1 + jwT) with
# a = Cc / (Cc + Cgate) and T = Rb (Cc + Cgate). The comparator is held in
# reset, because it samples as its tail turns on. Held in evaluation at zero
# differential its latch sits at its metastable point, where the operating
# point needs gmin stepping and met a singular matrix on the cell with full
# neutralisers; on the first cut it gave a lower a and a corner 3 to 6 %
# lower than reset's at every corner.

COUPLING_NAME   = "k0"
COUPLING_SWEEP  = (1e3, 1e9, 20)                         # Hz from, to, points a decade
COUPLING_STATES = (("reset", 0.0),)                      # clock as a fraction of vdd


def coupling_deck(env, common, sizes=None):
    """One decision comparator driven from ideal ADC inputs, its gates' ac gain."""
    sizes = slice_sizes.comparator_sizes() if sizes is None else sizes
    start, stop, points = COUPLING_SWEEP
    lines = [spice.deck_head(env, "* input coupling at %s" % env["corner"]).rstrip("\n"),
             "Vadc vdd_adc 0 {vdd}", "Vlad vdd_lad 0 {vdd}", "Vck clk 0 dc 0",
             "Vsp inp 0 dc %.6f ac 0.5" % common,
             "Vsn inn 0 dc %.6f ac 0.5 180" % common,
             "Xlad r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 vref vdd_lad 0 ref_ladder" + wire(env),
             "Xc inp inn r_0 r_0 clk outp outn vdd_adc 0 comparator%s %s"
             % (wire(env), slice_sizes.parameters(sizes[COUPLING_NAME])),
             "Clp outp 0 %s" % LATCH_LOAD, "Cln outn 0 %s" % LATCH_LOAD]
    lines += nodesets.lines(nodesets.ladder(env["vdd"]),
                            nodesets.comparator_reset(env["vdd"], "xc", ("outp", "outn")))
    control = []
    for state, clock in COUPLING_STATES:
        control += ["alter vck dc = %.4f" % (clock * env["vdd"]), "op",
                    "ac dec %d %g %g" % (points, start, stop),
                    "let gain = v(xc.gp,xc.gn)/v(inp,inn)",
                    "wrdata coupling_%s.dat real(gain) imag(gain)" % state]
    lines.append(spice.control(control))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_coupling(env, folder, common):
    folder.mkdir(parents=True, exist_ok=True)
    spice_run(coupling_deck(env, common), folder, "coupling", "coupling", "input coupling")
    found = {}
    for state, _ in COUPLING_STATES:
        data = spice.read_wrdata(folder / ("coupling_%s.dat" % state), ["gr", "gi"])
        found[state] = comparator_measure.coupling(data["scale"], np.hypot(data["gr"], data["gi"]))
    return {"coupling_gain": found["reset"][0], "coupling_corner_hz": found["reset"][1],
            "coupling": found}


# ----------------------------------------------------------------------------
# All blocks
# ----------------------------------------------------------------------------

def drift_of(corner, table=None):
    """The drift table and the name it is cited by; a missing or garbled
    table, or one without CORNER, fails before any deck runs."""
    path = Path(table) if table else drift_table.TABLE
    try:
        found = drift_table.read(path)
    except drift_table.DriftTableError as error:
        raise CharacteriseError(str(error))
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if corner not in found:
        raise CharacteriseError("no threshold drift for corner %s in %s (corners %s)"
                                % (corner, name, ", ".join(sorted(found))))
    return found, str(name)


def drift_comment(corner, table_name, shift):
    """The parameter file's line that states the drift its thresholds carry."""
    return ("Slice thresholds include the comparators' drift in traffic at %s from %s, "
            "k = -3 to +3: %s mV." % (corner, table_name,
                                      " ".join("%+.3f" % (value * 1e3) for value in shift)))


def characterise(env, folder, out=None, drift=None):
    """Measure every block at the corner of ENV under FOLDER and write the
    parameter file (FOLDER/model.par unless OUT is given); returns its path
    and the measurements.

    The model's slice thresholds are those of the search behind the VGA
    moved by the corner's drift in traffic from the drift table (DRIFT, or
    model/params/drift.csv).
    """
    table, table_name = drift_of(env["corner"], drift)
    folder = Path(folder) / "characterise"
    folder.mkdir(parents=True, exist_ok=True)
    with TIMES_LOCK:
        TIMES.clear()
    start = time.time()
    report("blocks at corner %s" % env["corner"])

    with ThreadPoolExecutor(max_workers=5) as pool:
        chain = pool.submit(measure_chain, env, folder / "chain")
        vga = pool.submit(measure_vga, env, folder / "vga")

        def slice_part():
            found = chain.result()
            common, ohms = found["vga_out_cm"], found["vga_leg_ohms"]
            measured = measure_slice(env, folder / "slice", common, ohms)
            measured["slice_thresholds"] = measured["thresholds"]
            measured.update(measure_coupling(env, folder / "coupling", common))
            measured.update(measure_draws(env, folder / "draws", common, ohms,
                                          measured["thresholds"], measured["lsb"]))
            return measured

        slices = pool.submit(slice_part)
        # The kickback's effect on the thresholds depends on the VGA's output
        # impedance well above 4 GHz, so the model takes its thresholds from
        # the real VGA rather than from the resistor of the slice trials.
        def behind_vga_part():
            report("thresholds behind the VGA at code %d" % LOAD_CODE)
            return thresholds.measure(env, folder / "thresholds", LOAD_CODE,
                                      thresholds.gain_guess(LOAD_CODE),
                                      (wire(env), wire(env, True)))

        behind_vga = pool.submit(behind_vga_part)
        curves = pool.submit(lambda: measure_curves(env, folder / "curves",
                                                    vga.result()["vga_taps"],
                                                    vga.result()["vga_gain_db"]))
        offsets = pool.submit(lambda: measure_offsets(env, folder / "offset",
                                                      vga.result()["vga_gain_db"]))
        results = {}
        for future in (chain, vga, slices, curves, offsets):
            results.update(future.result())
        results["tap_thresholds"] = behind_vga.result()["thresholds"]

    # The search holds the gates at their taps. In traffic each gate settles
    # within a few microseconds to a cycle mean set by its kick and its net
    # current, before training ends, so the model sees the drifted levels.
    try:
        results["thresholds"], results["threshold_drift"] = drift_table.drifted(
            results["tap_thresholds"], table, env["corner"])
    except drift_table.DriftTableError as error:
        raise CharacteriseError(str(error))

    # model/params/tt.par was not regenerated when slice_offset_sigma_v grew
    # from one pooled sigma to one a comparator: its seven entries repeat its
    # earlier pooled 6.48 mV, so that the logic bench's cases, set on what it
    # gives, draw the offsets they always drew.
    values = {
        "step_s":                [STEP],
        "chan_taps":             [results["chan_taps"].size],
        "chan_tap":              results["chan_taps"],
        "ctle_taps":             [results["ctle_taps"].size],
        "ctle_tap":              results["ctle_taps"],
        "ctle_curve_points":     [CURVE_POINTS],
        "ctle_curve_in":         results["ctle_curve_in"],
        "ctle_curve_out":        results["ctle_curve_out"],
        "vga_taps":              [results["vga_taps"].shape[1]],
        "vga_tap":               results["vga_taps"].reshape(-1),
        "vga_curve_points":      [CURVE_POINTS],
        "vga_curve_in":          results["vga_curve_in"].reshape(-1),
        "vga_curve_out":         results["vga_curve_out"].reshape(-1),
        "vga_hp_tau_s":          [max(results["hp_tau"].values())],
        "vga_offset_in_sigma_v": [results["vga_offset_in_sigma_v"]],
        "fe_offset_sigma_v":     [results["fe_offset_sigma_v"]],
        "slice_threshold_v":     results["thresholds"],
        "slice_offset_sigma_v":  results["slice_offset_sigma_v"],
        "slice_t_sample_s":      [results["t_sample"]],
        "slice_t_output_s":      [results["t_output"]],
        "vga_gain_db":           results["vga_gain_db"],
    }
    # table sizes the model holds
    sizes = {"chan_taps": results["chan_taps"].size, "ctle_taps": results["ctle_taps"].size,
             "vga_taps": results["vga_taps"].shape[1], "curve_points": CURVE_POINTS}
    for key, size in sizes.items():
        if size > LIMITS[key]:
            raise CharacteriseError("%s of %d is more than the model holds (%d)"
                                    % (key, size, LIMITS[key]))
    comments = ["Generated by rxlane/characterise.py at corner %s "
                "(vdd %.3f V, %g C, rscale %g, cscale %g)."
                % (env["corner"], env["vdd"], env["temp"], env["rscale"], env["cscale"]),
                "Do not edit by hand: rerun the characteriser.",
                "Format: key index value, SI units."]
    comments.insert(1, drift_comment(env["corner"], table_name, results["threshold_drift"]))
    if wire_scales(env) != [1.0, 1.0]:
        comments.insert(1, "Wire loads %s a local net, the VGA's own %s."
                        % (wire_load(env), wire_load(env, vga=True)))
    path = Path(out) if out else Path(env["dir"]) / "model.par"
    params.write(path, values, comments)
    report("parameters written after %.0f s" % (time.time() - start))
    results["times"] = dict(TIMES)
    results["wall_s"] = time.time() - start
    return path, results


def summary(results):
    """'name = number' lines of the measurements behind the parameter file."""
    lines = ["char_chan_taps = %d" % results["chan_taps"].size,
             "char_chan_gain_db = %.3f" % (20 * np.log10(results["chan_taps"].sum())),
             "char_ctle_taps = %d" % results["ctle_taps"].size,
             "char_ctle_dc_db = %.3f" % (20 * np.log10(results["ctle_taps"].sum())),
             "char_ctle_poles = %d" % results["ctle_fit"].poles.size,
             "char_ctle_fit_error_pct = %.3f" % (100 * results["ctle_fit"].error),
             "char_ctle_4ghz_db = %.3f" % results["ctle_4ghz_db"],
             "char_vga_taps = %d" % results["vga_taps"].shape[1],
             "char_vga_fit_error_max_pct = %.3f"
             % (100 * max(model.error for model in results["vga_fits"])),
             "char_vga_poles_max = %d" % max(m.poles.size for m in results["vga_fits"]),
             "char_vga_leg_ohms = %.2f" % results["vga_leg_ohms"],
             "char_vga_out_cm_v = %.4f" % results["vga_out_cm"],
             "char_vga_curve_slope_min = %.4f" % results["vga_curve_slopes"].min(),
             "char_vga_curve_slope_max = %.4f" % results["vga_curve_slopes"].max()]
    for code, tau in sorted(results["hp_tau"].items()):
        lines.append("char_vga_hp_tau_code%02d_us = %.3f" % (code, tau * 1e6))
    lines += ["char_vga_offset_in_sigma_mv = %.3f" % (results["vga_offset_in_sigma_v"] * 1e3),
              "char_fe_offset_sigma_mv = %.3f" % (results["fe_offset_sigma_v"] * 1e3)]
    for index, value in enumerate(results["tap_thresholds"]):
        lines.append("char_threshold_k%+d_mv = %.2f" % (index - 3, value * 1e3))
    for index, value in enumerate(results["threshold_drift"]):
        lines.append("char_threshold_drift_k%+d_mv = %.3f" % (index - 3, value * 1e3))
    for index, value in enumerate(results["thresholds"]):
        lines.append("char_model_threshold_k%+d_mv = %.2f" % (index - 3, value * 1e3))
    for index, value in enumerate(results["slice_thresholds"]):
        lines.append("char_slice_threshold_k%+d_mv = %.2f" % (index - 3, value * 1e3))
    lines += ["char_draws = %d" % len(results["draw_thresholds"]),
              "char_t_sample_ps = %.2f" % (results["t_sample"] * 1e12),
              "char_t_output_ps = %.2f" % (results["t_output"] * 1e12),
              "char_t_output_mean_ps = %.2f" % (results["t_output_mean"] * 1e12),
              "char_t_output_small_ps = %.2f" % (results["t_output_small"] * 1e12)]
    for name, sigma in results["threshold_sigma_v"].items():
        lines.append("char_threshold_%s_sigma_mv = %.3f" % (name, sigma * 1e3))
    for state, (gain, corner) in sorted(results["coupling"].items()):
        lines += ["char_coupling_gain_%s = %.4f" % (state, gain),
                  "char_coupling_corner_%s_hz = %.0f" % (state, corner)]
    for part, seconds in sorted(results["times"].items()):
        lines.append("char_time_%s_s = %.1f" % (re.sub(r"\W+", "_", part), seconds))
    lines.append("char_wall_s = %.1f" % results["wall_s"])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the blocks at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=None,
                        help="run folder (default build/characterise/CORNER)")
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="scale of every wire load")
    parser.add_argument("--vga-wire-scale", type=float, default=1.0,
                        help="scale of the VGA's own wire loads, on top of --wire-scale")
    args = parser.parse_args(argv)
    work = Path(args.work) if args.work else ROOT / "build" / "characterise" / args.corner
    env = standalone_env(args.corner, work)
    progress.start(work)
    env.update(wire_scale=args.wire_scale, vga_wire_scale=args.vga_wire_scale)
    path, results = characterise(env, work, args.out)
    for line in summary(results):
        print(line)
    print("parameters written to %s" % path)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, spice.SimulationError, fit.FitError, params.ParameterError,
            MeasureError, mismatch.MismatchError, progress.ProgressError, ValueError,
            OSError) as error:
        print("characterise: %s" % error, file=sys.stderr)
        sys.exit(1)
