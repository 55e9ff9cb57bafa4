# ============================================================================
# table.py : crossed-corner runs judged against the rows
# ============================================================================

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import spice                                  # noqa: E402

CONFIG = ROOT / "crossed" / "crossed.toml"

# blocks that each bench stands for
BLOCKS = {
    "rx_term":      "rx_term",
    "ctle_ac":      "bias, ctle",
    "vga_ac":       "vga",
    "vga_ac_load2": "vga (two ADC loads)",
    "comparator":   "comparator, clk_buf, ref_ladder",
    "afe_offset":   "ctle, vga, bias (mismatch)",
    "gain_room":    "chain to the ADC, codes 0 to 3 and 15",
    "model":        "AGC on the model (training cases)",
}

# Figures of the model's hold run, which MODEL_CASES=training leaves out
TRAINING_LEAVES = {"agc_hold_span_codes", "agc_hold_words"}

# what the run folder holds
LOG = "sim.log"
EXIT = "exit"
SIM = "sim"

# ngspice's last resort for an operating point: a 10 us transient from zero,
# far too short for the 100 nF coupling and the VGA's 100 us loop filter
FALLBACK = "Transient op started"


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def read_config(config=CONFIG):
    """(rows by name, crossing names) of CONFIG and its includes.

    The crossings are the corners that CONFIG itself adds, not the locked ones.
    """
    rows = {}

    def read(path, top):
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError("cannot read %s: %s" % (path, error))
        include = data.get("include")
        for name in ([include] if isinstance(include, str) else include or []):
            read(ROOT / name, False)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
        return [corner["name"] for corner in data.get("corner", [])] if top else []

    crossings = read(config, True)
    return rows, crossings


def bench_rows(rows, bench):
    return [spec for spec in rows.values() if spec["figure"].split(".")[0] == bench]


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_exit(folder):
    path = Path(folder) / EXIT
    if not path.is_file():
        raise TableError("no exit status (%s missing)" % path.name)
    text = path.read_text().strip()
    if not re.fullmatch(r"-?\d+", text):
        raise TableError("exit status '%s' is garbled" % text)
    return int(text)


def read_figures(path):
    """Figures the bench printed; none, a non-finite value or a repeat that differs fails.

    vga_ac prints gain_code15_db both in its summary and in its per-code
    list, so a repeat of the same value is taken once.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError("%s is missing" % path.name)
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = spice.FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise TableError("%s: %s is %s" % (path.name, name, match.group(2)))
        if name in found and found[name] != value:
            raise TableError("%s: %s printed twice, %g and %g"
                             % (path.name, name, found[name], value))
        found[name] = value
    if not found:
        raise TableError("%s holds no figure" % path.name)
    return found


def op_fallbacks(folder):
    """ngspice logs under FOLDER whose operating point came from the transient fallback."""
    found = []
    for path in sorted(Path(folder).rglob("*.log")):
        if path.name == "command.log":
            continue
        if FALLBACK in path.read_text(errors="replace"):
            found.append(path)
    return found


def read_values(path, crossing):
    """{row: value} of one crossing from values.csv; a short or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError("values.csv is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError("values.csv has no row, where and value columns")
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise TableError("values.csv line %d is short or long" % number)
            if line["where"] != crossing:
                raise TableError("values.csv line %d is at %s, not %s"
                                 % (number, line["where"], crossing))
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError("values.csv line %d: '%s' is not a number"
                                 % (number, line["value"]))
            if not math.isfinite(value):
                raise TableError("values.csv line %d: %s" % (number, line["value"]))
            values[line["row"]] = value
    return values


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append("min %g" % spec["min"])
    if "max" in spec:
        parts.append("max %g" % spec["max"])
    return " ".join(parts) + " " + spec.get("unit", "")


def row_status(spec, value):
    """'met', or 'missed' with the distance beyond the limit."""
    if "min" in spec and value < spec["min"]:
        return "missed by %.4g" % (spec["min"] - value)
    if "max" in spec and value > spec["max"]:
        return "missed by %.4g" % (value - spec["max"])
    return "met"


def row_excuse(spec, crossing, figures):
    """Why a row is not judged at CROSSING, or None when it is owed there."""
    if "corners" in spec and crossing not in spec["corners"]:
        return "not at the crossings"
    figure = spec["figure"].split(".", 1)[1]
    if figures.get("training_cases_only") == 1 and figure in TRAINING_LEAVES \
            and figure not in figures:
        return "not run by the training cases"
    return None


def judge_run(rows, bench, crossing, folder):
    """One run's verdict, the rows that apply with their status, and its figures.

    Anything missing, garbled or out of step with signoff's own exit status
    makes the run, and every row it owes, a failure to run. signoff sim
    judges every row of the bench, so a row left out here still counts
    towards the exit status that it must have given.
    """
    folder = Path(folder)
    owed = bench_rows(rows, bench)
    result = {"bench": bench, "crossing": crossing, "folder": folder, "ran": False,
              "reason": "", "figures": {}, "rows": []}

    def failed(reason):
        result["reason"] = reason
        result["rows"] = [(spec, None, "failed to run") for spec in owed]
        return result

    try:
        status = read_exit(folder)
        log = folder / LOG
        if not log.is_file():
            raise TableError("%s is missing" % LOG)
        for line in log.read_text(errors="replace").splitlines():
            if "exited with" in line or "Traceback" in line:
                raise TableError(line.strip())
        if status not in (0, 1):
            raise TableError("signoff sim exit %d" % status)
        spec_folder = folder / SIM / "spec"
        result["figures"] = read_figures(spec_folder / bench / crossing / "command.log")
        values = read_values(spec_folder / "values.csv", crossing) if owed else {}
        fallbacks = op_fallbacks(spec_folder / bench / crossing)
        if fallbacks:
            raise TableError("%d of its ngspice runs took the transient operating point (%s)"
                             % (len(fallbacks), fallbacks[0].name))
    except TableError as error:
        return failed(str(error))

    judged = []
    for spec in owed:
        excuse = row_excuse(spec, crossing, result["figures"])
        if excuse:
            judged.append((spec, None, excuse))
        elif spec["name"] not in values:
            return failed("row %s has no value" % spec["name"])
        else:
            value = values[spec["name"]]
            judged.append((spec, value, row_status(spec, value)))
    def gates(spec):
        name = spec["name"]
        return not spec.get("stretch") and (name not in values
                                            or row_status(spec, values[name]) != "met")

    gating_miss = any(gates(spec) for spec in owed)
    if gating_miss != (status == 1):
        return failed("signoff sim exit %d with %s" % (status, "a missed row" if gating_miss
                                                        else "every row met"))
    result["ran"] = True
    result["rows"] = judged
    return result


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def figure_text(value):
    if value == int(value) and abs(value) < 1e6:
        return "%d" % value
    return "%.4g" % value


def shown_path(folder):
    folder = Path(folder)
    try:
        return folder.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return folder.as_posix()


def row_lines(results):
    """One line a row and run, and one for a run that owes no row."""
    lines = ["| crossing | bench | blocks | row | limit | figure | status | run folder |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        head = "| %s | %s | %s |" % (result["crossing"], result["bench"],
                                     BLOCKS.get(result["bench"], ""))
        where = shown_path(result["folder"])
        if not result["ran"]:
            where += " (%s)" % result["reason"].replace("|", "/")
        if not result["rows"]:
            state = "ran, no row" if result["ran"] else "failed to run"
            lines.append("%s - | - | - | %s | %s |" % (head, state, where))
        for spec, value, state in result["rows"]:
            shown = "" if value is None else figure_text(value)
            printed = result["figures"].get(spec["figure"].split(".", 1)[1])
            if value is None and printed is not None:
                # printed but not judged, shown only for reference
                shown = "(%s)" % figure_text(printed)
            lines.append("%s %s | %s | %s | %s | %s |"
                         % (head, spec["name"], limit_text(spec).strip(), shown, state, where))
    return lines


def crossing_figures(result):
    """Figures of a run with the crossing's name taken off those that carry it.

    gain_room names each figure by its condition, which at a crossing is the
    crossing itself, so its figures line up across the columns.
    """
    prefix = result["crossing"] + "_"
    return {name[len(prefix):] if name.startswith(prefix) else name: value
            for name, value in result["figures"].items()}


def figure_lines(results, bench):
    """The figures one bench printed, a column a crossing."""
    runs = [result for result in results if result["bench"] == bench]
    tables = [crossing_figures(result) for result in runs]
    names = []
    for figures in tables:
        names += [name for name in figures if name not in names]
    lines = ["| figure | %s |" % " | ".join(result["crossing"] for result in runs),
             "|---|%s" % ("---|" * len(runs))]
    for name in names:
        cells = [figure_text(figures[name]) if name in figures else "" for figures in tables]
        lines.append("| %s | %s |" % (name, " | ".join(cells)))
    if not names:
        lines.append("| (none) | %s |" % " | ".join("failed to run" for _ in runs))
    return lines


def report(results, title="Crossed corners"):
    benches = []
    for result in results:
        if result["bench"] not in benches:
            benches.append(result["bench"])
    failures = sum(1 for result in results if not result["ran"])
    misses = sum(1 for result in results for _, _, state in result["rows"]
                 if state.startswith("missed"))
    lines = ["# %s" % title, "",
             "Written by crossed/run.py from `signoff sim crossed/crossed.toml BENCH --corner C`,",
             "one run folder for each bench and crossing. Every figure comes from the schematic,",
             "except the model bench's, which come from the real-number model characterised on",
             "the schematic at that crossing (its training cases alone, MODEL_CASES=training).",
             "A figure in parentheses was printed but is not judged, by a run that failed or",
             "for a row that does not apply at that crossing.", "",
             "%d runs, %d failed to run, %d rows missed." % (len(results), failures, misses),
             "", "## Rows", ""]
    lines += row_lines(results)
    for bench in benches:
        lines += ["", "## Figures of %s" % bench, ""]
        lines += figure_lines(results, bench)
    return "\n".join(lines) + "\n"
