"""Plot start-up and ready from a wake run."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from measure import load_wrdata  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_wake.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    found = sorted(glob.glob(os.path.join(argv[1], "**", "wake.dat"), recursive=True))
    if not found:
        print(f"plot_wake: no wake.dat under {argv[1]}", file=sys.stderr)
        return 1
    print(f"plot_wake: reading {found[0]}")
    time, columns = load_wrdata(found[0], ["tank", "lo", "v(ready)", "v(en)"])
    nanoseconds = 1e9 * time
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), dpi=100)
    axes[0].plot(nanoseconds, columns["tank"], linewidth=0.3, label="tank_p - tank_n")
    axes[0].plot(nanoseconds, columns["lo"], linewidth=0.3, label="lo_p - lo_n")
    axes[0].set_ylabel("V")
    axes[0].set_title("one burst and a sleep", fontsize=9)
    axes[0].legend(loc="upper right", fontsize=8)

    # zoom on the first wake
    first = nanoseconds < 30
    axes[1].plot(nanoseconds[first], columns["lo"][first], linewidth=0.5, label="lo_p - lo_n")
    axes[1].plot(nanoseconds[first], columns["v(ready)"][first] / 2, label="ready / 2")
    axes[1].plot(nanoseconds[first], columns["v(en)"][first] / 2, label="en / 2")
    axes[1].set_ylabel("V")
    axes[1].set_title("first wake", fontsize=9)
    axes[1].legend(loc="upper right", fontsize=8)

    axes[2].plot(nanoseconds, columns["v(en)"], label="en")
    axes[2].plot(nanoseconds, columns["v(ready)"], label="ready")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"wake bench: {os.path.relpath(found[0])}", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_wake: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
