# ============================================================================
# test_crossed.py : crossed-corner table against the rows
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossed"
spec = importlib.util.spec_from_file_location("crossed_table", ROOT / "crossed" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

ROWS = {
    "vcm_settle":     {"name": "vcm_settle", "figure": "rx_term.vcm_settle_us", "max": 1000,
                       "unit": "us"},
    "vga_gain_range": {"name": "vga_gain_range", "figure": "vga_ac.gain_range_db", "min": 14,
                       "unit": "dB"},
    "vga_step_max":   {"name": "vga_step_max", "figure": "vga_ac.step_max_db", "max": 1.3,
                       "unit": "dB"},
}


def states(result):
    return {spec["name"]: (value, state) for spec, value, state in result["rows"]}


# judged runs
def test_met_row():
    result = table.judge_run(ROWS, "rx_term", "ss_cold", CASES / "met")
    assert result["ran"]
    assert states(result) == {"vcm_settle": (898.11, "met")}
    assert result["figures"]["term_ohm"] == pytest.approx(119.995)


def test_missed_min_and_max():
    result = table.judge_run(ROWS, "vga_ac", "ff_hot_low", CASES / "missed")
    assert result["ran"]
    found = states(result)
    assert found["vga_gain_range"][1] == "missed by 0.8"
    assert found["vga_step_max"][1] == "missed by 0.15"


def test_limit_edges():
    low = ROWS["vga_gain_range"]
    high = ROWS["vga_step_max"]
    assert table.row_status(low, 14.0) == "met"
    assert table.row_status(low, 13.99) == "missed by 0.01"
    assert table.row_status(high, 1.3) == "met"
    assert table.row_status(high, 1.31) == "missed by 0.01"


def test_run_with_no_row():
    result = table.judge_run(ROWS, "ctle_ac", "ss_cold", CASES / "no_row")
    assert result["ran"] and result["rows"] == []
    line = table.row_lines([result])[2]
    assert "ran, no row" in line


# failures to run
@pytest.mark.parametrize("case", ["garbled", "short", "no_values", "crashed"])
def test_bad_run_fails(case):
    result = table.judge_run(ROWS, "rx_term", "ss_cold", CASES / case)
    assert not result["ran"] and result["reason"]
    assert states(result) == {"vcm_settle": (None, "failed to run")}
    line = table.row_lines([result])[2]
    assert "| failed to run |" in line and "met" not in line


def test_transient_operating_point_fails():
    result = table.judge_run(ROWS, "rx_term", "ss_cold", CASES / "fallback")
    assert not result["ran"] and "transient operating point" in result["reason"]
    assert result["figures"]["vcm_settle_us"] == pytest.approx(898.11)
    assert states(result) == {"vcm_settle": (None, "failed to run")}
    line = table.row_lines([result])[2]
    assert "| (898.1) | failed to run |" in line


def test_missing_folder_fails(tmp_path):
    result = table.judge_run(ROWS, "rx_term", "ss_cold", tmp_path / "absent")
    assert not result["ran"]


def test_other_crossing_fails():
    result = table.judge_run(ROWS, "rx_term", "ss_low_rc", CASES / "met")
    assert not result["ran"]


def test_exit_status_must_agree(tmp_path):
    # a miss that signoff passed, and a pass that signoff failed
    shutil.copytree(CASES / "missed", tmp_path / "missed")
    (tmp_path / "missed" / "exit").write_text("0\n")
    assert not table.judge_run(ROWS, "vga_ac", "ff_hot_low", tmp_path / "missed")["ran"]
    shutil.copytree(CASES / "met", tmp_path / "met")
    (tmp_path / "met" / "exit").write_text("1\n")
    assert not table.judge_run(ROWS, "rx_term", "ss_cold", tmp_path / "met")["ran"]
    (tmp_path / "met" / "exit").write_text("one\n")
    assert not table.judge_run(ROWS, "rx_term", "ss_cold", tmp_path / "met")["ran"]


def test_figures_repeat_and_garble(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("a = 1.5\na = 1.5\n")
    assert table.read_figures(log) == {"a": 1.5}
    log.write_text("a = 1.5\na = 1.6\n")
    with pytest.raises(table.TableError):
        table.read_figures(log)
    log.write_text("a = nan\n")
    with pytest.raises(table.TableError):
        table.read_figures(log)
    log.write_text("no figure here\n")
    with pytest.raises(table.TableError):
        table.read_figures(log)


# report
def test_report_counts_and_columns():
    results = [table.judge_run(ROWS, "rx_term", "ss_cold", CASES / "met"),
               table.judge_run(ROWS, "vga_ac", "ff_hot_low", CASES / "missed"),
               table.judge_run(ROWS, "rx_term", "ss_cold", CASES / "garbled")]
    text = table.report(results)
    assert "3 runs, 1 failed to run, 2 rows missed." in text
    for line in text.splitlines():
        if line.startswith("| ss_cold |") or line.startswith("| ff_hot_low |"):
            assert line.count("|") == 9


def test_configuration_crossings():
    rows, crossings = table.read_config()
    assert crossings == ["ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc", "ss_cold_low_rc"]
    assert [spec["name"] for spec in table.bench_rows(rows, "vga_ac")] == [
        "vga_gain_range", "vga_step_min", "vga_step_max", "vga_bandwidth", "vga_group_delay"]
    assert [spec["name"] for spec in table.bench_rows(rows, "rx_term")] == ["vcm_settle"]
