"""Coarse-trim figures from the frequency of every code."""

import math
import os
import re
import sys

CODES = 16
TARGET_GHZ = 2.45
LINE = re.compile(r"^\s*f(\d+)_ghz\s*=\s*(\S+)\s*$")


class TrimError(Exception):
    """The log does not hold one valid frequency for every code."""


def read_frequencies(path):
    """Frequencies in GHz by code, from the deck's 'fK_ghz = value' lines."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise TrimError(f"code {code}: {match.group(2)!r} is not a number") from error
        if code in found:
            raise TrimError(f"code {code} is printed twice")
        found[code] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise TrimError(f"no frequency for codes {missing}")
    frequencies = [found[code] for code in range(CODES)]
    bad = [code for code, f in enumerate(frequencies) if not math.isfinite(f) or f <= 0]
    if bad:
        raise TrimError(f"codes {bad} have no valid frequency")
    return frequencies


def trim_figures(frequencies, target=TARGET_GHZ):
    """Best code's error, reversals of the falling order and the largest adjacent step."""
    errors = [abs(f / target - 1) * 100 for f in frequencies]
    best = min(range(len(errors)), key=errors.__getitem__)
    pairs = list(zip(frequencies, frequencies[1:]))
    return {
        "err_pct": errors[best],
        "best_code": best,
        "reversals": sum(1 for previous, f in pairs if f >= previous),
        "step_max_pct": max(abs(previous / f - 1) * 100 for previous, f in pairs),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        figures = trim_figures(read_frequencies(path))
    except TrimError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
