#!/usr/bin/env python3
# ============================================================================
# run.py : block benches at the crossed corners
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossed"))

import table                                              # noqa: E402

OUT = Path("build/crossed")
RESULTS = Path("crossed/results.md")

# Longest first, so that the two workers finish together. afe_offset is
# left out by default because its 20 draws take about 45 minutes a crossing.
BENCHES = ["model", "vga_ac", "gain_room", "comparator", "ctle_ac", "rx_term"]
JOBS = 2

# The model bench runs its training cases alone: the acquisitions at 200 and
# 800 mVppd and the failures at 120 mVppd. The comparator bench adds the
# slice's held-level timing, which CI leaves out.
BENCH_ENV = {"model": {"MODEL_CASES": "training"}, "comparator": {"COMPARATOR_TIMING": "1"}}


def run_one(bench, crossing, out):
    """One signoff sim into its own folder, its output and exit status kept there."""
    folder = out / crossing / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["signoff", "sim", str(table.CONFIG.relative_to(ROOT)), bench,
               "--corner", crossing, "-j", "1", "--out", table.shown_path(folder / table.SIM)]
    settings = BENCH_ENV.get(bench, {})
    shown = ["%s=%s" % pair for pair in sorted(settings.items())] + command
    with open(folder / table.LOG, "w") as log:
        log.write("$ %s\n" % " ".join(shown))
        log.flush()
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL,
                                    env=dict(os.environ, **settings)).returncode
        except OSError as error:
            log.write("crossed: %s\n" % error)
            status = 127
    (folder / table.EXIT).write_text("%d\n" % status)
    print("%-14s %-12s exit %d" % (crossing, bench, status), flush=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default="")
    parser.add_argument("--jobs", type=int, default=JOBS, help="benches at once")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--table-only", action="store_true",
                        help="judge the run folders already there")
    args = parser.parse_args(argv)

    rows, crossings = table.read_config()
    if args.crossings:
        asked = args.crossings.split(",")
        unknown = sorted(set(asked) - set(crossings))
        if unknown:
            parser.error("no such crossing: %s" % ", ".join(unknown))
        crossings = asked
    benches = args.benches.split(",")
    unknown = sorted(set(benches) - set(table.BLOCKS))
    if unknown:
        parser.error("no such bench: %s" % ", ".join(unknown))
    out = ROOT / args.out

    # runs
    pairs = [(bench, crossing) for bench in benches for crossing in crossings]
    if not args.table_only:
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda pair: run_one(pair[0], pair[1], out), pairs))

    # table
    order = sorted(pairs, key=lambda pair: (crossings.index(pair[1]),
                                            list(table.BLOCKS).index(pair[0])))
    results = [table.judge_run(rows, bench, crossing, out / crossing / bench)
               for bench, crossing in order]
    text = table.report(results)
    (out / "table.md").write_text(text)
    (ROOT / args.results).write_text(text)
    print(text)
    failed = [result for result in results if not result["ran"]]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except table.TableError as error:
        print("crossed: %s" % error, file=sys.stderr)
        sys.exit(2)
