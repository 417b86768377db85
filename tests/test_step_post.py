"""Known-answer tests of the step bench's envelope overshoot and decay."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import step_post  # noqa: E402

F0 = 2.45e9
TIME = np.arange(0, 160e-9, 10e-12)
READY_AT = 20e-9
STARTS = (READY_AT,) + tuple(start for _, start, _ in step_post.STEPS)
NAMES = ("boost_to_run",) + tuple(name for name, _, _ in step_post.STEPS)


def second_order(time, start, step, ratio, period=8e-9):
    """Envelope step whose successive excursions shrink by ratio each half period."""
    shifted = np.clip(time - start, 0, None)
    rate = -np.log(ratio) / (period / 2) if ratio > 0 else 5e9
    response = 1 - np.exp(-rate * shifted) * np.cos(2 * np.pi * shifted / period)
    return np.where(time > start, step * response, 0.0)


def run(ratios, sizes=(-0.3, 0.05, -0.05, 0.05)):
    """Tank and ready of a run with the given decay ratio at each step."""
    envelope = np.full_like(TIME, 0.9)
    for start, ratio, size in zip(STARTS, ratios, sizes):
        envelope = envelope + second_order(TIME, start, size, ratio)
    tank = envelope * np.sin(2 * np.pi * F0 * TIME)
    ready = np.where(TIME > READY_AT, 1.8, 0.0)
    return tank, ready


def figures(ratios, **keywords):
    tank, ready = run(ratios, **keywords)
    return step_post.figures(TIME, tank, ready, 0.9)


def test_envelope_of_a_steady_sine():
    times, peaks = step_post.envelope(TIME, 0.5 * np.sin(2 * np.pi * F0 * TIME))
    assert peaks == pytest.approx(0.5, rel=1e-4)
    assert np.diff(times).mean() == pytest.approx(0.5 / F0, rel=1e-2)


def test_known_decay_and_overshoot():
    result = figures((0.4, 0.4, 0.4, 0.4))
    for name in NAMES:
        assert result[f"{name}_decay"] == pytest.approx(0.4, abs=0.06)
    # boost to run: 0.3 V down to 0.6 V, first excursion about 0.4 x 0.3 V
    assert result["boost_to_run_overshoot_pct"] == pytest.approx(100 * 0.4 * 0.3 / 0.6, rel=0.15)


def test_worst_picks_the_larger_in_both_orders():
    for ratios in ((0.2, 0.6, 0.3, 0.3), (0.3, 0.3, 0.2, 0.6), (0.6, 0.2, 0.3, 0.3)):
        result = figures(ratios)
        assert result["step_decay"] == pytest.approx(0.6, abs=0.06)
    low = figures((0.2, 0.2, 0.2, 0.2))["step_overshoot_pct"]
    high = figures((0.2, 0.2, 0.2, 0.2), sizes=(-0.6, 0.05, -0.05, 0.05))["step_overshoot_pct"]
    assert high == pytest.approx(2 * low * 0.6 / 0.3, rel=0.2)


def test_a_falling_step_keeps_its_sign():
    result = figures((0.1, 0.1, 0.5, 0.1))
    assert result["ibias_down_decay"] == pytest.approx(0.5, abs=0.06)
    assert result["ibias_up_decay"] < 0.2


def test_monotonic_steps_read_as_no_ringing():
    result = figures((0, 0, 0, 0))
    assert result["step_decay"] == 0
    assert result["step_overshoot_pct"] == 0


def test_sustained_ringing_reads_near_one():
    envelope = 0.6 + np.where(TIME > 60e-9, 0.05 * np.sin(2 * np.pi * (TIME - 60e-9) / 9e-9), 0)
    tank = envelope * np.sin(2 * np.pi * F0 * TIME)
    ready = np.where(TIME > READY_AT, 1.8, 0.0)
    assert step_post.figures(TIME, tank, ready, 0.9)["step_decay"] > 0.8


def test_no_oscillation_fails():
    with pytest.raises(measure.MeasureError):
        step_post.figures(TIME, np.full_like(TIME, 0.3), np.full_like(TIME, 1.8), 0.9)


def test_ready_missing_fails():
    tank, _ = run((0.4, 0.4, 0.4, 0.4))
    with pytest.raises(measure.MeasureError):
        step_post.figures(TIME, tank, np.zeros_like(TIME), 0.9)


def test_short_run_fails():
    tank, ready = run((0.4, 0.4, 0.4, 0.4))
    keep = TIME < 130e-9
    with pytest.raises(measure.MeasureError):
        step_post.figures(TIME[keep], tank[keep], ready[keep], 0.9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("time tank v(ready) v(vdig)\n" + "0 0.1 0 1.8\n1e-12 x 0 1.8\n" * 20)
    assert step_post.main(["step_post", str(path)]) == 1


def test_turns_of_a_known_sequence():
    assert step_post.turns([0, 1, 2, 3, 2.5, 2.8, 1, 0.5, 0.7, 0.6], 0.1) == [3, 2.5, 2.8, 0.5]


def test_settling_after_the_last_turn_is_no_swing():
    # one dip and rebound, then a slow monotonic drift to the settled value
    values = np.concatenate([np.linspace(1.0, 0.60, 20), np.linspace(0.60, 0.70, 10),
                             np.linspace(0.70, 0.65, 60)])
    times = np.linspace(0, 40e-9, values.size)
    overshoot, decay = step_post.step_response(times, values, 0.0, 40e-9)
    settled = values[times > 40e-9 - step_post.SETTLE_SPAN].mean()
    assert decay == 0
    assert overshoot == pytest.approx((settled - 0.60) / settled, rel=0.01)
