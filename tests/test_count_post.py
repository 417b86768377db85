"""Known-answer tests of the count bench's window count against the LO cycles."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import count_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDIG = 1.8
F0 = 2.5e9
TIME = np.arange(0, 160e-9, 5e-12)

# Rising zero crossings of sin(2 pi F0 t) lie at k * 400 ps and falling ones 200 ps later; this
# window holds 250 rising and 251 falling ones, so an edge swap reads one more
OPEN, CLOSE = 50.1e-9, 150.25e-9


def edge(time, at, rising=True):
    """Logic level with a 100 ps edge centred at the given time."""
    ramp = np.clip((time - at) / 100e-12 + 0.5, 0, 1)
    return VDIG * (ramp if rising else 1 - ramp)


def columns(count, lo=None, gate=None):
    """A run whose divider and counter end on the given count."""
    counter, q1, q0 = count // 4, (count // 2) % 2, count % 2
    data = {
        "lo": np.sin(2 * np.pi * F0 * TIME) if lo is None else lo,
        "v(gate)": edge(TIME, OPEN) - edge(TIME, CLOSE) if gate is None else gate,
        "v(q0)": np.full_like(TIME, VDIG * q0),
        "v(q1)": np.full_like(TIME, VDIG * q1),
        "vdig_level": np.full_like(TIME, VDIG),
    }
    for bit in range(count_post.BITS):
        data[f"v(n{bit})"] = np.full_like(TIME, VDIG * ((counter >> bit) & 1))
    return data


def figures(count, **keywords):
    return count_post.figures(TIME, columns(count, **keywords))


def test_reference_counts_rising_crossings_in_the_window():
    result = figures(250)
    assert result["count_ref"] == 250
    assert result["count_error"] == 0


def test_count_from_counter_and_both_divider_bits():
    # 250 = 4 * 62 + 2: q1 set, q0 clear, so swapping them reads 249
    assert figures(250)["count"] == 250
    assert figures(251)["count"] == 251
    assert figures(249)["count"] == 249


def test_error_is_the_difference_either_way():
    assert figures(252)["count_error"] == 2
    assert figures(247)["count_error"] == 3


def test_frequency_of_the_count_over_the_window():
    result = figures(250)
    assert result["count_ghz"] == pytest.approx(250 / (CLOSE - OPEN) / 1e9, rel=1e-3)
    assert result["count_ghz"] == pytest.approx(2.4963, rel=2e-3)


def test_inverted_lo_counts_the_other_edges():
    assert figures(250, lo=-np.sin(2 * np.pi * F0 * TIME))["count_ref"] == 251


def test_counter_bit_between_the_rails_fails():
    data = columns(250)
    data["v(n3)"][-1] = 0.5 * VDIG
    with pytest.raises(MeasureError):
        count_post.figures(TIME, data)


def test_gate_that_never_closes_fails():
    with pytest.raises(MeasureError):
        figures(250, gate=edge(TIME, OPEN))


def test_data_ending_before_the_read_fails():
    end = TIME < CLOSE + 1e-9
    data = {name: value[end] for name, value in columns(250).items()}
    with pytest.raises(MeasureError):
        count_post.figures(TIME[end], data)


def write(path, data, skip=None):
    names = [name for name in data if name != skip]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(TIME, *(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "count.dat"
    write(path, columns(250))
    assert count_post.main(["count_post.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "count_error = 0" in printed
    assert "count_ref = 250" in printed


def test_main_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "count.dat"
    write(path, columns(250), skip="v(q1)")
    assert count_post.main(["count_post.py", str(path)]) == 1


def test_main_fails_on_a_missing_file(tmp_path):
    assert count_post.main(["count_post.py", str(tmp_path / "none.dat")]) == 1
