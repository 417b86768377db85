"""Count of one window against the LO cycles in it."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, crossings, post_main

BITS = 9
COLUMNS = ["lo", "v(gate)", "v(q0)", "v(q1)", "vdig_level"] + [f"v(n{bit})" for bit in range(BITS)]

# The count is read this long after the gate closes, once the ripple has stopped
READ_AFTER = 2e-9

# A logic level must lie within this share of vdig of a rail; anything between is no reading
MARGIN = 0.2


def logic(value, vdig, what):
    """0 or 1 from a final level, which must be near a rail."""
    if value < MARGIN * vdig:
        return 0
    if value > (1 - MARGIN) * vdig:
        return 1
    raise MeasureError(f"{what} ends at {value:.3f} V, between the rails")


def gate_window(time, gate, vdig):
    """Opening and closing of the gate, each crossing vdig/2 once."""
    opens = crossings(time, gate, vdig / 2)
    closes = crossings(time, gate, vdig / 2, rising=False)
    if opens.size != 1 or closes.size != 1:
        raise MeasureError(f"the gate opens {opens.size} and closes {closes.size} times, not once each")
    if closes[0] <= opens[0]:
        raise MeasureError("the gate closes before it opens")
    if time[-1] < closes[0] + READ_AFTER:
        raise MeasureError("the data ends before the count can be read")
    return float(opens[0]), float(closes[0])


def figures(time, columns):
    """Count, reference count, their difference and the frequency the count implies."""
    vdig = float(columns["vdig_level"][0])
    if not 1.0 < vdig < 2.5:
        raise MeasureError(f"vdig of {vdig} V is no logic supply")
    opening, closing = gate_window(time, columns["v(gate)"], vdig)

    # reference: rising zero crossings of the differential LO while the gate is open
    rises = crossings(time, columns["lo"], 0.0)
    reference = int(np.count_nonzero((rises > opening) & (rises < closing)))
    if reference < 10:
        raise MeasureError(f"only {reference} LO cycles in the window")

    # count: the counter's bits above q1 and q0, at the end of the data
    counter = sum(logic(columns[f"v(n{bit})"][-1], vdig, f"counter bit {bit}") << bit
                  for bit in range(BITS))
    q1 = logic(columns["v(q1)"][-1], vdig, "q1")
    q0 = logic(columns["v(q0)"][-1], vdig, "q0")
    count = 4 * counter + 2 * q1 + q0

    return {
        "count": count,
        "count_ref": reference,
        "count_error": abs(count - reference),
        "count_ghz": count / (closing - opening) / 1e9,
    }


def main(argv):
    return post_main(argv, "count_post", "count.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
