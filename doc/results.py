#!/usr/bin/env python3
# ============================================================================
# results.py : results tables from signoff's values.csv
# ============================================================================
# Writes the table between the results markers of README.md and of
# doc/datasheet.rst from a values.csv left by `signoff run` (spec/values.csv
# of the run's folder). Limits and descriptions come from the sign-off
# configuration, so no figure or limit is typed twice.

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lane.toml"
CORNERS = ["tt", "ss", "ff"]
BEGIN = "results-begin"
END = "results-end"

# where each bench's figures come from
SOURCE = {
    "channel":      "schematic",
    "lane":         "schematic",
    "lane_vga2":    "schematic",
    "lane_wire2":   "schematic",
    "vga_ac":       "schematic",
    "vga_ac_wire2": "schematic",
    "adc_enob":     "schematic",
    "afe_offset":   "schematic",
    "rx_term":      "schematic",
    "levels":       "schematic",
    "comparator":   "schematic",
    "model":        "model",
    "logic":        "RTL on the model",
    "reset":        "RTL",
    "flow":         "layout",
}
# model_eye compares the model with the transistors
ROW_SOURCE = {"model_eye": "model and schematic"}


class ResultsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_rows(config=CONFIG):
    """Rows of the configuration and its includes, in order, by name."""
    rows = {}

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

    read(config)
    return rows


def load_values(path):
    """{(row, corner): (value, unit)} from values.csv; a short or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError("%s is missing" % path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ResultsError("%s has no row, where, value and unit columns" % path)
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise ResultsError("%s line %d is short or long" % (path, number))
            try:
                value = float(line["value"])
            except ValueError:
                raise ResultsError("%s line %d: value '%s' is not a number"
                                   % (path, number, line["value"]))
            values[(line["row"], line["where"])] = (value, line["unit"])
    if not values:
        raise ResultsError("%s holds no figure" % path)
    return values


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


def replace_between(text, lines, comment):
    begin = comment % BEGIN
    end = comment % END
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError("the results markers must each appear once")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args(argv)

    rows = load_rows()
    values = load_values(args.values)
    unknown = sorted({row for row, _ in values} - set(rows))
    if unknown:
        raise ResultsError("values.csv has rows the configuration lacks: %s" % ", ".join(unknown))
    markdown = table_lines(rows, values)

    readme = Path(args.readme)
    readme.write_text(replace_between(readme.read_text(), markdown, "<!-- %s -->"))
    datasheet = Path(args.datasheet)
    if datasheet.is_file():
        datasheet.write_text(replace_between(datasheet.read_text(), rst_lines(markdown), ".. %s"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResultsError as error:
        print("results: %s" % error, file=sys.stderr)
        sys.exit(1)
