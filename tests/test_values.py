# ============================================================================
# test_values.py : reader of signoff's values.csv
# ============================================================================

from pathlib import Path

import pytest

from rxlane import values

CASES = Path(__file__).resolve().parent / "cases" / "results"


def test_values_by_row_and_corner():
    table = values.read(CASES / "values.csv")
    assert table[("channel_loss", "tt")] == (pytest.approx(7.010913), "dB")
    assert table[("prbs", "ss")][0] == 2


@pytest.mark.parametrize("name", ["garbled.csv", "short.csv", "missing.csv", "wire_nan.csv",
                                  "wire_twice.csv", "pending"])
def test_bad_tables_fail(name):
    with pytest.raises(values.ValuesError):
        values.read(CASES / name)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(values.ValuesError):
        values.read(path)
