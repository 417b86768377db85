"""Model plots for the documentation, from run folders of the model bench."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import lo  # noqa: E402
from measure import load_wrdata  # noqa: E402

PN_LIMIT = -105
OFFSETS = np.logspace(4, 8, 200)
DUTY = np.logspace(-3, -1, 100)
PACKETS = {"100 us packet": 100e-6, "1 ms packet": 1e-3}


def load(folder):
    """The record that the model bench left in its run folder."""
    path = Path(folder) / "model.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"plots: cannot read {path}: {error}")
    record["folder"] = Path(folder)
    return record


def plot_phase_noise(records, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for record in records:
        noise = lo.leeson(OFFSETS, record["frequency"], record["q_loaded"], record["noise_factor"],
                          record["p_sig"], record["temp_k"], record["flicker_corner"])
        axes.semilogx(OFFSETS, noise, label=f"{record['corner']}, code {record['code']}")
        at_1mhz = record["figures"]["pn_dbc"]
        axes.plot([1e6], [at_1mhz], "o", color=axes.lines[-1].get_color())
    axes.axhline(PN_LIMIT, color="grey", linestyle="--", label="specification at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Leeson estimate, noise factor from .noise")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_energy(records, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    styles = ["-", "--"]
    for record in records:
        color = None
        for style, (name, packet) in zip(styles, PACKETS.items()):
            energy = lo.energy_per_wakeup(DUTY, packet, record["e_wake"], record["t_ready"],
                                          record["p_run"], record["p_sleep"])
            line, = axes.loglog(100 * DUTY, 1e9 * energy, style, color=color,
                                label=f"{record['corner']}, {name}")
            color = line.get_color()
        # a search at every wake, 100 us packet
        if "e_search" in record:
            packet = list(PACKETS.values())[0]
            energy = lo.energy_per_wakeup(DUTY, packet, record["e_search"], record["t_search"],
                                          record["p_run"], record["p_sleep"])
            axes.loglog(100 * DUTY, 1e9 * energy, ":", color=color,
                        label=f"{record['corner']}, {list(PACKETS)[0]}, with a search")
    axes.set_xlabel("duty cycle (%)")
    axes.set_ylabel("energy per wake-up (nJ)")
    axes.set_title("Energy per wake-up: wake (and search), packet at run bias, sleep")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def transistor_envelope(folder):
    """Peak |tank| of each 0.4 ns window of the transistor wake, from enable."""
    time, columns = load_wrdata(folder / "wake.dat", ["tank", "v(en)"])
    start = time[np.nonzero(columns["v(en)"] >= columns["v(en)"].max() / 2)[0][0]]
    edges = np.arange(start, start + 40e-9, 0.4e-9)
    peaks = [np.abs(columns["tank"][(time >= a) & (time < b)]).max()
             for a, b in zip(edges, edges[1:])]
    return edges[1:] - start, np.array(peaks)


def plot_startup(records, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for record in records:
        t_model = np.array(record["envelope"]["t"])
        a_model = np.array(record["envelope"]["a"])
        shown = t_model > 0
        line, = axes.semilogy(1e9 * t_model[shown], 1e3 * a_model[shown],
                              label=f"{record['corner']} model")
        t_wake, a_wake = transistor_envelope(record["folder"])
        axes.semilogy(1e9 * t_wake, 1e3 * a_wake, ".", markersize=3, color=line.get_color(),
                      label=f"{record['corner']} transistors")
    axes.set_xlim(0, 40)
    axes.set_ylim(0.05, 3000)
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("tank amplitude (mV)")
    axes.set_title("Start-up from the 0.1 mV seed")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders of the model bench, one a corner")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    records = [load(folder) for folder in args.folders]
    out = Path(args.out)
    for name, plot in (("model_pn.png", plot_phase_noise), ("model_energy.png", plot_energy),
                       ("model_startup.png", plot_startup)):
        print(f"plots: {out / name}")
        plot(records, out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
