#!/usr/bin/env python3
# ============================================================================
# lane_eye.py : generates lane_eye[_VPPD]_CORNER.png from a lane run
# ============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import lane
from rxlane import measure, pam4, spice


def out_name(corner, vppd_mv):
    """lane_eye_CORNER.png at 200 mVppd, else lane_eye_VPPD_CORNER.png (the 800 mVppd deck)."""
    if not vppd_mv > 0:
        raise spice.SimulationError("the lane's input level is %r mVppd" % vppd_mv)
    if round(vppd_mv) == 200:
        return "lane_eye_%s.png" % corner
    return "lane_eye_%d_%s.png" % (round(vppd_mv), corner)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--run", help="lane deck folder holding lane.dat, such as "
                        "RUN/spec/lane/ss/lane_800 for the deck at 800 mVppd",
                        default=None)
    args = parser.parse_args()
    run = Path(args.run or ROOT / "build/signoff/lane.sim.lane/spec/lane" / args.corner / "lane")
    names = ["adcp", "adcn"] + lane.LATCHES + ["ife", "iadc", "iclk"]
    wave = spice.read_wrdata(run / "lane.dat", names)
    time, diff = wave["scale"], wave["adcp"] - wave["adcn"]

    # the deck folder lane_800 holds the figures named with _800
    suffix = run.name[len("lane"):]
    logged = spice.figures((run.parent / "command.log").read_text(errors="replace"))
    printed = {}
    for stem, unit in (("phase", "_ps"), ("t_sample", "_ps"), ("eye_sampling", "_mv"),
                       ("vppd", "_mv")):
        name = lane.figure_name(stem, suffix, unit)
        if name not in logged:
            raise spice.SimulationError("%s is not in the lane's log" % name)
        printed[stem + unit] = logged[name]
    sampling = (printed["phase_ps"] + printed["t_sample_ps"]) * 1e-12

    total = lane.SETTLE + lane.COMPARED + lane.SPARE
    symbols = pam4.prbs7_symbols(total)
    eye, delay, theta, heights = measure.lane_eye(time, diff, symbols, lane.SETTLE,
                                                  lane.COMPARED, 0.0, lane.DELAYS)

    # two unit intervals around each compared sample
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    offsets = np.linspace(-pam4.UI, pam4.UI, 101)
    for index in range(lane.COMPARED):
        centre = (lane.SETTLE + delay + index) * pam4.UI + theta
        trace = measure.sample(time, diff, centre + offsets, "eye trace")
        axes.plot(offsets * 1e12, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axvline(0, color="black", linewidth=0.6)

    # where the slices sample, folded into the same unit interval
    offset = (sampling - theta + pam4.UI / 2) % pam4.UI - pam4.UI / 2
    axes.axvline(offset * 1e12, color="tab:green", linewidth=1.0)
    for threshold in (-120, 0, 120):
        axes.axhline(threshold, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("ADC input, differential (mV)")
    axes.set_title("ADC input at %s, %.0f mVppd, %d symbols, schematic (lane bench)\neye "
                   "%.1f mV at the best phase (black), %.1f mV where the slices sample (green)"
                   % (args.corner, printed["vppd_mv"], lane.COMPARED, eye * 1e3,
                      printed["eye_sampling_mv"]), fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / out_name(args.corner, printed["vppd_mv"])
    figure.savefig(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print("lane_eye: %s" % error, file=sys.stderr)
        sys.exit(1)
