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


def test_bad_values_fail_as_results_errors():
    # the reader's own cases are in test_values.py
    with pytest.raises(results.ResultsError):
        results.load_values(CASES / "garbled.csv")


def test_unknown_row_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("a\n<!-- results-begin -->\n<!-- results-end -->\nb\n")
    with pytest.raises(results.ResultsError):
        results.main([str(CASES / "unknown_row.csv"), "--readme", str(readme),
                      "--datasheet", str(tmp_path / "none.rst")])


README = ("a\n<!-- results-begin -->\nstale table\n<!-- results-end -->\nb\n"
          "<!-- wire-loads-begin -->\nstale wires\n<!-- wire-loads-end -->\nc\n")
WIRE_DOC = "1. Wire loads\n\n.. wire-loads-begin\nstale\n.. wire-loads-end\n\nend\n"


def _run(tmp_path, values, readme_text=README, wire_text=WIRE_DOC):
    readme = tmp_path / "README.md"
    readme.write_text(readme_text)
    wire_doc = tmp_path / "wire_loads.rst"
    wire_doc.write_text(wire_text)
    results.main([str(values), "--readme", str(readme), "--datasheet", str(tmp_path / "none.rst"),
                  "--wire-doc", str(wire_doc)])
    return readme.read_text(), wire_doc.read_text()


def test_markers_replaced_once(tmp_path):
    text, wire_text = _run(tmp_path, CASES / "values.csv")
    assert "stale" not in text and text.startswith("a\n") and text.endswith("c\n")
    assert "| channel_loss |" in text and "| gain range, dB | tt |" in text
    assert "stale" not in wire_text and wire_text.endswith("end\n")
    assert "   * - gain range, dB" in wire_text
    with pytest.raises(results.ResultsError):
        _run(tmp_path, CASES / "values.csv", readme_text="no markers\n")


def test_missing_wire_markers_write_nothing(tmp_path):
    readme_text = "a\n<!-- results-begin -->\nstale table\n<!-- results-end -->\nb\n"
    with pytest.raises(results.ResultsError):
        _run(tmp_path, CASES / "values.csv", readme_text=readme_text)
    assert (tmp_path / "README.md").read_text() == readme_text
    with pytest.raises(results.ResultsError):
        _run(tmp_path, CASES / "values.csv", wire_text="no markers\n")
    assert "stale table" in (tmp_path / "README.md").read_text()


# ----------------------------------------------------------------------------
# Wire-load table
# ----------------------------------------------------------------------------

def _wire(name="wire_values.csv"):
    return results.wire_lines(results.load_rows(), results.load_values(CASES / name))


def _wire_line(lines, quantity, corner):
    found = [line for line in lines if line.startswith("| %s | %s |" % (quantity, corner))]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")][2:]


def test_wire_table_rows():
    lines = _wire()
    assert lines[0] == ("| quantity | corner | single wire | VGA wires doubled "
                        "| every wire doubled | change |")
    assert _wire_line(lines, "gain range, dB", "tt") == ["17.43", "17.4", "n/a", "-0.026"]
    assert _wire_line(lines, "gain range, dB", "ff") == ["17.54", "17.6", "n/a", "+0.057"]
    assert _wire_line(lines, "smallest step, dB", "ss") == ["1.026", "0.4 (unmet)", "n/a",
                                                           "-0.626"]
    assert _wire_line(lines, "bandwidth, GHz", "ss") == ["5.513", "5.478", "n/a", "-0.035"]
    assert _wire_line(lines, "group-delay variation, ps", "ss") == ["36.27 (unmet)",
                                                                   "44.93 (unmet)", "n/a", "+8.66"]
    assert _wire_line(lines, "eye at the best phase, mV", "ss") == ["89.31", "80", "70",
                                                                   "-9.31 / -19.3"]
    assert _wire_line(lines, "early timing margin, ps", "ss") == ["28.57", "30", "20 (unmet)",
                                                                 "+1.43 / -8.57"]
    assert _wire_line(lines, "symbol errors, symbols", "ss") == ["0", "0", "3 (unmet)", "0 / +3"]
    assert _wire_line(lines, "symbols checked, symbols", "ss") == ["128", "128", "128", "0 / 0"]


def test_wire_table_corners_follow_the_doubled_rows():
    lines = _wire()
    corners = [line.split("|")[2].strip() for line in lines[2:]]
    assert corners == ["tt", "ss", "ff"] * 3 + ["ss"] * 8
    assert not any(line.startswith("| bandwidth, GHz | tt |") for line in lines)


def test_wire_figures_missing_say_not_run():
    lines = _wire()
    # single-wire figure only: the doubled columns read not run, never 0
    assert _wire_line(lines, "late timing margin, ps", "ss") == ["33.16", "not run", "not run",
                                                                "not run / not run"]
    assert _wire_line(lines, "eye at the sampling instants, mV", "ss") == ["89.01", "79.5",
                                                                          "not run",
                                                                          "-9.51 / not run"]
    assert _wire_line(lines, "smallest step, dB", "ff") == ["1.129", "not run", "n/a", "not run"]
    assert _wire_line(lines, "largest step, dB", "tt") == ["not run", "not run", "n/a", "not run"]


@pytest.mark.parametrize("name", ["wire_garbled.csv", "wire_nan.csv", "wire_twice.csv"])
def test_wire_values_garbled_fail(name):
    with pytest.raises(results.ResultsError):
        _wire(name)


def test_wire_rows_must_exist_and_agree(monkeypatch):
    rows = results.load_rows()
    values = results.load_values(CASES / "wire_values.csv")
    monkeypatch.setattr(results, "WIRE_ROWS", [("eye", "eye_ss", "eye_vga2_ss", "no_such_row")])
    with pytest.raises(results.ResultsError):
        results.wire_lines(rows, values)
    monkeypatch.setattr(results, "WIRE_ROWS", [("eye", "eye_ss", "margin_early_vga2", None)])
    with pytest.raises(results.ResultsError):
        results.wire_lines(rows, values)


# ----------------------------------------------------------------------------
# Datasheet tables
# ----------------------------------------------------------------------------

def test_corner_table_keeps_order_and_scales():
    lines = results.corner_lines(results.load_corners())
    assert lines[0] == "| corner | process | supply, V | temperature, C | R scale | C scale |"
    assert lines[2:] == ["| tt | tt | 0.700 | 25 | 1 | 1 |",
                         "| ss | ss | 0.665 | 105 | 1.2 | 1.2 |",
                         "| ff | ff | 0.735 | 0 | 0.8 | 0.8 |"]


def test_own_corners_leave_out_the_included_ones():
    corners = results.own_corners(CASES / "crossings.toml")
    assert [corner["name"] for corner in corners] == ["cold", "hot"]
    assert results.corner_lines(corners[:1])[2] == "| cold | ss | 0.665 | 0 | 1.2 | 0.8 |"
    # a corner without its C scale fails rather than printing a blank
    with pytest.raises(results.ResultsError):
        results.corner_lines(corners)
    with pytest.raises(results.ResultsError):
        results.corner_lines([])
    with pytest.raises(results.ResultsError):
        results.own_corners(CASES / "no_such.toml")


def test_crossed_rows_without_run_folder():
    lines = results.crossed_lines(CASES / "crossed.md")
    assert lines[0] == "| crossing | bench | row | figure | status |"
    assert lines[2:] == ["| cold | vga_ac | vga_step_max | 1.306 | missed by 0.006 |",
                         "| hot | levels | rlm_800 | 1.003 | met |"]


@pytest.mark.parametrize("name", ["crossed_ragged.md", "pending", "no_such.md"])
def test_crossed_rows_bad_input_fails(name):
    with pytest.raises(results.ResultsError):
        results.crossed_lines(CASES / name)


def test_pending_items_and_reasons():
    lines = results.pending_lines(CASES / "pending")
    assert lines[2:] == ["| lane:spec:vga_group_delay | 36.3 ps at ss against 8 ps |",
                         "| hold_symbol_errors | 4 bit errors at tt / 62 at ss |"]


@pytest.mark.parametrize("name", ["pending_no_reason", "no_such_pending", "crossings.toml"])
def test_pending_bad_input_fails(name):
    with pytest.raises(results.ResultsError):
        results.pending_lines(CASES / name)


SHEET = "".join("x\n.. %s-begin\nstale\n.. %s-end\n" % (mark, mark)
                for mark in ["corners", "results", "wire-loads", "crossings", "crossed", "pending"])


def _sheet(tmp_path, sheet_text):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(sheet_text)
    readme = tmp_path / "README.md"
    readme.write_text(README)
    wire_doc = tmp_path / "wire_loads.rst"
    wire_doc.write_text(WIRE_DOC)
    results.main([str(CASES / "values.csv"), "--readme", str(readme), "--datasheet", str(sheet),
                  "--wire-doc", str(wire_doc), "--crossed", str(CASES / "crossings.toml"),
                  "--crossed-results", str(CASES / "crossed.md"),
                  "--pending", str(CASES / "pending")])
    return sheet.read_text(), readme.read_text()


def test_datasheet_sections_filled(tmp_path):
    # the second crossing lacks its C scale, so a full file fails; drop it
    crossings = tmp_path / "crossings.toml"
    crossings.write_text((CASES / "crossings.toml").read_text().split("\n\n")[0] + "\n")
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SHEET)
    readme = tmp_path / "README.md"
    readme.write_text(README)
    wire_doc = tmp_path / "wire_loads.rst"
    wire_doc.write_text(WIRE_DOC)
    results.main([str(CASES / "values.csv"), "--readme", str(readme), "--datasheet", str(sheet),
                  "--wire-doc", str(wire_doc), "--crossed", str(crossings),
                  "--crossed-results", str(CASES / "crossed.md"),
                  "--pending", str(CASES / "pending")])
    text = sheet.read_text()
    assert "stale" not in text
    for cell in ["   * - cold", "   * - channel_loss", "   * - gain range, dB",
                 "   * - lane:spec:vga_group_delay", "     - missed by 0.006"]:
        assert cell in text


def test_datasheet_with_a_bad_section_writes_nothing(tmp_path):
    with pytest.raises(results.ResultsError):
        _sheet(tmp_path, SHEET)
    assert (tmp_path / "datasheet.rst").read_text() == SHEET
    assert "stale table" in (tmp_path / "README.md").read_text()
    with pytest.raises(results.ResultsError):
        _sheet(tmp_path, SHEET.replace(".. pending-end\n", ""))


def test_cpu_lines_judge_budget_and_aim():
    lines = results.cpu_lines(ROOT / "tests" / "cases" / "cpu" / "run")
    assert "took 2271 CPU s against a budget of 20500 (met) and an aim of 14000 (met)" in lines[-1]
    assert "costliest run was lane at ss, with 1480 CPU s" in lines[-1]
    assert "| **total** | **2271** | **20500** |" in lines
    tight = results.cpu_lines(ROOT / "tests" / "cases" / "cpu" / "run", budget=2271, aim=2270)
    assert "budget of 2271 (met) and an aim of 2270 (unmet)" in tight[-1]
    over = results.cpu_lines(ROOT / "tests" / "cases" / "cpu" / "run", budget=2000, aim=1000)
    assert "budget of 2000 (unmet)" in over[-1]


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_cpu_lines_bad_run_fails(case):
    with pytest.raises(results.ResultsError):
        results.cpu_lines(ROOT / "tests" / "cases" / "cpu" / case)


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_figure_columns_place_each_log():
    cases = ROOT / "tests" / "cases" / "results" / "coupling"
    columns = [("tt", cases / "tt.log"), ("ss", cases / "ss.log")]
    lines = results.figure_columns(columns, [("ladder_tap_ripple_mv", "tap ripple", "mV")])
    assert lines[0] == "| quantity | unit | tt | ss |"
    assert lines[2] == "| tap ripple | mV | 1.037 | 0.592 |"


def test_figure_columns_missing_figure_or_log_fails(tmp_path):
    cases = ROOT / "tests" / "cases" / "results" / "coupling"
    with pytest.raises(results.ResultsError):
        results.figure_columns([("tt", cases / "tt.log")], [("absent_mv", "absent", "mV")])
    with pytest.raises(results.ResultsError):
        results.figure_columns([("tt", tmp_path / "none.log")], results.SHARE_FIGURES)
    with pytest.raises(results.ResultsError):
        results.figure_columns([("garbled", cases / "garbled.log")], results.SHARE_FIGURES)


def test_coupling_lines_take_ss_and_records(tmp_path):
    share = "\n".join("%s = %d" % (name, index + 1)
                      for index, (name, _, _) in enumerate(results.SHARE_FIGURES))
    for corner in results.CORNERS:
        write_log(tmp_path / "run" / "spec" / "ladder_share" / corner, share)
    pair = "\n".join("%s = %d" % (name, 10 * (index + 1))
                     for index, (name, _, _) in enumerate(results.LANE2_FIGURES))
    write_log(tmp_path / "run" / "spec" / "lane2" / "ss", pair)
    write_log(tmp_path / "tt" / "spec" / "lane2" / "tt", pair.replace("lane2_eye_loss_mv = 100",
                                                                      "lane2_eye_loss_mv = 7"))
    text = "\n".join(results.coupling_lines(tmp_path / "run", "a run", [("tt", tmp_path / "tt")]))
    assert "     - tt, make lane2" in text
    loss = text.split("eye loss at the sampling instants")[1].split("* -")[0]
    assert "- 100" in loss and "- 7" in loss
    assert loss.index("- 100") < loss.index("- 7")
    with pytest.raises(results.ResultsError):
        results.coupling_lines(tmp_path / "run", "a run", [("ff", tmp_path / "tt")])


def test_adc_lines_take_each_bench_at_each_corner(tmp_path):
    for bench, figures in (("adc_enob", results.ENOB_FIGURES), ("drift", results.DRIFT_FIGURES),
                           ("model", results.COUPLING_FIGURES)):
        for offset, corner in enumerate(results.CORNERS):
            write_log(tmp_path / "spec" / bench / corner,
                      "\n".join("%s = %g" % (name, index + 0.25 * offset)
                                for index, (name, _, _) in enumerate(figures)))
    text = "\n".join(results.adc_lines(tmp_path, "a run"))
    assert "adc_enob, a run (schematic)" in text and "drift, a run" in text
    drift = text.split("   * - largest drift")[1].split("\n\n")[0]
    corners = list(results.CORNERS)
    expected = ["-", "mV"]
    for offset, corner in enumerate(corners):
        expected += ["-", "%g" % (5 + 0.25 * offset)]
    assert drift.split() == expected
    (tmp_path / "spec" / "drift" / corners[-1] / "command.log").write_text("drift_km3_mv = 1\n")
    with pytest.raises(results.ResultsError):
        results.adc_lines(tmp_path, "a run")
