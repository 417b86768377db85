"""gm/ID lookup tables: kit corners, ngspice runs and table access."""

import csv
import math
import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tahr_kindle.limits.toml"
TABLE_DIR = ROOT / "build" / "gmid"

COLUMNS = [
    "vgs_v",
    "id_a_per_um",
    "gm_id_per_v",
    "go_id_per_v",
    "ft_hz",
    "cgg_f_per_um",
    "cgd_f_per_um",
    "cdb_f_per_um",
    "id_diode_a_per_um",
]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class TableError(Exception):
    """A table that is missing, garbled or asked outside its range."""


@dataclass(frozen=True)
class Device:
    """A unit device swept for one table."""

    name: str
    model: str
    l_um: float
    finger_um: float
    nf: int
    vgs_max: float

    @property
    def polarity(self):
        return -1.0 if "pfet" in self.model else 1.0

    @property
    def w_um(self):
        return self.finger_um * self.nf


# unit devices of the pair, the bias mirrors and the vdig mirror
DEVICES = {
    "nlvt_l015": Device("nlvt_l015", "sky130_fd_pr__nfet_01v8_lvt", 0.15, 2.0, 2, 1.2),
    "nlvt_l1": Device("nlvt_l1", "sky130_fd_pr__nfet_01v8_lvt", 1.0, 4.0, 1, 1.2),
    "pfet_l025": Device("pfet_l025", "sky130_fd_pr__pfet_01v8", 0.25, 2.0, 1, 1.6),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    vdig: float


def corners(limits=LIMITS):
    """Corners of the locked limits file, in its order."""
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    for entry in data.get("corner", []):
        found.append(
            Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res", "nom"),
                cap=entry.get("cap", "nom"),
                vdig=float(entry.get("params", {}).get("vdig", 1.8)),
            )
        )
    if not found:
        raise TableError(f"no [[corner]] entries in {limits}")
    return found


def corner(name):
    for entry in corners():
        if entry.name == name:
            return entry
    raise TableError(f"unknown corner {name!r}")


def kit_header(c):
    """Model includes for one corner, in the order the sign-off runs use."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    cont = kit / "continuous"
    rescap = f"res_{'typical' if c.res == 'nom' else c.res}__cap_{'typical' if c.cap == 'nom' else c.cap}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{c.process}.spice",
        f".include {cont}/parameters_res_{c.res}.spice",
        f".include {cont}/parameters_cap_{c.cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{c.process}.spice",
        f".include {kit}/corners/{c.process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {c.temp:g}",
    ]
    return "\n".join(lines) + "\n"


def junctions(w_um, nf):
    """Drain and source areas and perimeters, 0.29 um contacted diffusion."""
    finger = w_um / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return (
        f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
        f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}"
    )


def mosfet(name, d, g, s, b, model, w_um, l_um, nf):
    return f"{name} {d} {g} {s} {b} {model} w={w_um:g} l={l_um:g} nf={nf} {junctions(w_um, nf)}"


def run_ngspice(deck, workdir):
    """Run one deck in batch mode on one thread; return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True, timeout=600
    )
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    if result.returncode != 0 or "fatal error" in log.lower():
        raise RuntimeError(f"ngspice failed in {workdir}:\n{log[-2000:]}")
    return log


def table_path(device, corner_name, directory=TABLE_DIR):
    return Path(directory) / f"{device}_{corner_name}.csv"


class Table:
    """One device at one corner, per um of width, against V_GS at V_DS = vdd."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"gm/ID table {path} is missing: run python3 gmid/sweep.py first")
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or rows[0] != COLUMNS:
            raise TableError(f"gm/ID table {path} has no valid header line (expected {','.join(COLUMNS)})")
        try:
            data = np.array([[float(x) for x in row] for row in rows[1:]], dtype=float)
        except ValueError as error:
            raise TableError(f"gm/ID table {path} holds a value that is not a number: {error}") from None
        if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(COLUMNS):
            raise TableError(f"gm/ID table {path} is garbled: {data.shape} values")
        if not np.all(np.isfinite(data)):
            raise TableError(f"gm/ID table {path} holds a value that is not finite")
        if not np.all(np.diff(data[:, 0]) > 0):
            raise TableError(f"gm/ID table {path}: V_GS does not rise row by row")
        self.path = path
        self.columns = {name: data[:, k] for k, name in enumerate(COLUMNS)}

    @property
    def vgs(self):
        return self.columns["vgs_v"]

    def at(self, column, vgs):
        """Value of a column at V_GS (linear, log-linear for currents)."""
        if column not in self.columns:
            raise TableError(f"no column {column!r} in {self.path}")
        grid = self.vgs
        if not grid[0] <= vgs <= grid[-1]:
            raise TableError(f"V_GS = {vgs:.3f} V is outside {self.path} ({grid[0]:g} to {grid[-1]:g} V)")
        values = self.columns[column]
        if column.startswith("id_"):
            return float(np.exp(np.interp(vgs, grid, np.log(np.maximum(values, 1e-30)))))
        return float(np.interp(vgs, grid, values))

    def vgs_for(self, column, value):
        """V_GS where a rising current column reaches a value."""
        values = self.columns[column]
        if not values[0] < value < values[-1]:
            raise TableError(f"{column} = {value:.3e} is outside {self.path}")
        return float(np.interp(math.log(value), np.log(np.maximum(values, 1e-30)), self.vgs))


def load(device, corner_name, directory=TABLE_DIR):
    return Table(table_path(device, corner_name, directory))
