# ============================================================================
# test_lane_eye_plot.py : file names of the lane eye plots
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from rxlane import spice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane_eye_plot", ROOT / "doc" / "plots" / "lane_eye.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def test_names_by_input_level():
    assert plot.out_name("tt", 200.0) == "lane_eye_tt.png"
    assert plot.out_name("ss", 800.0) == "lane_eye_800_ss.png"
    assert plot.out_name("ff", 400.0) == "lane_eye_400_ff.png"


def test_level_missing_or_zero_fails():
    with pytest.raises(spice.SimulationError):
        plot.out_name("ss", 0.0)
    with pytest.raises(spice.SimulationError):
        plot.out_name("ss", float("nan"))
