# ============================================================================
# drift_table.py : comparator threshold drift table for the model
# ============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parent.parent
TABLE = ROOT / "model" / "params" / "drift.csv"

COMPARATORS = ("km3", "km2", "km1", "k0", "kp1", "kp2", "kp3")
MEASURED    = ("km3", "km2", "k0", "kp2", "kp3")
CORNERS     = ("tt", "ss", "ff")
HEADER      = ["corner"] + ["%s_mv" % name for name in COMPARATORS]
ROW         = "threshold_drift"
LIMIT_MV    = 30.0        # half an LSB, far beyond any drift measured

# The drift bench leaves out k = -1 and +1. Each takes the mean of its two
# neighbours, because their gates rest on the taps between those of k = 0
# and k = +-2, and the measured shifts grow smoothly from the centre outward
# at every corner.
NEIGHBOURS = {"km1": ("km2", "k0"), "kp1": ("k0", "kp2")}

CORNER_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
FIGURE      = re.compile(r"^\s*(drift_(?:%s)_mv)\b" % "|".join(MEASURED))
NUMBER      = re.compile(r"^\s*drift_[a-z0-9]+_mv\s*=\s*(\S+)\s*$")


class DriftTableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Drift bench runs
# ----------------------------------------------------------------------------

def figures(text, what="command.log"):
    """{name: mV} of the five drift figures printed in TEXT, each exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1)
        value = NUMBER.match(line)
        try:
            value = float(value.group(1)) if value else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise DriftTableError("%s:%d: garbled figure %r" % (what, number, line.strip()))
        if abs(value) > LIMIT_MV:
            raise DriftTableError("%s:%d: %s = %g mV is not credible" % (what, number, name, value))
        if name in found:
            raise DriftTableError("%s:%d: %s printed twice" % (what, number, name))
        found[name] = value
    missing = ["drift_%s_mv" % name for name in MEASURED if "drift_%s_mv" % name not in found]
    if missing:
        raise DriftTableError("%s: no %s" % (what, ", ".join(missing)))
    return {name: found["drift_%s_mv" % name] for name in MEASURED}


def completed(measured):
    """All seven comparators' shifts from the five MEASURED, in COMPARATORS order."""
    values = dict(measured)
    for name, (below, above) in NEIGHBOURS.items():
        values[name] = (values[below] + values[above]) / 2
    return np.array([values[name] for name in COMPARATORS])


def netlist_kind(values_csv, corner):
    """Netlist of the drift row at CORNER in a run's values.csv (schematic)."""
    if not values_csv.is_file():
        raise DriftTableError("%s is missing" % values_csv)
    with open(values_csv, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == ROW]
    if len(rows) != 1:
        raise DriftTableError("%s holds %d %s rows, expected one" % (values_csv, len(rows), ROW))
    row = rows[0]
    if row.get("where") != corner or not row.get("netlist"):
        raise DriftTableError("%s: the %s row is at %r on %r, not at %s"
                              % (values_csv, ROW, row.get("where"), row.get("netlist"), corner))
    return row["netlist"]


def read_run(folder):
    """(corner, netlist, seven shifts in mV) of a drift bench's run folder."""
    folder = Path(folder)
    logs = sorted((folder / "spec" / "drift").glob("*/command.log"))
    if len(logs) != 1:
        raise DriftTableError("%s holds %d drift bench logs, expected one"
                              % (folder, len(logs)))
    corner = logs[0].parent.name
    if not CORNER_NAME.match(corner):
        raise DriftTableError("%s: corner %r is not a corner name" % (folder, corner))
    kind = netlist_kind(folder / "spec" / "values.csv", corner)
    return corner, kind, completed(figures(logs[0].read_text(errors="replace"), str(logs[0])))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write(path, runs, commit, command):
    """Write the table of RUNS ({corner: (folder, netlist, shifts)}), every
    corner of CORNERS first, with its source in the leading comments."""
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise DriftTableError("no drift run at %s" % ", ".join(missing))
    if not re.match(r"^[0-9a-f]{7,40}$", str(commit)):
        raise DriftTableError("commit %r is not a git hash" % commit)
    order = list(CORNERS) + sorted(set(runs) - set(CORNERS))
    lines = ["# Generated by rxlane/drift_table.py (make drift-table); do not edit by hand.",
             "# Command: %s" % command]
    for corner in order:
        folder, kind, _ = runs[corner]
        lines.append("# Source %s: drift bench, corner %s, commit %s, %s (%s)."
                     % (corner, corner, commit, kind, folder))
    lines += ["# Steady-state threshold shift at the ADC input in traffic, mV, positive upward.",
              "# k = -1 and +1 are not measured: each is the mean of its two neighbours.",
              ",".join(HEADER)]
    for corner in order:
        lines.append(",".join([corner] + ["%.3f" % value for value in runs[corner][2]]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read(path=TABLE):
    """{corner: seven shifts in V, k = -3 to +3} of a drift table."""
    path = Path(path)
    if not path.is_file():
        raise DriftTableError("drift table %s is missing" % path)
    header, table = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if fields != HEADER:
                raise DriftTableError("%s:%d: header is not %s" % (path, number, ",".join(HEADER)))
            header = fields
            continue
        if len(fields) != len(HEADER) or not CORNER_NAME.match(fields[0]):
            raise DriftTableError("%s:%d: garbled line" % (path, number))
        try:
            values = np.array([float(field) for field in fields[1:]])
        except ValueError:
            raise DriftTableError("%s:%d: garbled value" % (path, number))
        if not np.all(np.isfinite(values)) or np.any(np.abs(values) > LIMIT_MV):
            raise DriftTableError("%s:%d: a shift is not finite or not credible" % (path, number))
        if fields[0] in table:
            raise DriftTableError("%s:%d: corner %s given twice" % (path, number, fields[0]))
        table[fields[0]] = values * 1e-3
    if header is None or not table:
        raise DriftTableError("%s holds no table" % path)
    return table


def drifted(thresholds, table, corner):
    """(THRESHOLDS moved by CORNER's drift, the drift), both in V; a corner
    not in TABLE fails rather than reading as no drift."""
    if corner not in table:
        raise DriftTableError("no threshold drift for corner %s in the drift table (corners %s)"
                              % (corner, ", ".join(sorted(table))))
    thresholds = np.asarray(thresholds, dtype=float)
    shift = np.asarray(table[corner], dtype=float)
    if thresholds.shape != (len(COMPARATORS),) or shift.shape != thresholds.shape:
        raise DriftTableError("%d thresholds and %d shifts, expected %d of each"
                              % (thresholds.size, shift.size, len(COMPARATORS)))
    moved = thresholds + shift
    if not np.all(np.isfinite(moved)) or np.any(np.diff(moved) <= 0):
        raise DriftTableError("the drifted thresholds at %s do not rise" % corner)
    return moved, shift


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="drift table from drift bench runs")
    parser.add_argument("runs", nargs="+", help="run folders of signoff sim ... drift")
    parser.add_argument("--commit", required=True, help="commit the runs were made on")
    parser.add_argument("--out", default=str(TABLE.relative_to(ROOT)))
    args = parser.parse_args(argv)
    runs = {}
    for folder in args.runs:
        corner, kind, shifts = read_run(folder)
        if corner in runs:
            raise DriftTableError("corner %s given twice (%s and %s)"
                                  % (corner, runs[corner][0], folder))
        runs[corner] = (folder, kind, shifts)
    command = " ".join(["python -m rxlane.drift_table", "--commit", args.commit,
                        "--out", args.out] + list(args.runs))
    write(args.out, runs, args.commit, command)
    for corner, (_, _, shifts) in runs.items():
        print("%s: %s mV" % (corner, " ".join("%+.3f" % value for value in shifts)))
    print("drift table written to %s" % args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftTableError, OSError) as error:
        print("drift_table: %s" % error, file=sys.stderr)
        sys.exit(1)
