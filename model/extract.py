"""Model parameters from the outputs of the block runs."""

import math
from pathlib import Path

import numpy as np

from . import blocks, lo
from .blocks import BlockError

MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd",
             "rg", "rs"}
RESISTOR_PARTS = ("_thermal", "_1overf")
NOISE_SUM_TOLERANCE = 0.02


# ---- Tank ---------------------------------------------------------------------------------------

def tank_at_code(folder, code):
    """Resonance, capacitance, loss, pair conductance and LO coupling of one code at run bias."""
    columns = blocks.read_admittances(Path(folder) / f"tank_{code}.dat")
    freqs = columns["frequency"]
    susceptance = columns["bpair"] + columns["bload"] + columns["bbank"]
    try:
        frequency, capacitance = lo.tank_resonance(freqs, susceptance)
    except lo.ModelError as error:
        raise BlockError(f"code {code}: {error}") from error

    def at(name):
        return float(np.interp(frequency, freqs, columns[name]))

    return {
        "code": code,
        "frequency": frequency,
        "capacitance": capacitance,
        "g_coil": at("gcoil"),
        "g_bank": at("gbank"),
        "g_load": at("gload"),
        "g_loss": at("gcoil") + at("gbank") + at("gload"),
        "g_neg_run": -at("gpair"),
        "k_lo": at("klo_mag"),
        "g_mixer": at("gmix"),
    }


def gate_sweep(folder, values, frequency):
    """Gate bias, pair current and G_neg at the oscillation frequency, along the boost sweep."""
    points = []
    for k in range(len(blocks.SWEEP_IBIAS_UA)):
        columns = blocks.read_admittances(Path(folder) / f"sweep_{k}.dat")
        g_neg = -float(np.interp(frequency, columns["frequency"], columns["gpair"]))
        points.append((blocks.need(values, f"sweep_vgate_{k}", "small-signal run"),
                       blocks.need(values, f"sweep_ipair_{k}", "small-signal run"), g_neg))
    vg, ipair, g_neg = (np.array(column) for column in zip(*points))
    if np.any(np.diff(vg) <= 0):
        raise BlockError("gate sweep: the gate bias does not rise with the bias current")
    return vg, ipair, g_neg


# ---- Describing function ------------------------------------------------------------------------

def describing_function(path, frequency):
    """Amplitude, G_neg, average pair current and gate bias at the end of each staircase step."""
    columns = blocks.read_table(path, ["vd", "id", "isum", "vgate", "amp"])
    time = columns["time"]
    period = 1 / frequency
    rows = []
    for k, level in enumerate(blocks.DF_AMPLITUDES):
        end = (k + 1) * blocks.DF_STEP_S
        if end > time[-1] + 1e-12:
            raise BlockError(f"{path}: the run ends before step {k}")
        grid = np.linspace(end - blocks.DF_CYCLES * period, end, 100 * blocks.DF_CYCLES,
                           endpoint=False)
        voltage = np.interp(grid, time, columns["vd"])
        amplitude = math.sqrt(2 * np.mean((voltage - voltage.mean()) ** 2))
        if abs(amplitude - level) > 0.05 * level:
            raise BlockError(f"{path}: step {k} swings {amplitude:.4g} V, not {level:g} V")
        conductance = lo.describing_conductance(voltage, np.interp(grid, time, columns["id"]))
        rows.append((amplitude, -conductance, np.interp(grid, time, columns["isum"]).mean(),
                     np.interp(grid, time, columns["vgate"]).mean()))
    amplitude, g_neg, ipair, vgate = (np.array(column) for column in zip(*rows))
    return {"amplitude": amplitude, "g_neg": g_neg, "ipair": ipair, "vgate": vgate}


# ---- Gate charge --------------------------------------------------------------------------------

def gate_charge(path):
    """Delay and slew of the gates' ramp after enable, and their waveform, from the gate run.

    The ramp is the straight line through the gates' 20 % and 80 % crossings of their peak;
    its delay is where that line leaves 0 V.
    """
    columns = blocks.read_table(path, ["gates", "en"])
    time, gates, enable = columns["time"], columns["gates"], columns["en"]
    half = enable.max() / 2
    if half <= 0.1:
        raise BlockError(f"{path}: en never rises")
    start = time[np.nonzero(enable >= half)[0][0]]
    top = gates.max()
    if top < 0.2:
        raise BlockError(f"{path}: the gates do not charge (peak {top:.3f} V)")

    if gates[0] >= 0.2 * top:
        raise BlockError(f"{path}: the gates start charged ({gates[0]:.3f} V)")

    def crossing(level):
        index = np.nonzero(gates >= level)[0][0]
        v0, v1 = gates[index - 1], gates[index]
        return time[index - 1] + (level - v0) * (time[index] - time[index - 1]) / (v1 - v0) - start

    slew = 0.6 * top / (crossing(0.8 * top) - crossing(0.2 * top))
    delay = crossing(0.2 * top) - 0.2 * top / slew
    return {"delay": delay, "slew": slew, "top": top, "time": time - start, "gates": gates}


def hold_level(charge, t_from, t_to):
    """The gates' mean level over [t_from, t_to] after enable."""
    time, gates = charge["time"], charge["gates"]
    if t_to > time[-1]:
        raise BlockError(f"gate run: ends at {time[-1] * 1e9:.1f} ns, before the growth ends "
                         f"at {t_to * 1e9:.1f} ns")
    grid = np.linspace(t_from, t_to, 200)
    return float(np.interp(grid, time, gates).mean())


# ---- Noise --------------------------------------------------------------------------------------

def noise_path(name):
    """Instance path and part of one noise vector: ('xpair', 'x0'), 'id'; part None for a total."""
    body = name[len("onoise"):]
    part = None
    if body.startswith(".m."):
        tokens = body[3:].split(".")
        if tokens[-1] in MOS_PARTS:
            part = tokens.pop()
        tokens = tokens[:-1]
    else:
        body = body.lstrip("_.")
        for suffix in RESISTOR_PARTS:
            if body.endswith(suffix):
                part = suffix[1:]
                body = body[: -len(suffix)]
        tokens = body.split(".")
        if len(tokens) > 1 and len(tokens[0]) == 1:
            tokens = tokens[1:]
    return tuple(tokens), part


def noise_parts(values, roles):
    """Squared noise densities at the tank: the total, the loss, and each tk_pair role."""
    parts = {"total": values["onoise_spectrum"] ** 2, "loss": 0.0, "pair": 0.0, "sense": 0.0,
             "r_b": 0.0, "bias": 0.0, "pair_flicker": 0.0, "pair_thermal": 0.0}
    added = 0.0
    for name, density in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        path, part = noise_path(name)
        inside = len(path) >= 2 and path[0] == "xpair"
        if inside and path[1] not in roles:
            raise BlockError(f"noise vector {name}: tk_pair has no device {path[1]}")
        power = density * density
        if part is None:
            added += power
            if inside:
                parts[roles[path[1]]] += power
            else:
                parts["loss"] += power
        elif inside and roles[path[1]] == "pair":
            if part == "1overf":
                parts["pair_flicker"] += power
            elif part == "id":
                parts["pair_thermal"] += power
    if abs(added - parts["total"]) > NOISE_SUM_TOLERANCE * parts["total"]:
        raise BlockError(f"noise: the devices' densities add to {math.sqrt(added):.4g}, "
                         f"not the total {values['onoise_spectrum']:.4g} V/rtHz")
    return parts
