#!/usr/bin/env python3
# ============================================================================
# model.py : AGC cases on the real-number lane model
# ============================================================================

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# absolute, not resolved: the model sources are found beside this file's tree
ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np                                                  # noqa: E402

from rxlane import ber, cases, characterise, measure, needs, pam4, params, rnm, spice  # noqa: E402
from rxlane import cpu  # noqa: E402

WORKERS      = 2
T_START      = 4          # start delay, units of 256 words (2 us)
LEVELS_MVPPD = [200, 250, 300, 400, 500, 650, 800]
SWEEP_MVPPD  = 300        # the sweep starts here and rises in 0.1 dB steps
SWEEP_STEP   = 0.1        # dB
SEEDS        = [1, 2, 3]
FAIL_MVPPD   = 120
LIVE_OBSERVE = 2560       # words in the live hold, five windows, one more than a step needs
HOLD_WORDS   = 100000
HOLD_MVPPD   = 200
HOLD_DRIFT   = 0.5        # dB peak, one period over the run
TT_PARAMS    = ROOT / "model" / "params" / "tt.par"
CASE_WORDS   = 40000      # hard limit of an acquisition
# The logic's time-outs (binary 32 and linear 64 units of 256 words) after the
# start delay, with room for the four failing windows.
FAIL_WORDS   = (T_START + 32 + 64 + 8) * 256
NEED_CODES   = {200: 14, 120: 15, 800: 0}   # first codes; each is run again nearer its need
NEED_FIRST   = 400        # symbols of settling, after the manual code is written
NEED_COUNT   = 254
MIN_MARGIN   = 25e-12     # timing margin kept either side of the sampling instant
BER_MVPPD    = 200
NOISE_MV     = 2.0        # rms at the pads, as the source model draws it
JITTER_PS    = 1.0        # rms at the source edges
NOISE_COUNT  = 4000       # symbols of the noise dumps, about 0.8 % on the rms
BER_NAMES    = ("km2", "k0", "kp2")
BER_LATCHES  = (1, 3, 5)
BER_DRAWS    = 2000

# MODEL_CASES=training runs only the acquisitions at the ends of the range and
# the failures at 120 mVppd, with no sweep and no hold run, for the crossed
# corners. The hold, hold-error and BER rows are then left unprinted rather
# than shown as met.
CASE_SETS    = {"all": LEVELS_MVPPD, "training": [200, 800]}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case_set():
    name = os.environ.get("MODEL_CASES", "all")
    if name not in CASE_SETS:
        raise ValueError("MODEL_CASES=%r is none of %s" % (name, ", ".join(sorted(CASE_SETS))))
    return name


def acquisition_cases(levels=LEVELS_MVPPD, sweep_steps=0):
    found = []
    for mvppd in levels:
        for seed in SEEDS:
            found.append(("level_%d_s%d" % (mvppd, seed), mvppd / 1e3, seed))
    for step in range(sweep_steps + 1 if sweep_steps else 0):
        vppd = SWEEP_MVPPD / 1e3 * 10 ** (SWEEP_STEP * step / 20)
        for seed in SEEDS:
            found.append(("sweep_%02d_s%d" % (step, seed), vppd, seed))
    return found


def base_settings(par, phase, vppd, seed):
    return {"params": par, "vppd": float(vppd), "seed": seed, "noise": 1, "jitter": 1,
            "mismatch": 1, "t_start": T_START, "phase_steps": phase}


def run_case(executable, folder, name, settings):
    return name, rnm.run(executable, settings, folder / name, "case")


# ----------------------------------------------------------------------------
# ADC input at a fixed code
# ----------------------------------------------------------------------------

STEPS_PER_UI   = int(round(pam4.UI / characterise.STEP))
COMPARED_FIRST = NEED_FIRST + 8
COMPARED_COUNT = NEED_COUNT - 16


def dump_run(executable, folder, name, par, vppd, code, symbols_path, count=NEED_COUNT,
             noise=0, seed=1):
    """ADC input at CODE from symbol NEED_FIRST on, jitter and mismatch off.

    Returns the time axis, the ADC input and the symbols sent from the start.
    """
    first_step = NEED_FIRST * STEPS_PER_UI
    count_steps = (count + 16) * STEPS_PER_UI
    settings = {"params": par, "vppd": float(vppd), "seed": seed, "noise": noise, "jitter": 0,
                "mismatch": 0, "manual_code": code, "stop_on_fail": 0, "phase_steps": 0,
                "symbols": symbols_path, "dump": "adc.txt", "dump_from": first_step,
                "dump_count": count_steps,
                "words": int((NEED_FIRST + count + 64) / 16) + 40}
    rnm.run(executable, settings, folder / name, "dump")
    path = folder / name / "adc.txt"
    if not path.is_file():
        raise rnm.ModelError("%s wrote no dump" % name)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] != count_steps or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise rnm.ModelError("%s: dump holds %d rows, expected %d" % (name, data.shape[0], count_steps))
    sent = np.resize(pam4.prbs7_symbols(127), NEED_FIRST + count + 64)
    return data[:, 0] * characterise.STEP, data[:, 1], sent


def compared(dump):
    return dump[2][COMPARED_FIRST:COMPARED_FIRST + COMPARED_COUNT]


def best_eye(dump, name):
    """Worst eye at the best phase and the instant of the first compared symbol there."""
    time_axis, wave, sent = dump
    eye, delay, theta, _ = measure.lane_eye(time_axis, wave, sent, COMPARED_FIRST,
                                            COMPARED_COUNT, 0.0, range(0, 8))
    if eye <= 0:
        raise rnm.ModelError("%s: the eye is closed (%.1f mV)" % (name, eye * 1e3))
    return eye, (COMPARED_FIRST + delay) * pam4.UI + theta


def outer_level(dump, instants, name):
    """Half the distance between the means of the outer levels at INSTANTS."""
    levels = measure.level_means(measure.sample(dump[0], dump[1], instants, name), compared(dump))
    return (levels[3] - levels[0]) / 2


def sampling_instants(dump, phase, t_sample, name):
    """Instants at which the slices sample the compared symbols at PHASE."""
    _, reference = best_eye(dump, name)
    return needs.instants_at_phase(reference, COMPARED_COUNT, phase, t_sample)


# ----------------------------------------------------------------------------
# Gain needs and the sampling instant
# ----------------------------------------------------------------------------

def need_run(executable, folder, par, vppd, code, symbols_path):
    """Outer PAM4 level at the best phase at a fixed code, noise, jitter and
    mismatch off; returns (outer level, dump)."""
    name = "need_%d_code%d" % (round(vppd * 1e3), code)
    dump = dump_run(executable, folder, name, par, vppd, code, symbols_path)
    _, reference = best_eye(dump, name)
    instants = reference + np.arange(COMPARED_COUNT) * pam4.UI
    return outer_level(dump, instants, name), dump


def choose_phase(dump, t_sample):
    """Bench phase in steps where the worst eye is tallest with both timing
    margins at least MIN_MARGIN, on the slices' reachable instants."""
    time_axis, wave, _ = dump
    best, reference = best_eye(dump, "phase")
    instants = reference + np.arange(COMPARED_COUNT) * pam4.UI
    chosen = measure.sampling_instant(time_axis, wave, compared(dump), instants, MIN_MARGIN,
                                      step_s=characterise.STEP, origin_s=t_sample)
    phase = int(round((instants[0] + chosen.offset - t_sample) / characterise.STEP)) \
        % needs.STEPS_PER_CLOCK
    return phase, chosen, best


# ----------------------------------------------------------------------------
# BER estimate at a held code
# ----------------------------------------------------------------------------

def ber_eye(executable, folder, par, code, symbols_path, phase, t_sample, ladders):
    """Noise-free eyes at the sampling instants at BER_MVPPD and CODE, one
    against the decision thresholds of each of LADDERS ({name: ladder}), with
    the noise at the slice; returns ({name: eye}, the rms of the four level
    means there).

    The noise is the rms difference between the noise-free dump and one with
    the pad noise on, the same symbols and code, so that it passes the
    model's own channel, CTLE and VGA.
    """
    vppd = BER_MVPPD / 1e3
    name = "ber_code%d" % code
    quiet = dump_run(executable, folder, name, par, vppd, code, symbols_path, NOISE_COUNT)
    noisy = dump_run(executable, folder, name + "_noise", par, vppd, code, symbols_path,
                     NOISE_COUNT, noise=1, seed=1)
    noise_v = float(np.sqrt(np.mean((noisy[1] - quiet[1]) ** 2)))
    instants = sampling_instants(quiet, phase, t_sample, name)
    step = characterise.STEP
    samples = [measure.sample(quiet[0], quiet[1], instants + shift, name)
               for shift in (0.0, -step, step)]
    eyes = {key: ber.eye_at_instants(samples[0], samples[1], samples[2], step, compared(quiet),
                                     np.asarray(ladder)[list(BER_LATCHES)], noise_v,
                                     JITTER_PS * 1e-12)
            for key, ladder in ladders.items()}
    return eyes, ber.level_rms(measure.level_means(samples[0], compared(quiet)))


def ber_lines(corner, eyes, found, table, tap_eyes=None):
    """The estimate's printed figures from the (eye, level rms) of each held code.

    Each decision comparator takes its own sigma over the characteriser's
    seeds, the front-end offset the characterised sigma, and every threshold
    the baseline wander of the held code's levels through the coupling
    corner. The row takes the analytic average at the worst code; the
    corner's own offset draws and both ends of the sigmas' interval are
    printed beside it. TAP_EYES ({code: eye}) holds the same codes' eyes
    against the thresholds with the gates at their taps, whose estimate is
    printed beside the row's, which is on the drifted thresholds.
    """
    sigmas = found.get("threshold_sigma_v", {})
    missing = [name for name in BER_NAMES if name not in sigmas]
    if missing or "draw_thresholds" not in found:
        raise ber.BerError("the characteriser gave no draws of %s"
                           % ", ".join(missing or ["any comparator"]))
    if "coupling_corner_hz" not in found or "coupling_gain" not in found:
        raise ber.BerError("the characteriser gave no coupling corner")
    comparator = np.array([sigmas[name] for name in BER_NAMES])
    front_end = float(table["fe_offset_sigma_v"][0])
    corner_hz = found["coupling_corner_hz"]
    wanders = {code: ber.wander_sigma(signal, corner_hz) for code, (_, signal) in eyes.items()}
    rates = {code: ber.rate(eye, comparator, front_end, wanders[code])
             for code, (eye, _) in eyes.items()}
    code, worst = ber.worst(rates)
    eye, signal = eyes[code]
    wander = wanders[code]
    low, high = ber.sigma_interval(len(found["draw_thresholds"]))
    drawn = ber.drawn_rates(eye, comparator, front_end, BER_DRAWS, ber.corner_seed(corner),
                            wander=wander)

    lines = ["ber_estimate_code%d_log10 = %.3f" % (key, rates[key].log10_ber)
             for key in sorted(rates)]
    lines += ["ber_estimate_log10 = %.3f" % worst.log10_ber,
              "ber_estimate_code = %d" % code,
              "ber_estimate_drawn_log10 = %.3f" % ber.mean_log10(drawn),
              "ber_drawn_median_log10 = %.3f" % float(np.median(drawn)),
              "ber_draws = %d" % BER_DRAWS,
              "ber_sigma_low_factor = %.3f" % low,
              "ber_sigma_high_factor = %.3f" % high,
              "ber_estimate_sigma_low_log10 = %.3f"
              % ber.rate(eye, comparator * low, front_end, wander).log10_ber,
              "ber_estimate_sigma_high_log10 = %.3f"
              % ber.rate(eye, comparator * high, front_end, wander).log10_ber,
              "ber_estimate_no_wander_log10 = %.3f"
              % ber.rate(eye, comparator, front_end).log10_ber,
              "ber_estimate_no_offsets_log10 = %.3f"
              % ber.rate(eye, np.zeros(len(BER_NAMES)), 0.0).log10_ber]
    if tap_eyes is not None:
        if sorted(tap_eyes) != sorted(eyes):
            raise ber.BerError("the eyes with the gates at their taps are of codes %s, not %s"
                               % (sorted(tap_eyes), sorted(eyes)))
        tap_rates = {key: ber.rate(tap_eyes[key], comparator, front_end, wanders[key])
                     for key in tap_eyes}
        tap_code, tap_worst = ber.worst(tap_rates)
        lines += ["ber_estimate_taps_log10 = %.3f" % tap_worst.log10_ber,
                  "ber_estimate_taps_code = %d" % tap_code,
                  "ber_distance_min_taps_mv = %.2f" % (tap_worst.distance_min_v * 1e3)]
    lines += ["ber_comparator_sigma_%s_mv = %.3f" % (name, sigma * 1e3)
              for name, sigma in zip(BER_NAMES, comparator)]
    lines += ["ber_front_end_sigma_mv = %.3f" % (front_end * 1e3),
              "ber_signal_rms_mv = %.2f" % (signal * 1e3),
              "ber_wander_mv = %.3f" % (wander * 1e3),
              "ber_q_min = %.3f" % worst.q_min,
              "ber_distance_min_mv = %.2f" % (worst.distance_min_v * 1e3),
              "ber_noise_mv = %.3f" % (eye.noise_v * 1e3),
              "ber_noise_gain = %.3f" % (eye.noise_v / (NOISE_MV * 1e-3)),
              "ber_jitter_mv = %.3f" % (eye.jitter_v * 1e3)]
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_seconds():
    """User and system CPU of this process and of every child it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    env = spice.signoff_env()
    cases_run = case_set()
    training = cases_run == "training"
    folder = Path(env["dir"])
    start = time.time()
    spent = {}
    par, found = characterise.characterise(env, folder)
    spent["characterise"] = cpu_seconds()
    for line in characterise.summary(found):
        print(line)
    print("coupling_gain = %.4f" % found["coupling_gain"])
    print("coupling_corner_hz = %.0f" % found["coupling_corner_hz"])
    table = params.read(par)
    gains = table["vga_gain_db"]
    thresholds = table["slice_threshold_v"]
    tap_thresholds = found["tap_thresholds"]
    t_sample = float(table["slice_t_sample_s"][0])
    sweep_steps = 0 if training else needs.sweep_steps(gains, SWEEP_STEP)

    # The logic bench runs on the committed typical parameters, so at tt the
    # fresh gain table is compared with theirs.
    committed = params.read(TT_PARAMS) if env["corner"] == "tt" else None
    if committed is not None:
        tt_gain_difference = needs.gain_difference_db(gains, committed["vga_gain_db"])
        committed_thresholds = committed["slice_threshold_v"]
        committed_outer = (committed_thresholds[6] - committed_thresholds[0]) / 2

    executable = rnm.build(folder / "model_build")
    spent["build"] = cpu_seconds()
    runs = folder / "model_runs"
    runs.mkdir(parents=True, exist_ok=True)
    symbols_path = runs / "prbs7.txt"
    symbols_path.write_text("\n".join(str(int(s)) for s in pam4.prbs7_symbols(127)) + "\n")

    # Needs. The VGA compresses at the high codes, so each need is read again
    # at the code nearest it, where the level lies closest to the threshold.
    outer_threshold = (thresholds[6] - thresholds[0]) / 2

    def need(mvppd, code):
        outer, dump = need_run(executable, runs, par, mvppd / 1e3, code, symbols_path)
        return needs.need_db(gains[code], outer_threshold, outer), dump

    def settled_need(mvppd):
        first, dump = need(mvppd, NEED_CODES[mvppd])
        code = int(np.argmin(np.abs(gains - first)))
        if code == NEED_CODES[mvppd]:
            return first, dump, code
        second, dump = need(mvppd, code)
        return second, dump, code

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {mvppd: pool.submit(settled_need, mvppd) for mvppd in NEED_CODES}
        found_needs = {mvppd: futures[mvppd].result() for mvppd in NEED_CODES}
    spent["needs"] = cpu_seconds()

    # sampling instant on the eye of 200 mVppd at the code nearest its need
    eye_dump = found_needs[200][1]
    phase, chosen, best = choose_phase(eye_dump, t_sample)
    if not chosen.margin_met:
        print("model: FLAG no instant keeps %.0f ps of margin either side; the widest, "
              "%.2f ps early and %.2f ps late, is used"
              % (MIN_MARGIN * 1e12, chosen.early * 1e12, chosen.late * 1e12), file=sys.stderr)
    instants = sampling_instants(eye_dump, phase, t_sample, "eye")
    eye_heights = measure.eye_at_instants(eye_dump[0], eye_dump[1], instants, compared(eye_dump))
    early, late = measure.timing_margins(eye_dump[0], eye_dump[1], instants, compared(eye_dump))

    # acquisitions, failures and the hold runs, one for each offset draw
    case_list = acquisition_cases(CASE_SETS[cases_run], sweep_steps)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        holds = [] if training else [
            pool.submit(run_case, executable, runs, "hold_s%d" % seed,
                        dict(base_settings(par, phase, HOLD_MVPPD / 1e3, seed), drift=HOLD_DRIFT,
                             hold_words=HOLD_WORDS, words=HOLD_WORDS + CASE_WORDS,
                             offsets="offsets.txt"))
            for seed in SEEDS]
        fails = [pool.submit(run_case, executable, runs, "fail_s%d" % seed,
                             dict(base_settings(par, phase, FAIL_MVPPD / 1e3, seed),
                                  words=FAIL_WORDS, hold_words=FAIL_WORDS, stop_on_fail=1))
                 for seed in SEEDS]
        # The sweep's first step is the 300 mVppd level with the same seed, an
        # identical run, so it takes that run's result.
        first_of = {}
        for name, vppd, seed in case_list:
            first_of.setdefault((vppd, seed), name)
        acquisitions = {name: pool.submit(run_case, executable, runs, name,
                                          dict(base_settings(par, phase, vppd, seed),
                                               words=CASE_WORDS, live_words=LIVE_OBSERVE))
                        for name, vppd, seed in case_list if first_of[(vppd, seed)] == name}
        acquired = {name: acquisitions[first_of[(vppd, seed)]].result()[1]
                    for name, vppd, seed in case_list}
        failed = dict(future.result() for future in fails)
        held = dict(future.result() for future in holds)
    spent["cases"] = cpu_seconds()

    # centring at each held code, and the estimate of each draw
    levels = {name: vppd for name, vppd, _ in case_list}
    keys = sorted({(levels[name], result["final_code"]) for name, result in acquired.items()})

    def centring(key):
        vppd, code = key
        name = "centre_%.1fmv_code%d" % (vppd * 1e3, code)
        dump = dump_run(executable, runs, name, par, vppd, code, symbols_path)
        return outer_level(dump, sampling_instants(dump, phase, t_sample, name), name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outer_futures = {key: pool.submit(centring, key) for key in keys}
        eye_futures = {code: pool.submit(ber_eye, executable, runs, par, code, symbols_path,
                                         phase, t_sample,
                                         {"drift": thresholds, "taps": tap_thresholds})
                       for code in sorted({result["final_code"] for result in held.values()})}
        outers = {key: future.result() for key, future in outer_futures.items()}
        ber_eyes, tap_eyes = {}, {}
        for code, future in eye_futures.items():
            eyes, signal = future.result()
            ber_eyes[code] = (eyes["drift"], signal)
            tap_eyes[code] = eyes["taps"]
    spent["dumps"] = cpu_seconds()
    centred = {name: needs.centring_pct(outers[(levels[name], result["final_code"])],
                                        outer_threshold)
               for name, result in acquired.items()}

    # Acquisitions from 200 to 800 mVppd, each into the live hold with PRBS
    # locked. A case that never gets there is an in-range input that failed.
    false_fails = 0
    changes = 0
    live_changes = 0
    for name, result in acquired.items():
        problem = cases.acquisition_problem(result, LIVE_OBSERVE)
        if problem:
            false_fails += 1
            print("model: %s: %s" % (name, problem), file=sys.stderr)
        changes += result["hold_changes"]
        live_changes += cases.figure(result, "live_code_changes")
    binary = [result["binary_steps"] for result in acquired.values()]
    linear = [result["linear_steps"] for result in acquired.values()]

    # 120 mVppd must end in a flag before the time-out. agc_done is forced
    # low once agc_fail rises, so tb_agc latches it from the release until
    # agc_fail first rises, and a case that raised it on the way fails.
    done_seen = 0
    for name, result in sorted(failed.items()):
        if "agc_done_seen" not in result:
            raise rnm.ModelError("%s: tb_agc printed no agc_done_seen" % name)
        if result["agc_done_seen"] != 0:
            done_seen += 1
            print("model: %s raised agc_done between the release and agc_fail" % name,
                  file=sys.stderr)
    flagged = all(result["agc_fail"] == 1 and result["agc_done"] == 0
                  and result["agc_done_seen"] == 0 and result["words"] < FAIL_WORDS
                  for result in failed.values())

    # Hold with drift, one run a draw. A hold run that never trains or locks,
    # or whose lock fell and rose again so that the checker's error count
    # covers only part of it, is an in-range input that failed. It counts
    # with the false fails and holds nothing, and its span is the whole code
    # range.
    spans, hold_words = {}, {}
    for name, result in sorted(held.items()):
        trained = result["agc_done"] == 1 and result["agc_fail"] == 0 \
            and result["prbs_lock"] == 1
        problem = cases.lock_count_problem(result) if trained else \
            "ends without training (done %d, fail %d, PRBS lock %d, code %d)" \
            % (result["agc_done"], result["agc_fail"], result["prbs_lock"], result["final_code"])
        if not problem:
            if result["prbs_bits"] < 32 * HOLD_WORDS * 0.9:
                raise rnm.ModelError("%s: %d bits checked in %d words held"
                                     % (name, result["prbs_bits"], result["hold_words"]))
            spans[name] = needs.hold_span(result["final_code"], result["hold_code_min"],
                                          result["hold_code_max"])
            hold_words[name] = result["hold_words"]
        else:
            false_fails += 1
            spans[name] = 15
            hold_words[name] = 0
            print("model: %s: %s" % (name, problem), file=sys.stderr)
        if result["prbs_errors"] >= 0xFFFF:
            print("model: %s: the error count saturated at %d" % (name, result["prbs_errors"]),
                  file=sys.stderr)

    print("agc_binary_steps_min = %d" % min(binary))
    print("agc_binary_steps_max = %d" % max(binary))
    print("agc_linear_steps_max = %d" % max(linear))
    if not training:
        print("agc_hold_span_codes = %d" % max(spans.values()))
        print("agc_hold_words = %d" % min(hold_words.values()))
    print("agc_false_fails = %d" % false_fails)
    print("agc_fail_flagged = %d" % int(flagged))
    print("agc_fail_done_seen_cases = %d" % done_seen)
    print("hold_code_changes = %d" % changes)
    print("agc_hold_changes = %d" % live_changes)
    print("agc_live_words_min = %d" % min(cases.figure(result, "live_words")
                                          for result in acquired.values()))
    if not training:
        print("agc_sweep_db = %.1f" % (sweep_steps * SWEEP_STEP))
        print("agc_code_step_max_db = %.3f" % needs.code_steps_db(gains).max())
    for name in sorted(centred):
        print("agc_centring_%s_pct = %.2f" % (name, centred[name]))
    print("agc_centring_max_pct = %.2f" % max(centred.values()))
    print("agc_centring_outer_threshold_mv = %.2f" % (outer_threshold * 1e3))
    if not training:
        for seed in SEEDS:
            result = held["hold_s%d" % seed]
            print("hold_bit_errors_draw_%d = %d" % (seed, result["prbs_errors"]))
            print("hold_bits_draw_%d = %d" % (seed, result["prbs_bits"]))
            print("hold_final_code_draw_%d = %d" % (seed, result["final_code"]))
            print("hold_lock_rises_draw_%d = %d" % (seed, result["prbs_lock_rises"]))
        print("hold_bit_errors = %d" % sum(result["prbs_errors"] for result in held.values()))
        print("hold_bits = %d" % sum(result["prbs_bits"] for result in held.values()))
        for line in ber_lines(env["corner"], ber_eyes, found, table, tap_eyes):
            print(line)
    print("cases = %d" % (len(acquired) + len(failed) + len(held)))
    print("acquisition_runs = %d" % len(acquisitions))
    print("training_cases_only = %d" % int(training))
    print("phase_steps = %d" % phase)
    print("model_eye_best_mv = %.2f" % (best * 1e3))
    print("model_eye_sampling_mv = %.2f" % (eye_heights.min() * 1e3))
    for index, height in enumerate(eye_heights):
        print("model_eye%d_sampling_mv = %.2f" % (index, height * 1e3))
    print("model_margin_early_ps = %.2f" % (early * 1e12))
    print("model_margin_late_ps = %.2f" % (late * 1e12))
    print("model_instant_margin_met = %d" % int(chosen.margin_met))
    print("gain_code0_db = %.3f" % gains[0])
    print("gain_code15_db = %.3f" % gains[15])
    for mvppd in (200, 120, 800):
        print("need_%dmv_db = %.3f" % (mvppd, found_needs[mvppd][0]))
        print("need_%dmv_code = %d" % (mvppd, found_needs[mvppd][2]))
    print("room_code15_200mv_db = %.3f" % (gains[15] - found_needs[200][0]))
    print("room_code15_120mv_db = %.3f" % (found_needs[120][0] - gains[15]))
    print("room_code0_800mv_db = %.3f" % (found_needs[800][0] - gains[0]))
    if committed is not None:
        print("tt_par_gain_difference_db = %.5f" % tt_gain_difference)
        print("tt_par_outer_threshold_difference_db = %.3f"
              % (20 * np.log10(outer_threshold / committed_outer)))
    for name, result in sorted(failed.items()):
        print("model: %s: fail %d after %d words, agc_done seen %d"
              % (name, result["agc_fail"], result["words"], result["agc_done_seen"]),
              file=sys.stderr)
    spent["results"] = cpu_seconds()
    previous = 0.0
    for part, total in spent.items():
        print("model_cpu_%s_s = %.1f" % (part, total - previous))
        previous = total
    print("model_bench_cpu_s = %.1f" % cpu_seconds())
    print("model_bench_wall_s = %.1f" % (time.time() - start))
    return 0


if __name__ == "__main__":
    cpu.report_at_exit()
    try:
        sys.exit(main())
    except (spice.SimulationError, rnm.ModelError, characterise.CharacteriseError,
            params.ParameterError, measure.MeasureError, needs.NeedError, ber.BerError,
            ValueError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
