#!/usr/bin/env python3
# ============================================================================
# channel_loss.py : generates channel_loss.png, ladder and line loss
# ============================================================================

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxlane import channel

MARK = 4e9


def main():
    ladder = channel.Ladder()
    with tempfile.TemporaryDirectory(prefix="channel_loss_") as folder:
        freq, s21 = channel.simulate_ac(folder, "dec 50 10meg 16g")
    ladder_db = -20 * np.log10(np.abs(s21))
    line_db = -20 * np.log10(np.abs(channel.s21_from_abcd(ladder.line_abcd(freq))))
    mark_db = channel.insertion_loss_db(freq, s21, MARK)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(freq / 1e9, ladder_db, label="ladder, %d sections a leg" % ladder.sections)
    axes.semilogx(freq / 1e9, line_db, "--", label="continuous RLGC line")
    axes.plot(MARK / 1e9, mark_db, "o", color="black")
    axes.annotate("%.2f dB at 4 GHz" % mark_db, (MARK / 1e9, mark_db), xytext=(-110, 10),
                  textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Channel loss, 100 ohm reference (schematic ladder, ngspice .ac)", fontsize=10)
    axes.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    axes.set_ylim(0, None)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"))


if __name__ == "__main__":
    main()
