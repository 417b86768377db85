"""Figures of the wake bench from its waveforms."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, amplitude, average, crossings, envelope_ripple, first_after,
                     first_reach, load_wrdata)

# Amplitude window: one cycle and a quarter at 2.45 GHz still holds a whole cycle of code 15.
WINDOW = 1.25 / 2.45e9
SETTLED_BEFORE_END = 1e-9
POWER_SPAN = 50e-9
LO_AT = 150e-9
SLEEP_SETTLE = 50e-9


def burst_figures(time, columns, start, end, half):
    """Figures of one burst, from en's rising crossing to its fall or the end of the run."""
    tank, lo = columns["tank"], columns["lo"]
    settled_at = end - SETTLED_BEFORE_END
    tank_settled = amplitude(time, tank, settled_at, WINDOW, "settled tank amplitude")
    figures = {
        "tank_mv": 1e3 * tank_settled,
        "amp_mv": 1e3 * amplitude(time, lo, settled_at, WINDOW, "settled amplitude"),
        "lo_mv": 1e3 * amplitude(time, lo, start + LO_AT, WINDOW, "amplitude at 150 ns"),
        "t90_ns": 1e9 * (first_reach(time, tank, 0.9 * tank_settled, start, "t90") - start),
        "ripple_pct": 100 * envelope_ripple(time, tank, settled_at - POWER_SPAN, settled_at,
                                            WINDOW, "settled ripple"),
        "power_uw": 1e6 * average(time, columns["ptot"], settled_at - POWER_SPAN, settled_at,
                                  "power"),
    }
    vcrit = columns["vcrit"][0]
    figures["start_cond_ns"] = 1e9 * (first_after(crossings(time, columns["gates"], vcrit), start,
                                                  "gates reaching the start-up condition") - start)
    figures["vaux_drop_mv"] = 1e3 * average(time, columns["v(vdig)"] - columns["vaux"],
                                            settled_at - POWER_SPAN, settled_at, "vaux drop")
    figures.update(ready_figures(time, columns, start, end, half))
    return figures


def ready_figures(time, columns, start, end, half):
    """Ready's first rise after en, and the amplitude at the mixer gates over the window before it;
    none where ready does not rise before end."""
    rises = crossings(time, columns["v(ready)"], half)
    rises = rises[(rises >= start) & (rises <= end)]
    if not rises.size:
        return {}
    ready = float(rises[0])
    return {"ready_ns": 1e9 * (ready - start),
            "amp_at_ready_mv": 1e3 * amplitude(time, columns["lo"], ready, WINDOW,
                                               "amplitude at ready")}


def sleep_power(time, psupply, fall):
    """Average supply power of the IP asleep, from SLEEP_SETTLE after en falls to the end of the run."""
    return average(time, psupply, fall + SLEEP_SETTLE, float(time[-1]), "sleep power")


def null_figures(folder):
    """Tank amplitude of the unseeded run at the instant the seeded run reaches 90 %."""
    runs = {}
    for name in ("seeded", "free"):
        time, columns = load_wrdata(os.path.join(folder, f"null_{name}.dat"),
                                    ["tank", "v(en)", "v(vdig)"])
        start = first_after(crossings(time, columns["v(en)"], columns["v(vdig)"][0] / 2), 0.0,
                            f"{name} en rise")
        runs[name] = (time, columns["tank"], start)
    time, tank, start = runs["seeded"]
    settled = amplitude(time, tank, time[-1], WINDOW, "seeded settled amplitude")
    reach = first_reach(time, tank, 0.9 * settled, start, "seeded t90")
    free_time, free_tank, free_start = runs["free"]
    free = amplitude(free_time, free_tank, free_start + (reach - start), WINDOW,
                     "unseeded amplitude")
    figures = {"seeded_t90_ns": 1e9 * (reach - start), "free_pct": 100 * free / settled}
    try:
        figures["free_t90_ns"] = 1e9 * (first_reach(free_time, free_tank, 0.9 * settled,
                                                    free_start) - free_start)
    except MeasureError:
        print("unseeded run: no start within the run")
    return figures


def noref_figures(path):
    """Largest tank swing and ready level after enable, for a run with no bias reference."""
    time, columns = load_wrdata(path, ["tank", "v(ready)", "v(en)", "v(vdig)"])
    vdig = columns["v(vdig)"][0]
    start = first_after(crossings(time, columns["v(en)"], vdig / 2), 0.0, "en rise")
    awake = time >= start
    return {
        "tank_max_mv": 1e3 * float(np.abs(columns["tank"][awake]).max()),
        "ready_max_pct": 100 * float(columns["v(ready)"][awake].max()) / vdig,
    }


def main(argv):
    mode = next((arg for arg in argv[1:] if arg in ("--null", "--noref")), None)
    argv = [arg for arg in argv if arg != mode]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if mode:
        try:
            if mode == "--null":
                figures = null_figures(argv[1] if len(argv) > 1 else folder)
            else:
                figures = noref_figures(argv[1] if len(argv) > 1 else os.path.join(folder,
                                                                                   "noref.dat"))
        except MeasureError as error:
            print(f"wake_post: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "wake.dat")
    try:
        time, columns = load_wrdata(path, ["tank", "lo", "v(ready)", "v(en)", "v(vdig)", "ptot",
                                           "psupply", "gates", "vcrit", "vaux", "mismatch"])
        half = columns["v(vdig)"][0] / 2
        starts = crossings(time, columns["v(en)"], half)
        falls = crossings(time, columns["v(en)"], half, rising=False)
        if columns["mismatch"][0] > 0:
            # a mismatch sample: the deck stops it once ready is up, before en falls
            if starts.size != 1 or falls.size > 1:
                raise MeasureError(f"expected one rise of en, found {starts.size} rising and "
                                   f"{falls.size} falling edges")
            end = float(falls[0]) if falls.size else float(time[-1])
            figures = ready_figures(time, columns, float(starts[0]), end, half)
        else:
            if starts.size != 1 or falls.size != 1 or falls[0] < starts[0]:
                raise MeasureError(f"expected one burst and a sleep, found {starts.size} rising "
                                   f"and {falls.size} falling edges of en")
            figures = burst_figures(time, columns, float(starts[0]), float(falls[0]), half)
            figures["sleep_nw"] = 1e9 * sleep_power(time, columns["psupply"], float(falls[0]))
    except MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    if "ready_ns" not in figures:
        print("wake_post: ready did not rise")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
