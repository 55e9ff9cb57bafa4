# ============================================================================
# test_flow_report.py : figures of the routed rx_logic from flow reports
# ============================================================================

from pathlib import Path

import pytest

from rxlane.flow_report import (FlowReportError, derate_pct, make_variable, read_timing,
                                route_violations, slack_text, unexpected_findings)

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# timing log
def test_timing_known_answer():
    timing = read_timing(text("sta_known.log"))
    assert timing["setup_ns"] == pytest.approx(0.018407, abs=1e-9)
    assert timing["hold_ns"] == pytest.approx(0.004125, abs=1e-9)
    assert timing["area_um2"] == 702
    assert timing["utilisation_pct"] == 50
    assert timing["logic_cells"] == 5713
    assert timing["physical_cells"] == 2140
    assert unexpected_findings(timing["findings"]) == []


def test_worst_group_in_either_order():
    first = read_timing(text("sta_worst_first.log"))
    last = read_timing(text("sta_worst_last.log"))
    for timing in (first, last):
        assert timing["setup_ns"] == pytest.approx(-0.00725, abs=1e-9)
        assert timing["hold_ns"] == pytest.approx(-0.0025, abs=1e-9)


def test_time_unit_scales_slack():
    assert read_timing(text("sta_ns.log"))["setup_ns"] == pytest.approx(18.407, abs=1e-6)


def test_worst_slack_must_match_paths():
    with pytest.raises(FlowReportError, match="differs"):
        read_timing(text("sta_mismatch.log"))


def test_no_paths_fails():
    with pytest.raises(FlowReportError, match="no max path"):
        read_timing(text("sta_no_paths.log"))


def test_garbled_worst_slack_fails():
    with pytest.raises(FlowReportError):
        read_timing(text("sta_garbled.log"))


def test_truncated_log_fails():
    with pytest.raises(FlowReportError, match="lacks section"):
        read_timing(text("sta_truncated.log"))


def test_empty_log_fails():
    with pytest.raises(FlowReportError):
        read_timing("")


def test_unclocked_registers_are_reported():
    timing = read_timing(text("sta_unclocked.log"))
    problems = unexpected_findings(timing["findings"])
    assert len(problems) == 1
    assert problems[0].startswith("unclocked register/latch pins")


# derate
def test_derate_known_answer():
    assert derate_pct(text("derate.sdc")) == pytest.approx(5.0)


def test_derate_takes_smaller_side_in_either_order():
    assert derate_pct(text("derate_uneven.sdc")) == pytest.approx(3.0)
    assert derate_pct(text("derate_uneven_late.sdc")) == pytest.approx(4.0)


def test_derate_on_cells_only_fails():
    with pytest.raises(FlowReportError, match="every delay"):
        derate_pct(text("derate_cells_only.sdc"))


def test_derate_missing_side_fails():
    with pytest.raises(FlowReportError, match="both"):
        derate_pct(text("derate_missing.sdc"))


# routing
def test_clean_route():
    assert route_violations(text("drc_clean.rpt"), text("route_clean.log")) == 0


def test_route_violations_counted():
    assert route_violations(text("drc_two.rpt"), text("route_two.log")) == 2


def test_stale_route_report_fails():
    with pytest.raises(FlowReportError, match="last count"):
        route_violations(text("drc_clean.rpt"), text("route_two.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        route_violations(text("drc_clean.rpt"), text("route_no_count.log"))


# Liberty lists
def test_library_list():
    listing = text("libraries.log")
    assert make_variable(listing, "SLOW_LIB_FILES") == [
        "/opt/lib/AO_SS.lib.gz", "/opt/lib/INVBUF_SS.lib.gz", "/opt/lib/SEQ_SS.lib"]
    assert make_variable(listing, "FAST_LIB_FILES")[-1] == "/opt/lib/SEQ_FF.lib"


def test_library_list_empty_or_missing_fails():
    with pytest.raises(FlowReportError, match="empty"):
        make_variable(text("libraries_empty.log"), "SLOW_LIB_FILES")
    with pytest.raises(FlowReportError, match="expected one"):
        make_variable(text("libraries.log"), "TYP_LIB_FILES")


# slack as printed
def test_slack_text_known_answer():
    assert slack_text(0.018407, 6) == "0.018407"
    assert slack_text(18.407, 3) == "18.407"
    assert slack_text(-0.00725, 6) == "-0.007250"
    assert slack_text(-7.25, 3) == "-7.250"


def test_slack_text_small_violation_stays_negative():
    # -0.04 ps read as 0.0000 ns with four decimals
    assert slack_text(-0.00004, 6) == "-0.000040"
    assert slack_text(-0.04, 3) == "-0.040"
    assert slack_text(-0.0004, 3) == "-0.001"
    assert float(slack_text(-1e-9, 6)) < 0


def test_slack_text_rounds_down_not_up():
    assert slack_text(0.0184079, 6) == "0.018407"
    assert slack_text(-0.0184071, 6) == "-0.018408"
    assert slack_text(0.0, 6) == "0.000000"


def test_slack_text_ps_is_thousand_times_ns():
    ns = read_timing(text("sta_worst_first.log"))["setup_ns"]
    assert float(slack_text(ns * 1000.0, 3)) == pytest.approx(1000.0 * float(slack_text(ns, 6)))
    assert slack_text(ns * 1000.0, 3) == "-7.250"


def test_slack_text_not_a_number_fails():
    with pytest.raises(FlowReportError):
        slack_text(float("nan"), 3)
    with pytest.raises(FlowReportError):
        slack_text(float("-inf"), 6)
