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
    rows = {"amplitude": {"name": "amplitude", "figure": "wake.amp_mv", "min": 400, "unit": "mV",
                          "about": "swing"}}
    text = datasheet.table(rows, {"amplitude": records(380.0, 450.0)})
    assert "| 380 |" in text and "missed" in text


def test_a_row_names_what_its_bench_simulates():
    rows = {"trip": {"name": "trip", "figure": "trip.trip_mv", "min": 360, "unit": "mV"}}
    text = datasheet.table(rows, {"trip": records(410.0)})
    assert "detector chain" in text


def test_printed_figures_are_read_from_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("model: noise run in 2 s\nf0_ghz = 2.62685\npn_dbc = -114.7\nnot = a number\n")
    assert datasheet.printed(str(path)) == {"f0_ghz": 2.62685, "pn_dbc": -114.7}


def test_a_miss_is_not_rounded_onto_its_limit():
    rows = {"device_voltage": {"name": "device_voltage", "figure": "stress.device_v", "max": 1.95,
                               "unit": "V"}}
    text = datasheet.table(rows, {"device_voltage": records(1.9500052)})
    assert "| 1.950005 |" in text and "missed" in text
