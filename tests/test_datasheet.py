"""Tests of the datasheet table's worst-value pick."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import datasheet  # noqa: E402


def records(*numbers):
    return [{"value": n, "where": f"c{i}", "unit": "mV", "netlist": "schematic"}
            for i, n in enumerate(numbers)]


@pytest.mark.parametrize("numbers", [(420.0, 510.0), (510.0, 420.0)])
def test_worst_of_a_minimum_row_is_the_smallest(numbers):
    assert datasheet.worst_of({"min": 400}, records(*numbers))["value"] == 420.0


@pytest.mark.parametrize("numbers", [(12.0, 30.0), (30.0, 12.0)])
def test_worst_of_a_maximum_row_is_the_largest(numbers):
    assert datasheet.worst_of({"max": 100}, records(*numbers))["value"] == 30.0


def test_a_values_file_without_its_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nstartup,3\n")
    with pytest.raises(ValueError):
        datasheet.load_values(str(path))


def test_a_missed_row_is_marked(tmp_path):
    rows = {"amplitude": {"name": "amplitude", "min": 400, "unit": "mV", "about": "swing"}}
    text = datasheet.table(rows, {"amplitude": records(380.0, 450.0)})
    assert "| 380 |" in text and "missed" in text
