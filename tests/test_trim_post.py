"""Known-answer tests of the coarse-trim figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import trim_post  # noqa: E402


def falling(start=2.65, step=0.012):
    return [start * (1 - step) ** code for code in range(16)]


def test_best_code_error_and_largest_step():
    frequencies = falling()
    figures = trim_post.trim_figures(frequencies)
    errors = [abs(f / 2.45 - 1) * 100 for f in frequencies]
    assert figures["err_pct"] == pytest.approx(min(errors))
    assert frequencies[figures["best_code"]] == pytest.approx(2.45, rel=0.007)
    assert figures["reversals"] == 0
    assert figures["step_max_pct"] == pytest.approx(100 * (1 / 0.988 - 1), rel=1e-6)


@pytest.mark.parametrize("where", [3, 12])
def test_one_large_step_is_found_wherever_it_lies(where):
    frequencies = falling()
    frequencies[where:] = [f * 0.98 for f in frequencies[where:]]
    step = trim_post.trim_figures(frequencies)["step_max_pct"]
    assert step == pytest.approx(100 * (1 / (0.988 * 0.98) - 1), rel=1e-6)


def test_a_rising_code_counts_as_a_reversal():
    frequencies = falling()
    frequencies[5], frequencies[6] = frequencies[6], frequencies[5]
    assert trim_post.trim_figures(frequencies)["reversals"] == 1
    frequencies = falling()
    frequencies[9] = frequencies[8]
    assert trim_post.trim_figures(frequencies)["reversals"] == 1


def test_error_is_symmetric_about_the_target():
    above = trim_post.trim_figures([2.45 * 1.004] + falling(2.40)[1:])["err_pct"]
    below = trim_post.trim_figures([2.70] + [2.45 * 0.996] + falling(2.40)[2:])["err_pct"]
    assert above == pytest.approx(0.4, rel=1e-6)
    assert below == pytest.approx(0.4, rel=1e-6)


def write_log(path, frequencies, extra=""):
    lines = [f"f{code}_ghz = {f:.6e}" for code, f in enumerate(frequencies)]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_log_round_trip(tmp_path):
    path = tmp_path / "run.log"
    write_log(path, falling())
    assert trim_post.read_frequencies(path) == pytest.approx(falling(), rel=1e-6)


@pytest.mark.parametrize("damage", ["drop", "garble", "twice", "negative"])
def test_damaged_log_fails(tmp_path, damage):
    frequencies = falling()
    path = tmp_path / "run.log"
    if damage == "drop":
        write_log(path, frequencies[:15])
    elif damage == "garble":
        write_log(path, frequencies, "f3_ghz = nan-ish\n")
    elif damage == "twice":
        write_log(path, frequencies, "f3_ghz = 2.5\n")
    else:
        frequencies[7] = -1.0
        write_log(path, frequencies)
    with pytest.raises(trim_post.TrimError):
        trim_post.read_frequencies(path)


def test_missing_log_fails(tmp_path):
    assert trim_post.main(["trim_post", str(tmp_path / "absent.log")]) == 1
