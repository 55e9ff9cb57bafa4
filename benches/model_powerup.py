#!/usr/bin/env python3
# ============================================================================
# model_powerup.py : training after the real start delay on the model
# ============================================================================

import argparse
import importlib.util
import sys
import time
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import pam4, params, rnm      # noqa: E402

T_START_RESET = 1954      # reset value of T_START, units of 256 words (1.0004 ms)
SETTLE_WORDS  = 898e-6 / 2e-9   # slowest centre-tap settling (rx_term at ss), in words
HOLD_WORDS    = 2560
VPPD          = 0.2


def model_bench():
    """The model bench as a module, for its need run and sampling instant."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description="model power-up with the reset start delay")
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.par"))
    parser.add_argument("--work", default=str(ROOT / "build" / "model_powerup"))
    args = parser.parse_args(argv)
    table = params.read(args.params)
    work = Path(args.work)
    start = time.time()
    executable = rnm.build(work / "build")

    # sampling instant on the model's eye, as the model bench finds it
    bench = model_bench()
    symbols_path = work / "prbs7.txt"
    symbols_path.write_text("\n".join(str(int(s)) for s in pam4.prbs7_symbols(127)) + "\n")
    _, dump = bench.need_run(executable, work, str(Path(args.params).resolve()), VPPD,
                             bench.NEED_CODES[200], symbols_path)
    t_sample = float(table["slice_t_sample_s"][0])
    phase, _, _ = bench.choose_phase(dump, t_sample)
    print("phase_steps = %d" % phase)

    # T_START is left at its reset value: no register write
    words = T_START_RESET * 256 + 40000
    result = rnm.run(executable, {"params": str(Path(args.params).resolve()), "vppd": VPPD, "seed": 1,
                                  "noise": 1, "jitter": 1, "mismatch": 1,
                                  "phase_steps": phase, "words": words,
                                  "hold_words": HOLD_WORDS},
                     work / "run", "powerup")
    for name, value in result.items():
        print("%s = %s" % (name, value))
    print("powerup_wall_s = %.1f" % (time.time() - start))

    problems = []
    if result["agc_done"] != 1 or result["agc_fail"] != 0 or result["failures"] != 0:
        problems.append("no clean acquisition (done %d, fail %d, failures %d)"
                        % (result["agc_done"], result["agc_fail"], result["failures"]))
    if result["done_word"] < T_START_RESET * 256:
        problems.append("training ended at word %d, before the start delay of %d words"
                        % (result["done_word"], T_START_RESET * 256))
    if result["done_word"] >= 0 and result["done_word"] < SETTLE_WORDS:
        problems.append("training ended before the centre tap settles")
    if result["hold_changes"] != 0:
        problems.append("%d code changes in hold at a fixed input" % result["hold_changes"])
    for problem in problems:
        print("model_powerup: %s" % problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rnm.ModelError, params.ParameterError) as error:
        print("model_powerup: %s" % error, file=sys.stderr)
        sys.exit(1)
