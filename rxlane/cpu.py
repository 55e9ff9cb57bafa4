# ============================================================================
# cpu.py : CPU seconds of a bench and of a run
# ============================================================================

import atexit
import math
import re
import resource
from pathlib import Path

FIGURE   = "bench_cpu_s"
LINE     = re.compile(r"^%s = (\S+)$" % FIGURE)
# benches that signoff runs as plain decks, with no Python of the project
DECKS    = {"channel": "run.log"}


class CpuError(ValueError):
    pass


# ----------------------------------------------------------------------------
# One bench
# ----------------------------------------------------------------------------

def used_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_at_exit():
    """Print the bench's CPU as its last figure, whatever way it ends.

    Worker processes of a pool leave through os._exit and print nothing, so
    the figure is printed once, by the bench itself, after its workers are
    joined.
    """
    atexit.register(lambda: print("%s = %.1f" % (FIGURE, used_seconds()), flush=True))


# ----------------------------------------------------------------------------
# A run's folder
# ----------------------------------------------------------------------------

def read_log(path):
    """The bench_cpu_s figure of one command.log; missing, garbled or repeated fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CpuError("%s: %s" % (path, error))
    found = [LINE.match(line.strip()) for line in lines]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise CpuError("%s: %d lines of %s, expected 1" % (path, len(found), FIGURE))
    try:
        seconds = float(found[0])
    except ValueError:
        raise CpuError("%s: %s = %r is not a number" % (path, FIGURE, found[0]))
    if not math.isfinite(seconds) or seconds < 0:
        raise CpuError("%s: %s = %r is not a CPU time" % (path, FIGURE, found[0]))
    return seconds


def read_spec(folder):
    """{(bench, corner): seconds or None} of a run's spec/ folder.

    None marks a deck that signoff simulates itself, whose CPU no bench
    prints. A bench folder with neither a command.log nor a known deck log
    fails.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuError("%s is missing" % folder)
    readings = {}
    for corner_folder in sorted(path for path in folder.glob("*/*") if path.is_dir()):
        bench, corner = corner_folder.parent.name, corner_folder.name
        log = corner_folder / "command.log"
        if log.is_file():
            readings[(bench, corner)] = read_log(log)
        elif bench in DECKS and (corner_folder / DECKS[bench]).is_file():
            readings[(bench, corner)] = None
        else:
            raise CpuError("%s holds no command.log" % corner_folder)
    if not readings:
        raise CpuError("%s holds no bench run" % folder)
    return readings


def read_run(run):
    """Readings of the spec benches and of each planted fault's reruns."""
    run = Path(run)
    spec = read_spec(run / "spec")
    faults = {}
    fault_root = run / "faults"
    if fault_root.is_dir():
        for fault in sorted(path for path in fault_root.iterdir() if path.is_dir()):
            faults[fault.name] = read_spec(fault / "run" / "spec")
    return spec, faults


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def total(readings):
    return sum(seconds for seconds in readings.values() if seconds is not None)


def longest(readings):
    """(bench, corner, seconds) of the costliest run; the first of equals."""
    measured = [(key, seconds) for key, seconds in readings.items() if seconds is not None]
    if not measured:
        raise CpuError("no bench printed its CPU")
    (bench, corner), seconds = max(measured, key=lambda item: item[1])
    return bench, corner, seconds


def table_lines(spec, faults, corners=("tt", "ss", "ff")):
    """Markdown lines: a bench a line, CPU s at each corner and in all."""
    lines = ["| bench | %s | all |" % " | ".join(corners),
             "|---|%s---|" % ("---|" * len(corners))]
    benches = sorted({bench for bench, _ in spec})
    for bench in benches:
        cells = []
        for corner in corners:
            if (bench, corner) not in spec:
                cells.append("")
            elif spec[(bench, corner)] is None:
                cells.append("deck")
            else:
                cells.append("%.0f" % spec[(bench, corner)])
        # benches with no corner run once, under signoff's default corner
        others = [key for key in spec if key[0] == bench and key[1] not in corners]
        for key in others:
            cells[0] = "%.0f" % spec[key] if spec[key] is not None else "deck"
        mine = {key: value for key, value in spec.items() if key[0] == bench}
        lines.append("| %s | %s | %.0f |" % (bench, " | ".join(cells), total(mine)))
    lines.append("| **spec benches** | %s | **%.0f** |" % (" | ".join([""] * len(corners)),
                                                        total(spec)))
    for name, readings in faults.items():
        runs = ", ".join("%s at %s" % key for key in sorted(readings))
        lines.append("| fault %s (%s) | %s | %.0f |" % (name, runs, " | ".join([""] * len(corners)),
                                                       total(readings)))
    every = total(spec) + sum(total(readings) for readings in faults.values())
    lines.append("| **spec and faults** | %s | **%.0f** |" % (" | ".join([""] * len(corners)), every))
    return lines


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

BUDGET_TOTAL = 20500
BUDGET_AIM   = 14000
LOGIC_BENCHES = {"logic", "reset"}

# group: (benches in it, CPU s allowed); faults are placed by the benches
# they rerun, the logic's with the logic bench and the rest in their own group
BUDGET = [
    ("lane at three corners, with the 800 mVppd deck", ["lane", "lane_800"], 4000),
    ("lane_wire2 and lane_vga2 at ss",                  ["lane_wire2", "lane_vga2"], 2300),
    ("model at three corners",                          ["model"], 2000),
    ("adc_enob",                                        ["adc_enob"], 3300),
    ("vga_ac, vga_ac_wire2 and vga_ac_load2",           ["vga_ac", "vga_ac_wire2", "vga_ac_load2"], 900),
    ("gain_room, with the level spacing",               ["gain_room", "levels"], 2500),
    ("comparator, afe_offset, ctle_ac, rx_term and channel",
                                                        ["comparator", "afe_offset", "ctle_ac", "rx_term", "channel"], 900),
    ("flow",                                            ["flow"], 1500),
    ("logic and reset, with their planted faults",      ["logic", "reset"], 1000),
    ("planted faults in circuits and layout",           [], 2100),
]
FAULT_GROUP = "planted faults in circuits and layout"
LOGIC_GROUP = "logic and reset, with their planted faults"


def group_of(bench):
    for name, benches, _ in BUDGET:
        if bench in benches:
            return name
    raise CpuError("bench %s has no line in the CPU budget" % bench)


def budget_spent(spec, faults):
    """{group: CPU s} of a run; a bench outside every group fails."""
    spent = {name: 0.0 for name, _, _ in BUDGET}
    for (bench, _), seconds in spec.items():
        spent[group_of(bench)] += seconds or 0.0
    for fault, readings in faults.items():
        benches = {bench for bench, _ in readings}
        if not benches:
            raise CpuError("fault %s reran no bench" % fault)
        group = LOGIC_GROUP if benches <= LOGIC_BENCHES else FAULT_GROUP
        spent[group] += total(readings)
    return spent


def budget_lines(spec, faults):
    """Markdown lines: each group of the budget against its share, and the total."""
    spent = budget_spent(spec, faults)
    lines = ["| bench group | CPU s | budget |", "|---|---|---|"]
    for name, _, allowed in BUDGET:
        lines.append("| %s | %.0f | %d |" % (name, spent[name], allowed))
    every = sum(spent.values())
    lines.append("| **total** | **%.0f** | **%d** |" % (every, BUDGET_TOTAL))
    return lines, every

