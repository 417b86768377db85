"""Block runs that give the model its parameters, and their readers."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MARK = "@@"
CODES = range(16)
AC_FREQS = (2.0e9, 2.3e9, 2.6e9, 2.9e9)
RUN_TIMEOUT_S = 900

# Differential tank amplitudes of the describing-function staircase, V peak
DF_AMPLITUDES = (0.01, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
DF_STEP_S = 8e-9
DF_CYCLES = 4

# Reference currents of the gate-bias sweep at boost, uA (the bench's is 10)
SWEEP_IBIAS_UA = (0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.5, 7.5, 10.0, 12.5, 15.0, 18.0, 22.0)

NOISE_FREQS_LOW = (1e4, 1e5, 1e6)


class BlockError(Exception):
    """A block run failed, or its output is missing or garbled."""


@dataclass
class Run:
    """One ngspice deck in the run folder."""

    name: str
    folder: Path

    @property
    def deck(self):
        return self.folder / f"{self.name}.sp"

    @property
    def log(self):
        return self.folder / f"{self.name}.log"

    @property
    def errors(self):
        return self.folder / f"{self.name}.err"


# ---- Netlist ------------------------------------------------------------------------------------

def subckt_ports(netlist_text):
    """Port names of every subcircuit in a netlist, lower case."""
    ports = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return ports


def instance(name, cell, ports, nets):
    """An instance line that connects a cell's ports by name, so a port order change is caught."""
    if cell not in ports:
        raise BlockError(f"the netlist has no subcircuit {cell}")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise BlockError(f"{cell} has ports {missing} that the model's decks do not know")
    return f"{name} " + " ".join(nets[port] for port in ports[cell]) + f" {cell}"


def subckt_devices(netlist_text, cell):
    """(name, nodes) of each element line of one subcircuit, lower case, continuations joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0] == "+" and lines:
            lines[-1] += words[1:]
        else:
            lines.append(words)
    if not lines:
        raise BlockError(f"the netlist has no devices in {cell}")
    devices = []
    for words in lines:
        nodes = [w for w in words[1:] if "=" not in w]
        devices.append((words[0], nodes))
    return devices


def pair_roles(netlist_text):
    """Each tk_pair device's role for the noise factor: pair, sense, r_b or bias."""
    gates = {"gate_p", "gate_n"}
    roles = {}
    for name, nodes in subckt_devices(netlist_text, "tk_pair"):
        model = nodes[-1] if nodes else ""
        terminals = nodes[:-1]
        role = "bias"
        if "fet" in model and len(terminals) >= 3:
            drain, gate = terminals[0], terminals[1]
            if gate in gates and drain in ("tank_p", "tank_n"):
                role = "pair"
            elif gate in gates and drain == "bias":
                role = "sense"
        elif "res" in model and len(terminals) >= 2:
            if set(terminals[:2]) in ({"bias", "gate_p"}, {"bias", "gate_n"}):
                role = "r_b"
        roles[name] = role
    found = set(roles.values())
    for needed in ("pair", "sense", "r_b"):
        if needed not in found:
            raise BlockError(f"tk_pair: no device found in the role {needed}")
    return roles


def inline(path, root=ROOT):
    """A project file with each `.include $ROOT/...` replaced by that file, recursively."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            out.append(inline(root / words[1][len("$ROOT/"):], root))
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out)


# ---- Running ------------------------------------------------------------------------------------

def run_deck(run, text):
    """Write and run one deck; its log must end with the deck's done mark and hold no error.

    ngspice's notes on stderr go to a file of their own, so they never split a line of the log.
    """
    run.deck.write_text(text)
    with open(run.log, "w") as log, open(run.errors, "w") as errors:
        try:
            result = subprocess.run(["ngspice", "-b", str(run.deck)], cwd=run.folder, stdout=log,
                                    stderr=errors, timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise BlockError(f"{run.name}: ngspice took over {RUN_TIMEOUT_S} s") from error
        except OSError as error:
            raise BlockError(f"{run.name}: cannot start ngspice: {error}") from error
    found = []
    for path in (run.log, run.errors):
        found += [line.strip() for line in path.read_text(errors="replace").splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                  or "simulation(s) aborted" in line.lower()
                  or "timestep too small" in line.lower()]
    if result.returncode != 0 or found:
        detail = found[0] if found else f"exit {result.returncode}"
        raise BlockError(f"{run.name}: ngspice failed ({detail}); see {run.log}")
    values = read_marks(run.log)
    if "done" not in values:
        raise BlockError(f"{run.name}: the run did not finish; see {run.log}")
    return values


def read_text(path):
    """A run's text file, or a BlockError that names it."""
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error


def read_marks(path):
    """The `@@ name value` lines of a log as a dict of floats."""
    text = read_text(path)
    values = {}
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if len(words) >= 2 and words[0] == MARK:
            if len(words) != 3:
                raise BlockError(f"{path}: garbled line {line.strip()!r}")
            try:
                value = float(words[2])
            except ValueError as error:
                raise BlockError(f"{path}: {words[1]} is not a number: {words[2]!r}") from error
            if not math.isfinite(value):
                raise BlockError(f"{path}: {words[1]} is not finite")
            values[words[1]] = value
    return values


def need(values, name, where):
    """One value of a run, which must be there."""
    if name not in values:
        raise BlockError(f"{where}: no value {name}")
    return values[name]


def read_table(path, names):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict of columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise BlockError(f"{path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BlockError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BlockError(f"{path}: rows do not match its header of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds a value that is not finite")
    columns = dict(zip(header, data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise BlockError(f"{path} lacks the columns {missing}")
    return columns


# ---- Decks --------------------------------------------------------------------------------------

def preamble(title, header, netlist):
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'mixer_load.inc'}\n")


SUPPLIES = """
* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* logic levels through 1 kOhm
Ven en_s 0 {vdig}
Ren en_s bias_en 1k
Venb enb_s 0 0
Renb enb_s bias_en_b 1k
Vboost boost_s 0 {vdig*(1-boosting)}
Rboost boost_s boost_b 1k
Vc0 c0_s 0 {vdig*(code-2*floor(code/2))}
Vc1 c1_s 0 {vdig*(floor(code/2)-2*floor(code/4))}
Vc2 c2_s 0 {vdig*(floor(code/4)-2*floor(code/8))}
Vc3 c3_s 0 {vdig*(floor(code/8)-2*floor(code/16))}
Rc0 c0_s code0 1k
Rc1 c1_s code1 1k
Rc2 c2_s code2 1k
Rc3 c3_s code3 1k
Vhdr hdr_s 0 0
Rhdr hdr_s hdr_b 1k
Vsleep sleep_s 0 0
Rsleep sleep_s sleep 1k

* references
Iib 0 ibias_s {ibias_ua*1u}
Rib ibias_s 0 1Meg
Vibm ibias_s ibias 0
Vthr vthr_s 0 1.6
Rthr vthr_s vthr 10k
Vmix mix_s 0 0.45
"""

NETS = {
    "tk_pair": {"tank_p": "pair_p", "tank_n": "pair_n", "lo_p": "pair_lo_p", "lo_n": "pair_lo_n",
                "ibias": "ibias", "nbias": "nbias", "bias_en": "bias_en", "bias_en_b": "bias_en_b",
                "boost_b": "boost_b", "vdig": "vdig", "vss": "0"},
    "tk_bank": {"tank_p": "bank_p", "tank_n": "bank_n", "code0": "code0", "code1": "code1",
                "code2": "code2", "code3": "code3", "bias_en": "bias_en", "vdd": "vdd",
                "vdig": "vdig", "vss": "0"},
    "tk_header": {"vaux": "vaux", "hdr_b": "hdr_b", "vdig": "vdig"},
    "tk_envdet": {"lo_p": "lo_p", "lo_n": "lo_n", "vthr": "vthr", "env": "env", "ref": "ref",
                  "nbias": "nbias", "sleep": "sleep", "vaux": "vaux", "vss": "0"},
    "tk_comp": {"inp": "env", "inn": "ref", "out": "cmp", "nbias": "nbias", "sleep": "sleep",
                "vaux": "vaux", "vss": "0"},
    "tk_prescale": {"lo_p": "lo_p", "lo_n": "lo_n", "en_b": "en_b", "gate": "gate", "clr": "clr",
                    "q0": "q0", "q1": "q1", "vdig": "vdig", "vss": "0"},
}


def lo_blocks(ports):
    """The LO's blocks around the tank nodes, each branch through an ammeter."""
    return "\n".join([
        "* pair, its LO outputs through ammeters",
        "Vpair_p tank_p pair_p 0",
        "Vpair_n tank_n pair_n 0",
        instance("Xpair", "tk_pair", ports, NETS["tk_pair"]),
        "Vlo_p pair_lo_p lo_p 0",
        "Vlo_n pair_lo_n lo_n 0",
        "",
        "* bank",
        "Vbank_p tank_p bank_p 0",
        "Vbank_n tank_n bank_n 0",
        instance("Xbank", "tk_bank", ports, NETS["tk_bank"]),
        "",
        "* mixer switch gates through ammeters",
        "Vmixp lo_p mixp 0",
        "Vmixn lo_n mixn 0",
        "Xmixp mixp mix_s 0 mixer_load",
        "Xmixn mixn mix_s 0 mixer_load",
        "",
        "* detector and comparator on the gated rail",
        instance("Xhdr", "tk_header", ports, NETS["tk_header"]),
        instance("Xdet", "tk_envdet", ports, NETS["tk_envdet"]),
        instance("Xcmp", "tk_comp", ports, NETS["tk_comp"]),
        "",
    ])


ADMITTANCES = """let ypair = (i(vpair_p)-i(vpair_n)-i(vlo_p)+i(vlo_n))/2
let yload = (i(vlo_p)-i(vlo_n))/2
let ybank = (i(vbank_p)-i(vbank_n))/2
let ycoil = (i(vcoil_p)-i(vcoil_n))/2
let ymix = i(vmixp)/v(lo_p)
let klo = (v(lo_p)-v(lo_n))/(v(tank_p)-v(tank_n))
let gpair = real(ypair)
let bpair = imag(ypair)
let gload = real(yload)
let bload = imag(yload)
let gbank = real(ybank)
let bbank = imag(ybank)
let gcoil = real(ycoil)
let gmix = real(ymix)
let klo_mag = mag(klo)
"""

POWER = """let pvdd = -v(vdd_s)*(i(vvdd)+i(vtank_p)+i(vtank_n))
let pdc = pvdd - v(vdig_s)*i(vvdig) + v(ibias)*i(vibm) - v(vthr_s)*i(vthr)
let ipair = i(vpair_p)+i(vpair_n)
let vgate = (v(xpair.gate_p)+v(xpair.gate_n))/2
"""


def smallsignal_deck(header, netlist, ports, code):
    """Tank admittances per code at run bias, powers at run and boost, and a gate-bias sweep."""
    fstart, fstop, points = AC_FREQS[0], AC_FREQS[-1], len(AC_FREQS)
    ac = f"ac lin {points} {fstart:g} {fstop:g}"
    lines = [preamble("model block run: tank, pair and powers at the operating point", header,
                      netlist),
             f".param boosting=0 code={code} ibias_ua=10",
             SUPPLIES,
             "* tank nodes at vdd with a differential test signal",
             "Vtank_p tank_p 0 dc {vdd} ac 0.5",
             "Vtank_n tank_n 0 dc {vdd} ac 0.5 180",
             "",
             "* coil loss",
             "Vcoil_p tank_p coil_p 0",
             "Vcoil_n tank_n coil_n 0",
             "Rcoil coil_p coil_n 1.6k",
             "",
             lo_blocks(ports),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             ""]

    # each code at run bias
    for each in CODES:
        lines += [f"* code {each}",
                  f"alterparam code = {each}",
                  "reset",
                  "op",
                  ac,
                  ADMITTANCES,
                  f"wrdata tank_{each}.dat gpair bpair gload bload gbank bbank gcoil gmix klo_mag",
                  ""]

    # powers at run and boost, at the wake's code
    for boosting, phase in ((0, "run"), (1, "boost")):
        lines += [f"* {phase} bias at code {code}",
                  f"alterparam code = {code}",
                  f"alterparam boosting = {boosting}",
                  "reset",
                  "op",
                  POWER,
                  f'echo "{MARK} pdc_{phase} $&pdc"',
                  f'echo "{MARK} ipair_{phase} $&ipair"',
                  f'echo "{MARK} vgate_{phase} $&vgate"',
                  ""]

    # gate-bias sweep at boost
    for k, current in enumerate(SWEEP_IBIAS_UA):
        lines += [f"* sweep point {k}",
                  f"alterparam ibias_ua = {current:g}",
                  "reset",
                  "op",
                  POWER,
                  f'echo "{MARK} sweep_vgate_{k} $&vgate"',
                  f'echo "{MARK} sweep_ipair_{k} $&ipair"',
                  ac,
                  ADMITTANCES,
                  f"wrdata sweep_{k}.dat gpair bpair gload bload gbank bbank gcoil gmix klo_mag",
                  ""]
    lines += [f'echo "{MARK} done 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def read_admittances(path):
    """One wrdata file of the small-signal run: frequencies and the differential admittances."""
    names = ["frequency", "gpair", "bpair", "gload", "bload", "gbank", "bbank", "gcoil", "gmix",
             "klo_mag"]
    columns = read_table(path, names)
    if columns["frequency"].size != len(AC_FREQS):
        raise BlockError(f"{path}: {columns['frequency'].size} frequencies, not {len(AC_FREQS)}")
    return columns


def noise_deck(header, netlist, ports, code, frequency):
    """.noise of the tank at run bias, at the oscillation frequency and at low frequencies."""
    lines = [preamble("model block run: noise of the tank at the operating point", header,
                      netlist),
             f".param boosting=0 code={code} ibias_ua=10",
             SUPPLIES,
             "* coil halves to the centre tap, the test source in series with one",
             "Lp tank_p vdd 3.88n",
             "Ln tank_n ctn 3.88n",
             "Vtest ctn vdd dc 0 ac 1",
             "Vcoil_p tank_p coil_p 0",
             "Vcoil_n tank_n coil_n 0",
             "Rcoil coil_p coil_n 1.6k",
             "",
             lo_blocks(ports),
             ".control",
             "set num_threads=1",
             "op",
             f"noise v(tank_p,tank_n) vtest lin 1 {frequency:.6g} {frequency:.6g} 1",
             "print all > noise_f0.txt",
             ]
    # the density plot of each noise analysis is the current one after it
    for k, low in enumerate(NOISE_FREQS_LOW):
        lines += [f"noise v(tank_p,tank_n) vtest lin 1 {low:g} {low:g} 1",
                  f"print all > noise_low{k}.txt"]
    lines += [f'echo "{MARK} done 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def wake_deck(header, netlist, code):
    """The wake bench's deck at one code: one burst from the 0.1 mV seed, then a sleep."""
    body = [line for line in inline(ROOT / "benches" / "wake.sp").splitlines()
            if line.strip().lower() != ".end"]
    return "\n".join([f"* model comparison run: the transistors' wake at code {code}",
                      f".include {header}", f".include {netlist}", f".param code={code}",
                      *body, ".control", f'echo "{MARK} done 1"', ".endc", ".end", ""])


def sleep_deck(header, netlist):
    """The sleep bench's deck: a short burst, then a sleep long enough for the recharge to end."""
    body = [line for line in inline(ROOT / "benches" / "sleep_power.sp").splitlines()
            if line.strip().lower() != ".end"]
    return "\n".join(["* model block run: static sleep power", f".include {header}",
                      f".include {netlist}", *body, ".control", f'echo "{MARK} sleep_nw $&sleep_nw"',
                      f'echo "{MARK} done 1"', ".endc", ".end", ""])


def prescale_deck(header, netlist, ports, frequency, amplitude):
    """The prescaler counting an LO of the given differential amplitude at the mixer gates.

    lo_p and lo_n are driven about the mixer bias; the prescaler is on, its gate open, and its
    supply current from vdig is averaged over the last half of the run.
    """
    period = 1 / frequency
    stop = 40 * period
    lines = [preamble("model block run: prescaler power while it counts", header, netlist),
             "Vvdig vdig_s 0 {vdig}",
             "Vidig vdig_s vdig 0",
             f"Blo_p lo_p 0 V = 0.45 + {amplitude / 2:.6g}*sin(2*pi*{frequency:.6g}*time)",
             f"Blo_n lo_n 0 V = 0.45 - {amplitude / 2:.6g}*sin(2*pi*{frequency:.6g}*time)",
             "Ren_b en_b 0 1k",
             "Vgate gate_s 0 {vdig}",
             "Rgate gate_s gate 1k",
             "Rclr clr 0 1k",
             instance("Xpre", "tk_prescale", ports, NETS["tk_prescale"]),
             "Cq0 q0 0 5f",
             "Cq1 q1 0 5f",
             ".csparam vdig_v={vdig}",
             ".control",
             "set num_threads=1",
             f"tran {period / 40:.4g} {stop:.6g} 0 {period / 40:.4g}",
             f"meas tran idig AVG i(vidig) FROM={stop / 2:.6g} TO={stop:.6g}",
             "let p_pre = idig*vdig_v",
             f'echo "{MARK} p_prescale $&p_pre"',
             f'echo "{MARK} done 1"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def read_noise(path):
    """`print all` of one noise1 plot at one frequency: {vector: density}."""
    text = read_text(path)
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise BlockError(f"{path}: {match.group(1)} is not a number") from error
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in values:
            raise BlockError(f"{path} has no {needed}")
    return values


def describing_deck(header, netlist, ports, frequency):
    """The pair's current against a staircase of tank amplitudes at the oscillation frequency.

    The drains are forced, so the bias loop holds the pair's average current at each step as it
    would in the LO; the boost and run currents are two transients of the same staircase.
    """
    period = 1 / frequency
    edge = 4 * period
    points = ["0 0"]
    for k, amplitude in enumerate(DF_AMPLITUDES):
        start = k * DF_STEP_S
        points.append(f"{start + edge:.6g} {amplitude:g}")
        points.append(f"{start + DF_STEP_S:.6g} {amplitude:g}")
    stop = len(DF_AMPLITUDES) * DF_STEP_S
    lines = [preamble("model block run: pair's fundamental current against amplitude", header,
                      netlist),
             ".param boosting=1 code=0 ibias_ua=10",
             SUPPLIES,
             "* tank nodes driven around vdd, differential amplitude from a staircase",
             "Vamp amp 0 PWL(" + " ".join(points) + ")",
             f"Btank_p tank_p 0 V = {{vdd}} + 0.5*v(amp)*sin(2*pi*{frequency:.6g}*time)",
             f"Btank_n tank_n 0 V = {{vdd}} - 0.5*v(amp)*sin(2*pi*{frequency:.6g}*time)",
             "",
             "* pair and its LO outputs through ammeters, into the mixer switch gates",
             "Vpair_p tank_p pair_p 0",
             "Vpair_n tank_n pair_n 0",
             instance("Xpair", "tk_pair", ports, NETS["tk_pair"]),
             "Vlo_p pair_lo_p lo_p 0",
             "Vlo_n pair_lo_n lo_n 0",
             "Xmixp lo_p mix_s 0 mixer_load",
             "Xmixn lo_n mix_s 0 mixer_load",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             ]
    step = period / 40
    for boosting, phase in ((1, "boost"), (0, "run")):
        lines += [f"* {phase} current",
                  f"alterparam boosting = {boosting}",
                  "reset",
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  "let vd = v(tank_p)-v(tank_n)",
                  "let id = (i(vpair_p)-i(vpair_n)-i(vlo_p)+i(vlo_n))/2",
                  "let isum = i(vpair_p)+i(vpair_n)-i(vlo_p)-i(vlo_n)",
                  "let vgate = (v(xpair.gate_p)+v(xpair.gate_n))/2",
                  "let amp = v(amp)",
                  f"wrdata df_{phase}.dat vd id isum vgate amp",
                  ""]
    lines += [f'echo "{MARK} done 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def gate_deck(header, netlist):
    """The whole LO from enable with its tank held at vdd: the gates' charge at boost."""
    lines = [preamble("model block run: gate charge after enable", header, netlist),
             inline(ROOT / "circuits" / "tahr_kindle.spice"),
             "",
             "* supplies through 1 ohm, en as in the wake bench",
             "Vvdd vdd_s 0 {vdd}",
             "Rvdd vdd_s vdd 1",
             "Vvdig vdig_s 0 {vdig}",
             "Rvdig vdig_s vdig 1",
             "Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig})",
             "Ren en_s en 1k",
             "Iib 0 ibias 10u",
             "Rib ibias 0 1Meg",
             "Vthr vthr_s 0 1.6",
             "Rthr vthr_s vthr 10k",
             "Vmix mix_s 0 0.45",
             "Rc0 code0 0 1k",
             "Rc1 code1 0 1k",
             "Rc2 code2 0 1k",
             "Rc3 code3 0 1k",
             "",
             "* tank held at vdd",
             "Vtank_p tank_p vdd 0",
             "Vtank_n tank_n vdd 0",
             "Xdut vdd 0 vdig tank_p tank_n lo_p lo_n en code0 code1 code2 code3 ibias vthr ready "
             "tahr_kindle",
             "Xmixp lo_p mix_s 0 mixer_load",
             "Xmixn lo_n mix_s 0 mixer_load",
             "Crl ready 0 10f",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "save v(en) v(xdut.xpair.gate_p) v(xdut.xpair.gate_n)",
             "tran 10p 20n 0 10p",
             "let gates = (v(xdut.xpair.gate_p)+v(xdut.xpair.gate_n))/2",
             "let en = v(en)",
             "wrdata gates.dat gates en",
             f'echo "{MARK} done 1"',
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)
