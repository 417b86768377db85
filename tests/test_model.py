"""Known-answer tests of the LO model's equations and of the readers of its block runs."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, extract, lo  # noqa: E402
from model.blocks import BlockError  # noqa: E402

L_COIL = 7.76e-9
R_COIL = 1.6e3
F0 = 2.45e9
KT_300 = 1.380649e-23 * 300


def write_table(path, columns):
    """A file in ngspice's wrdata form (wr_singlescale, wr_vecnames)."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---- Tank ---------------------------------------------------------------------------------------

def test_resonant_frequency_of_the_architecture_tank():
    # 7.76 nH across 544 fF: 1 / (2 pi sqrt(4.2214e-21)) = 2.4496 GHz
    assert lo.resonant_frequency(L_COIL, 544e-15) == pytest.approx(2.4496e9, rel=1e-4)


def test_resonant_frequency_refuses_a_tank_without_capacitance():
    with pytest.raises(lo.ModelError):
        lo.resonant_frequency(L_COIL, 0.0)


def test_tank_resonance_of_a_fixed_capacitance():
    freqs = np.array(blocks.AC_FREQS)
    f, c = lo.tank_resonance(freqs, 2 * np.pi * freqs * 600e-15)
    assert c == pytest.approx(600e-15, rel=1e-6)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(L_COIL * 600e-15)), rel=1e-5)


def test_tank_resonance_outside_the_sweep_fails():
    freqs = np.array(blocks.AC_FREQS)
    with pytest.raises(lo.ModelError, match="outside"):
        lo.tank_resonance(freqs, 2 * np.pi * freqs * 100e-15)


def test_loaded_q_of_the_coil_alone():
    # 1.6 kOhm against 2 pi 2.45 GHz 7.76 nH = 119.46 Ohm: Q = 13.39
    assert lo.loaded_q(F0, L_COIL, 1 / R_COIL) == pytest.approx(13.394, rel=1e-3)


def test_loaded_q_falls_as_the_loss_doubles():
    assert lo.loaded_q(F0, L_COIL, 2 / R_COIL) == pytest.approx(13.394 / 2, rel=1e-3)


# ---- Start-up -----------------------------------------------------------------------------------

def test_startup_ratio():
    assert lo.startup_ratio(2.0e-3, 0.8e-3) == pytest.approx(2.5)


def test_critical_gate_voltage_of_a_linear_sweep():
    gate = np.linspace(0.4, 0.9, 11)
    g_neg = 10e-3 * (gate - 0.5)
    # G_neg = 0.8 mS at 0.58 V; given in both orders
    assert lo.critical_gate_voltage(gate, g_neg, 0.8e-3) == pytest.approx(0.58, abs=1e-9)
    assert lo.critical_gate_voltage(gate[::-1], g_neg[::-1], 0.8e-3) == pytest.approx(0.58,
                                                                                       abs=1e-9)


def test_critical_gate_voltage_without_a_start_fails():
    gate = np.linspace(0.4, 0.9, 11)
    with pytest.raises(lo.ModelError, match="never meets"):
        lo.critical_gate_voltage(gate, np.full(11, 0.5e-3), 0.8e-3)


def test_envelope_time_constant():
    # 2 x 544 fF over 1.6 mS: 0.68 ns
    assert lo.envelope_time_constant(544e-15, 2.4e-3, 0.8e-3) == pytest.approx(0.68e-9, rel=1e-9)
    with pytest.raises(lo.ModelError):
        lo.envelope_time_constant(544e-15, 0.7e-3, 0.8e-3)


def test_gate_ramp_and_seed_time():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 10e-9])
    ramp = lo.gate_ramp(time, 1e-9, 0.5e9, 0.8)
    assert ramp == pytest.approx([0.0, 0.0, 0.5, 0.8, 0.8])
    assert lo.seed_time(1e-9, 0.5e9, 0.6) == pytest.approx(2.2e-9)


def test_describing_conductance_of_a_known_current():
    time = np.linspace(0, 4 / F0, 400, endpoint=False)
    voltage = 0.6 * np.sin(2 * np.pi * F0 * time) + 0.75
    # -1.5 mS in phase, a quadrature part, a third harmonic and a DC current
    current = (-1.5e-3 * 0.6 * np.sin(2 * np.pi * F0 * time)
               + 0.4e-3 * np.cos(2 * np.pi * F0 * time)
               + 0.2e-3 * np.sin(6 * np.pi * F0 * time) + 1e-3)
    assert lo.describing_conductance(voltage, current) == pytest.approx(-1.5e-3, rel=1e-6)


def test_settled_amplitude_of_a_linear_compression():
    amplitude = np.linspace(0.01, 2.0, 40)
    g_neg = 2e-3 * (1 - amplitude / 1.6)
    # 2 mS (1 - A / 1.6) = 0.8 mS at A = 0.96 V
    assert lo.settled_amplitude(amplitude, g_neg, 0.8e-3) == pytest.approx(0.96, rel=1e-6)


def test_settled_amplitude_without_a_limit_fails():
    amplitude = np.linspace(0.01, 2.0, 40)
    with pytest.raises(lo.ModelError, match="stays above"):
        lo.settled_amplitude(amplitude, np.full(40, 2e-3), 0.8e-3)


def startup(**changes):
    values = dict(gate_delay=1e-9, gate_slew=0.5e9, gate_hold=0.8, v_crit=0.6,
                  sweep_vg=np.array([0.4, 0.6, 0.8, 0.9]),
                  sweep_gneg=np.array([0.0, 0.8e-3, 2.4e-3, 3.0e-3]), g_loss=0.8e-3,
                  capacitance=544e-15, a_boost=1.2, t_ready=40e-9,
                  run_amplitudes=np.array([0.0, 0.7, 1.4]),
                  run_gneg=np.array([1.6e-3, 0.8e-3, 0.0]))
    values.update(changes)
    return lo.Startup(**values)


def test_envelope_grows_with_its_time_constant():
    # gates at their hold from the seed on: pure growth with tau = 0.68 ns from 0.1 mV
    params = startup(gate_slew=1e12, v_crit=0.6, gate_delay=2e-9)
    t, a = lo.envelope(params, 30e-9, step=2e-12)
    t_seed = lo.seed_time(2e-9, 1e12, 0.6)
    expected = t_seed + 0.68e-9 * math.log(0.5 / 1e-4)
    assert lo.rise_time(t, a, 0.5) == pytest.approx(expected, rel=2e-3)


def test_envelope_limits_at_boost_and_steps_to_run():
    params = startup(t_ready=20e-9)
    t, a = lo.envelope(params, 60e-9)
    assert a[np.searchsorted(t, 19e-9)] == pytest.approx(1.2, rel=1e-6)
    # run current: G_run(A) = 0.8 mS at 0.7 V
    assert a[-1] == pytest.approx(0.7, rel=1e-3)


def test_envelope_with_gates_below_the_start_never_reaches():
    params = startup(gate_hold=0.55)
    t, a = lo.envelope(params, 30e-9)
    with pytest.raises(lo.ModelError, match="never reaches"):
        lo.rise_time(t, a, 0.5)


def test_rise_time_interpolates():
    assert lo.rise_time([0, 1, 2, 3], [0, 0.2, 0.6, 1.0], 0.4) == pytest.approx(1.5)


# ---- Phase noise --------------------------------------------------------------------------------

def test_leeson_known_answer():
    # F = 2, P_sig = 100 uW, f0 = 2.45 GHz, Q = 10, 1 MHz, 300 K:
    # 2 F k T / P = 1.65678e-16; 1 + (f0 / (2 Q df))^2 = 15007.25; 10 log10 = -116.044 dBc/Hz
    value = lo.leeson(1e6, F0, 10.0, 2.0, 100e-6, 300.0)
    assert float(value) == pytest.approx(-116.044, abs=0.01)


def test_leeson_catches_q_off_by_two():
    right = float(lo.leeson(1e6, F0, 13.394, 2.0, 100e-6, 300.0))
    wrong = float(lo.leeson(1e6, F0, 2 * 13.394, 2.0, 100e-6, 300.0))
    assert right - wrong == pytest.approx(6.02, abs=0.05)


def test_phase_noise_from_the_tank_run_catches_q_off_by_two(tmp_path, monkeypatch):
    # a tank of 600 fF with only the coil's loss: Q = 1 / (2 pi f L G) at its own resonance
    freqs = np.array(blocks.AC_FREQS)
    zeros = np.zeros_like(freqs)
    write_table(tmp_path / "tank_0.dat", {
        "frequency": freqs, "gpair": zeros - 1.5e-3, "bpair": 2 * np.pi * freqs * 600e-15,
        "gload": zeros, "bload": zeros, "gbank": zeros, "bbank": zeros,
        "gcoil": zeros + 1 / R_COIL, "gmix": zeros, "klo_mag": zeros + 0.8})
    tank = extract.tank_at_code(tmp_path, 0)
    f = 1 / (2 * math.pi * math.sqrt(L_COIL * 600e-15))
    assert tank["frequency"] == pytest.approx(f, rel=1e-5)
    q = lo.loaded_q(tank["frequency"], lo.COIL_H, tank["g_loss"])
    assert q == pytest.approx(R_COIL / (2 * math.pi * f * L_COIL), rel=1e-4)
    noise = float(lo.leeson(1e6, tank["frequency"], q, 1.0, 100e-6, 300.0))
    expected = 10 * math.log10(2 * KT_300 / 100e-6 * (1 + (f / (2 * q * 1e6)) ** 2))
    assert noise == pytest.approx(expected, abs=0.01)
    assert abs(float(lo.leeson(1e6, f, q / 2, 1.0, 100e-6, 300.0)) - noise) > 5


def test_noise_factor_and_signal_power():
    assert lo.noise_factor(9e-17, 3e-17) == pytest.approx(3.0)
    with pytest.raises(lo.ModelError):
        lo.noise_factor(9e-17, 0.0)
    # 0.7 V peak into 0.7 mS: 171.5 uW
    assert lo.signal_power(0.7, 0.7e-3) == pytest.approx(171.5e-6)


def test_flicker_corner_of_a_one_over_f_share():
    freqs = np.array(blocks.NOISE_FREQS_LOW)
    thermal = np.full(freqs.size, 4e-26)
    flicker = thermal * 250e3 / freqs
    assert lo.flicker_corner(freqs, flicker, thermal) == pytest.approx(250e3, rel=1e-6)
    with pytest.raises(lo.ModelError):
        lo.flicker_corner(freqs, thermal * freqs / 1e5, thermal)


# ---- Energy -------------------------------------------------------------------------------------

def test_energy_per_wakeup_known_answer():
    # 25 pJ wake, 100 us at 600 uW, 1 % duty: period 10.00001 ms, sleep 9.90001 ms at 300 nW
    energy = lo.energy_per_wakeup(0.01, 100e-6, 25e-12, 10e-9, 600e-6, 300e-9)
    assert float(energy) == pytest.approx(25e-12 + 60e-9 + 300e-9 * 9.90001e-3 * 1.000001,
                                          rel=1e-6)
    with pytest.raises(lo.ModelError):
        lo.energy_per_wakeup(0.0, 100e-6, 25e-12, 10e-9, 600e-6, 300e-9)


def test_energy_falls_with_the_duty_cycle_only_through_sleep():
    low, high = lo.energy_per_wakeup(np.array([0.001, 0.1]), 1e-3, 0.0, 1e-8, 1e-3, 0.0)
    assert low == pytest.approx(high)


def test_supply_power_wake_energy_mixer_power_and_efficiency():
    assert float(lo.supply_power(1e-3, 0.75, 1.2e-3, 1.0e-3)) == pytest.approx(1.15e-3)
    time = np.linspace(0, 10e-9, 101)
    assert lo.wake_energy(time, np.full(101, 2e-3)) == pytest.approx(20e-12)
    # 0.5 V differential peak, 0.05 mS a side: 2 x (0.25^2 x 0.05 mS / 2) = 3.125 uW
    assert lo.mixer_power(0.5, 0.05e-3) == pytest.approx(3.125e-6)
    assert lo.efficiency(3.125e-6, 625e-6) == pytest.approx(0.005)


# ---- Block-run readers --------------------------------------------------------------------------

def test_describing_function_from_a_staircase(tmp_path):
    f = 2.4e9
    step = 1 / (f * 50)
    time = np.arange(0, len(blocks.DF_AMPLITUDES) * blocks.DF_STEP_S + step / 2, step)
    # each step's amplitude takes over a few cycles after the step starts, as in the deck
    index = np.clip(((time - 4 / f) // blocks.DF_STEP_S).astype(int), 0,
                    len(blocks.DF_AMPLITUDES) - 1)
    amp = np.array(blocks.DF_AMPLITUDES)[index]
    vd = amp * np.sin(2 * np.pi * f * time)
    g = 2e-3 * (1 - amp / 1.6)
    write_table(tmp_path / "df_boost.dat", {"time": time, "vd": vd, "id": -g * vd,
                                            "isum": np.full_like(time, 1e-3),
                                            "vgate": np.full_like(time, 0.7), "amp": amp})
    result = extract.describing_function(tmp_path / "df_boost.dat", f)
    assert result["amplitude"] == pytest.approx(blocks.DF_AMPLITUDES, rel=1e-3)
    assert result["g_neg"] == pytest.approx(2e-3 * (1 - np.array(blocks.DF_AMPLITUDES) / 1.6),
                                            rel=1e-3, abs=1e-7)


def test_gate_sweep_reads_each_point_and_needs_a_rising_bias(tmp_path):
    freqs = np.array(blocks.AC_FREQS)
    zeros = np.zeros_like(freqs)
    values = {}
    for k in range(len(blocks.SWEEP_IBIAS_UA)):
        write_table(tmp_path / f"sweep_{k}.dat", {
            "frequency": freqs, "gpair": zeros - 0.2e-3 * k, "bpair": zeros, "gload": zeros,
            "bload": zeros, "gbank": zeros, "bbank": zeros, "gcoil": zeros, "gmix": zeros,
            "klo_mag": zeros})
        values[f"sweep_vgate_{k}"] = 0.4 + 0.03 * k
        values[f"sweep_ipair_{k}"] = 1e-4 * k
    vg, ipair, g_neg = extract.gate_sweep(tmp_path, values, 2.4e9)
    assert vg[3] == pytest.approx(0.49)
    assert g_neg[3] == pytest.approx(0.6e-3)
    values["sweep_vgate_2"] = 0.9
    with pytest.raises(BlockError, match="does not rise"):
        extract.gate_sweep(tmp_path, values, 2.4e9)
    del values["sweep_ipair_4"]
    with pytest.raises(BlockError, match="no value sweep_ipair_4"):
        extract.gate_sweep(tmp_path, values, 2.4e9)


def test_inline_expands_root_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.inc").write_text("R1 a $ROOT/x 1k\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include $ROOT/benches/inner.inc\n.end\n")
    text = blocks.inline(tmp_path / "deck.sp", tmp_path)
    assert text == f"* deck\nR1 a {tmp_path}/x 1k\n.end"
    with pytest.raises(BlockError, match="cannot read"):
        blocks.inline(tmp_path / "missing.sp", tmp_path)


def test_gate_charge_of_a_ramp(tmp_path):
    time = np.arange(0, 12e-9, 10e-12)
    en = np.where(time > 1e-9, 1.8, 0.0)
    gates = np.clip(0.6e9 * (time - 2.4e-9), 0, 0.8)
    write_table(tmp_path / "gates.dat", {"time": time, "gates": gates, "en": en})
    charge = extract.gate_charge(tmp_path / "gates.dat")
    assert charge["slew"] == pytest.approx(0.6e9, rel=1e-3)
    assert charge["delay"] == pytest.approx(1.4e-9, abs=15e-12)
    assert extract.hold_level(charge, 5e-9, 9e-9) == pytest.approx(0.8)


NETLIST = """* cells
.subckt tk_pair tank_p tank_n lo_p lo_n ibias nbias bias_en bias_en_b boost_b vdig vss
X0 tank_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12
X2 tank_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12
X14 bias gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X41 bias gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X28 bias gate_p vss sky130_fd_pr__res_high_po_0p35 l=9
X33 bias gate_n vss sky130_fd_pr__res_high_po_0p35 l=9
X11 bias pgate vdig vdig sky130_fd_pr__pfet_01v8 w=22 l=0.25
.ends tk_pair
.subckt tk_bank tank_p tank_n code0 code1 code2 code3 bias_en vdd vdig vss
.ends tk_bank
"""


def noise_listing(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items()) + "\n"


def test_pair_roles_and_noise_parts(tmp_path):
    roles = blocks.pair_roles(NETLIST)
    assert roles == {"x0": "pair", "x2": "pair", "x14": "sense", "x41": "sense", "x28": "r_b",
                     "x33": "r_b", "x11": "bias"}
    densities = {
        "onoise.m.xpair.x0.msky130_fd_pr__nfet_01v8_lvt": 3e-9,
        "onoise.m.xpair.x0.msky130_fd_pr__nfet_01v8_lvt.id": 2.9e-9,
        "onoise.m.xpair.x0.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.5e-9,
        "onoise.m.xpair.x2.msky130_fd_pr__nfet_01v8_lvt": 3e-9,
        "onoise_r.xpair.x28.x0.rbody": 1e-9,
        "onoise_r.xpair.x28.x0.rbody_thermal": 1e-9,
        "onoise_rcoil": 2e-9,
        "onoise_rcoil_thermal": 2e-9,
        "onoise.m.xbank.x2.msky130_fd_pr__nfet_01v8_lvt": 1e-9,
    }
    total = math.sqrt(sum(v * v for k, v in densities.items()
                          if not k.endswith(("_thermal", ".id", ".1overf"))))
    path = tmp_path / "noise_f0.txt"
    path.write_text(noise_listing({"frequency": 2.4e9, "onoise_spectrum": total, **densities}))
    parts = extract.noise_parts(blocks.read_noise(path), roles)
    assert parts["pair"] == pytest.approx(18e-18)
    assert parts["r_b"] == pytest.approx(1e-18)
    assert parts["loss"] == pytest.approx(5e-18)
    assert parts["pair_thermal"] == pytest.approx(2.9e-9 ** 2)
    assert parts["pair_flicker"] == pytest.approx(0.25e-18)
    assert lo.noise_factor(parts["total"], parts["loss"]) == pytest.approx(24 / 5)


def test_noise_parts_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise_f0.txt"
    path.write_text(noise_listing({"frequency": 2.4e9, "onoise_spectrum": 5e-9,
                                   "onoise_rcoil": 2e-9}))
    with pytest.raises(BlockError, match="add to"):
        extract.noise_parts(blocks.read_noise(path), blocks.pair_roles(NETLIST))


def test_instances_connect_by_port_name():
    ports = blocks.subckt_ports(NETLIST)
    line = blocks.instance("Xbank", "tk_bank", ports, blocks.NETS["tk_bank"])
    assert line == "Xbank bank_p bank_n code0 code1 code2 code3 bias_en vdd vdig 0 tk_bank"
    with pytest.raises(BlockError, match="no subcircuit"):
        blocks.instance("Xdet", "tk_envdet", ports, blocks.NETS["tk_envdet"])


def test_missing_block_run_files_fail_clearly(tmp_path):
    with pytest.raises(BlockError, match="cannot read"):
        extract.tank_at_code(tmp_path, 3)
    with pytest.raises(BlockError, match="cannot read"):
        blocks.read_noise(tmp_path / "noise_f0.txt")
    with pytest.raises(BlockError, match="cannot read"):
        extract.gate_charge(tmp_path / "gates.dat")


def test_garbled_block_run_files_fail_clearly(tmp_path):
    path = tmp_path / "tank_0.dat"
    path.write_text("frequency gpair\n2e9 -1e-3\n2.3e9 oops\n")
    with pytest.raises(BlockError, match="not numbers"):
        blocks.read_table(path, ["gpair"])
    path.write_text("frequency gpair\n2e9 -1e-3\n2.3e9\n")
    with pytest.raises(BlockError, match="not numbers"):
        blocks.read_table(path, ["gpair"])
    path.write_text("frequency gpair\n2e9 -1e-3\n")
    with pytest.raises(BlockError, match="lacks"):
        blocks.read_table(path, ["gpair", "bpair"])
    log = tmp_path / "run.log"
    log.write_text("@@ vgate_run 0.7\n@@ pdc_run 1e-3 extra\n")
    with pytest.raises(BlockError, match="garbled"):
        blocks.read_marks(log)
    log.write_text("@@ vgate_run nan\n")
    with pytest.raises(BlockError, match="not finite"):
        blocks.read_marks(log)
    noise = tmp_path / "noise.txt"
    noise.write_text("frequency = 2.4e9\nonoise_spectrum = x1\n")
    with pytest.raises(BlockError):
        blocks.read_noise(noise)


def test_run_deck_reports_a_failed_simulation(tmp_path):
    good = blocks.Run("good", tmp_path)
    values = blocks.run_deck(good, "* rc\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n"
                                   'echo "@@ vb $&v(b)"\necho "@@ done 1"\n.endc\n.end\n')
    assert values["vb"] == pytest.approx(0.5)
    bad = blocks.Run("bad", tmp_path)
    with pytest.raises(BlockError, match="bad"):
        blocks.run_deck(bad, "* rc\nV1 a 0 1\nR1 a b 1k\nQ9 b\n.control\nop\n"
                             'echo "@@ done 1"\n.endc\n.end\n')
    unfinished = blocks.Run("unfinished", tmp_path)
    with pytest.raises(BlockError, match="did not finish"):
        blocks.run_deck(unfinished, "* rc\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")


def test_bench_outside_signoff_fails_with_a_message(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_plots_refuse_a_missing_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "plots.py"), str(tmp_path),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "model.json" in result.stderr


def test_plots_from_a_record(tmp_path):
    time = np.arange(0, 60e-9, 20e-12)
    en = np.where(time > 1e-9, 1.8, 0.0)
    envelope = np.clip(1e-4 * np.exp(np.clip(time - 3e-9, 0, None) / 0.7e-9), 0, 0.7)
    tank = envelope * np.sin(2 * np.pi * F0 * time)
    write_table(tmp_path / "wake.dat", {"time": time, "tank": tank, "v(en)": en})
    record = {"corner": "tt", "code": 15, "temp_k": 300.15, "frequency": F0, "q_loaded": 13.0,
              "noise_factor": 8.0, "p_sig": 170e-6, "flicker_corner": 2.4e5,
              "figures": {"pn_dbc": -114.0},
              "envelope": {"t": [0.0, 2e-9, 10e-9], "a": [0.0, 1e-4, 0.7]},
              "t_ready": 15e-9, "e_wake": 25e-12, "p_run": 630e-6, "p_sleep": 300e-9}
    (tmp_path / "model.json").write_text(json.dumps(record))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "plots.py"), str(tmp_path),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("model_pn.png", "model_energy.png", "model_startup.png"):
        assert (tmp_path / name).stat().st_size > 1000


def test_search_span_counts_every_window_with_its_gap():
    period = 31.25e-9
    span = lo.search_span(period, (5, 5, 5, 7, 7))
    assert span == pytest.approx(period * (1.5 + 6 + 6 + 6 + 8 + 8 + 1))
    assert lo.search_span(period, (5, 5, 5, 7, 7)) > lo.search_span(period, (5, 5, 5, 6, 6))
    with pytest.raises(lo.ModelError):
        lo.search_span(period, ())
    with pytest.raises(lo.ModelError):
        lo.search_span(period, (5, 0))
    with pytest.raises(lo.ModelError):
        lo.search_span(0, (5,))


def test_search_energy_adds_the_prescaler_to_the_run_power():
    assert lo.search_energy(600e-6, 100e-6, 1e-6) == pytest.approx(700e-12)
    assert lo.search_energy(600e-6, 0.0, 2e-6) == pytest.approx(1.2e-9)
    with pytest.raises(lo.ModelError):
        lo.search_energy(600e-6, 100e-6, -1e-9)


def test_search_windows_match_the_logic():
    import re
    from model import bench
    text = (ROOT / "rtl" / "search.sv").read_text()
    short = int(re.search(r"parameter int SHORT = (\d+)", text).group(1))
    long = int(re.search(r"parameter int LONG = (\d+)", text).group(1))
    ref_mhz = int(re.search(r"parameter int REF_MHZ = (\d+)", text).group(1))
    assert bench.SEARCH_WINDOWS == (short, short, short, long, long)
    assert bench.REF_PERIOD_S == pytest.approx(1e-6 / ref_mhz)
