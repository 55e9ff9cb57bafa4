# ============================================================================
# test_rtl_bench.py : figure lines and case tally of the logic benches
# ============================================================================

from pathlib import Path

import pytest

from rxlane.params import ParameterError, read
from rxlane.rtl_bench import BenchError, case_results, eye_phase_steps, read_figures, tally

CASES = Path(__file__).parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


# figure lines
def test_reset_log_known_answer():
    assert read_figures(text("reset_ok.log"), ["unknown_outputs"]) == {"unknown_outputs": 3}


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="garbled"):
        read_figures(text("reset_garbled.log"), ["unknown_outputs"])


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="missing"):
        read_figures(text("reset_missing.log"), ["unknown_outputs"])


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        read_figures(text("reset_twice.log"))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        read_figures("", ["unknown_outputs"])


# cases
def test_case_lines_known_answer():
    figures = read_figures(text("logic_run.log"))
    assert case_results(figures) == {"lock_200": 0, "prbs": 1}


def test_case_value_other_than_0_or_1_fails():
    with pytest.raises(BenchError, match="not 0 or 1"):
        case_results({"case_ramp": 2})


def test_tally_counts_failed_cases_in_either_order():
    expected = {"a": ["ramp", "prbs"], "b": ["fail_120"]}
    for first, second in ((0, 1), (1, 0)):
        runs = {"a": {"ramp": first, "prbs": second}, "b": {"fail_120": 0}}
        merged, failures = tally(runs, expected)
        assert failures == 1
        assert merged == {"ramp": first, "prbs": second, "fail_120": 0}


def test_tally_failed_run_fails_its_cases():
    merged, failures = tally({"a": None, "b": {"fail_120": 0}},
                             {"a": ["ramp", "prbs"], "b": ["fail_120"]})
    assert merged == {"ramp": 1, "prbs": 1, "fail_120": 0}
    assert failures == 2


def test_tally_missing_case_fails():
    merged, failures = tally({"a": {"ramp": 0}}, {"a": ["ramp", "prbs"]})
    assert merged["prbs"] == 1 and failures == 1


def test_tally_unexpected_case_or_run_is_an_error():
    with pytest.raises(BenchError, match="unexpected cases"):
        tally({"a": {"ramp": 0, "other": 0}}, {"a": ["ramp"]})
    with pytest.raises(BenchError, match="no result"):
        tally({}, {"a": ["ramp"]})
    with pytest.raises(BenchError, match="unexpected runs"):
        tally({"a": {"ramp": 0}, "z": {}}, {"a": ["ramp"]})


# sampling phase from the parameters
def phase(name, code=8):
    return eye_phase_steps(read(CASES / name, partial=True), code)


def test_phase_of_a_delayed_delta_chain():
    # pulse top from step 34 to 50 (25 ps edges), centre 42, less 8 steps of sampling delay
    assert phase("chain_delay30.par") == 14


def test_phase_follows_the_channel_delay():
    assert phase("chain_delay31.par") == 15


def test_phase_uses_the_code_8_vga_taps():
    assert phase("chain_delay30_vga2.par") == 16
    assert phase("chain_delay30_vga2.par", code=3) == 14


def test_phase_subtracts_the_sampling_delay():
    assert phase("chain_delay30_sample100.par") == 6


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError, match="garbled"):
        phase("chain_garbled.par")


def test_missing_parameter_fails():
    with pytest.raises(BenchError, match="missing"):
        phase("chain_missing.par")


def test_non_finite_parameter_fails():
    with pytest.raises(ParameterError, match="non-finite"):
        phase("chain_nan.par")
