#!/usr/bin/env python3
# ============================================================================
# model.py : AGC cases on the real-number lane model
# ============================================================================

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# absolute, not resolved: the model sources are found beside this file's tree
ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np                                                  # noqa: E402

from rxlane import characterise, measure, needs, pam4, params, rnm, spice  # noqa: E402

WORKERS      = 2
T_START      = 4          # start delay, units of 256 words (2 us)
LEVELS_MVPPD = [200, 250, 300, 400, 500, 650, 800]
SWEEP_MVPPD  = 300        # the sweep starts here and rises in 0.1 dB steps
SWEEP_STEPS  = 11         # 1.1 dB, more than one code step (1.06 dB at tt)
SEEDS        = [1, 2, 3]
FAIL_MVPPD   = 120
HOLD_OBSERVE = 2560       # words held at a fixed input after agc_done, five windows
HOLD_WORDS   = 100000
HOLD_MVPPD   = 200
HOLD_DRIFT   = 0.5        # dB peak, one period over the run
CASE_WORDS   = 40000      # hard limit of an acquisition
# The logic's time-outs (binary 32 and linear 64 units of 256 words) after the
# start delay, with room for the four failing windows.
FAIL_WORDS   = (T_START + 32 + 64 + 8) * 256
NEED_CODES   = {200: 14, 120: 15, 800: 0}   # first codes; each is run again nearer its need
NEED_FIRST   = 400        # symbols of settling, after the manual code is written
NEED_COUNT   = 254

# MODEL_CASES=training runs only the acquisitions at the ends of the range and
# the failures at 120 mVppd, with no sweep and no hold run, for the crossed
# corners. The hold rows are then left unprinted rather than shown as met.
CASE_SETS    = {"all": LEVELS_MVPPD, "training": [200, 800]}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case_set():
    name = os.environ.get("MODEL_CASES", "all")
    if name not in CASE_SETS:
        raise ValueError("MODEL_CASES=%r is none of %s" % (name, ", ".join(sorted(CASE_SETS))))
    return name


def acquisition_cases(levels=LEVELS_MVPPD, sweep=True):
    cases = []
    for mvppd in levels:
        for seed in SEEDS:
            cases.append(("level_%d_s%d" % (mvppd, seed), mvppd / 1e3, seed))
    for step in range(SWEEP_STEPS + 1 if sweep else 0):
        vppd = SWEEP_MVPPD / 1e3 * 10 ** (0.1 * step / 20)
        for seed in SEEDS:
            cases.append(("sweep_%02d_s%d" % (step, seed), vppd, seed))
    return cases


def base_settings(par, phase, vppd, seed):
    return {"params": par, "vppd": float(vppd), "seed": seed, "noise": 1, "jitter": 1,
            "mismatch": 1, "t_start": T_START, "phase_steps": phase}


def run_case(executable, folder, name, settings):
    return name, rnm.run(executable, settings, folder / name, "case")


# ----------------------------------------------------------------------------
# Gain needs through the chain
# ----------------------------------------------------------------------------

def need_run(executable, folder, par, vppd, code, symbols_path):
    """Outer PAM4 level at the eye centre at a fixed code, noise, jitter and
    mismatch off; returns (outer level, eye centre after the symbol's start)."""
    name = "need_%d_code%d" % (round(vppd * 1e3), code)
    first_step = NEED_FIRST * pam4.UI / characterise.STEP
    count_steps = (NEED_COUNT + 16) * 20
    settings = {"params": par, "vppd": float(vppd), "seed": 1, "noise": 0, "jitter": 0,
                "mismatch": 0, "manual_code": code, "stop_on_fail": 0, "phase_steps": 0,
                "symbols": symbols_path, "dump": "adc.txt", "dump_from": int(first_step),
                "dump_count": count_steps,
                "words": int((NEED_FIRST + NEED_COUNT + 64) / 16) + 40}
    rnm.run(executable, settings, folder / name, "need")
    path = folder / name / "adc.txt"
    if not path.is_file():
        raise rnm.ModelError("%s wrote no dump" % name)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] != count_steps or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise rnm.ModelError("%s: dump holds %d rows, expected %d" % (name, data.shape[0], count_steps))
    time_axis = data[:, 0] * characterise.STEP
    sent = np.resize(pam4.prbs7_symbols(127), NEED_FIRST + NEED_COUNT + 64)
    eye, delay, theta, _ = measure.lane_eye(time_axis, data[:, 1], sent, NEED_FIRST + 8,
                                            NEED_COUNT - 16, 0.0,
                                            range(0, 8))
    instants = (NEED_FIRST + 8 + delay + np.arange(NEED_COUNT - 16)) * pam4.UI + theta
    levels = measure.level_means(measure.sample(time_axis, data[:, 1], instants, name),
                                 sent[NEED_FIRST + 8:NEED_FIRST + NEED_COUNT - 8])
    if eye <= 0:
        raise rnm.ModelError("%s: the eye is closed (%.1f mV)" % (name, eye * 1e3))
    return (levels[3] - levels[0]) / 2, delay * pam4.UI + theta


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    env = spice.signoff_env()
    cases_run = case_set()
    training = cases_run == "training"
    folder = Path(env["dir"])
    start = time.time()
    par, found = characterise.characterise(env, folder)
    for line in characterise.summary(found):
        print(line)
    table = params.read(par)
    gains = table["vga_gain_db"]
    thresholds = table["slice_threshold_v"]
    t_sample = float(table["slice_t_sample_s"][0])

    executable = rnm.build(folder / "model_build")
    runs = folder / "model_runs"
    runs.mkdir(parents=True, exist_ok=True)
    symbols_path = runs / "prbs7.txt"
    symbols_path.write_text("\n".join(str(int(s)) for s in pam4.prbs7_symbols(127)) + "\n")

    # Needs, and the phase that puts the sampling instant at the eye centre.
    # The VGA compresses at the high codes, so each need is read again at the
    # code nearest it, where the level lies closest to the threshold.
    outer_threshold = (thresholds[6] - thresholds[0]) / 2

    def need(mvppd, code):
        outer, instant = need_run(executable, runs, par, mvppd / 1e3, code, symbols_path)
        return needs.need_db(gains[code], outer_threshold, outer), instant

    def settled_need(mvppd):
        first, instant = need(mvppd, NEED_CODES[mvppd])
        code = int(np.argmin(np.abs(gains - first)))
        if code == NEED_CODES[mvppd]:
            return first, instant, code
        second, instant = need(mvppd, code)
        return second, instant, code

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {mvppd: pool.submit(settled_need, mvppd) for mvppd in NEED_CODES}
        found_needs = {mvppd: futures[mvppd].result() for mvppd in NEED_CODES}
    phase = needs.sampling_phase(found_needs[200][1], t_sample)

    # acquisitions, failures and the hold run
    cases = acquisition_cases(CASE_SETS[cases_run], sweep=not training)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        hold = None if training else pool.submit(
            run_case, executable, runs, "hold",
            dict(base_settings(par, phase, HOLD_MVPPD / 1e3, 1), drift=HOLD_DRIFT,
                 hold_words=HOLD_WORDS, words=HOLD_WORDS + CASE_WORDS))
        fails = [pool.submit(run_case, executable, runs, "fail_s%d" % seed,
                             dict(base_settings(par, phase, FAIL_MVPPD / 1e3, seed),
                                  words=FAIL_WORDS, hold_words=FAIL_WORDS, stop_on_fail=1))
                 for seed in SEEDS]
        acquisitions = [pool.submit(run_case, executable, runs, name,
                                    dict(base_settings(par, phase, vppd, seed),
                                         words=CASE_WORDS, hold_words=HOLD_OBSERVE))
                        for name, vppd, seed in cases]
        acquired = dict(future.result() for future in acquisitions)
        failed = dict(future.result() for future in fails)
        held = None if training else hold.result()[1]

    # acquisitions from 200 to 800 mVppd
    false_fails = 0
    changes = 0
    for name, result in acquired.items():
        done = result["agc_done"] == 1 and result["agc_fail"] == 0 and result["failures"] == 0
        if not done:
            false_fails += 1
            print("model: %s ends without a clean acquisition (done %d, fail %d, failures %d, "
                  "code %d)" % (name, result["agc_done"], result["agc_fail"], result["failures"],
                                result["final_code"]), file=sys.stderr)
        elif result["hold_words"] < HOLD_OBSERVE:
            raise rnm.ModelError("%s held for %d words, fewer than %d"
                                 % (name, result["hold_words"], HOLD_OBSERVE))
        changes += result["hold_changes"]
    binary = [result["binary_steps"] for result in acquired.values()]
    linear = [result["linear_steps"] for result in acquired.values()]

    # 120 mVppd must end in a flag before the time-out
    flagged = all(result["agc_fail"] == 1 and result["agc_done"] == 0
                  and result["words"] < FAIL_WORDS for result in failed.values())

    # hold with drift
    # A hold run that never trains or locks is an in-range input that failed,
    # so it counts with the false fails and holds nothing, and its span is
    # the whole code range.
    if training:
        span = hold_words = None
    elif held["agc_done"] == 1 and held["agc_fail"] == 0 and held["prbs_lock"] == 1:
        if held["prbs_bits"] < 32 * HOLD_WORDS * 0.9:
            raise rnm.ModelError("hold run: %d bits checked in %d words held"
                                 % (held["prbs_bits"], held["hold_words"]))
        span = needs.hold_span(held["final_code"], held["hold_code_min"], held["hold_code_max"])
        hold_words = held["hold_words"]
    else:
        false_fails += 1
        span = 15
        hold_words = 0
        print("model: hold run ends without training (done %d, fail %d, PRBS lock %d, code %d)"
              % (held["agc_done"], held["agc_fail"], held["prbs_lock"], held["final_code"]),
              file=sys.stderr)

    print("agc_binary_steps_min = %d" % min(binary))
    print("agc_binary_steps_max = %d" % max(binary))
    print("agc_linear_steps_max = %d" % max(linear))
    if not training:
        print("agc_hold_span_codes = %d" % span)
        print("agc_hold_words = %d" % hold_words)
    print("agc_false_fails = %d" % false_fails)
    print("agc_fail_flagged = %d" % int(flagged))
    print("hold_code_changes = %d" % changes)
    if not training:
        print("hold_symbol_errors = %d" % held["prbs_errors"])
        print("hold_final_code = %d" % held["final_code"])
    print("cases = %d" % (len(acquired) + len(failed) + (0 if training else 1)))
    print("training_cases_only = %d" % int(training))
    print("phase_steps = %d" % phase)
    print("gain_code0_db = %.3f" % gains[0])
    print("gain_code15_db = %.3f" % gains[15])
    for mvppd in (200, 120, 800):
        print("need_%dmv_db = %.3f" % (mvppd, found_needs[mvppd][0]))
        print("need_%dmv_code = %d" % (mvppd, found_needs[mvppd][2]))
    print("room_code15_200mv_db = %.3f" % (gains[15] - found_needs[200][0]))
    print("room_code15_120mv_db = %.3f" % (found_needs[120][0] - gains[15]))
    print("room_code0_800mv_db = %.3f" % (found_needs[800][0] - gains[0]))
    for name, result in sorted(failed.items()):
        print("model: %s: fail %d after %d words" % (name, result["agc_fail"], result["words"]),
              file=sys.stderr)
    print("model_bench_wall_s = %.1f" % (time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, rnm.ModelError, characterise.CharacteriseError,
            params.ParameterError, measure.MeasureError, needs.NeedError, ValueError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
