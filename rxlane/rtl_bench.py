# ============================================================================
# rtl_bench.py : figure lines and case tally of the logic benches
# ============================================================================

import os
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+)$")
CASE = re.compile(r"^case_([a-z][a-z0-9_]*)$")

STEPS_PER_UI = 20
EDGE_STEPS = 4          # 25 ps source edges


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def run_folder(argv):
    """The folder given on the command line, else signoff's SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    raise BenchError("no run folder: give one on the command line or set SIGNOFF_DIR")


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

def read_figures(text, required=()):
    """Integer figures printed as 'name = N', each once.

    Any other line holding ' = ' is garbled. Every name in REQUIRED must be
    there.
    """
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError("garbled figure line: %r" % line)
        name, number = match.groups()
        if name in figures:
            raise BenchError("figure %s printed twice" % name)
        figures[name] = int(number)
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError("figure %s is missing" % ", ".join(missing))
    return figures


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case_results(figures):
    """{case name: 0 or 1} of the 'case_NAME = 0|1' figures."""
    results = {}
    for name, value in figures.items():
        match = CASE.match(name)
        if not match:
            continue
        if value not in (0, 1):
            raise BenchError("case %s reads %d, not 0 or 1" % (match.group(1), value))
        results[match.group(1)] = value
    return results


def tally(runs, expected):
    """Merge the case results of several runs.

    RUNS maps a run name to its {case: 0|1} results, or to None when the run
    did not complete. EXPECTED maps each run name to the cases it must report.
    A case that is missing, reported twice or belongs to a failed run counts
    as failed. Returns ({case: 0|1}, failures).
    """
    merged = {}
    for run_name, cases in expected.items():
        if run_name not in runs:
            raise BenchError("run %s has no result" % run_name)
        results = runs[run_name]
        for case in cases:
            if case in merged:
                raise BenchError("case %s is expected from two runs" % case)
            if results is None or case not in results:
                merged[case] = 1
            else:
                merged[case] = results[case]
        if results is not None:
            extra = sorted(set(results) - set(cases))
            if extra:
                raise BenchError("run %s reported unexpected cases %s" % (run_name, ", ".join(extra)))
    unknown = sorted(set(runs) - set(expected))
    if unknown:
        raise BenchError("unexpected runs %s" % ", ".join(unknown))
    return merged, sum(merged.values())


# ----------------------------------------------------------------------------
# Sampling phase from the model's parameters
# ----------------------------------------------------------------------------

def _taps(values, key, count_key, start=0):
    try:
        count = int(values[count_key][0])
        return np.array([values[key][start + k] for k in range(count)])
    except KeyError as error:
        raise BenchError("parameter %s is missing" % error) from None


def eye_phase_steps(values, code=8):
    """Bench phase (steps, 0..19) that puts the slices' sampling instant on
    the peak of the chain's pulse response at CODE.

    Symbol n leaves the source at step 20 n with a 25 ps edge, and a slice
    samples slice_t_sample_s after its phase.
    """
    try:
        step = values["step_s"][0]
        sample_steps = values["slice_t_sample_s"][0] / step
        vga_taps = int(values["vga_taps"][0])
    except KeyError as error:
        raise BenchError("parameter %s is missing" % error) from None
    chain = np.convolve(_taps(values, "chan_tap", "chan_taps"), _taps(values, "ctle_tap", "ctle_taps"))
    chain = np.convolve(chain, _taps(values, "vga_tap", "vga_taps", code * vga_taps))
    k = np.arange(STEPS_PER_UI + EDGE_STEPS + 1)
    pulse = np.clip(k / EDGE_STEPS, 0, 1) - np.clip((k - STEPS_PER_UI) / EDGE_STEPS, 0, 1)
    response = np.convolve(pulse, chain)
    if not np.all(np.isfinite(response)) or np.max(np.abs(response)) <= 0:
        raise BenchError("the chain has no pulse response")
    if np.max(response) < -np.min(response):
        raise BenchError("the chain inverts the signal")
    top = np.flatnonzero(response >= np.max(response) * (1 - 1e-9))
    peak = 0.5 * (top[0] + top[-1])
    return int(round(peak - sample_steps)) % STEPS_PER_UI
