# ============================================================================
# test_lane_bench.py : corners that the lane bench runs at
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from rxlane import characterise, spice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def _env(tmp_path, corner, cells=characterise.CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(".subckt %s a b\n.ends %s\n" % (cell, cell) for cell in cells))
    return {"corner": corner, "netlist": str(netlist)}


def test_every_corner_without_a_list(tmp_path, monkeypatch):
    monkeypatch.delenv("LANE_CORNERS", raising=False)
    for corner in ("tt", "ss", "ff"):
        assert lane.corner_listed(_env(tmp_path, corner))


def test_listed_corners_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("LANE_CORNERS", "ss")
    assert lane.corner_listed(_env(tmp_path, "ss"))
    assert not lane.corner_listed(_env(tmp_path, "tt"))
    assert not lane.corner_listed(_env(tmp_path, "ff"))
    monkeypatch.setenv("LANE_CORNERS", "ff, tt")
    assert lane.corner_listed(_env(tmp_path, "tt")) and lane.corner_listed(_env(tmp_path, "ff"))
    assert not lane.corner_listed(_env(tmp_path, "ss"))


def test_empty_list_or_missing_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LANE_CORNERS", " , ")
    with pytest.raises(spice.SimulationError):
        lane.corner_listed(_env(tmp_path, "ss"))
    monkeypatch.setenv("LANE_CORNERS", "ss")
    with pytest.raises(spice.SimulationError):
        lane.corner_listed(_env(tmp_path, "tt", characterise.CELLS[1:]))


def test_second_level_at_its_corners_alone(tmp_path, monkeypatch):
    monkeypatch.delenv("LANE_800_CORNERS", raising=False)
    assert lane.input_levels(_env(tmp_path, "ss")) == [(0.2, "")]
    monkeypatch.setenv("LANE_800_CORNERS", "ss")
    assert lane.input_levels(_env(tmp_path, "ss")) == [(0.2, ""), (0.8, "_800")]
    assert lane.input_levels(_env(tmp_path, "tt")) == [(0.2, "")]
    monkeypatch.setenv("LANE_800_CORNERS", "tt,ff")
    assert lane.input_levels(_env(tmp_path, "ff")) == [(0.2, ""), (0.8, "_800")]
    assert lane.input_levels(_env(tmp_path, "ss")) == [(0.2, "")]


def test_empty_level_list_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LANE_800_CORNERS", ",")
    with pytest.raises(spice.SimulationError):
        lane.input_levels(_env(tmp_path, "ss"))


def test_level_suffix_ahead_of_the_unit():
    assert lane.figure_name("eye_sampling", "_800", "_mv") == "eye_sampling_800_mv"
    assert lane.figure_name("margin_early", "_800", "_ps") == "margin_early_800_ps"
    assert lane.figure_name("symbol_errors", "_800") == "symbol_errors_800"
    assert lane.figure_name("eye_sampling", "", "_mv") == "eye_sampling_mv"
