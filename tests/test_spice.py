# ============================================================================
# test_spice.py : ngspice log and result readers
# ============================================================================

from pathlib import Path

import pytest

from rxlane import spice
from rxlane.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "spice"


def test_wrdata_columns():
    data = spice.read_wrdata(CASES / "two.dat", ["a", "b"])
    assert data["scale"].tolist() == [1e-12, 2e-12]
    assert data["a"].tolist() == [0.1, 0.3]
    assert data["b"].tolist() == [0.2, 0.4]


@pytest.mark.parametrize("name", ["garbled.dat", "scales.dat", "absent.dat"])
def test_wrdata_bad_files_fail(name):
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / name, ["a", "b"])


def test_wrdata_wrong_vector_count_fails():
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / "two.dat", ["a"])


def test_log_needs_completion_mark():
    spice.check_log("a = 1\ndeck_complete\n", 0)
    with pytest.raises(SimulationError):
        spice.check_log("a = 1\n", 0)
    with pytest.raises(SimulationError):
        spice.check_log("deck_complete\n", 1)
    with pytest.raises(SimulationError):
        spice.check_log("Error: timestep too small\ndeck_complete\n", 0)
    with pytest.raises(SimulationError):
        spice.check_log("Warning: source stepping failed\nNote: Transient op started\n"
                        "Note: Transient op finished successfully\ndeck_complete\n", 0)


def test_figures_parsed_once():
    assert spice.figures("gain_db = 3.5\nnoise\nbw_ghz = 5e0\n") == {"gain_db": 3.5, "bw_ghz": 5.0}
    with pytest.raises(SimulationError):
        spice.figures("a = 1\na = 2\n")


def test_env_required(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        spice.signoff_env()


def test_has_subckt_by_whole_name():
    text = "* cells\n.subckt adc_slice a b\n.ends\n  .SUBCKT vga inp inn\n.ends\n"
    assert spice.has_subckt(text, "vga")
    assert spice.has_subckt(text, "adc_slice")
    assert not spice.has_subckt(text, "adc")
    assert not spice.has_subckt("", "vga")

