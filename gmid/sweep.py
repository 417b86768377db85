"""Sweep unit devices at every corner and write gm/ID tables."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lut  # noqa: E402

STEP_V = 0.005
PARAMS = ["id", "gm", "gds", "cgg", "cgd", "cdd", "capbd", "cgso", "cgdo", "cgbo"]


def vector(instance, device, param):
    return f"@m.{instance}.m{device.model}[{param}]"


def deck(device, c):
    """Swept device at V_DS = vdd beside a diode-connected copy."""
    sign = device.polarity
    vectors = [vector("xm1", device, p) for p in PARAMS] + [vector("xm2", device, "id")]
    return (
        f"* {device.name} at {c.name}\n"
        + lut.kit_header(c)
        + lut.mosfet("XM1", "d", "g", "0", "0", device.model, device.w_um, device.l_um, device.nf)
        + "\n"
        + lut.mosfet("XM2", "g", "g", "0", "0", device.model, device.w_um, device.l_um, device.nf)
        + "\n"
        + f"Vd d 0 {sign * c.vdd:g}\nVg g 0 0\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\n"
        + "save " + " ".join(vectors) + "\n"
        + f"dc Vg 0 {sign * device.vgs_max:g} {sign * STEP_V:g}\n"
        + "wrdata sweep.txt " + " ".join(vectors) + "\n"
        + ".endc\n.end\n"
    )


def build(device, c, directory):
    """One table: run the sweep, normalise per um, write the CSV."""
    work = Path(directory) / "run" / f"{device.name}_{c.name}"
    lut.run_ngspice(deck(device, c), work)
    raw = np.loadtxt(work / "sweep.txt", skiprows=1)
    if raw.ndim != 2 or raw.shape[1] != len(PARAMS) + 2:
        raise RuntimeError(f"unexpected sweep output in {work}")
    vgs = np.abs(raw[:, 0])
    op = {name: raw[:, 1 + k] for k, name in enumerate(PARAMS)}
    id_diode = np.abs(raw[:, -1])
    w = device.w_um

    current = np.abs(op["id"])
    gm = np.abs(op["gm"])
    gds = np.abs(op["gds"])
    # total gate, gate-drain and drain-bulk capacitance, overlaps included
    cgg = op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"]
    cgd = op["cgdo"] - op["cgd"]
    cdb = op["cdd"] + op["capbd"] + op["cgd"]
    floor = 1e-18
    rows = []
    for k in range(len(vgs)):
        i = max(current[k], floor)
        rows.append(
            [
                vgs[k],
                i / w,
                gm[k] / i,
                gds[k] / i,
                gm[k] / (2 * math.pi * cgg[k]),
                cgg[k] / w,
                cgd[k] / w,
                cdb[k] / w,
                max(id_diode[k], floor) / w,
            ]
        )
    path = lut.table_path(device.name, c.name, directory)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(lut.COLUMNS)
        for row in rows:
            writer.writerow([f"{x:.6e}" for x in row])
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--device", action="append", choices=sorted(lut.DEVICES), help="default: all")
    parser.add_argument("--corner", action="append", help="default: every corner of the limits file")
    parser.add_argument("--out", default=str(lut.TABLE_DIR))
    args = parser.parse_args(argv)

    devices = [lut.DEVICES[name] for name in (args.device or sorted(lut.DEVICES))]
    chosen = [c for c in lut.corners() if not args.corner or c.name in args.corner]
    if args.corner and len(chosen) != len(set(args.corner)):
        parser.error(f"unknown corner among {args.corner}")
    total = len(devices) * len(chosen)
    done = 0
    for c in chosen:
        for device in devices:
            done += 1
            print(f"[{done}/{total}] {device.name} at {c.name} ...", end=" ", flush=True)
            path = build(device, c, args.out)
            print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
