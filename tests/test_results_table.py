"""Tests of the results table writer"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
gain,tt_1v80_27C,5.0,,schematic
inl,tt_1v80_27C sample 1,0.2,LSB,extracted
inl,tt_1v80_27C sample 2,0.3,LSB,extracted
inl,tt_1v80_27C sample 3,0.1,LSB,extracted
margin,ss_1v62_m40C sample 1,40,mV,schematic
margin,ss_1v62_m40C sample 2,30,mV,schematic
margin,ss_1v62_m40C sample 3,50,mV,schematic
"""


def test_the_worst_sample_is_kept_for_either_bound(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = results_table.table(path, {"gain": "min", "inl": "max", "margin": "min"})
    rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert "| 0.3 |" in rows["inl"]
    assert "| 30 |" in rows["margin"]
    assert rows["gain"].split("|")[2].strip() == "5"


def test_bounds_follow_the_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "models"\n[[spec]]\nname = "low"\nmin = 1\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "high"\nmax = 2\n')
    assert results_table.bounds(tmp_path / "own.toml") == {"low": "min", "high": "max"}


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.table(tmp_path / "none.csv", {})
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ngain,tt_1v80_27C,high\n")
    with pytest.raises(ValueError):
        results_table.table(path, {})
