# ============================================================================
# flow_report.py : figures of the routed rx_logic from flow reports
# ============================================================================

import math
import re

TIME_PREFIX_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
SECTIONS = ("units", "checks", "setup", "hold", "design", "end")

# check_setup findings that a forwarded clock leaves: its own output port has
# no output delay and ends no path
EXPECTED_CHECKS = {
    "output port missing set_output_delay": {"clk_word_o"},
    "unconstrained endpoint": {"clk_word_o"},
}

NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"
UNIT_LINE = re.compile(r"^\s*time\s+([0-9.]+)\s*(fs|ps|ns|us)\s*$")
PATH_SLACK = re.compile(r"^\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CHECK_WARNING = re.compile(r"^Warning: There (?:is|are) ([0-9]+) (.+?)\.\s*$")
AREA = re.compile(r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization\.\s*$")
DERATE = re.compile(r"^set_timing_derate\s+(.*)$")
DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
INSTANCES = re.compile(r"^instances (logic|physical) ([0-9]+)\s*$")


class FlowReportError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Timing log of one corner
# ----------------------------------------------------------------------------

def split_sections(text):
    """The '==== NAME' sections of a timing log, each required once, in order."""
    sections = {}
    order = []
    current = None
    for line in text.splitlines():
        if line.startswith("==== "):
            current = line[5:].strip()
            if current in sections:
                raise FlowReportError("section %s appears twice" % current)
            sections[current] = []
            order.append(current)
        elif current is not None:
            sections[current].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowReportError("timing log lacks section %s" % ", ".join(missing))
    if [name for name in order if name in SECTIONS] != list(SECTIONS):
        raise FlowReportError("timing log sections out of order: %s" % ", ".join(order))
    return sections


def time_unit_ns(lines):
    """The size of the reported time unit in ns."""
    units = [UNIT_LINE.match(line) for line in lines]
    units = [match for match in units if match]
    if len(units) != 1:
        raise FlowReportError("expected one time unit line, found %d" % len(units))
    scale, prefix = units[0].groups()
    return float(scale) * TIME_PREFIX_NS[prefix]


def check_findings(lines):
    """check_setup warnings as {finding: set of objects}."""
    findings = {}
    current = None
    for line in lines:
        match = CHECK_WARNING.match(line)
        if match:
            count, finding = match.groups()
            finding = finding.strip()
            current = findings.setdefault(finding, {"count": int(count), "objects": set()})
        elif line.startswith("  ") and line.strip() and current is not None:
            current["objects"].add(line.strip())
        elif line.strip():
            raise FlowReportError("unread check_setup line: %r" % line)
    for finding, entry in findings.items():
        if entry["count"] != len(entry["objects"]):
            raise FlowReportError("check_setup names %d objects for %d %s"
                                  % (len(entry["objects"]), entry["count"], finding))
    return {finding: entry["objects"] for finding, entry in findings.items()}


def unexpected_findings(findings):
    """Findings beyond those of the forwarded clock, as printable lines."""
    problems = []
    for finding, objects in sorted(findings.items()):
        allowed = EXPECTED_CHECKS.get(finding, set())
        extra = sorted(objects - allowed)
        if extra:
            problems.append("%s: %s" % (finding, ", ".join(extra[:5])))
    return problems


def worst_slack(lines, kind):
    """Worst slack of one section in the log's unit.

    The worst of the path groups' reported paths must equal report_worst_slack.
    """
    paths = [PATH_SLACK.match(line) for line in lines]
    paths = [float(match.group(1)) for match in paths if match]
    totals = [WORST_SLACK.match(line) for line in lines]
    totals = [match for match in totals if match]
    if not paths:
        raise FlowReportError("no %s path reported" % kind)
    if len(totals) != 1 or totals[0].group(1) != kind:
        raise FlowReportError("expected one 'worst slack %s' line, found %d" % (kind, len(totals)))
    try:
        total = float(totals[0].group(2))
    except ValueError:
        raise FlowReportError("worst slack %s is not a number: %r" % (kind, totals[0].group(2)))
    if not math.isfinite(total):
        raise FlowReportError("worst slack %s is %s: nothing is constrained" % (kind, total))
    worst = min(paths)
    if abs(worst - total) > 0.0015:
        raise FlowReportError("worst %s path slack %.3f differs from worst slack %.3f"
                              % (kind, worst, total))
    return worst


def design_area(lines):
    areas = [AREA.match(line) for line in lines]
    areas = [match for match in areas if match]
    if len(areas) != 1:
        raise FlowReportError("expected one design area line, found %d" % len(areas))
    return float(areas[0].group(1)), float(areas[0].group(2))


def instance_counts(lines):
    counts = {}
    for line in lines:
        match = INSTANCES.match(line)
        if match:
            if match.group(1) in counts:
                raise FlowReportError("instance count %s printed twice" % match.group(1))
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"logic", "physical"}:
        raise FlowReportError("instance counts missing")
    return counts


def read_timing(text):
    """Slacks in ns, area and checks from the log of flow/sta.tcl."""
    sections = split_sections(text)
    unit = time_unit_ns(sections["units"])
    findings = check_findings(sections["checks"])
    area, utilisation = design_area(sections["design"])
    counts = instance_counts(sections["design"])
    return {
        "setup_ns": worst_slack(sections["setup"], "max") * unit,
        "hold_ns": worst_slack(sections["hold"], "min") * unit,
        "findings": findings,
        "area_um2": area,
        "utilisation_pct": utilisation,
        "logic_cells": counts["logic"],
        "physical_cells": counts["physical"],
    }


# ----------------------------------------------------------------------------
# Slack as printed
# ----------------------------------------------------------------------------

def slack_text(value, digits):
    """VALUE with DIGITS decimals, rounded down.

    A slack is never rounded up, so a violation smaller than the last digit
    prints as minus one in that digit rather than as zero. Values within
    1e-6 of a digit are taken as that digit, so float noise does not cost one.
    """
    if not math.isfinite(value):
        raise FlowReportError("slack %r is not a finite number" % value)
    scaled = value * 10 ** digits
    nearest = round(scaled)
    count = nearest if abs(scaled - nearest) < 1e-6 else math.floor(scaled)
    if value < 0 and count >= 0:
        count = -1
    sign = "-" if count < 0 else ""
    whole, fraction = divmod(abs(count), 10 ** digits)
    if digits == 0:
        return "%s%d" % (sign, whole)
    return "%s%d.%0*d" % (sign, whole, digits, fraction)


# ----------------------------------------------------------------------------
# Derate as timed
# ----------------------------------------------------------------------------

def derate_pct(sdc_text):
    """The smaller of the early and late derates, in %, from write_sdc output.

    Only global derates count: one limited to cells, nets, clocks or data
    leaves the rest underated, so it fails.
    """
    factors = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise FlowReportError("derate not applied to every delay: %r" % line)
        try:
            value = float(words[1])
        except ValueError:
            raise FlowReportError("derate is not a number: %r" % line)
        if words[0] in factors:
            raise FlowReportError("derate %s set twice" % words[0])
        factors[words[0]] = value
    if set(factors) != {"-early", "-late"}:
        raise FlowReportError("early and late derates not both set")
    early = (1.0 - factors["-early"]) * 100.0
    late = (factors["-late"] - 1.0) * 100.0
    return round(min(early, late), 6)


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def route_violations(drc_report, route_log):
    """Violations left by the detailed router.

    The count of entries in its report must match the last count in its log,
    so that a stale or truncated report fails.
    """
    entries = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    counts = [DRT_COUNT.match(line) for line in route_log.splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if not counts:
        raise FlowReportError("detailed route log has no violation count")
    if entries != counts[-1]:
        raise FlowReportError("route report holds %d violations, the router's last count is %d"
                              % (entries, counts[-1]))
    return entries


# ----------------------------------------------------------------------------
# Flow variables
# ----------------------------------------------------------------------------

def make_variable(text, name):
    """The words of one ORFS variable as printed by 'make print-NAME'."""
    prefix = name + ":"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise FlowReportError("expected one line for %s, found %d" % (name, len(lines)))
    words = lines[0][len(prefix):].split()
    if not words:
        raise FlowReportError("%s is empty" % name)
    return words
