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


ROOM_ROWS = {
    "gain_room_200":         {"name": "gain_room_200", "figure": "gain_room.room_200_min_db",
                              "min": 1, "unit": "dB"},
    "gain_room_800":         {"name": "gain_room_800", "figure": "gain_room.room_800_min_db",
                              "min": 1, "unit": "dB"},
    "gain_room_120":         {"name": "gain_room_120", "figure": "gain_room.room_120_db",
                              "min": 0.5, "corners": ["tt", "ss", "ff"], "unit": "dB"},
    "gain_room_120_crossed": {"name": "gain_room_120_crossed", "stretch": True, "min": 0.5,
                              "figure": "gain_room.room_120_crossed_min_db", "unit": "dB"},
}

MODEL_ROWS = {name: {"name": name, "figure": "model." + figure, limit: value, "unit": unit}
              for name, figure, limit, value, unit in [
                  ("agc_binary_min", "agc_binary_steps_min", "min", 4, "steps"),
                  ("agc_binary_max", "agc_binary_steps_max", "max", 4, "steps"),
                  ("agc_linear", "agc_linear_steps_max", "max", 3, "steps"),
                  ("agc_hold", "agc_hold_span_codes", "max", 1, "codes"),
                  ("agc_hold_words", "agc_hold_words", "min", 100000, "words"),
                  ("agc_in_range", "agc_false_fails", "max", 0, "runs"),
                  ("agc_fail", "agc_fail_flagged", "min", 1, "flag")]}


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


# gain rooms and the model's training cases
def test_room_at_a_crossing_owes_no_locked_row():
    result = table.judge_run(ROOM_ROWS, "gain_room", "ss_low_rc", CASES / "room_crossing")
    assert result["ran"]
    assert states(result) == {"gain_room_200": (-2.9, "missed by 3.9"),
                              "gain_room_800": (6.1, "met"),
                              "gain_room_120": (None, "not at the crossings"),
                              "gain_room_120_crossed": (7.3, "met")}
    text = table.report([result])
    assert "1 runs, 0 failed to run, 1 rows missed." in text


def test_room_exit_must_count_the_row_left_out(tmp_path):
    # signoff sim fails on gain_room_120 unprinted, so exit 0 is out of step
    shutil.copytree(CASES / "room_crossing", tmp_path / "run")
    (tmp_path / "run" / "exit").write_text("0\n")
    assert not table.judge_run(ROOM_ROWS, "gain_room", "ss_low_rc", tmp_path / "run")["ran"]


def test_room_row_of_a_locked_corner_is_owed_there(tmp_path):
    shutil.copytree(CASES / "room_crossing", tmp_path / "run")
    rows = dict(ROOM_ROWS, gain_room_120=dict(ROOM_ROWS["gain_room_120"],
                                              corners=["tt", "ss", "ff", "ss_low_rc"]))
    result = table.judge_run(rows, "gain_room", "ss_low_rc", tmp_path / "run")
    assert not result["ran"] and "gain_room_120" in result["reason"]


def test_training_cases_leave_the_hold_rows_unjudged():
    result = table.judge_run(MODEL_ROWS, "model", "ff_hot_low", CASES / "model_training")
    assert result["ran"]
    found = states(result)
    assert found["agc_hold"] == (None, "not run by the training cases")
    assert found["agc_hold_words"] == (None, "not run by the training cases")
    assert found["agc_in_range"] == (0, "met") and found["agc_fail"] == (1, "met")
    lines = [line for line in table.row_lines([result]) if "| agc_hold" in line]
    assert len(lines) == 2 and all("| met |" not in line for line in lines)


def test_hold_rows_unprinted_by_a_full_run_fail():
    result = table.judge_run(MODEL_ROWS, "model", "ff_hot_low", CASES / "model_all")
    assert not result["ran"] and "agc_hold" in result["reason"]


def test_training_cases_still_owe_their_own_rows(tmp_path):
    shutil.copytree(CASES / "model_training", tmp_path / "run")
    log = tmp_path / "run" / "sim" / "spec" / "model" / "ff_hot_low" / "command.log"
    log.write_text(log.read_text().replace("agc_false_fails = 0\n", ""))
    values = tmp_path / "run" / "sim" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("agc_in_range,ff_hot_low,0,runs,model\n", ""))
    result = table.judge_run(MODEL_ROWS, "model", "ff_hot_low", tmp_path / "run")
    assert not result["ran"] and "agc_in_range" in result["reason"]


def test_new_benches_have_blocks_and_rows():
    rows, _ = table.read_config()
    assert {"gain_room", "model"} <= set(table.BLOCKS)
    assert [spec["name"] for spec in table.bench_rows(rows, "gain_room")] == [
        "gain_room_200", "gain_room_800", "gain_room_120", "gain_room_120_crossed", "rlm_800"]
    assert [spec["name"] for spec in table.bench_rows(rows, "ctle_ac")] == [
        "ctle_dc_gain", "ctle_peaking_4ghz"]


def test_room_figures_line_up_across_crossings():
    first = table.judge_run(ROOM_ROWS, "gain_room", "ss_low_rc", CASES / "room_crossing")
    second = dict(first, crossing="ss_cold",
                  figures={"ss_cold_room_200_db": 1.5, "room_200_min_db": 1.5})
    lines = table.figure_lines([first, second], "gain_room")
    assert "| room_200_db | -2.9 | 1.5 |" in lines
    assert "| room_200_min_db | -2.9 | 1.5 |" in lines
    assert "| vdd_v | 0.665 |  |" in lines
    assert not any(line.startswith("| ss_") for line in lines)


# runner
def load_runner():
    loaded = importlib.util.spec_from_file_location("crossed_run", ROOT / "crossed" / "run.py")
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


@pytest.mark.parametrize("bench, cases", [("model", "training"), ("gain_room", None)])
def test_runner_sets_the_training_cases_for_the_model_alone(tmp_path, monkeypatch, bench, cases):
    runner = load_runner()
    seen = {}

    def fake_run(command, **options):
        seen["command"] = command
        seen["cases"] = options["env"].get("MODEL_CASES")
        return type("Done", (), {"returncode": 1})()

    monkeypatch.delenv("MODEL_CASES", raising=False)
    monkeypatch.setattr(runner.subprocess, "run", fake_run)
    folder = runner.run_one(bench, "ss_cold", tmp_path)
    assert seen["cases"] == cases
    assert seen["command"][3:6] == [bench, "--corner", "ss_cold"]
    first = (folder / table.LOG).read_text().splitlines()[0]
    assert first.startswith("$ MODEL_CASES=training signoff" if cases else "$ signoff")
    assert (folder / table.EXIT).read_text() == "1\n"
    assert {"model", "gain_room"} <= set(runner.BENCHES)
