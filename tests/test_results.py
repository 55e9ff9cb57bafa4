# ============================================================================
# test_results.py : results tables from values.csv
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "results"
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def _line(lines, row):
    found = [line for line in lines if line.startswith("| %s |" % row)]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_table_places_each_corner_and_marks_misses():
    lines = results.table_lines(results.load_rows(), results.load_values(CASES / "values.csv"))
    channel = _line(lines, "channel_loss")
    assert channel[1] == "at least 6.8 and at most 7.2 dB"
    assert channel[2:5] == ["7.011", "7.011", "7.011"]
    assert channel[5:] == ["schematic", "channel"]
    prbs = _line(lines, "prbs")
    assert prbs[2:5] == ["0", "2 (unmet)", ""]
    delay = _line(lines, "vga_group_delay")
    assert delay[2:5] == ["", "27.3 (unmet)", ""]


def test_rows_never_run_say_so():
    lines = results.table_lines(results.load_rows(), results.load_values(CASES / "values.csv"))
    assert _line(lines, "agc_hold")[2] == "not run"
    assert _line(lines, "agc_hold")[5] == "model"


@pytest.mark.parametrize("name", ["garbled.csv", "short.csv", "missing.csv"])
def test_bad_values_fail(name):
    with pytest.raises(results.ResultsError):
        results.load_values(CASES / name)


def test_unknown_row_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("a\n<!-- results-begin -->\n<!-- results-end -->\nb\n")
    with pytest.raises(results.ResultsError):
        results.main([str(CASES / "unknown_row.csv"), "--readme", str(readme),
                      "--datasheet", str(tmp_path / "none.rst")])


def test_markers_replaced_once(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("a\n<!-- results-begin -->\nstale table\n<!-- results-end -->\nb\n")
    results.main([str(CASES / "values.csv"), "--readme", str(readme),
                  "--datasheet", str(tmp_path / "none.rst")])
    text = readme.read_text()
    assert "stale table" not in text and text.startswith("a\n") and text.endswith("b\n")
    assert "| channel_loss |" in text
    readme.write_text("no markers\n")
    with pytest.raises(results.ResultsError):
        results.main([str(CASES / "values.csv"), "--readme", str(readme),
                      "--datasheet", str(tmp_path / "none.rst")])
