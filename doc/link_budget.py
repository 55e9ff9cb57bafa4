#!/usr/bin/env python3
# ============================================================================
# link_budget.py : generates plots/bathtub.png and the budget tables
# ============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxlane import link_budget, spice

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
PHASES_PS = np.linspace(-60.0, 60.0, 241)
OFFSETS_MV = np.linspace(-40.0, 40.0, 161)
FLOOR = -16


def plot(inputs, draws, cursor, run_name, path):
    figure, (phase_axes, offset_axes) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=80,
                                                     sharey=True)
    for item in inputs:
        colour = COLOURS.get(item.corner, "black")

        # Gaussian offsets, then noise and jitter alone
        for random_offsets, style in ((True, "-"), (False, "--")):
            options = {"random_offsets": random_offsets}
            phase_axes.plot(PHASES_PS, link_budget.bathtub(item, cursor, PHASES_PS, **options),
                            style, color=colour, linewidth=1.2)
            offset_axes.plot(OFFSETS_MV,
                             link_budget.threshold_scan(item, cursor, OFFSETS_MV, **options),
                             style, color=colour, linewidth=1.2,
                             label=item.corner if random_offsets else None)

        # per draw, averaged and worst
        for axes, scan, points in ((phase_axes, link_budget.bathtub, PHASES_PS),
                                   (offset_axes, link_budget.threshold_scan, OFFSETS_MV)):
            mean, worst = link_budget.draw_curves(item, cursor, draws[item.corner], scan, points)
            axes.plot(points, mean, "-.", color=colour, linewidth=1.0)
            axes.plot(points, worst, ":", color=colour, linewidth=1.4)
    offset_axes.plot([], [], "--", color="grey", label="noise and jitter alone")
    offset_axes.plot([], [], "-.", color="grey", label="averaged over the draws")
    offset_axes.plot([], [], ":", color="grey", label="worst draw")
    for axes in (phase_axes, offset_axes):
        axes.axvline(0, color="black", linewidth=0.6)
        axes.set_ylim(FLOOR, 0)
        axes.grid(True, alpha=0.3)
    phase_axes.set_xlabel("sampling instant less the slices' own (ps)")
    phase_axes.set_ylabel("log10 BER estimate")
    offset_axes.set_xlabel("offset added to every threshold (mV)")
    offset_axes.legend(loc="lower right", fontsize=7)
    figure.suptitle("BER estimate at 200 mVppd from %s: schematic eyes and offsets,\n"
                    "model noise %.0f mV rms at the pads and %.0f ps rms jitter"
                    % (run_name, link_budget.NOISE_MV, link_budget.JITTER_PS), fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(
        description="Writes doc/plots/bathtub.png, the BER estimate against sampling phase "
                    "and threshold offset at every corner, averaged and per mismatch draw, "
                    "and prints the link-budget tables.")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/lane")
    parser.add_argument("--name", help="name of the run in the text (default: the folder)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "bathtub.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "link_budget"),
                        help="folder of the ngspice pulse run")
    args = parser.parse_args()
    name = args.name or args.run
    print("link_budget: bathtub and threshold scan of %s into %s" % (args.run, args.out))

    network = link_budget.channel_network()
    check = link_budget.pulse_check(Path(args.work) / "pulse", network)
    cursor = link_budget.main_cursor()
    print("loss_4ghz_db = %.3f" % link_budget.loss_db(network))
    print("main_cursor = %.4f" % cursor)
    print("pulse_fft_difference_pct = %.3f" % (100 * check["difference"]))
    print("pulse_peak_shift_ps = %.2f" % check["peak_shift_ps"])

    inputs = link_budget.run_inputs(args.run)
    draws = link_budget.run_draws(args.run)
    for item, alone, low, high in link_budget.corner_estimates(inputs, cursor):
        print("%s: eye %.2f mV, sigma %.2f mV, Q %.2f, log10 BER %.2f (%.2f to %.2f over the "
              "sigmas' interval, noise and jitter alone %.2f)"
              % (item.corner, item.eye_sampling_mv, item.sigma_mv, item.q, item.log10_ber,
                 low.log10_ber, high.log10_ber, alone.log10_ber))
    for summary in link_budget.corner_draws(inputs, cursor, draws):
        print("%s: log10 BER per draw %s, mean over the draws %.2f, worst draw %d at %.2f"
              % (summary.corner, " ".join("%.2f" % item.log10_ber
                                          for item in summary.draws.values()),
                 summary.mean_log10_ber, summary.worst_seed, summary.worst.log10_ber))
    plot(inputs, draws, cursor, name, args.out)
    print()
    print("\n".join(link_budget.budget_rst(args.run, name)))


if __name__ == "__main__":
    try:
        main()
    except (link_budget.BudgetError, spice.SimulationError) as error:
        print("link_budget: %s" % error, file=sys.stderr)
        sys.exit(1)
