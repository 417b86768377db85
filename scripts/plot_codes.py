"""Plot the frequency of every code at each corner from a sign-off run's trim bench.

usage: python3 scripts/plot_codes.py [SPEC_FOLDER] [OUTPUT.png]
The folder defaults to build/signoff/tahr_kindle/spec, the output to doc/codes.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import datasheet  # noqa: E402


def main(argv):
    if len(argv) > 1:
        datasheet.SPEC = argv[1]
    output = argv[2] if len(argv) > 2 else "doc/codes.png"
    try:
        trim = datasheet.corner_figures("trim", "run.log")
    except (OSError, ValueError) as error:
        print(f"plot_codes: {error}", file=sys.stderr)
        return 1
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in datasheet.CORNERS:
        codes = [c for c in range(16) if f"f{c}_ghz" in trim[corner]]
        if len(codes) != 16:
            print(f"plot_codes: the trim run at {corner} printed {len(codes)} of 16 codes", file=sys.stderr)
            return 1
        axis.plot(codes, [trim[corner][f"f{c}_ghz"] for c in codes], marker="o", markersize=3, label=corner)
    axis.axhline(2.45, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("trim bench, extracted core", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_codes: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
