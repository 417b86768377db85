"""Known-answer tests of the bench measurements."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import wake_post  # noqa: E402

F0 = 2.45e9
PERIOD = 1 / F0


def sine(time, amplitude, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * F0 * time)


def test_amplitude_is_half_peak_to_peak():
    time = np.arange(0, 20e-9, 5e-12)
    value = sine(time, 0.3, offset=0.1)
    assert measure.amplitude(time, value, 10e-9, PERIOD) == pytest.approx(0.3, rel=0.01)


def test_amplitude_window_outside_data_fails():
    time = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, sine(time, 0.3), 6e-9, PERIOD)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.where(time < 5e-9, time / 5e-9, (10e-9 - time) / 5e-9)
    rise = measure.crossings(time, ramp, 0.5)
    fall = measure.crossings(time, ramp, 0.5, rising=False)
    assert rise == pytest.approx([2.5e-9], abs=1e-12)
    assert fall == pytest.approx([7.5e-9], abs=1e-12)


def test_ripple_of_a_steady_and_a_squegging_sine():
    time = np.arange(0, 60e-9, 5e-12)
    steady = sine(time, 0.5)
    squeg = (0.5 + 0.1 * np.sin(2 * np.pi * time / 9e-9)) * sine(time, 1.0)
    window_length = 1.25 * PERIOD
    assert measure.envelope_ripple(time, steady, 5e-9, 55e-9, window_length) < 0.01
    ripple = measure.envelope_ripple(time, squeg, 5e-9, 55e-9, window_length)
    assert ripple == pytest.approx(0.4, rel=0.1)


def test_first_reach_of_a_growing_sine():
    time = np.arange(0, 60e-9, 5e-12)
    start, tau = 5e-9, 4e-9
    envelope = np.where(time > start, 0.5 * (1 - np.exp(-(time - start) / tau)), 0.0)
    value = envelope * np.sin(2 * np.pi * F0 * time)
    expected = start + tau * np.log(10)
    reach = measure.first_reach(time, value, 0.45 * 0.995, 0.0)
    assert reach == pytest.approx(expected, abs=PERIOD)


def test_first_reach_never_fails():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.first_reach(time, sine(time, 0.1), 0.2, 0.0)


def test_average_of_constant_plus_sine():
    time = np.arange(0, 50e-9, 5e-12)
    power = 1e-3 + sine(time, 2e-4)
    assert measure.average(time, power, 5e-9, 45e-9) == pytest.approx(1e-3, rel=0.01)


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_load_rejects_missing_garbled_and_short(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(tmp_path / "absent.dat", ["tank"])
    path = tmp_path / "garbled.dat"
    path.write_text("time tank\n" + "0 1\n" * 20 + "0.5 ab\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(path, ["tank"])
    short = tmp_path / "short.dat"
    write(short, ["time", "tank"], [[i, 0] for i in range(3)])
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(short, ["tank"])
    nocol = tmp_path / "nocol.dat"
    write(nocol, ["time", "tank"], [[i, 0] for i in range(20)])
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(nocol, ["lo"])
    backwards = tmp_path / "backwards.dat"
    write(backwards, ["time", "tank"], [[20 - i, 0] for i in range(20)])
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(backwards, ["tank"])


def synthetic_wake(path, tau, t_ready, amp, watts, asleep=3e-9, sample=False, end=None):
    """One burst of a growing sine and a sleep, with known figures, as the wake deck writes them;
    a mismatch sample ends just after ready is up, as the deck stops it."""
    vdig = 1.8
    start, stop = 1e-9, 161e-9
    if end is None:
        end = start + t_ready + 0.2e-9 if sample else 261e-9
    time = np.arange(0, end, 10e-12)
    on = (time >= start) & (time < stop)
    en = np.where(on, vdig, 0.0)
    envelope = amp * (1 - np.exp(-(time - start) / tau))
    tank = np.where(on, envelope * np.sin(2 * np.pi * F0 * time), 0.0)
    ready = np.where(on & (time >= start + t_ready), vdig, 0.0)
    ptot = np.where(on, watts, 1e-6)
    psupply = np.where(on, watts, asleep)
    lo = 0.8 * tank
    gates = np.where(on, 0.7 * (1 - np.exp(-(time - start) / 2e-9)), 0.0)
    vcrit = np.full_like(time, 0.6)
    vaux = np.where(on, vdig - 0.03, 0.0)
    mismatch = np.full_like(time, 1.0 if sample else 0.0)
    columns = [time, tank, lo, ready, en, np.full_like(time, vdig), ptot, psupply, gates, vcrit,
               vaux, mismatch]
    write(path, ["time", "tank", "lo", "v(ready)", "v(en)", "v(vdig)", "ptot", "psupply", "gates",
                 "vcrit", "vaux", "mismatch"], np.array(columns).T)


def figures_of(capsys, path):
    assert wake_post.main(["wake_post", str(path)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed


@pytest.mark.parametrize("tau, t_ready", [(8e-9, 40e-9), (4e-9, 25e-9)])
def test_wake_figures_of_a_known_burst(tmp_path, capsys, tau, t_ready):
    path = tmp_path / "wake.dat"
    synthetic_wake(path, tau, t_ready, 0.5, 900e-6)
    figures = figures_of(capsys, path)
    assert figures["t90_ns"] == pytest.approx(1e9 * tau * np.log(10), abs=0.5)
    assert figures["ready_ns"] == pytest.approx(1e9 * t_ready, abs=0.1)
    assert figures["amp_mv"] == pytest.approx(0.8 * 500, rel=0.01)
    assert figures["lo_mv"] == pytest.approx(0.8 * 500, rel=0.01)
    assert figures["tank_mv"] == pytest.approx(500, rel=0.01)
    assert figures["power_uw"] == pytest.approx(900, rel=0.01)
    assert figures["start_cond_ns"] == pytest.approx(2 * np.log(0.7 / 0.1), abs=0.05)
    assert figures["vaux_drop_mv"] == pytest.approx(30, rel=0.01)
    assert figures["ripple_pct"] < 1
    assert figures["sleep_nw"] == pytest.approx(3, rel=0.01)
    at_ready = 800 * 0.5 * (1 - np.exp(-t_ready / tau))
    assert figures["amp_at_ready_mv"] == pytest.approx(at_ready, rel=0.01)


def test_wake_without_ready_prints_no_ready_figures(tmp_path, capsys):
    path = tmp_path / "wake.dat"
    synthetic_wake(path, 4e-9, 1e-6, 0.5, 800e-6)
    figures = figures_of(capsys, path)
    assert "ready_ns" not in figures and "amp_at_ready_mv" not in figures
    assert figures["t90_ns"] == pytest.approx(4 * np.log(10), abs=0.5)


def test_wake_sample_stopped_at_ready_prints_the_ready_figures(tmp_path, capsys):
    path = tmp_path / "wake.dat"
    synthetic_wake(path, 4e-9, 25e-9, 0.5, 800e-6, sample=True)
    figures = figures_of(capsys, path)
    assert set(figures) == {"ready_ns", "amp_at_ready_mv"}
    assert figures["ready_ns"] == pytest.approx(25, abs=0.1)
    assert figures["amp_at_ready_mv"] == pytest.approx(800 * 0.5 * (1 - np.exp(-25 / 4)), rel=0.01)


def test_wake_sample_without_ready_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "wake.dat"
    synthetic_wake(path, 4e-9, 1e-6, 0.5, 800e-6, sample=True, end=261e-9)
    assert figures_of(capsys, path) == {}


def test_wake_without_a_sleep_fails(tmp_path, capsys):
    path = tmp_path / "wake.dat"
    time = np.arange(0, 200e-9, 10e-12)
    en = np.where(time > 1e-9, 1.8, 0.0)
    zero = np.zeros_like(time)
    write(path, ["time", "tank", "lo", "v(ready)", "v(en)", "v(vdig)", "ptot", "psupply", "gates",
                 "vcrit", "vaux", "mismatch"],
          np.array([time, zero, zero, zero, en, np.full_like(time, 1.8), zero, zero, zero, zero,
                    zero, zero]).T)
    assert wake_post.main(["wake_post", str(path)]) == 1


def test_wake_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "wake.dat"
    path.write_text("time tank lo\n1 2 3\n")
    assert wake_post.main(["wake_post", str(path)]) == 1


def write_null_run(path, start_delay, amp=0.7, tau=1e-9):
    time = np.arange(0, 60e-9, 10e-12)
    en = np.where(time > 1e-9, 1.8, 0.0)
    growth = np.clip(np.exp((time - 1e-9 - start_delay) / tau), 0, 1) * amp
    tank = growth * np.sin(2 * np.pi * F0 * time)
    write(path, ["time", "tank", "v(en)", "v(vdig)"],
          np.array([time, tank, en, np.full_like(time, 1.8)]).T)


def test_null_figures_compare_free_run_at_the_seeded_t90(tmp_path):
    write_null_run(tmp_path / "null_seeded.dat", 6e-9)
    write_null_run(tmp_path / "null_free.dat", 16e-9)
    figures = wake_post.null_figures(str(tmp_path))
    assert figures["seeded_t90_ns"] == pytest.approx(6.0 - 0.105, abs=0.3)
    assert figures["free_t90_ns"] == pytest.approx(16.0 - 0.105, abs=0.3)
    assert figures["free_pct"] == pytest.approx(100 * np.exp(-10), rel=0.3)


def test_null_figures_swapped_runs_show_a_late_seed(tmp_path):
    write_null_run(tmp_path / "null_seeded.dat", 16e-9)
    write_null_run(tmp_path / "null_free.dat", 6e-9)
    assert wake_post.null_figures(str(tmp_path))["free_pct"] > 90


def test_null_figures_missing_run_fails(tmp_path):
    write_null_run(tmp_path / "null_seeded.dat", 6e-9)
    with pytest.raises(measure.MeasureError):
        wake_post.null_figures(str(tmp_path))


def test_noref_figures_report_swing_and_ready_after_enable(tmp_path):
    time = np.arange(0, 100e-9, 10e-12)
    en = np.where(time > 10e-9, 1.8, 0.0)
    tank = np.where(time > 10e-9, 0.004, 0.3) * np.sin(2 * np.pi * F0 * time)
    ready = np.where(time > 50e-9, 0.9, 0.0)
    path = tmp_path / "noref.dat"
    write(path, ["time", "tank", "v(ready)", "v(en)", "v(vdig)"],
          np.array([time, tank, ready, en, np.full_like(time, 1.8)]).T)
    figures = wake_post.noref_figures(str(path))
    assert figures["tank_max_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["ready_max_pct"] == pytest.approx(50.0, rel=0.01)


def test_sleep_power_averages_from_the_settle_time():
    time = np.arange(0, 300e-9, 10e-12)
    psupply = np.where(time > 200e-9, 2e-9, 600e-6)
    psupply = np.where((time > 200e-9) & (time < 240e-9), 1e-4, psupply)
    assert wake_post.sleep_power(time, psupply, 200e-9) == pytest.approx(2e-9, rel=0.01)


def test_sleep_power_past_the_run_fails():
    time = np.arange(0, 220e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        wake_post.sleep_power(time, np.ones_like(time), 200e-9)
