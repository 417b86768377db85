"""Behavioural model of the tahr-kindle LO."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
COIL_H = 7.76e-9
SEED_V = 0.1e-3


class ModelError(Exception):
    """The model's parameters give no answer (no start, no crossing, a range left)."""


# ---- Tank ---------------------------------------------------------------------------------------

def resonant_frequency(inductance, capacitance):
    """f = 1 / (2 pi sqrt(L C)).

    Source: "Minimum Supply Voltage of 2.45 GHz LC Oscillator in 28 nm FD-SOI Process", Section II,
    omega_osc = 1 / sqrt(L1 C1), with L and C both differential (across tank_p and tank_n).
    """
    if inductance <= 0 or capacitance <= 0:
        raise ModelError(f"tank of L = {inductance:g} H and C = {capacitance:g} F has no resonance")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def tank_resonance(freqs, susceptance, inductance=COIL_H):
    """Frequency at which the coil's susceptance cancels that of everything else on the tank.

    Im Y(f) = 1 / (2 pi f L), with Im Y the differential susceptance of the pair, bank and load
    from the block run, read at a few frequencies. The capacitance C = Im Y / (2 pi f) is
    interpolated linearly in f, and the frequency is the fixed point of resonant_frequency().
    Source: as resonant_frequency().
    Returns (f, C at f).
    """
    freqs = np.asarray(freqs, dtype=float)
    capacitance = np.asarray(susceptance, dtype=float) / (2 * np.pi * freqs)
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ModelError("tank_resonance needs at least two rising frequencies")

    def mismatch(f):
        return f - resonant_frequency(inductance, float(np.interp(f, freqs, capacitance)))

    low, high = freqs[0], freqs[-1]
    if mismatch(low) * mismatch(high) > 0:
        raise ModelError(f"the tank's resonance lies outside {low / 1e9:.3f}-{high / 1e9:.3f} GHz")
    f = brentq(mismatch, low, high, xtol=1e3)
    return f, float(np.interp(f, freqs, capacitance))


def loaded_q(frequency, inductance, g_loss):
    """Q_L = R_P / (omega L) = 1 / (omega L G_loss), G_loss the whole differential tank loss.

    Source: "Minimum Supply Voltage of 2.45 GHz LC Oscillator in 28 nm FD-SOI Process",
    Section II-B, Q = R_P / (2 pi f L1), with R_P = 1 / G_loss of coil, bank and load together.
    """
    return 1 / (2 * math.pi * frequency * inductance * g_loss)


# ---- Start-up -----------------------------------------------------------------------------------

def startup_ratio(g_neg, g_loss):
    """Negative conductance over the tank loss; the tank grows where it exceeds 1.

    Source: "Minimum Supply Voltage of 2.45 GHz LC Oscillator in 28 nm FD-SOI Process",
    Section II, equation (2), g_m >= 2/R_P + g_o. Written differentially with the gate coupling
    divider alpha, the pair's negative conductance is G_neg = (alpha g_m - g_o) / 2 and the
    condition reads G_neg >= G_loss; the block run gives G_neg whole, divider and R_b included.
    """
    return g_neg / g_loss


def critical_gate_voltage(gate_v, g_neg, g_loss):
    """Gate bias at which G_neg(V_g) first reaches G_loss: the start-up condition, met.

    Source: "Minimum Supply Voltage of 2.45 GHz LC Oscillator in 28 nm FD-SOI Process",
    Section II, equation (2), applied along a sweep of the gate bias (see startup_ratio()).
    """
    gate_v = np.asarray(gate_v, dtype=float)
    ratio = startup_ratio(np.asarray(g_neg, dtype=float), g_loss)
    order = np.argsort(gate_v)
    gate_v, ratio = gate_v[order], ratio[order]
    above = np.nonzero(ratio >= 1)[0]
    if above.size == 0:
        raise ModelError(f"the pair never meets the start-up condition "
                         f"(best ratio {ratio.max():.3g})")
    first = above[0]
    if first == 0:
        raise ModelError("the pair meets the start-up condition at the lowest gate bias swept")
    v0, v1 = gate_v[first - 1], gate_v[first]
    r0, r1 = ratio[first - 1], ratio[first]
    return float(v0 + (1 - r0) * (v1 - v0) / (r1 - r0))


def envelope_time_constant(capacitance, g_neg, g_loss):
    """tau = 2 C / (G_neg - G_loss), the growth time constant of the tank's envelope.

    A parallel tank of differential capacitance C and net conductance G_loss - G_neg rings as
    exp(-(G_loss - G_neg) t / (2 C)). Source: the start-up condition of "Minimum Supply Voltage of
    2.45 GHz LC Oscillator in 28 nm FD-SOI Process", Section II, equation (2), with a margin:
    the envelope grows only where G_neg > G_loss, at this rate.
    """
    if g_neg <= g_loss:
        raise ModelError(f"no growth: G_neg {g_neg * 1e3:.3f} mS <= G_loss {g_loss * 1e3:.3f} mS")
    return 2 * capacitance / (g_neg - g_loss)


def gate_ramp(time, delay, slew, final):
    """V_g(t) = min(slew (t - delay), final) after the delay, 0 before.

    The boost current I_boost charges the gates' capacitance C_g through the bias node, so the
    gates ramp at slew = I_boost / C_g once the control logic and the vdig mirror have turned on
    (delay), and stop at the level that the mirror holds them at while the tank grows. Source:
    charge balance, C_g dV/dt = I_boost.
    """
    time = np.asarray(time, dtype=float)
    return np.clip(slew * (time - delay), 0.0, final)


def describing_conductance(voltage, current):
    """G_1 = <v i> / <v^2>, the in-phase fundamental conductance over whole cycles.

    For v = A sin(wt) this is I_1 / A, I_1 the in-phase amplitude of the fundamental of i; a
    pair that delivers power reads negative. Source: the describing function (first harmonic
    balance) of a nonlinear conductance; a uniform time grid over whole cycles.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = voltage - voltage.mean()
    power = np.mean(voltage * voltage)
    if power <= 0:
        raise ModelError("describing_conductance: no swing")
    return float(np.mean(voltage * current) / power)


def settled_amplitude(amplitudes, g_neg, g_loss):
    """Amplitude A at which the pair's fundamental conductance G_neg(A) equals G_loss.

    The tank settles where the pair's fundamental current G_neg(A) A just covers the loss
    G_loss A. Source: first harmonic balance, the large-signal form of the start-up condition of
    "Minimum Supply Voltage of 2.45 GHz LC Oscillator in 28 nm FD-SOI Process", Section II,
    equation (2).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    excess = np.asarray(g_neg, dtype=float) - g_loss
    if excess[0] <= 0:
        raise ModelError("settled_amplitude: the pair does not start at the smallest amplitude")
    below = np.nonzero(excess <= 0)[0]
    if below.size == 0:
        raise ModelError(f"settled_amplitude: G_neg stays above G_loss up to "
                         f"{amplitudes[-1] * 1e3:.0f} mV")
    k = below[0]
    a0, a1 = amplitudes[k - 1], amplitudes[k]
    e0, e1 = excess[k - 1], excess[k]
    return float(a0 + e0 * (a1 - a0) / (e0 - e1))


def seed_time(gate_delay, gate_slew, v_crit):
    """t_seed = t_d + V_crit / slew: the gates reach the start-up bias and the seed enters.

    Source: gate_ramp() solved for V_g = V_crit (critical_gate_voltage()).
    """
    if gate_slew <= 0:
        raise ModelError("seed_time: the gates do not charge")
    return gate_delay + v_crit / gate_slew


@dataclass
class Startup:
    """Parameters of the start-up envelope, each from a block run at the corner."""

    gate_delay: float          # s, enable to the start of the gates' ramp
    gate_slew: float           # V/s, I_boost / C_g
    gate_hold: float           # V, the gates' level while the tank grows
    v_crit: float              # V, gate bias at which G_neg = G_loss
    sweep_vg: np.ndarray       # V, gate bias of the small-signal sweep at boost
    sweep_gneg: np.ndarray     # S, G_neg at each
    g_loss: float              # S, differential tank loss
    capacitance: float         # F, differential tank capacitance
    a_boost: float             # V, settled tank amplitude at the boost current
    t_ready: float             # s, enable to ready
    run_amplitudes: np.ndarray # V, describing function at the run current
    run_gneg: np.ndarray       # S


def envelope(p, t_end, step=10e-12):
    """Tank envelope A(t) from enable, dA/dt = A (G_neg(t, A) - G_loss) / (2 C).

    Growth: the seed of SEED_V enters at seed_time(), and until ready the pair's G_neg follows the
    gates, G_neg = G_ss(V_g(t)) from the small-signal sweep with V_g from gate_ramp() held at
    gate_hold, so the envelope grows with envelope_time_constant() at each instant. It stops at
    the boost amplitude, where the pair at the held boost current just covers the loss
    (settled_amplitude()). After ready the run current holds the pair, G_neg = G_run(A), and the
    envelope steps down to the run amplitude. Sources: envelope_time_constant() and
    settled_amplitude().
    Returns (t, A), t from enable, A the differential tank amplitude.
    """
    t_seed = seed_time(p.gate_delay, p.gate_slew, p.v_crit)
    if t_seed >= t_end:
        raise ModelError("envelope: the seed enters after the end of the run")
    order = np.argsort(p.sweep_vg)
    sweep_vg, sweep_gneg = np.asarray(p.sweep_vg)[order], np.asarray(p.sweep_gneg)[order]
    if p.gate_hold > sweep_vg[-1] + 1e-3:
        raise ModelError(f"envelope: the gates hold at {p.gate_hold:.3f} V, above the sweep")

    def growth_rate(t):
        vg = float(gate_ramp(t, p.gate_delay, p.gate_slew, p.gate_hold))
        return (float(np.interp(vg, sweep_vg, sweep_gneg)) - p.g_loss) / (2 * p.capacitance)

    def run_rate(amplitude):
        g_neg = float(np.interp(amplitude, p.run_amplitudes, p.run_gneg))
        return (g_neg - p.g_loss) / (2 * p.capacitance)

    times = np.arange(t_seed, t_end + step / 2, step)
    log_a = np.empty_like(times)
    log_a[0] = math.log(SEED_V)
    log_limit = math.log(p.a_boost)
    for k in range(1, times.size):
        t0, t1 = times[k - 1], times[k]
        if t1 <= p.t_ready:
            change = (growth_rate(t0) + growth_rate(t1)) * step / 2
            log_a[k] = min(log_a[k - 1] + change, log_limit)
        else:
            a0 = math.exp(log_a[k - 1])
            first = run_rate(a0)
            second = run_rate(a0 * math.exp(first * step))
            log_a[k] = log_a[k - 1] + (first + second) * step / 2
    return np.concatenate([[0.0], times]), np.concatenate([[0.0], np.exp(log_a)])


def rise_time(time, amplitude, level):
    """First time at which the envelope reaches level: t90 with level = 0.9 A_settled.

    Source: the wake bench's start-up figure, the first time the tank reaches 90 % of its settled
    amplitude at the run current.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    hit = np.nonzero(amplitude >= level)[0]
    if hit.size == 0:
        raise ModelError(f"the envelope never reaches {level * 1e3:.1f} mV")
    k = hit[0]
    if k == 0:
        return float(time[0])
    a0, a1 = amplitude[k - 1], amplitude[k]
    return float(time[k - 1] + (level - a0) * (time[k] - time[k - 1]) / (a1 - a0))


# ---- Phase noise --------------------------------------------------------------------------------

def noise_factor(total_psd, loss_psd):
    """F = (noise of the whole tank) / (noise of the tank's loss alone), at the output.

    Both are noise densities at the tank from the .noise run at the operating point, so the
    tank impedance cancels: F = 1 + (pair + sense fingers + R_b + bias) / (coil + bank + load).
    Source: Leeson's noise factor, as in "A Simple Model of Feedback Oscillator Noise Spectrum"
    (Leeson); an estimate from .noise at the DC operating point, which leaves out the
    cyclostationary noise of the switching pair.
    """
    if loss_psd <= 0:
        raise ModelError("noise_factor: the tank's loss has no noise")
    return total_psd / loss_psd


def signal_power(amplitude, g_loss):
    """P_sig = A^2 G_loss / 2, the power that the tank's loss takes at peak amplitude A.

    Source: Leeson's P_sig ("A Simple Model of Feedback Oscillator Noise Spectrum"), the power
    the oscillator restores to its resonator each cycle.
    """
    return amplitude * amplitude * g_loss / 2


def leeson(offset, f0, q_loaded, noise_fac, p_sig, temperature_k, flicker_corner=0.0):
    """L(df) = 10 log10[(2 F k T / P_sig) (1 + (f0 / (2 Q_L df))^2) (1 + f_c / df)], dBc/Hz.

    Source: Leeson's equation ("A Simple Model of Feedback Oscillator Noise Spectrum", Leeson) in
    the tank-referred form of "Oscillator Phase Noise: A Tutorial" (Lee and Hajimiri), with F from
    noise_factor(), P_sig from signal_power() and Q_L from loaded_q(). An estimate from .noise.
    """
    offset = np.asarray(offset, dtype=float)
    boltzmann_t = BOLTZMANN * temperature_k
    shape = (1 + (f0 / (2 * q_loaded * offset)) ** 2) * (1 + flicker_corner / offset)
    return 10 * np.log10(2 * noise_fac * boltzmann_t / p_sig * shape)


def flicker_corner(freqs, flicker_psd, thermal_psd):
    """Frequency at which a device's 1/f drain noise equals its thermal drain noise.

    Both densities are read at the same output at a few low frequencies, so their ratio is the
    device's own; the ratio is fitted as a power law in f. Used as Leeson's 1/f^3 corner, which
    overstates it for a symmetric waveform. Source: Leeson's f_c ("A Simple Model of Feedback
    Oscillator Noise Spectrum").
    """
    freqs = np.asarray(freqs, dtype=float)
    flicker = np.asarray(flicker_psd, dtype=float)
    thermal = np.asarray(thermal_psd, dtype=float)
    if np.any(flicker <= 0) or np.any(thermal <= 0):
        raise ModelError("flicker_corner: a noise density is not positive")
    slope, intercept = np.polyfit(np.log(freqs), np.log(flicker / thermal), 1)
    if slope >= 0:
        raise ModelError(f"flicker_corner: the flicker share does not fall with frequency "
                         f"(slope {slope:.2f})")
    return float(math.exp(-intercept / slope))


# ---- Energy -------------------------------------------------------------------------------------

def supply_power(p_op, vdd, i_pair, i_pair_op):
    """P = P_op + V_dd (I_pair - I_pair,op): the operating point's power with the pair's current.

    The pair's drain current comes from vdd through the coil; the bias, detector and logic draw
    what they draw at the operating point. Source: the supply's power, V I.
    """
    return p_op + vdd * (np.asarray(i_pair, dtype=float) - i_pair_op)


def wake_energy(time, power):
    """E_wake = integral of P dt from enable to ready.

    P comes from supply_power() along the gates' ramp. Source: energy as the integral of power.
    """
    return float(np.trapezoid(np.asarray(power, dtype=float), np.asarray(time, dtype=float)))


def energy_per_wakeup(duty, t_packet, e_wake, t_ready, p_run, p_sleep):
    """E = E_wake + P_run t_packet + P_sleep (T - t_ready - t_packet), T = (t_ready + t_packet) / D.

    One period T of a radio that wakes (E_wake until ready, wake_energy()), sends a packet at run
    bias and sleeps; the duty cycle D is the awake share of the period. Source: energy balance
    over one period.
    """
    duty = np.asarray(duty, dtype=float)
    if np.any(duty <= 0) or np.any(duty > 1):
        raise ModelError("energy_per_wakeup: a duty cycle lies outside (0, 1]")
    awake = t_ready + t_packet
    period = awake / duty
    return e_wake + p_run * t_packet + p_sleep * (period - awake)


def search_span(ref_period, windows, settle_periods=1.5, rearm_periods=1):
    """t_s = T_ref (n_settle + sum (n_k + 1) + n_rearm): the search's time after the amplitude flag.

    The logic waits n_settle ref periods after the flag (one to two, by the flag's phase), then
    each window k is n_k periods with the gate open and one for its decision and clear, and the
    re-arm of the ready chain takes n_rearm. Source: the search logic's window plan.
    """
    windows = [int(n) for n in windows]
    if ref_period <= 0 or not windows or min(windows) <= 0:
        raise ModelError("search_span: a ref period and positive window lengths are needed")
    return ref_period * (settle_periods + sum(n + 1 for n in windows) + rearm_periods)


def search_energy(p_run, p_prescale, span):
    """E_s = (P_run + P_pre) t_s: the LO at run bias and the prescaler through the search.

    Boost ends on the amplitude flag, so the search runs at the run current; the prescaler's own
    power P_pre comes from its block run. Source: energy as power times time.
    """
    if span < 0:
        raise ModelError("search_energy: a negative search time")
    return (p_run + p_prescale) * span


def mixer_power(amplitude_lo, g_mixer_side):
    """P = 2 (A_lo / 2)^2 G / 2 = A_lo^2 G / 4, two mixer loads of conductance G at A_lo / 2 peak.

    Source: the power of a sine of peak V into a conductance G, V^2 G / 2.
    """
    return amplitude_lo * amplitude_lo * g_mixer_side / 4


def efficiency(p_rf, p_dc):
    """DC-to-RF efficiency, eta = P_RF / P_DC.

    P_RF is the power into the mixer load (mixer_power()), P_DC that from every supply and the
    bias reference at the run current (supply_power()). Source: the definition of efficiency.
    """
    if p_dc <= 0:
        raise ModelError("efficiency: no DC power")
    return p_rf / p_dc
