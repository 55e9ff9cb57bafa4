#!/usr/bin/env python3
# ============================================================================
# logic.py : self-checking logic bench on the lane model
# ============================================================================

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from rxlane.params import ParameterError, read as read_parameters
from rxlane.rtl_bench import BenchError, case_results, eye_phase_steps, run_folder, tally
from rxlane import cpu

try:
    from rxlane import rnm
except ImportError as error:
    print("logic: the model runner rxlane/rnm.py cannot be imported: %s" % error, file=sys.stderr)
    sys.exit(1)

ROOT = Path(__file__).absolute().parent.parent
PARAMS = ROOT / "model" / "params" / "tt.par"
TOP = "tb_logic"
SEED = 1

# Simulations and compilers at once. The C++ options stay those of the long
# model runs: lower ones saved at most 5 s of the build and made the runs up
# to half as long again.
WORKERS = 2

# run: (input amplitude at start, cases it reports)
RUNS = {
    "main":      (0.20, ["lock_200", "prbs", "ramp", "probe", "retrain"]),
    "lock_800":  (0.80, ["lock_800"]),
    "fail_120":  (0.12, ["fail_120"]),
    "bracket":   (0.20, ["bracket", "probe_cut", "centring"]),
    "reset_mid": (0.20, ["reset_mid"]),
    "registers": (0.20, ["registers", "manual", "prbs_zero"]),
}

# At 800 mVppd the eye at the slices is narrow and its centre is not where
# the chain's small-signal pulse response peaks. A phase scan of the model on
# model/params/tt.par decodes 800 mVppd at code 2 without error from 6 to 10
# steps, so that run samples in the middle.
PHASE_STEPS = {"lock_800": 8}

# figures of the runs repeated in the bench's output
SHOWN = ["lock_200_code", "lock_200_linear_steps", "lock_800_code", "lock_800_linear_steps",
         "fail_120_failures", "bracket_half_upper_uvppd", "bracket_half_lower_uvppd",
         "bracket_uvppd", "bracket_count_lower", "bracket_count_upper", "bracket_held_code",
         "bracket_hold_changes", "prbs_errors_counted", "probe_code_before", "probe_code_after",
         "fail_120_done_seen", "ramp_drop_words", "ramp_relock_words", "ramp_errors_after_clear",
         "prbs_zero_drop_words", "centring_held_code", "centring_held_count",
         "centring_count_below", "centring_count_above", "centring_band_uvppd",
         "centring_band_count_lower", "centring_band_count_upper", "centring_band_held_code",
         "centring_band_held_count"]


def fail(message):
    print("logic: %s" % message, file=sys.stderr)
    sys.exit(1)


def main(argv):
    try:
        folder = run_folder(argv).absolute()
    except BenchError as error:
        fail(str(error))
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        fail("verilator is not on PATH")
    if not PARAMS.is_file():
        fail("parameter set %s is missing" % PARAMS)

    try:
        phase = eye_phase_steps(read_parameters(PARAMS))
    except (BenchError, ParameterError, OSError) as error:
        fail("no sampling phase: %s" % error)
    print("sampling phase %d steps after the symbol start, from the pulse response in %s"
          % (phase, PARAMS.relative_to(ROOT)))

    try:
        executable = rnm.build(folder / "build", TOP, jobs=WORKERS)
    except rnm.ModelError as error:
        fail(str(error))

    def run_one(name):
        vppd, _ = RUNS[name]
        settings = {"params": str(PARAMS), "run": name, "seed": SEED, "vppd": vppd,
                    "noise": 1, "jitter": 1, "mismatch": 1,
                    "phase_steps": PHASE_STEPS.get(name, phase)}
        try:
            figures = rnm.run(executable, settings, folder / name, name)
            return name, figures, None
        except (rnm.ModelError, OSError) as error:
            return name, None, str(error)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(run_one, RUNS))

    runs, shown, errors = {}, {}, []
    for name, figures, error in outcomes:
        if error is not None:
            errors.append("run %s: %s" % (name, error))
            runs[name] = None
            continue
        try:
            runs[name] = case_results(figures)
        except BenchError as problem:
            errors.append("run %s: %s" % (name, problem))
            runs[name] = None
            continue
        shown.update({key: figures[key] for key in SHOWN if key in figures})

    try:
        merged, failures = tally(runs, {name: cases for name, (_, cases) in RUNS.items()})
    except BenchError as error:
        fail(str(error))

    for key in SHOWN:
        if key in shown:
            print("%s = %d" % (key, shown[key]))
    for name, (_, cases) in RUNS.items():
        for case in cases:
            print("case_%s = %d" % (case, merged[case]))
    print("failures = %d" % failures)
    print("cases = %d" % len(merged))

    if errors:
        for error in errors:
            print("logic: %s" % error, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    cpu.report_at_exit()
    main(sys.argv)
