"""Overshoot and decay of the tank envelope after the steps of the step bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, crossings, post_main

# Step instants of the deck; boost ends when ready rises, read from the run
STEPS = (("ibias_up", 60e-9, 90e-9), ("ibias_down", 90e-9, 120e-9), ("vdd_up", 120e-9, 160e-9))
BOOST_END_BY = 60e-9
SETTLE_SPAN = 8e-9

# Excursions under this share of the settled amplitude count as none, so that ripple is not read as
# ringing
FLOOR = 0.005


def envelope(time, value):
    """Peak of |value| in each half cycle, at the instant of the peak."""
    zeros = np.concatenate([crossings(time, value, 0.0), crossings(time, value, 0.0, rising=False)])
    zeros.sort()
    if zeros.size < 20:
        raise MeasureError(f"only {zeros.size} zero crossings: no oscillation to read")
    edges = np.searchsorted(time, zeros)
    times, peaks = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        if end - begin < 2:
            continue
        index = begin + int(np.argmax(np.abs(value[begin:end])))
        peak_time, peak = time[index], abs(value[index])
        # refine the sampled peak by a parabola through its neighbours
        if begin < index < end - 1:
            t0, t1, t2 = time[index - 1:index + 2]
            y0, y1, y2 = np.abs(value[index - 1:index + 2])
            denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
            a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
            b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
            if a < 0:
                peak_time = -b / (2 * a)
                peak = y1 + a * (peak_time - t1) ** 2 + (2 * a * t1 + b) * (peak_time - t1)
        times.append(peak_time)
        peaks.append(peak)
    return np.array(times), np.array(peaks)


def turns(values, floor):
    """Values at the turning points of a sequence; a reversal counts once it exceeds floor."""
    pivots = []
    extreme, direction = values[0], 0
    for value in values[1:]:
        if direction == 0:
            if abs(value - extreme) > floor:
                direction = 1 if value > extreme else -1
                extreme = value
        elif direction * (value - extreme) > 0:
            extreme = value
        elif abs(value - extreme) > floor:
            pivots.append(extreme)
            direction = -direction
            extreme = value
    return pivots


def step_response(times, peaks, start, stop):
    """Largest excursion from the settled amplitude after the first turn, as a share of it, and the
    largest ratio of one swing between turns to the swing before it."""
    after = (times > stop - SETTLE_SPAN) & (times <= stop)
    if np.count_nonzero(after) < 4:
        raise MeasureError(f"too few envelope points before {stop * 1e9:.1f} ns")
    final = float(peaks[after].mean())
    if final <= 0:
        raise MeasureError(f"no amplitude before {stop * 1e9:.1f} ns")
    during = (times >= start) & (times <= stop)
    if np.count_nonzero(during) < 8:
        raise MeasureError(f"too few envelope points after {start * 1e9:.1f} ns")
    values = peaks[during]
    pivots = turns(values, FLOOR * final)
    if not pivots:
        return 0.0, 0.0
    first = int(np.nonzero(values == pivots[0])[0][0])
    overshoot = float(np.abs(values[first:] - final).max()) / final
    # the segment after the last turn is settling, not a swing
    swings = np.abs(np.diff(pivots))
    if swings.size < 2:
        return overshoot, 0.0
    return overshoot, float((swings[1:] / swings[:-1]).max())


def figures(time, tank, ready, half):
    """Worst overshoot and decay ratio over the steps, and each step's own."""
    times, peaks = envelope(time, tank)
    if times[-1] < STEPS[-1][2] - 1e-9:
        raise MeasureError("the run ends before the last step has settled")
    rises = crossings(time, ready, half)
    if rises.size == 0 or rises[0] > BOOST_END_BY - 2 * SETTLE_SPAN:
        raise MeasureError("ready did not rise early enough to end boost before the steps")
    result = {}
    for name, start, stop in (("boost_to_run", float(rises[0]), BOOST_END_BY),) + STEPS:
        overshoot, decay = step_response(times, peaks, start, stop)
        result[f"{name}_overshoot_pct"] = 100 * overshoot
        result[f"{name}_decay"] = decay
    names = [name[:-len("_decay")] for name in result if name.endswith("_decay")]
    result["step_overshoot_pct"] = max(result[f"{n}_overshoot_pct"] for n in names)
    result["step_decay"] = max(result[f"{n}_decay"] for n in names)
    return result


def main(argv):
    return post_main(argv, "step_post", "step.dat", ["tank", "v(ready)", "v(vdig)"],
                     lambda time, columns: figures(time, columns["tank"], columns["v(ready)"],
                                                   columns["v(vdig)"][0] / 2))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
