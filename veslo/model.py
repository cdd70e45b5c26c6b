# ---------------------------------------------------------------------------
# model.py   Frequency, amplitude and phase noise of the Veslo core
# ---------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN = 1.380649e-23    # J/K
ZERO_C    = 273.15          # K


# ---------------------------------------------------------------------------
# Tank
# ---------------------------------------------------------------------------

def f0(inductance, capacitance):
    """Resonance of an LC tank, Hz."""
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def capacitance(admittance, frequency):
    """Parallel capacitance of an admittance Y = G + jwC."""
    return admittance.imag / (2 * math.pi * frequency)


def inductance(admittance, frequency):
    """Parallel inductance of an admittance Y = G - j/(wL)."""
    return -1 / (2 * math.pi * frequency * admittance.imag)


def loss_resistance(*admittances):
    """Rp of parallel branches, from the sum of their conductances."""
    return 1 / sum(admittance.real for admittance in admittances)


def loaded_q(rp, frequency, capacitance):
    """Q = w0 * C * Rp of the loaded tank."""
    return 2 * math.pi * frequency * capacitance * rp


def resonance(frequency, core_admittance, coil_admittance):
    """Frequency at which the core's capacitance resonates the coil, from two swept admittances.

    The total susceptance crosses zero at f0, and C, L and Rp are read there.
    """
    susceptance = core_admittance.imag + coil_admittance.imag
    crossings = np.nonzero(np.diff(np.sign(susceptance)))[0]
    if len(crossings) != 1:
        raise ValueError(f"the tank's susceptance crosses zero {len(crossings)} times in the sweep")
    i = crossings[0]
    share = susceptance[i] / (susceptance[i] - susceptance[i + 1])
    f_res = frequency[i] + share * (frequency[i + 1] - frequency[i])
    core = np.interp(f_res, frequency, core_admittance.real) + 1j * np.interp(f_res, frequency, core_admittance.imag)
    coil = np.interp(f_res, frequency, coil_admittance.real) + 1j * np.interp(f_res, frequency, coil_admittance.imag)
    return f_res, core, coil


# ---------------------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------------------

def pair_current(unit_current, rs, units, gate_mid, gate_swing, drain_mid, drain_swing,
                 source_max, points=720, iterations=30):
    """Each side's drain current over a cycle, and the shared source node, from the unit's I-V.

    The gates swing about their midpoint (Vctrl) in antiphase, and each drain
    swings against its own gate, because each gate is driven from the other
    side of the tank. Both sides return through Rs, so the source node is
    solved at each instant from v = Rs (ip + in), by bisection below source_max.
    """
    theta = np.linspace(-math.pi, math.pi, points, endpoint=False)
    swing = np.cos(theta)
    gate_p, gate_n = gate_mid + gate_swing * swing, gate_mid - gate_swing * swing
    drain_p, drain_n = drain_mid - drain_swing * swing, drain_mid + drain_swing * swing

    def currents(source):
        return (units * unit_current(gate_p, drain_p, source),
                units * unit_current(gate_n, drain_n, source))

    low = np.zeros_like(theta)
    high = np.full_like(theta, source_max)
    for _ in range(iterations):
        source = (low + high) / 2
        current_p, current_n = currents(source)
        above = source > rs * (current_p + current_n)
        high = np.where(above, source, high)
        low = np.where(above, low, source)
    source = (low + high) / 2
    if np.any(source > 0.999 * source_max):
        raise ValueError("the source node reaches the top of its range")
    current_p, current_n = currents(source)
    return theta, current_p, current_n, source


def alpha(theta, current_p, current_n):
    """alpha = I1 / Idc: the pair's differential fundamental over its total average current.

    The differential fundamental is half the difference of the two sides'
    fundamentals, and Idc counts both sides.
    """
    average = np.mean(current_p + current_n)
    fundamental = np.mean((current_p - current_n) * np.cos(theta))
    if average <= 0:
        raise ValueError("the pair carries no current over the cycle")
    return fundamental / average


def conduction_angle(theta, current, share=0.01):
    """Whole conduction angle, rad: where the current exceeds a share of its peak."""
    step = theta[1] - theta[0]
    return step * np.count_nonzero(current > share * np.max(current))


def amplitude(alpha_value, idc, rp):
    """Peak differential tank amplitude V0 = alpha * Idc * Rp."""
    return alpha_value * idc * rp


# ---------------------------------------------------------------------------
# Amplitude as a fixed point of the bias loop
# ---------------------------------------------------------------------------

def bracketed_root(function, low, high, what, tolerance=1e-7, iterations=60):
    """Root of an increasing function between low and high, by the Illinois method."""
    at_low, at_high = function(low), function(high)
    if at_low > 0 or at_high < 0:
        raise ValueError(f"{what} has no root between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(iterations):
        if high - low < tolerance:
            break
        if at_high == at_low:
            middle = (low + high) / 2
        else:
            middle = high - at_high * (high - low) / (at_high - at_low)
            middle = min(max(middle, low + tolerance / 4), high - tolerance / 4)
        at_middle = function(middle)
        if at_middle > 0:
            high, at_high = middle, at_middle
            if side == 1:
                at_low /= 2
            side = 1
        else:
            low, at_low = middle, at_middle
            if side == -1:
                at_high /= 2
            side = -1
    return (low + high) / 2


def balance(v0, core, unit_current, copy_at, points=360):
    """Bias that the loop holds at the amplitude v0, and the pair's current there.

    Both gates swing by gate_coupling * v0 about Vctrl. The loop settles where
    the replica's average current, its drains at the fold's level and its
    shared source through 8 Rs, equals the copy that the bias block sinks at
    that Vctrl. The pair's own average current at the same gates, with its
    drains swinging about drain_dc, is Idc.
    """
    gate_swing = core["gate_coupling"] * v0

    def replica(gate_mid, drain):
        theta, current_p, current_n, _ = pair_current(
            unit_current, core["rs_replica"], core["replica_units"], gate_mid, gate_swing,
            drain, 0.0, core["source_max"], points)
        return np.mean(current_p + current_n)

    def excess(gate_mid):
        copy, drain = copy_at(gate_mid)
        return replica(gate_mid, drain) - copy

    low, high = core["gate_range"]
    low, high = max(low, gate_swing), min(high, core["gate_max"] - gate_swing)
    if low >= high:
        raise ValueError(f"a gate swing of {gate_swing:.3f} V leaves no room for Vctrl")
    gate_mid = bracketed_root(excess, low, high, "the replica's balance against the copy")
    copy, drain = copy_at(gate_mid)

    theta, current_p, current_n, source = pair_current(
        unit_current, core["rs"], core["pair_units"], gate_mid, gate_swing,
        core["drain_dc"], v0 / 2, core["source_max"], points)
    return {
        "v0":          v0,
        "gate_swing":  gate_swing,
        "gate_mid":    gate_mid,
        "copy":        copy,
        "rep":         drain,
        "idc":         np.mean(current_p + current_n),
        "alpha":       alpha(theta, current_p, current_n),
        "theta":       theta,
        "current_p":   current_p,
        "current_n":   current_n,
        "source":      source,
    }


def fixed_point(loop, low, high, steps=24):
    """Least v0 in (low, high] at which loop(v0) falls through v0.

    The amplitude grows while alpha * Idc * Rp exceeds it, so the oscillator
    settles at the first crossing from above. A loop that stays below v0, or
    above it, over the whole range has no steady amplitude there.
    """
    grid = np.linspace(low, high, steps + 1)
    excess = [loop(v0) - v0 for v0 in grid]
    for i in range(steps):
        if excess[i] > 0 >= excess[i + 1]:
            return bracketed_root(lambda v0: v0 - loop(v0), grid[i], grid[i + 1], "the amplitude")
    raise ValueError(f"alpha * Idc * Rp does not fall through V0 between {low:.3g} V and {high:.3g} V")


def predict_amplitude(core, unit_current, copy_at, v0_range, steps=24):
    """V0 = alpha(V0) * Idc(V0) * Rp, with the bias that the loop holds at V0."""
    def loop(v0):
        point = balance(v0, core, unit_current, copy_at)
        return amplitude(point["alpha"], point["idc"], core["rp"])

    v0 = fixed_point(loop, *v0_range, steps=steps)
    return balance(v0, core, unit_current, copy_at)


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def kelvin(celsius):
    return celsius + ZERO_C


def signal_power(v0, rp):
    """Psig = V0^2 / (2 Rp), the power that the tank loses."""
    return v0 ** 2 / (2 * rp)


def noise_factor(input_noise, rp, temperature):
    """F: the tank's whole noise current density over that of its loss alone, 4kT/Rp."""
    return input_noise * rp / (4 * BOLTZMANN * temperature)


def leeson(offset, f_carrier, q, psig, factor, temperature):
    """L(df) = 10 log10((2 F k T / Psig) (1 + (f0 / (2 Q df))^2)), dBc/Hz."""
    floor = 2 * factor * BOLTZMANN * temperature / psig
    return 10 * np.log10(floor * (1 + (f_carrier / (2 * q * offset)) ** 2))


def figure_of_merit(pn_dbc, f_carrier, power, offset=1e6):
    """FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW), dB."""
    return -pn_dbc + 20 * math.log10(f_carrier / offset) - 10 * math.log10(power / 1e-3)
