#!/usr/bin/env python3
# ============================================================================
# results.py : results tables from signoff's values.csv
# ============================================================================
# Writes the results and wire-load tables into README.md, doc/wire_loads.rst
# and doc/datasheet.rst from a values.csv left by `signoff run` (spec/values.csv
# of the run's folder). The datasheet also takes its corner, crossed-corner and
# open-item tables from the configuration, crossed/ and signoff/pending, and
# with --run the link budget from that run's folder, so no figure or limit is
# typed twice.

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import cpu, link_budget, spice                          # noqa: E402
from rxlane.values import ValuesError, read as read_table           # noqa: E402

CONFIG = ROOT / "signoff" / "lane.toml"
CROSSED = ROOT / "crossed" / "crossed.toml"
CROSSED_RESULTS = ROOT / "crossed" / "results.md"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ["tt", "ss", "ff"]
WIRE_MARK = "wire-loads"
CPU_MARK = "cpu"

# where each bench's figures come from
SOURCE = {
    "channel":      "schematic",
    "lane":         "schematic",
    "lane_vga2":    "schematic",
    "lane_wire2":   "schematic",
    "lane_800":     "schematic",
    "lane2":        "schematic",
    "vga_ac":       "schematic",
    "vga_ac_wire2": "schematic",
    "vga_ac_load2": "schematic",
    "ctle_ac":      "schematic",
    "gain_room":    "schematic",
    "adc_enob":     "schematic",
    "afe_offset":   "schematic",
    "rx_term":      "schematic",
    "levels":       "schematic",
    "comparator":   "schematic",
    "ladder_share": "schematic",
    "drift":        "schematic",
    "model":        "model",
    "logic":        "RTL on the model",
    "reset":        "RTL",
    "flow":         "routed layout",
}
# model_eye compares the model with the transistors
ROW_SOURCE = {"model_eye": "model and schematic"}

# wire-load table: quantity, then the rows of single wire, VGA wires doubled
# and every wire doubled (None where no bench measures it)
WIRE_ROWS = [
    ("gain range",                   "vga_gain_range",  "vga2_gain_range",   None),
    ("smallest step",                "vga_step_min",    "vga2_step_min",     None),
    ("largest step",                 "vga_step_max",    "vga2_step_max",     None),
    ("bandwidth",                    "vga_bandwidth",   "vga2_bandwidth",    None),
    ("group-delay variation",        "vga_group_delay", "vga2_group_delay",  None),
    ("eye at the best phase",        "eye_ss",          "eye_vga2_ss",       "eye_wire2_ss"),
    ("eye at the sampling instants", "eye_sampling",    "eye_sampling_vga2", "eye_sampling_wire2"),
    ("early timing margin",          "margin_early",    "margin_early_vga2", "margin_early_wire2"),
    ("late timing margin",           "margin_late",     "margin_late_vga2",  "margin_late_wire2"),
    ("symbol errors",                "prbs",            "prbs_vga2",         "prbs_wire2"),
    ("symbols checked",              "prbs_count",      "prbs_vga2_count",   "prbs_wire2_count"),
]
NOT_RUN = "not run"
NO_BENCH = "n/a"


class ResultsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_rows(config=CONFIG):
    """Rows of the configuration and its includes, in order, by name."""
    return load_config(config)[0]


def load_corners(config=CONFIG):
    """Corners of the configuration and its includes, in order."""
    return load_config(config)[1]


def own_corners(config):
    """Corners that a configuration names itself, not those of its includes."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError("cannot read %s: %s" % (config, error))
    return data.get("corner", [])


def load_config(config):
    rows = {}
    corners = []

    def read(path):
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError("cannot read %s: %s" % (path, error))
        include = data.get("include")
        for name in ([include] if isinstance(include, str) else include or []):
            read(ROOT / name)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
        corners.extend(data.get("corner", []))

    read(config)
    return rows, corners


def load_values(path):
    """{(row, corner): (value, unit)} from values.csv; a short or garbled line fails."""
    try:
        return read_table(path)
    except ValuesError as error:
        raise ResultsError(str(error))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append("at least %g" % spec["min"])
    if "max" in spec:
        parts.append("at most %g" % spec["max"])
    text = " and ".join(parts) + " " + spec.get("unit", "")
    return text.strip() + (" (stretch)" if spec.get("stretch") else "")


def figure_text(value):
    if value == int(value) and abs(value) < 1e6:
        return "%d" % value
    return "%.4g" % value


def held(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def table_lines(rows, values):
    """Markdown lines: one row a line, a column a corner, the source and the bench."""
    lines = ["| row | limit | tt | ss | ff | from | bench |",
             "|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCE:
            raise ResultsError("row %s: no source is known for bench %s" % (name, bench))
        cells = []
        for corner in CORNERS:
            if (name, corner) not in values:
                cells.append("")
                continue
            value = values[(name, corner)][0]
            cells.append(figure_text(value) + ("" if held(spec, value) else " (unmet)"))
        if not any(cells):
            cells[0] = "not run"
        source = ROW_SOURCE.get(name, SOURCE[bench])
        lines.append("| %s | %s | %s | %s | %s |" % (name, limit_text(spec), " | ".join(cells),
                                                    source, bench))
    return lines


def wire_lines(rows, values):
    """Markdown lines of each margin with single and doubled wire loads.

    The corners of a quantity are those of its VGA-doubled row. The change
    is each doubled figure less the single-wire one, VGA wires doubled
    first and every wire doubled after it where a bench measures it.
    """
    lines = ["| quantity | corner | single wire | VGA wires doubled | every wire doubled | change |",
             "|---|---|---|---|---|---|"]
    for quantity, single, vga, every in WIRE_ROWS:
        names = [name for name in (single, vga, every) if name]
        for name in names:
            if name not in rows:
                raise ResultsError("wire-load table: no row %s in the configuration" % name)
        units = {rows[name].get("unit", "") for name in names}
        if len(units) != 1:
            raise ResultsError("wire-load table: %s mixes units %s" % (quantity, sorted(units)))
        unit = units.pop()
        for corner in rows[vga].get("corners", CORNERS):
            base = values.get((single, corner))
            cells, changes = [], []
            for name in (single, vga, every):
                if name is None:
                    cells.append(NO_BENCH)
                    continue
                found = values.get((name, corner))
                if found is None:
                    cells.append(NOT_RUN)
                else:
                    cells.append(figure_text(found[0])
                                 + ("" if held(rows[name], found[0]) else " (unmet)"))
                if name == single:
                    continue
                if found is None or base is None:
                    changes.append(NOT_RUN)
                else:
                    changes.append(change_text(found[0] - base[0]))
            label = "%s, %s" % (quantity, unit) if unit else quantity
            lines.append("| %s | %s | %s | %s |" % (label, corner, " | ".join(cells),
                                                    " / ".join(changes)))
    return lines


def change_text(difference):
    if difference == 0:
        return "0"
    return "%+.3g" % difference


def corner_lines(corners):
    """Markdown lines of each corner's process, supply, temperature and R, C scale."""
    lines = ["| corner | process | supply, V | temperature, C | R scale | C scale |",
             "|---|---|---|---|---|---|"]
    if not corners:
        raise ResultsError("the configuration lists no corner")
    for corner in corners:
        try:
            scales = corner["params"]
            cells = [corner["name"], corner["process"], "%.3f" % corner["vdd"],
                     "%g" % corner["temp"], "%g" % scales["rscale"], "%g" % scales["cscale"]]
        except (KeyError, TypeError) as error:
            raise ResultsError("corner %s lacks %s" % (corner.get("name", "?"), error))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def markdown_table(text, heading, source):
    """The first markdown table after a '## heading' line, as its lines."""
    lines = text.splitlines()
    try:
        start = lines.index("## " + heading)
    except ValueError:
        raise ResultsError("%s has no section '%s'" % (source, heading))
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append(line)
        elif table or line.startswith("## "):
            break
    if len(table) < 3 or not set(table[1].replace("|", "")) <= set("-: "):
        raise ResultsError("%s: section '%s' holds no table" % (source, heading))
    width = table[0].count("|")
    for line in table:
        if line.count("|") != width:
            raise ResultsError("%s: a line of '%s' has the wrong cell count" % (source, heading))
    return table


def crossed_lines(path=CROSSED_RESULTS, drop=("run folder",)):
    """Rows table of crossed/results.md, without its run-folder column."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError("%s is missing" % path)
    table = markdown_table(path.read_text(), "Rows", path)
    head = [cell.strip() for cell in table[0].strip("|").split("|")]
    keep = [index for index, name in enumerate(head) if name not in drop]
    out = []
    for line in table:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        out.append("| " + " | ".join(cells[index] for index in keep) + " |")
    return out


def pending_lines(path=PENDING):
    """Markdown lines of each open item of the pending list and its reason."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError("%s is missing" % path)
    lines = ["| item | state |", "|---|---|"]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ResultsError("%s line %d gives no reason" % (path, number))
        key, reason = parts
        lines.append("| %s | %s |" % (key.replace("|", "/"), reason.strip().replace("|", "/")))
    if len(lines) == 2:
        raise ResultsError("%s lists nothing" % path)
    return lines



def channel_lines(folder):
    """Sentences on the channel's S21 and its pulse check, from a fresh ngspice run."""
    network = link_budget.channel_network()
    check = link_budget.pulse_check(folder, network)
    return [
        "The channel's S21 is taken from the RLGC ladder by its ABCD matrices, as a",
        "scikit-rf network. Its loss is %.2f dB at 4 GHz. The ladder's pulse response to"
        % link_budget.loss_db(network),
        "one 125 ps symbol, simulated in ngspice, and the inverse FFT of S21 differ by",
        "at most %.2f %% of the peak, and their peaks lie %.1f ps apart. The main cursor"
        % (100 * check["difference"], check["peak_shift_ps"]),
        "is %.3f of the incident pulse." % check["peak"],
    ]


def rst_lines(markdown):
    """The same table as a reStructuredText list-table."""
    head = [cell.strip() for cell in markdown[0].strip("|").split("|")]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [markdown[0]] + markdown[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise ResultsError("table line has %d cells, expected %d" % (len(cells), len(head)))
        out.append("   * - " + (cells[0] or " "))
        out += ["     - " + (cell or " ") for cell in cells[1:]]
    return out


def cpu_lines(run, budget=cpu.BUDGET_TOTAL, aim=cpu.BUDGET_AIM):
    """CPU table of a run's benches and faults, then the budget by group."""
    try:
        spec, faults = cpu.read_run(run)
        name, corner, seconds = cpu.longest(spec)
        groups, every = cpu.budget_lines(spec, faults)
    except cpu.CpuError as error:
        raise ResultsError("CPU table: %s" % error)
    lines = cpu.table_lines(spec, faults)
    lines += ["", "The same run by the groups of the CPU budget:", ""] + groups
    lines += ["",
              "The spec benches and planted faults took %.0f CPU s against a budget of %d (%s) "
              "and an aim of %d (%s). The costliest run was %s at %s, with %.0f CPU s."
              % (every, budget, "met" if every <= budget else "unmet", aim,
                 "met" if every <= aim else "unmet", name, corner, seconds)]
    return lines


# figures of the coupling tables: (printed name, quantity, unit)
SHARE_FIGURES = [
    ("ladder_threshold_shift_mv",     "largest victim threshold shift",        "mV"),
    ("ladder_tap_ripple_mv",          "largest tap ripple",                    "mV"),
    ("ripple_vref_mv",                "vref ripple",                           "mV"),
    ("ripple_vdd_adc_mv",             "vdd_adc ripple",                        "mV"),
    ("ripple_vdd_clk_mv",             "vdd_clk ripple",                        "mV"),
    ("search_resolution_mv",          "widest final bracket of the search",    "mV"),
    ("victim_threshold_error_max_mv", "victim threshold error, aggressor stopped", "mV"),
    ("vga_leg_ohms",                  "source resistance a leg",               "ohm"),
    ("bench_cpu_s",                   "CPU",                                   "s"),
]
ENOB_FIGURES = [
    ("threshold_km3_sigma_mv",        "offset sigma, k = -3",                  "mV"),
    ("threshold_km2_sigma_mv",        "offset sigma, k = -2",                  "mV"),
    ("threshold_km1_sigma_mv",        "offset sigma, k = -1",                  "mV"),
    ("threshold_k0_sigma_mv",         "offset sigma, k = 0",                   "mV"),
    ("threshold_kp1_sigma_mv",        "offset sigma, k = +1",                  "mV"),
    ("threshold_kp2_sigma_mv",        "offset sigma, k = +2",                  "mV"),
    ("threshold_kp3_sigma_mv",        "offset sigma, k = +3",                  "mV"),
    ("comparator_offset_mv",          "largest sigma of k = -3, -2, 0, +2, +3", "mV"),
    ("offset_max_mv",                 "largest threshold error of the draws",  "mV"),
    ("enob_min_bits",                 "ENOB, worst draw",                      "bits"),
    ("draws",                         "draws",                                 ""),
]
DRIFT_FIGURES = [
    ("drift_km3_mv",                  "drift, k = -3",                         "mV"),
    ("drift_km2_mv",                  "drift, k = -2",                         "mV"),
    ("drift_k0_mv",                   "drift, k = 0",                          "mV"),
    ("drift_kp2_mv",                  "drift, k = +2",                         "mV"),
    ("drift_kp3_mv",                  "drift, k = +3",                         "mV"),
    ("threshold_drift_mv",            "largest drift",                         "mV"),
]
COUPLING_FIGURES = [
    ("coupling_gain",                 "coupling gain a, in reset",             ""),
    ("coupling_corner_hz",            "coupling high-pass corner",             "Hz"),
    ("ber_wander_mv",                 "baseline wander of scrambled symbols",  "mV rms"),
]
LANE2_FIGURES = [
    ("lane2_victim_vga_code",         "victim code",                           ""),
    ("lane2_aggressor_vga_code",      "aggressor code",                        ""),
    ("lane2_victim_errors",           "victim symbol errors, aggressor active", "symbols"),
    ("lane2_victim_errors_quiet",     "victim symbol errors, aggressor quiet",  "symbols"),
    ("lane2_victim_symbols",          "victim symbols compared",               "symbols"),
    ("lane2_eye_mv",                  "eye at the best phase, active",         "mV"),
    ("lane2_eye_quiet_mv",            "eye at the best phase, quiet",          "mV"),
    ("lane2_eye_sampling_mv",         "eye at the sampling instants, active",  "mV"),
    ("lane2_eye_sampling_quiet_mv",   "eye at the sampling instants, quiet",   "mV"),
    ("lane2_eye_loss_mv",             "eye loss at the sampling instants",     "mV"),
    ("lane2_ripple_taps_mv",          "largest tap ripple",                    "mV"),
    ("lane2_ripple_vdd_fe_mv",        "vdd_fe ripple",                         "mV"),
    ("lane2_ripple_vdd_adc_mv",       "vdd_adc ripple",                        "mV"),
    ("lane2_ripple_vdd_clk_mv",       "vdd_clk ripple",                        "mV"),
    ("lane2_aggressor_errors",        "aggressor symbol errors",               "symbols"),
    ("bench_cpu_s",                   "CPU",                                   "s"),
]


def logged_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError("%s is missing" % path)
    try:
        return spice.figures(path.read_text(errors="replace"))
    except (spice.SimulationError, ValueError) as error:
        raise ResultsError("%s: %s" % (path, error))


def figure_columns(columns, figures):
    """Markdown table of FIGURES (name, quantity, unit) over COLUMNS of
    (heading, command.log); a figure missing from any log fails."""
    logs = [(heading, logged_figures(path)) for heading, path in columns]
    lines = ["| quantity | unit | %s |" % " | ".join(heading for heading, _ in logs),
             "|---|---|%s" % "---|" * len(logs)]
    for name, quantity, unit in figures:
        cells = []
        for heading, found in logs:
            if name not in found:
                raise ResultsError("%s is missing from the %s log" % (name, heading))
            cells.append("%g" % found[name])
        lines.append("| %s | %s | %s |" % (quantity, unit, " | ".join(cells)))
    return lines


def coupling_lines(run, run_name, records=()):
    """ladder_share at every corner of RUN, then lane2 at RUN's ss and at the
    recorded runs RECORDS of (corner, signoff sim out folder)."""
    run = Path(run)
    share = figure_columns([(corner, run / "spec" / "ladder_share" / corner / "command.log")
                            for corner in CORNERS], SHARE_FIGURES)
    columns = [("ss", run / "spec" / "lane2" / "ss" / "command.log")]
    columns += [("%s, make lane2" % corner,
                 Path(folder) / "spec" / "lane2" / corner / "command.log")
                for corner, folder in records]
    pair = figure_columns(columns, LANE2_FIGURES)
    return (["ladder_share, %s (schematic):" % run_name, ""] + rst_lines(share)
            + ["", "lane2 at ss in %s, and the recorded make lane2 runs (schematic):" % run_name, ""]
            + rst_lines(pair))


def adc_lines(run, run_name):
    """The ADC's offsets (adc_enob), drift (drift) and input coupling (model)
    at every corner of RUN."""
    run = Path(run)

    def columns(bench):
        return [(corner, run / "spec" / bench / corner / "command.log") for corner in CORNERS]

    return (["Offsets over the ten fixed-seed draws, adc_enob, %s (schematic):" % run_name, ""]
            + rst_lines(figure_columns(columns("adc_enob"), ENOB_FIGURES))
            + ["", "Steady threshold moves in random PAM4 traffic, drift, %s (schematic):"
               % run_name, ""]
            + rst_lines(figure_columns(columns("drift"), DRIFT_FIGURES))
            + ["", "Input coupling from the characteriser and the wander that the BER estimate "
               "carries, model, %s (model on characterised schematic blocks):" % run_name, ""]
            + rst_lines(figure_columns(columns("model"), COUPLING_FIGURES)))


def replace_between(text, lines, comment, mark="results"):
    begin = comment % ("%s-begin" % mark)
    end = comment % ("%s-end" % mark)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError("the %s markers must each appear once" % mark)
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--wire-doc", default=str(ROOT / "doc" / "wire_loads.rst"))
    parser.add_argument("--crossed", default=str(CROSSED))
    parser.add_argument("--crossed-results", default=str(CROSSED_RESULTS))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--run", help="signoff run folder for the link budget (build/signoff/lane)")
    parser.add_argument("--run-name", default="the closing CI run of this revision",
                        help="how the datasheet names that run")
    parser.add_argument("--lane2-record", action="append", default=[], metavar="CORNER=FOLDER",
                        help="a make lane2 run folder (build/lane2/CORNER) for the coupling table")
    args = parser.parse_args(argv)

    rows = load_rows()
    values = load_values(args.values)
    unknown = sorted({row for row, _ in values} - set(rows))
    if unknown:
        raise ResultsError("values.csv has rows the configuration lacks: %s" % ", ".join(unknown))
    markdown = table_lines(rows, values)
    wires = wire_lines(rows, values)

    # every file is checked before any is written
    readme = Path(args.readme)
    text = replace_between(readme.read_text(), markdown, "<!-- %s -->")
    text = replace_between(text, wires, "<!-- %s -->", WIRE_MARK)
    if args.run:
        text = replace_between(text, cpu_lines(args.run), "<!-- %s -->", CPU_MARK)
    wire_doc = Path(args.wire_doc)
    if not wire_doc.is_file():
        raise ResultsError("%s is missing" % wire_doc)
    wire_text = replace_between(wire_doc.read_text(), rst_lines(wires), ".. %s", WIRE_MARK)
    datasheet = Path(args.datasheet)
    sheet_text = None
    if datasheet.is_file():
        sheet_text = replace_between(datasheet.read_text(), rst_lines(markdown), ".. %s")
        sheet_text = replace_between(sheet_text, rst_lines(wires), ".. %s", WIRE_MARK)
        sheet_text = replace_between(sheet_text, rst_lines(corner_lines(load_corners())),
                                     ".. %s", "corners")
        sheet_text = replace_between(sheet_text,
                                     rst_lines(corner_lines(own_corners(args.crossed))),
                                     ".. %s", "crossings")
        sheet_text = replace_between(sheet_text, rst_lines(crossed_lines(args.crossed_results)),
                                     ".. %s", "crossed")
        sheet_text = replace_between(sheet_text, rst_lines(pending_lines(args.pending)),
                                     ".. %s", "pending")
        if args.run:
            try:
                budget = channel_lines(ROOT / "build" / "link_budget" / "pulse")
                budget += [""] + link_budget.budget_rst(args.run, args.run_name)
            except (link_budget.BudgetError, spice.SimulationError) as error:
                raise ResultsError("link budget: %s" % error)
            # text, not a directive, so blank lines keep it apart from the markers
            sheet_text = replace_between(sheet_text, [""] + budget + [""], ".. %s", "budget")
            records = []
            for item in args.lane2_record:
                corner, _, folder = item.partition("=")
                if corner not in CORNERS or not folder:
                    raise ResultsError("--lane2-record %r is not CORNER=FOLDER" % item)
                records.append((corner, folder))
            coupling = coupling_lines(args.run, args.run_name, records)
            sheet_text = replace_between(sheet_text, [""] + coupling + [""], ".. %s", "coupling")
            sheet_text = replace_between(sheet_text, [""] + adc_lines(args.run, args.run_name)
                                         + [""], ".. %s", "adc")
        else:
            print("results: no --run given, the link budget is left as it was", file=sys.stderr)
    readme.write_text(text)
    wire_doc.write_text(wire_text)
    if sheet_text is not None:
        datasheet.write_text(sheet_text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResultsError as error:
        print("results: %s" % error, file=sys.stderr)
        sys.exit(1)
