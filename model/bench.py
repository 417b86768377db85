"""Model bench: block runs at one corner, the model, and one transistor wake to compare."""

import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks, extract, lo  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from measure import MeasureError, crossings, load_wrdata  # noqa: E402
import wake_post  # noqa: E402

WAKE_CODE = 15
OFFSET_HZ = 1e6
RUN_END_S = 60e-9
PACKETS_S = {"p100us": 100e-6, "p1ms": 1e-3}
DUTIES = {"d0p1": 0.001, "d1": 0.01, "d10": 0.1}
REF_PERIOD_S = 1 / 32e6
SEARCH_WINDOWS = (5, 5, 5, 7, 7)
CELLS = ("tk_pair", "tk_bank", "tk_header", "tk_envdet", "tk_comp", "tk_ctrl", "tk_prescale")


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    """The run folder, the kit header and the netlist that signoff gives, checked."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise BlockError(f"{path} does not exist")
    text = netlist.read_text()
    ports = blocks.subckt_ports(text)
    absent = [cell for cell in CELLS if cell not in ports]
    if absent:
        raise BlockError(f"{netlist} lacks the cells {absent}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BlockError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from error
    return folder, header, netlist, text, ports, vdd, temp_c


def timed(what, function, *args):
    start = time.monotonic()
    result = function(*args)
    progress(f"{what} in {time.monotonic() - start:.0f} s")
    return result


def block_runs(folder, header, netlist, ports, code):
    """Every block run of the corner; those after the first need its oscillation frequency."""
    timed("small-signal run", blocks.run_deck, blocks.Run("smallsignal", folder),
          blocks.smallsignal_deck(header, netlist, ports, code))
    frequency = extract.tank_at_code(folder, code)["frequency"]
    timed("describing-function run", blocks.run_deck, blocks.Run("describing", folder),
          blocks.describing_deck(header, netlist, ports, frequency))
    timed("noise run", blocks.run_deck, blocks.Run("noise", folder),
          blocks.noise_deck(header, netlist, ports, code, frequency))
    timed("gate-charge run", blocks.run_deck, blocks.Run("gates", folder),
          blocks.gate_deck(header, netlist))


def transistor_wake(folder, header, netlist, code):
    """The wake bench's figures from one transistor run, and its energy from enable to ready."""
    timed("transistor wake", blocks.run_deck, blocks.Run("wake", folder),
          blocks.wake_deck(header, netlist, code))
    path = folder / "wake.dat"
    names = ["tank", "lo", "v(ready)", "v(en)", "v(vdig)", "ptot", "gates", "vcrit", "vaux"]
    try:
        time_s, columns = load_wrdata(path, names)
        half = columns["v(vdig)"][0] / 2
        starts = crossings(time_s, columns["v(en)"], half)
        falls = crossings(time_s, columns["v(en)"], half, rising=False)
        if starts.size != 1 or falls.size != 1:
            raise MeasureError(f"{path}: expected one burst of en")
        start, fall = float(starts[0]), float(falls[0])
        figures = wake_post.burst_figures(time_s, columns, start, fall, half)
    except MeasureError as error:
        raise BlockError(f"transistor wake: {error}") from error
    if "ready_ns" not in figures:
        raise BlockError("transistor wake: ready did not rise")
    ready = start + figures["ready_ns"] * 1e-9
    mask = (time_s >= start) & (time_s <= ready)
    figures["wake_energy_pj"] = 1e12 * float(np.trapezoid(columns["ptot"][mask], time_s[mask]))
    return figures


def static_sleep(folder, header, netlist):
    """The static sleep power from the sleep bench's deck, once the recharge has ended."""
    values = timed("sleep run", blocks.run_deck, blocks.Run("sleep", folder),
                   blocks.sleep_deck(header, netlist))
    return blocks.need(values, "sleep_nw", "sleep run") * 1e-9


def prescale_power(folder, header, netlist, ports, frequency, amplitude):
    """The prescaler's power from vdig while it counts the LO at the run amplitude."""
    values = timed("prescaler run", blocks.run_deck, blocks.Run("prescale", folder),
                   blocks.prescale_deck(header, netlist, ports, frequency, amplitude))
    power = blocks.need(values, "p_prescale", "prescaler run")
    if power <= 0:
        raise BlockError(f"prescaler run: its power from vdig is {power:g} W, not positive")
    return power


def growth_window(charge, startup):
    """The gates' level while the tank grows, and the growth time constant there.

    The level is the gates' mean from the top of their ramp (or the seed, if later) to the end of
    the growth, which takes tau ln(0.9 A_run / A_seed); the level and tau depend on each other,
    so a few passes settle both.
    """
    t_seed = lo.seed_time(charge["delay"], charge["slew"], startup["v_crit"])
    t_top = charge["delay"] + charge["top"] / charge["slew"]

    def tau_at(level):
        g_neg = float(np.interp(level, startup["sweep_vg"], startup["sweep_gneg"]))
        return lo.envelope_time_constant(startup["capacitance"], g_neg, startup["g_loss"])

    hold = charge["top"]
    for _ in range(4):
        t_to = t_seed + tau_at(hold) * math.log(startup["a_end"] / lo.SEED_V)
        hold = extract.hold_level(charge, min(max(t_seed, t_top), t_to - 1e-12), t_to)
    return hold, tau_at(hold)


def tank_figures(folder):
    """Frequency, capacitance and loss of every code at run bias."""
    tanks = [extract.tank_at_code(folder, each) for each in blocks.CODES]
    figures = {f"f_code{each['code']}_ghz": each["frequency"] / 1e9 for each in tanks}
    steps = [100 * (a["frequency"] / b["frequency"] - 1) for a, b in zip(tanks, tanks[1:])]
    figures["f_step_max_pct"] = max(steps)
    return tanks, figures


def startup_figures(folder, values, tank, wake):
    """Start-up condition, settled amplitudes and the envelope against the transistors' t90."""
    frequency, capacitance, g_loss = tank["frequency"], tank["capacitance"], tank["g_loss"]

    # find where the gate sweep at boost meets the start-up condition
    sweep_vg, sweep_ipair, sweep_gneg = extract.gate_sweep(folder, values, frequency)
    v_crit = lo.critical_gate_voltage(sweep_vg, sweep_gneg, g_loss)
    g_boost = float(np.interp(blocks.need(values, "vgate_boost", "small-signal run"), sweep_vg,
                              sweep_gneg))

    # balance the held boost and run currents' fundamental against the loss
    boost = extract.describing_function(folder / "df_boost.dat", frequency)
    run = extract.describing_function(folder / "df_run.dat", frequency)
    a_boost = lo.settled_amplitude(boost["amplitude"], boost["g_neg"], g_loss)
    a_run = lo.settled_amplitude(run["amplitude"], run["g_neg"], g_loss)

    # grow the envelope from the seed as the gates charge
    charge = extract.gate_charge(folder / "gates.dat")
    startup = {"sweep_vg": sweep_vg, "sweep_gneg": sweep_gneg, "capacitance": capacitance,
               "g_loss": g_loss, "v_crit": v_crit, "a_end": 0.9 * min(a_run, a_boost)}
    hold, tau = growth_window(charge, startup)
    params = lo.Startup(gate_delay=charge["delay"], gate_slew=charge["slew"], gate_hold=hold,
                        v_crit=v_crit, sweep_vg=sweep_vg, sweep_gneg=sweep_gneg, g_loss=g_loss,
                        capacitance=capacitance, a_boost=a_boost,
                        t_ready=wake["ready_ns"] * 1e-9, run_amplitudes=run["amplitude"],
                        run_gneg=run["g_neg"])
    t_env, a_env = lo.envelope(params, RUN_END_S)
    t90 = 1e9 * lo.rise_time(t_env, a_env, 0.9 * a_run)

    figures = {
        "tank_cap_ff": 1e15 * capacitance,
        "g_loss_ms": 1e3 * g_loss,
        "v_crit_mv": 1e3 * v_crit,
        "ratio_boost": lo.startup_ratio(g_boost, g_loss),
        "ratio_run": lo.startup_ratio(tank["g_neg_run"], g_loss),
        "boost_tank_mv": 1e3 * a_boost,
        "tank_mv": 1e3 * a_run,
        "amp_mv": 1e3 * tank["k_lo"] * a_run,
        "gate_delay_ns": 1e9 * charge["delay"],
        "gate_slew_v_per_ns": 1e-9 * charge["slew"],
        "gate_hold_mv": 1e3 * hold,
        "t_seed_ns": 1e9 * lo.seed_time(charge["delay"], charge["slew"], v_crit),
        "tau_ns": 1e9 * tau,
        "t90_ns": t90,
        "t90_transistor_ns": wake["t90_ns"],
        "startup_err_pct": 100 * abs(t90 - wake["t90_ns"]) / wake["t90_ns"],
    }
    state = {"a_run": a_run, "run": run, "charge": charge, "hold": hold, "sweep_vg": sweep_vg,
             "sweep_ipair": sweep_ipair, "envelope": (t_env, a_env)}
    return figures, state


def noise_figures(folder, text, tank, a_run, temp_k):
    """Leeson's phase noise at the offset, with F from the .noise run at the run current."""
    roles = blocks.pair_roles(text)
    at_f0 = extract.noise_parts(blocks.read_noise(folder / "noise_f0.txt"), roles)
    lows = [extract.noise_parts(blocks.read_noise(folder / f"noise_low{k}.txt"), roles)
            for k in range(len(blocks.NOISE_FREQS_LOW))]
    noise_fac = lo.noise_factor(at_f0["total"], at_f0["loss"])
    corner = lo.flicker_corner(blocks.NOISE_FREQS_LOW, [p["pair_flicker"] for p in lows],
                               [p["pair_thermal"] for p in lows])
    q_loaded = lo.loaded_q(tank["frequency"], lo.COIL_H, tank["g_loss"])
    p_sig = lo.signal_power(a_run, tank["g_loss"])
    leeson = {"f0": tank["frequency"], "q_loaded": q_loaded, "noise_fac": noise_fac,
              "p_sig": p_sig, "temperature_k": temp_k}
    figures = {"noise_factor": noise_fac}
    for role in ("pair", "r_b", "loss"):
        figures[f"noise_share_{role}_pct"] = 100 * at_f0[role] / at_f0["total"]
    figures.update({
        "q_loaded": q_loaded,
        "p_sig_uw": 1e6 * p_sig,
        "flicker_corner_khz": corner / 1e3,
        "pn_dbc": float(lo.leeson(OFFSET_HZ, flicker_corner=corner, **leeson)),
        "pn_thermal_dbc": float(lo.leeson(OFFSET_HZ, **leeson)),
    })
    return figures, {**leeson, "flicker_corner": corner}


def energy_figures(values, tank, state, wake, vdd, p_sleep, p_prescale):
    """Run power, energy per wake-up over duty cycles and packets, with and without a search, and
    DC-to-RF efficiency."""
    run, charge = state["run"], state["charge"]

    # the pair's average current at the run amplitude sets the run power
    p_run = lo.supply_power(blocks.need(values, "pdc_run", "small-signal run"), vdd,
                            float(np.interp(state["a_run"], run["amplitude"], run["ipair"])),
                            blocks.need(values, "ipair_run", "small-signal run"))

    # integrate the boost power along the gates' ramp up to the transistors' ready
    t_ready = wake["ready_ns"] * 1e-9
    wake_time = np.linspace(0, t_ready, 400)
    wake_gates = lo.gate_ramp(wake_time, charge["delay"], charge["slew"], state["hold"])
    wake_power = lo.supply_power(blocks.need(values, "pdc_boost", "small-signal run"), vdd,
                                 np.interp(wake_gates, state["sweep_vg"], state["sweep_ipair"]),
                                 blocks.need(values, "ipair_boost", "small-signal run"))
    e_wake = lo.wake_energy(wake_time, wake_power)

    # a search wake: the plain wake up to the amplitude flag, then the search at run bias with the
    # prescaler on; the flag rises where a plain wake's ready does
    span = lo.search_span(REF_PERIOD_S, SEARCH_WINDOWS)
    e_search = e_wake + lo.search_energy(p_run, p_prescale, span)
    t_search = t_ready + span

    figures = {"power_uw": 1e6 * p_run, "wake_energy_pj": 1e12 * e_wake,
               "sleep_static_nw": 1e9 * p_sleep, "prescale_uw": 1e6 * p_prescale,
               "search_span_ns": 1e9 * span, "search_energy_pj": 1e12 * e_search}
    for packet_name, packet in PACKETS_S.items():
        for duty_name, duty in DUTIES.items():
            energy = lo.energy_per_wakeup(duty, packet, e_wake, t_ready, p_run, p_sleep)
            figures[f"energy_nj_{packet_name}_{duty_name}"] = 1e9 * float(energy)
            energy = lo.energy_per_wakeup(duty, packet, e_search, t_search, p_run, p_sleep)
            figures[f"search_energy_nj_{packet_name}_{duty_name}"] = 1e9 * float(energy)
    p_mixer = lo.mixer_power(tank["k_lo"] * state["a_run"], tank["g_mixer"])
    figures["mixer_uw"] = 1e6 * p_mixer
    figures["efficiency_pct"] = 100 * lo.efficiency(p_mixer, p_run)
    return figures, {"t_ready": t_ready, "e_wake": e_wake, "p_run": p_run, "p_sleep": p_sleep,
                     "t_search": t_search, "e_search": e_search}


def model(folder, text, vdd, temp_c, code, wake, p_sleep, p_prescale):
    """The model's figures at the corner from the block runs' outputs, and its record."""
    values = blocks.read_marks(folder / "smallsignal.log")
    tanks, figures = tank_figures(folder)
    tank = tanks[code]
    start, state = startup_figures(folder, values, tank, wake)
    noise, leeson = noise_figures(folder, text, tank, state["a_run"], temp_c + 273.15)
    energy, budget = energy_figures(values, tank, state, wake, vdd, p_sleep, p_prescale)
    figures.update(start)
    figures.update(noise)
    figures.update(energy)

    # print the transistors' own figures beside the model's
    for name, unit in (("amp", "mv"), ("tank", "mv"), ("power", "uw"), ("ready", "ns"),
                       ("wake_energy", "pj")):
        figures[f"{name}_transistor_{unit}"] = wake[f"{name}_{unit}"]

    t_env, a_env = state["envelope"]
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "code": code, "figures": figures,
              "frequency": leeson["f0"], "q_loaded": leeson["q_loaded"],
              "noise_factor": leeson["noise_fac"], "p_sig": leeson["p_sig"],
              "temp_k": leeson["temperature_k"], "flicker_corner": leeson["flicker_corner"],
              "envelope": {"t": t_env.tolist(), "a": a_env.tolist()}, **budget}
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    return figures


def main(argv):
    code = WAKE_CODE
    if len(argv) > 1:
        try:
            code = int(argv[1])
        except ValueError:
            print(f"model bench: code {argv[1]!r} is not a whole number", file=sys.stderr)
            return 2
        if code not in blocks.CODES:
            print(f"model bench: code {code} is outside 0-15", file=sys.stderr)
            return 2
    try:
        folder, header, netlist, text, ports, vdd, temp_c = environment()
        block_runs(folder, header, netlist, ports, code)
        wake = transistor_wake(folder, header, netlist, code)
        p_sleep = static_sleep(folder, header, netlist)
        tank = extract.tank_at_code(folder, code)
        p_prescale = prescale_power(folder, header, netlist, ports, tank["frequency"],
                                    wake["amp_mv"] * 1e-3)
        figures = model(folder, text, vdd, temp_c, code, wake, p_sleep, p_prescale)
    except (BlockError, lo.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
