#-------------------------------------------------------------------------------
# test_summary.py  Tests of the results table's worst and status
#-------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import summary  # noqa: E402

GAIN = {"name": "rx_gain", "min": 10}
NF = {"name": "rx_nf", "max": 5.5}


def test_worst_of_a_min_row_is_the_least_in_both_orders():
    assert summary.worst(GAIN, [("tt", 20.8), ("ff_hot", 19.2)]) == (19.2, "ff_hot")
    assert summary.worst(GAIN, [("ff_hot", 19.2), ("tt", 20.8)]) == (19.2, "ff_hot")


def test_worst_of_a_max_row_is_the_greatest_in_both_orders():
    assert summary.worst(NF, [("tt", 2.5), ("ss_hot", 3.5)]) == (3.5, "ss_hot")
    assert summary.worst(NF, [("ss_hot", 3.5), ("tt", 2.5)]) == (3.5, "ss_hot")


def test_typical_takes_the_worst_tt_sample():
    points = [("tt sample 1", 1.0), ("tt sample 2", 3.0), ("ff_hot sample 1", 9.0)]
    assert summary.typical(NF, points) == 3.0
    assert summary.typical(NF, [("ff_hot", 9.0)]) is None


def test_status_at_and_beyond_the_limits():
    assert summary.status(GAIN, 10.0) == "met"
    assert summary.status(GAIN, 9.99) == "missed"
    assert summary.status(NF, 5.51) == "missed"
    assert summary.status({"name": "trim_before"}, 11.0) == "printed"
    assert summary.status(NF, None) == "not run"


def test_missing_or_empty_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        summary.read_values(str(tmp_path / "none.csv"))
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        summary.read_values(str(empty))


def test_model_table_needs_every_corner(tmp_path):
    with pytest.raises(FileNotFoundError):
        summary.model_values(str(tmp_path))


def test_compare_takes_each_runs_worst_and_signs_the_change():
    old = {"rx_gain": [("tt", 20.8), ("tt", 20.5), ("ff_hot", 19.2)]}
    new = {"rx_gain": [("tt", 20.6), ("tt", 20.9), ("ff_hot", 19.3)]}
    text = summary.compare(old, new)
    assert "| rx_gain | dB | tt | 20.5 | 20.6 | +0.1 |" in text
    assert "| rx_gain | dB | ff_hot | 19.2 | 19.3 | +0.1 |" in text
    swapped = summary.compare(new, old)
    assert "| rx_gain | dB | tt | 20.6 | 20.5 | -0.1 |" in swapped


def test_compare_fails_where_the_runs_differ_in_places_or_share_no_row():
    with pytest.raises(ValueError):
        summary.compare({"rx_gain": [("tt", 20.8)]}, {"rx_gain": [("ss_hot", 20.8)]})
    with pytest.raises(ValueError):
        summary.compare({"rx_gain": [("tt", 20.8)]}, {"rx_nf": [("tt", 2.5)]})
