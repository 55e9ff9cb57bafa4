#!/usr/bin/env python3
# ============================================================================
# flow.py : OpenROAD flow of rx_logic and its routed timing
# ============================================================================

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from rxlane.flow_report import (FlowReportError, derate_pct, make_variable, read_timing,
                                route_violations, slack_text, unexpected_findings)
from rxlane.rtl_bench import BenchError, run_folder

ROOT = Path(__file__).absolute().parent.parent
FLOW = ROOT / "flow"
DESIGN = Path("asap7") / "rx_logic" / "base"
DERATE_PCT = 5

# corner: ORFS variable with its Liberty files
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def fail(message):
    print("flow: %s" % message, file=sys.stderr)
    sys.exit(1)


def run_logged(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    return result.returncode


def read_required(path):
    if not path.is_file():
        fail("%s is missing" % path)
    return path.read_text(errors="replace")


def main(argv):
    try:
        folder = run_folder(argv).absolute()
    except BenchError as error:
        fail(str(error))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail("%s is not on PATH" % tool)
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")

    # flow
    started = time.monotonic()
    status = run_logged([str(FLOW / "run.sh"), str(folder)], folder / "flow.log", ROOT)
    if status != 0:
        fail("the flow exited with %d, see %s" % (status, folder / "flow.log"))
    print("flow: the flow took %.0f s" % (time.monotonic() - started), file=sys.stderr)

    results = folder / "results" / DESIGN
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            fail("%s is missing" % path)

    # routing
    try:
        violations = route_violations(read_required(reports / "5_route_drc.rpt"),
                                      read_required(logs / "5_2_route.log"))
    except FlowReportError as error:
        fail(str(error))

    # Liberty files of each corner, as the flow reads them
    status = run_logged([str(FLOW / "run.sh"), str(folder)] + ["print-" + name for name in CORNERS.values()],
                        folder / "libraries.log", ROOT)
    if status != 0:
        fail("listing the Liberty files failed, see %s" % (folder / "libraries.log"))
    listing = (folder / "libraries.log").read_text(errors="replace")

    # timing, one corner loaded at a time
    timing = {}
    derates = {}
    for corner, variable in CORNERS.items():
        try:
            libraries = make_variable(listing, variable)
        except FlowReportError as error:
            fail(str(error))
        missing = [path for path in libraries if not Path(path).is_file()]
        if missing:
            fail("Liberty file %s is missing" % missing[0])
        env = dict(os.environ,
                   RX_STA_LIBS=" ".join(libraries),
                   RX_STA_ODB=str(odb),
                   RX_STA_SPEF=str(spef),
                   RX_STA_SDC=str(FLOW / "rx_logic.sdc"),
                   RX_STA_DERATE_PCT=str(DERATE_PCT),
                   RX_STA_WRITE_SDC=str(folder / ("sta_%s.sdc" % corner)))
        log_path = folder / ("sta_%s.log" % corner)
        status = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                            log_path, folder, env)
        if status != 0:
            fail("timing at %s exited with %d, see %s" % (corner, status, log_path))
        try:
            timing[corner] = read_timing(log_path.read_text(errors="replace"))
            derates[corner] = derate_pct(read_required(folder / ("sta_%s.sdc" % corner)))
        except FlowReportError as error:
            fail("%s: %s" % (log_path, error))
        problems = unexpected_findings(timing[corner]["findings"])
        if problems:
            fail("timing at %s is not fully constrained: %s" % (corner, "; ".join(problems)))

    slow = timing["slow"]
    print("route_violations = %d" % violations)
    # The rows read the slacks in ns, so those keep six decimals (1 fs); the
    # same slacks follow in ps. Both round down, so a violation never reads 0.
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            slack_ns = timing[corner][kind + "_ns"]
            print("%s_slack_%s_ns = %s" % (kind, corner, slack_text(slack_ns, 6)))
            print("%s_slack_%s_ps = %s" % (kind, corner, slack_text(slack_ns * 1000.0, 3)))
    print("derate_pct = %g" % min(derates.values()))
    print("cells = %d" % slow["logic_cells"])
    print("area_um2 = %.1f" % slow["area_um2"])
    print("utilisation_pct = %.1f" % slow["utilisation_pct"])


if __name__ == "__main__":
    main(sys.argv)
