"""Size the tail-less pair from the gm/ID tables against the start-up condition."""

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lut  # noqa: E402

F0 = 2.45e9
IBIAS = 10e-6
CIRCUIT = lut.ROOT / "circuits" / "tk_pair.spice"

# tank loss, differential conductance (S)
G_COIL = 1 / 1.6e3
G_BANK = 0.10e-3
G_LOAD = 0.04e-3
G_RB_BUDGET = 0.06e-3

# wiring from each drain to vss, from the extraction of the drawn pair
C_TANK_WIRING = 9.8e-15

# start-up targets at the slow corners
BOOST_TARGET = 2.4
RUN_TARGET = 1.3


@dataclass
class Design:
    """Sizes read from the pair's netlist."""

    finger_um: float
    pair_fingers: int
    replica_fingers: int
    sense_fingers: int
    cc_w: float
    cc_l: float
    rb_w: float
    rb_l: float
    bottom_plate_f: float
    run_mirror: float
    boost_mirror: float


def _params(line):
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([-\d.eE+]+)", line)}


def read_design(path=CIRCUIT):
    """Pick the sizes that set the start-up condition out of the subcircuit."""
    text = Path(path).read_text()
    lines = {}
    for raw in text.splitlines():
        if raw and raw[0] in "XxCc" and not raw.startswith("*"):
            lines[raw.split()[0].upper()] = raw
    needed = ["XM1", "XCC1", "XRB1", "XMREF", "XMRUN", "XMBST", "XMPD", "XMPO"]
    missing = [name for name in needed if name not in lines]
    if missing:
        raise lut.TableError(f"{path} lacks {', '.join(missing)}")
    pair = _params(lines["XM1"])
    sense = [n for n in lines if re.fullmatch(r"XMS\d+", n)]
    diodes = [n for n in lines if re.fullmatch(r"XMD\d*", n)]
    finger = pair["w"] / pair["nf"]
    replica = sum(int(_params(lines[n])["nf"]) for n in sense + diodes)
    cc = _params(lines["XCC1"])
    rb = _params(lines["XRB1"])
    ref = _params(lines["XMREF"])["w"]
    run = _params(lines["XMRUN"])["w"] / ref
    boost = _params(lines["XMBST"])["w"] / ref
    pmos = _params(lines["XMPO"])["w"] / _params(lines["XMPD"])["w"]
    return Design(
        finger_um=finger,
        pair_fingers=int(pair["nf"]),
        replica_fingers=replica,
        sense_fingers=sum(int(_params(lines[n])["nf"]) for n in sense),
        cc_w=cc["w"],
        cc_l=cc["l"],
        rb_w=rb["w"],
        rb_l=rb["l"],
        bottom_plate_f=C_TANK_WIRING,
        run_mirror=run * pmos,
        boost_mirror=(run + boost) * pmos,
    )


def passives(design, c, workdir):
    """The kit's C_c, R_b and R_b's end capacitance at one corner, from ngspice."""
    deck = (
        f"* passives at {c.name}\n"
        + lut.kit_header(c)
        + f"XC a 0 sky130_fd_pr__cap_mim_m3_1 w={design.cc_w:g} l={design.cc_l:g}\n"
        + f"XR b 0 0 sky130_fd_pr__res_high_po w={design.rb_w:g} l={design.rb_l:g}\n"
        + "Va a 0 dc 0 ac 1\nVb b 0 dc 1 ac 1\n"
        + ".control\nop\nlet rb=-1/i(vb)\n"
        + f"ac lin 1 {F0:g} {F0:g}\n"
        + f"let cc=-imag(i(va))/(2*pi*{F0:g})\nlet cr=-imag(i(vb))/(2*pi*{F0:g})\n"
        + "echo passives $&op1.rb $&cc $&cr\n.endc\n.end\n"
    )
    log = lut.run_ngspice(deck, Path(workdir) / f"passives_{c.name}")
    for line in log.splitlines():
        if line.startswith("passives "):
            rb, cc, cr = (float(x) for x in line.split()[1:4])
            return cc, rb, cr
    raise RuntimeError(f"no passive values in the log at {c.name}")


@dataclass
class Point:
    corner: str
    phase: str
    w_um: float
    id_a: float
    vgs: float
    gm: float
    go: float
    alpha: float
    g_neg: float
    g_rb: float
    ratio: float
    ratio_bench: float


def coupling(gm, go, cgg, cgd, cdb, cc, rb, cpar, cbp, f=F0):
    """Gate divider and differential admittance of the pair, complex, one side driven by +v/2."""
    jw = 2j * math.pi * f
    y_gate = jw * (cc + cgg + cpar) + 1 / rb
    alpha = jw * (cc - cgd) / y_gate
    vp = 0.5
    vg1 = -vp * alpha
    vg2 = -vg1
    ip = gm * vg1 + go * vp + jw * (cdb + cbp) * vp + jw * cgd * (vp - vg1) + jw * cc * (vp - vg2)
    return alpha, ip / (2 * vp)


def evaluate(design, table, c, i_replica, passive, phase):
    """Start-up figures of the pair at one bias current into the replica."""
    cc, rb, c_rb_end = passive
    finger = design.finger_um
    per_finger = i_replica / design.replica_fingers
    vgs = table.vgs_for("id_diode_a_per_um", per_finger / finger)
    w = design.pair_fingers * finger
    id_um = table.at("id_a_per_um", vgs)
    gm = table.at("gm_id_per_v", vgs) * id_um * w
    go = table.at("go_id_per_v", vgs) * id_um * w
    cgg = table.at("cgg_f_per_um", vgs) * w
    cgd = table.at("cgd_f_per_um", vgs) * w
    cdb = table.at("cdb_f_per_um", vgs) * w
    sense_gate = table.at("cgg_f_per_um", vgs) * finger * design.sense_fingers / 2
    cpar = c_rb_end + sense_gate
    alpha, y_diff = coupling(gm, go, cgg, cgd, cdb, cc, rb, cpar, design.bottom_plate_f)
    g_neg = (abs(alpha) * gm - go) / 2
    g_rb = y_diff.real + g_neg
    ratio = g_neg / (G_COIL + G_BANK + g_rb + G_LOAD)
    ratio_bench = -y_diff.real / (G_COIL + G_BANK + G_LOAD)
    return Point(c.name, phase, w, id_um * w, vgs, gm, go, abs(alpha), g_neg, g_rb, ratio, ratio_bench)


def report(design, workdir, tables=lut.TABLE_DIR):
    points = []
    for c in lut.corners():
        table = lut.load("nlvt_l015", c.name, tables)
        passive = passives(design, c, workdir)
        for phase, mirror in (("boost", design.boost_mirror), ("run", design.run_mirror)):
            points.append(evaluate(design, table, c, IBIAS * mirror, passive, phase))
    return points


def smallest_pair(design, workdir, tables=lut.TABLE_DIR):
    """Fewest pair fingers that meet both targets at the slow corners."""
    slow = [c for c in lut.corners() if c.process == "ss"]
    cache = {c.name: (lut.load("nlvt_l015", c.name, tables), passives(design, c, workdir)) for c in slow}
    for fingers in range(2, 64, 2):
        trial = Design(**{**design.__dict__, "pair_fingers": fingers})
        ok = True
        for c in slow:
            table, passive = cache[c.name]
            boost = evaluate(trial, table, c, IBIAS * trial.boost_mirror, passive, "boost")
            run = evaluate(trial, table, c, IBIAS * trial.run_mirror, passive, "run")
            ok &= boost.ratio >= BOOST_TARGET and run.ratio >= RUN_TARGET
        if ok:
            return fingers
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuit", default=str(CIRCUIT))
    parser.add_argument("--tables", default=str(lut.TABLE_DIR))
    args = parser.parse_args(argv)

    design = read_design(args.circuit)
    workdir = Path(args.tables) / "run"
    print(f"design from {args.circuit}: {design.pair_fingers} x {design.finger_um:g} um pair fingers, "
          f"{design.replica_fingers} replica fingers, C_c {design.cc_w:g} x {design.cc_l:g} um, "
          f"I_replica {IBIAS * design.run_mirror * 1e6:.0f} uA run / {IBIAS * design.boost_mirror * 1e6:.0f} uA boost",
          flush=True)
    print(f"{'corner':8} {'phase':6} {'W um':>6} {'I_D uA':>7} {'V_GS':>6} {'gm mS':>6} {'go mS':>6} "
          f"{'alpha':>6} {'G_Rb mS':>8} {'ratio':>6} {'bench':>6}", flush=True)
    failed = []
    for p in report(design, workdir, args.tables):
        print(f"{p.corner:8} {p.phase:6} {p.w_um:6.1f} {p.id_a * 1e6:7.0f} {p.vgs:6.3f} {p.gm * 1e3:6.2f} "
              f"{p.go * 1e3:6.3f} {p.alpha:6.3f} {p.g_rb * 1e3:8.4f} {p.ratio:6.2f} {p.ratio_bench:6.2f}", flush=True)
        if p.corner.startswith("ss"):
            target = BOOST_TARGET if p.phase == "boost" else RUN_TARGET
            if p.ratio < target:
                failed.append(f"{p.corner} {p.phase} ratio {p.ratio:.2f} < {target}")
        if p.g_rb > G_RB_BUDGET:
            failed.append(f"{p.corner} R_b loss {p.g_rb * 1e3:.3f} mS over {G_RB_BUDGET * 1e3:.2f} mS")
    fingers = smallest_pair(design, workdir, args.tables)
    print(f"fewest pair fingers meeting {BOOST_TARGET} boost and {RUN_TARGET} run at ss: {fingers}", flush=True)
    for line in failed:
        print(f"short: {line}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
