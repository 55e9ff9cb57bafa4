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


def _load(monkeypatch, vppd):
    if vppd is None:
        monkeypatch.delenv("LANE_VPPD", raising=False)
    else:
        monkeypatch.setenv("LANE_VPPD", vppd)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_input_level_from_the_environment(monkeypatch):
    assert _load(monkeypatch, None).VPPD == pytest.approx(0.2)
    assert _load(monkeypatch, "0.8").VPPD == pytest.approx(0.8)
    with pytest.raises(ValueError):
        _load(monkeypatch, "0.8x")
