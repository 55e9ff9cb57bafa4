#!/usr/bin/env python3
# ============================================================================
# reset.py : Icarus reset test of rx_logic
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from rxlane.rtl_bench import BenchError, run_folder, read_figures

ROOT = Path(__file__).absolute().parent.parent
TOP = "tb_reset"


def fail(message):
    print("reset: %s" % message, file=sys.stderr)
    sys.exit(1)


def main(argv):
    try:
        folder = run_folder(argv)
    except BenchError as error:
        fail(str(error))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail("%s is not on PATH" % tool)

    # compile
    sources = [ROOT / "tb" / (TOP + ".sv")] + sorted((ROOT / "rtl").glob("*.sv"))
    if len(sources) < 2 or not sources[0].is_file():
        fail("sources missing: %s" % ", ".join(str(path) for path in sources))
    executable = folder / (TOP + ".vvp")
    with open(folder / "iverilog.log", "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(executable), "-s", TOP]
                                + [str(path) for path in sources],
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not executable.is_file():
        fail("iverilog failed (exit %d), see %s" % (result.returncode, folder / "iverilog.log"))

    # run
    log_path = folder / (TOP + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["vvp", "-n", str(executable)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        fail("vvp exited with %d, see %s" % (result.returncode, log_path))

    try:
        figures = read_figures(text, ["edges_checked", "reset_edges_checked", "unknown_outputs"])
    except BenchError as error:
        fail("%s (%s)" % (error, log_path))

    # a test that sampled no edge in reset has checked nothing there
    if figures["reset_edges_checked"] < 1 or figures["edges_checked"] <= figures["reset_edges_checked"]:
        fail("the outputs were sampled at %d clk_2g edges, %d of them in reset (%s)"
             % (figures["edges_checked"], figures["reset_edges_checked"], log_path))
    print("edges_checked = %d" % figures["edges_checked"])
    print("reset_edges_checked = %d" % figures["reset_edges_checked"])
    print("unknown_outputs = %d" % figures["unknown_outputs"])


if __name__ == "__main__":
    main(sys.argv)
