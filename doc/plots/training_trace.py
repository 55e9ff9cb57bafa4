#!/usr/bin/env python3
# ============================================================================
# training_trace.py : generates training_trace.png, AGC code from reset
# ============================================================================

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxlane import needs, params, pam4, rnm

WORKERS = 2
SEED = 1
INPUTS_MVPPD = (120, 200, 800)
COLOURS = {120: "tab:red", 200: "tab:blue", 800: "tab:green"}


def model_bench():
    """benches/model.py, for its case settings, limits and need run."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sampling_phase(bench, executable, folder, par):
    """Bench phase from the 200 mVppd need, as the model bench finds it."""
    table = params.read(par)
    gains = table["vga_gain_db"]
    thresholds = table["slice_threshold_v"]
    t_sample = float(table["slice_t_sample_s"][0])
    outer_threshold = (thresholds[6] - thresholds[0]) / 2
    folder.mkdir(parents=True, exist_ok=True)
    symbols_path = folder / "prbs7.txt"
    symbols_path.write_text("\n".join(str(int(s)) for s in pam4.prbs7_symbols(127)) + "\n")

    code = bench.NEED_CODES[200]
    outer, dump = bench.need_run(executable, folder, par, 0.2, code, symbols_path)
    nearest = int(np.argmin(np.abs(gains - needs.need_db(gains[code], outer_threshold, outer))))
    if nearest != code:
        _, dump = bench.need_run(executable, folder, par, 0.2, nearest, symbols_path)
    return bench.choose_phase(dump, t_sample)[0]


def run_case(bench, executable, folder, par, phase, mvppd):
    settings = bench.base_settings(par, phase, mvppd / 1e3, SEED)
    if mvppd < 200:
        settings.update(words=bench.FAIL_WORDS, hold_words=bench.FAIL_WORDS, stop_on_fail=1)
    else:
        settings.update(words=bench.CASE_WORDS, live_words=bench.LIVE_OBSERVE)
    settings["trace"] = "trace.txt"
    case = folder / ("trace_%dmv" % mvppd)
    figures = rnm.run(executable, settings, case, "case")
    return figures, read_trace(case / "trace.txt")


def read_trace(path):
    """Word, code and count of every change that the testbench traced."""
    if not path.is_file():
        raise rnm.ModelError("trace %s is missing" % path)
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise rnm.ModelError("trace %s is garbled: %s" % (path, error))
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise rnm.ModelError("trace %s holds %d rows of %d columns"
                             % (path, data.shape[0], data.shape[1]))
    return data[:, 0], data[:, 1]


def display(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def plot(results, par, phase, path):
    figure, axes = plt.subplots(figsize=(7.0, 3.8), dpi=80)
    # the failing case is drawn last and dashed, since it shares its first steps
    for mvppd in sorted(results, key=lambda level: (level < 200, level)):
        figures, (words, codes) = results[mvppd]
        colour = COLOURS[mvppd]
        end = figures["words"]
        axes.step(np.append(words, end), np.append(codes, codes[-1]), where="post",
                  color=colour, linewidth=1.3, linestyle="--" if mvppd < 200 else "-",
                  label="%d mVppd" % mvppd)
        if figures["agc_done"] == 1:
            done = figures["done_word"]
            axes.plot(done, codes[np.searchsorted(words, done, side="right") - 1], "o",
                      color=colour)
            axes.annotate("agc_done", (done, figures["final_code"]), xytext=(6, 4),
                          textcoords="offset points", color=colour, fontsize=8)
        if figures["agc_fail"] == 1:
            axes.plot(end, codes[-1], "x", color=colour, markersize=9, mew=2)
            axes.annotate("agc_fail", (end, codes[-1]), xytext=(-44, -14),
                          textcoords="offset points", color=colour, fontsize=8)
    axes.set_xlabel("words of 16 symbols after reset")
    axes.set_ylabel("VGA code")
    axes.set_ylim(-0.5, 15.5)
    axes.set_yticks(range(0, 16, 3))
    axes.set_xlim(0, None)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    axes.set_title("AGC from reset on the model, tt parameters (%s), bench phase %d steps,\n"
                   "seed %d, 2 mV rms noise, 1 ps rms jitter and offset mismatch on"
                   % (display(par), phase, SEED), fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(
        description="Writes doc/plots/training_trace.png, the AGC code against words from "
                    "reset at 120, 200 and 800 mVppd on the real-number model.")
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.par"))
    parser.add_argument("--work", default=str(ROOT / "build" / "training_trace"))
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    args = parser.parse_args()
    par = Path(args.params).resolve()
    folder = Path(args.work).resolve()
    print("training_trace: AGC traces on the model with %s into %s" % (par, args.out))

    bench = model_bench()
    executable = rnm.build(folder / "model_build")
    phase = sampling_phase(bench, executable, folder / "need", par)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {mvppd: pool.submit(run_case, bench, executable, folder, par, phase, mvppd)
                   for mvppd in INPUTS_MVPPD}
        results = {mvppd: futures[mvppd].result() for mvppd in INPUTS_MVPPD}

    for mvppd, (figures, _) in results.items():
        if figures["agc_done"] == 0 and figures["agc_fail"] == 0:
            raise rnm.ModelError("%d mVppd ended with neither agc_done nor agc_fail" % mvppd)
        print("%d mVppd: agc_done %d at word %d, agc_fail %d, final code %d, binary %d, "
              "linear %d, words %d" % (mvppd, figures["agc_done"], figures["done_word"],
                                       figures["agc_fail"], figures["final_code"],
                                       figures["binary_steps"], figures["linear_steps"],
                                       figures["words"]))
    plot(results, par, phase, args.out)


if __name__ == "__main__":
    try:
        main()
    except (rnm.ModelError, params.ParameterError, needs.NeedError, ValueError) as error:
        print("training_trace: %s" % error, file=sys.stderr)
        sys.exit(1)
