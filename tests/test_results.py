import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import results  # noqa: E402


@pytest.mark.parametrize("row, values, picked", [
    ({"min": 64}, [66.8, 64.5, 70.1], 64.5),
    ({"min": 64}, [64.5, 66.8], 64.5),
    ({"max": 15}, [3.1, 10.1, 6.4], 10.1),
    ({"max": 15}, [10.1, 3.1], 10.1),
    ({"min": 3.5, "max": 6.5}, [6.09, 5.4], 6.09),
    ({}, [-13.9, 5.0], -13.9),
    ({}, [5.0, -13.9], -13.9),
])
def test_worst_in_both_orders(row, values, picked):
    assert results.worst(row, values) == picked


def test_table_from_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "zt_dbohm,tt,69.05,dBOhm,schematic\n"
                      "zt_dbohm,ss_cold_rlow,66.79,dBOhm,schematic\n"
                      "cal_offset_mv,ff_hot sample 1,6.4,mV,schematic\n"
                      "cal_offset_mv,ff_hot sample 2,10.1,mV,schematic\n")
    text = results.table(values, "signoff/tia.toml")
    assert "| zt_dbohm | ≥ 64 | dBOhm | 69.05 | – | 66.79 | – | – |" in text
    assert "| cal_offset_mv | ≤ 15 | mV | – | – | – | – | 10.1 |" in text


def test_unknown_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nno_such_row,tt,1,mV,schematic\n")
    with pytest.raises(SystemExit):
        results.table(values, "signoff/tia.toml")


def test_summary_names_worst_corner_and_source(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "zt_dbohm,tt,69.05,dBOhm,schematic\n"
                      "zt_dbohm,ss_cold_rlow,66.79,dBOhm,schematic\n"
                      "zt_dbohm,ff_hot,67.20,dBOhm,schematic\n"
                      "smoke_failures,tt,0,,schematic\n")
    text = results.summary(values, "signoff/tia.toml")
    assert "| zt_dbohm | ≥ 64 | dBOhm | 66.79 | ss_cold_rlow | transistors, tia_core extracted" in text
    assert "| smoke_failures | ≤ 0 |  | 0 | tt | RTL in Icarus |" in text


def test_summary_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nzt_dbohm,tt,sixty,dBOhm,schematic\n")
    with pytest.raises(ValueError):
        results.summary(values, "signoff/tia.toml")
