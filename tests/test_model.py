# ---------------------------------------------------------------------------
# test_model.py   The model's equations at hand-computed points
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from veslo import model

K = model.BOLTZMANN


# ---------------------------------------------------------------------------
# Tank
# ---------------------------------------------------------------------------

def test_f0_of_2nh_and_2pf():
    # 1 / (2 pi sqrt(4e-21)) = 1 / (2 pi * 6.3246e-11)
    assert model.f0(2e-9, 2e-12) == pytest.approx(2.51646e9, rel=1e-5)


def test_capacitance_and_inductance_from_admittance():
    frequency = 2.4e9
    omega = 2 * math.pi * frequency
    assert model.capacitance(1e-3 + 1j * omega * 2e-12, frequency) == pytest.approx(2e-12)
    assert model.inductance(1e-3 - 1j / (omega * 2e-9), frequency) == pytest.approx(2e-9)


def test_loss_resistance_of_parallel_branches():
    # 1 / (1/300 + 1/1500) = 250 ohm
    assert model.loss_resistance(1 / 300 + 0j, 1 / 1500 + 1j) == pytest.approx(250)


def test_loaded_q():
    # 2 pi * 2.4 GHz * 2 pF * 250 ohm = 7.54
    assert model.loaded_q(250, 2.4e9, 2e-12) == pytest.approx(7.5398, rel=1e-4)


def test_resonance_of_swept_admittances():
    frequency = np.linspace(1.8e9, 3.2e9, 141)
    omega = 2 * math.pi * frequency
    core = 1 / 1700 + 1j * omega * 2.0e-12
    coil = 1 / 310 - 1j / (omega * 2.0e-9)
    f_res, core_at, coil_at = model.resonance(frequency, core, coil)
    assert f_res == pytest.approx(model.f0(2e-9, 2e-12), rel=1e-3)
    assert model.loss_resistance(core_at, coil_at) == pytest.approx(1 / (1 / 1700 + 1 / 310), rel=1e-6)
    assert model.capacitance(core_at, f_res) == pytest.approx(2e-12, rel=1e-3)


def test_resonance_outside_the_sweep_fails():
    frequency = np.linspace(1.8e9, 2.0e9, 21)
    omega = 2 * math.pi * frequency
    with pytest.raises(ValueError):
        model.resonance(frequency, 1j * omega * 2e-12, -1j / (omega * 2e-9))


# ---------------------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------------------

def alpha_linear(phi):
    """Closed form for a current linear in gate drive, conducting for 2 phi per side."""
    return (phi - math.sin(phi) * math.cos(phi)) / (2 * (math.sin(phi) - phi * math.cos(phi)))


def cycle(points=3600):
    return np.linspace(-math.pi, math.pi, points, endpoint=False)


def test_alpha_of_class_b_half_sines():
    theta = cycle()
    current_p = np.clip(np.cos(theta), 0, None)
    current_n = np.clip(-np.cos(theta), 0, None)
    assert model.alpha(theta, current_p, current_n) == pytest.approx(math.pi / 4, rel=1e-4)


def test_alpha_of_narrow_pulses():
    theta = cycle()
    current_p = np.where(np.abs(theta) < 0.02, 1.0, 0.0)
    current_n = np.where(np.abs(theta) > math.pi - 0.02, 1.0, 0.0)
    assert model.alpha(theta, current_p, current_n) == pytest.approx(1.0, rel=1e-3)


def test_alpha_of_a_class_a_pair_is_half_its_swing_over_its_bias():
    # ip = 1 + 0.5 cos, in = 1 - 0.5 cos: I1 = 0.5, Idc = 2
    theta = cycle()
    assert model.alpha(theta, 1 + 0.5 * np.cos(theta), 1 - 0.5 * np.cos(theta)) == pytest.approx(0.25)


def test_closed_form_at_its_limits():
    assert alpha_linear(math.pi / 2) == pytest.approx(math.pi / 4, rel=1e-9)
    assert alpha_linear(0.01) == pytest.approx(1.0, rel=1e-4)
    assert alpha_linear(math.pi) == pytest.approx(0.5, rel=1e-9)


def linear_unit(threshold):
    def unit_current(gate, drain, source):
        return 1e-4 * np.clip(gate - source - threshold, 0, None)
    return unit_current


def test_pair_current_without_rs_matches_the_closed_form():
    # gate midpoint at 0.6 V - 0.2 V * cos(phi), so each side conducts for 2 phi
    phi = 1.0
    threshold, swing = 0.6, 0.2
    theta, current_p, current_n, source = model.pair_current(
        linear_unit(threshold), 0.0, 24, threshold - swing * math.cos(phi), swing, 1.2, 0.4, 0.4)
    assert np.max(source) < 1e-9
    assert model.alpha(theta, current_p, current_n) == pytest.approx(alpha_linear(phi), rel=2e-3)
    assert model.conduction_angle(theta, current_p) == pytest.approx(2 * phi, rel=0.05)


def test_pair_current_solves_the_shared_source():
    theta, current_p, current_n, source = model.pair_current(
        linear_unit(0.6), 30.0, 24, 0.8, 0.25, 1.2, 0.4, 0.4)
    assert np.max(source) > 0.01
    assert np.allclose(source, 30.0 * (current_p + current_n), atol=1e-6)


def test_pair_current_past_its_source_range_fails():
    with pytest.raises(ValueError):
        model.pair_current(linear_unit(0.0), 1e4, 24, 0.8, 0.25, 1.2, 0.4, 0.4)


def test_alpha_without_current_fails():
    theta = cycle()
    with pytest.raises(ValueError):
        model.alpha(theta, np.zeros_like(theta), np.zeros_like(theta))


def test_amplitude():
    assert model.amplitude(0.8, 4e-3, 250) == pytest.approx(0.8)


# ---------------------------------------------------------------------------
# Amplitude as the bias loop's fixed point
# ---------------------------------------------------------------------------
# A unit linear in gate drive, no source resistor and a copy of 0.4 mA that
# does not move with Vctrl. With k a Rp = 1/12 the loop settles in class-B
# (phi = pi/2), because there both sides conduct for half a cycle:
#   replica, 3 + 3 units:   6 a g / pi = Icopy, so g = pi Icopy / (6 a)
#   pair, 24 + 24 units:    Idc = 8 Icopy, alpha = pi/4
#   V0 = alpha Idc Rp = 2 pi Icopy Rp = g / k
# With a = 1 mA/V, k = 0.25 and Rp = 333.3 ohm, g = 0.2094 V and V0 = 0.8378 V,
# and Vctrl sits at the threshold.

SLOPE     = 1e-3      # A/V per unit
THRESHOLD = 0.6       # V
COPY      = 0.4e-3    # A
COUPLING  = 0.25


def linear_core(rp=1 / (12 * SLOPE * COUPLING)):
    return {
        "rp":             rp,
        "gate_coupling":  COUPLING,
        "rs":             0.0,
        "rs_replica":     0.0,
        "pair_units":     24,
        "replica_units":  3,
        "drain_dc":       1.2,
        "gate_range":     (0.0, 1.5),
        "gate_max":       2.2,
        "source_max":     0.6,
    }


def linear_slope_unit(gate, drain, source):
    return SLOPE * np.clip(gate - source - THRESHOLD, 0, None)


def fixed_copy(gate_mid):
    return COPY, 0.7


def test_fixed_point_of_a_linear_unit_in_class_b():
    point = model.predict_amplitude(linear_core(), linear_slope_unit, fixed_copy, (0.05, 1.25))
    assert point["v0"] == pytest.approx(math.pi * COPY / (6 * SLOPE * COUPLING), rel=1e-3)
    assert point["gate_mid"] == pytest.approx(THRESHOLD, abs=1e-3)
    assert point["alpha"] == pytest.approx(math.pi / 4, rel=2e-3)
    assert point["idc"] == pytest.approx(8 * COPY, rel=1e-3)
    assert point["copy"] == pytest.approx(COPY)


def test_fixed_point_holds_the_loop_equation():
    core = linear_core(rp=300.0)
    point = model.predict_amplitude(core, linear_slope_unit, fixed_copy, (0.05, 1.25))
    assert point["v0"] == pytest.approx(point["alpha"] * point["idc"] * 300.0, rel=1e-5)
    assert point["v0"] < math.pi * COPY / (6 * SLOPE * COUPLING)


def test_fixed_point_with_too_small_a_tank_fails():
    # the loop gain at small swing is 24 a k Rp = 0.12, and alpha Idc Rp stays below 65 mV
    with pytest.raises(ValueError):
        model.predict_amplitude(linear_core(rp=20.0), linear_slope_unit, fixed_copy, (0.05, 1.25))


def test_copy_beyond_the_replica_fails():
    def huge_copy(gate_mid):
        return 1.0, 0.7
    with pytest.raises(ValueError):
        model.balance(0.5, linear_core(), linear_slope_unit, huge_copy)


def test_fixed_point_scan_takes_the_first_crossing_from_above():
    # loop(v) - v crosses down at 0.3 V, up at 0.6 V and down again at 0.9 V
    def loop(v0):
        return v0 - (v0 - 0.3) * (v0 - 0.6) * (v0 - 0.9)
    assert model.fixed_point(loop, 0.05, 1.25) == pytest.approx(0.3, abs=1e-6)


def test_fixed_point_without_a_crossing_fails():
    with pytest.raises(ValueError):
        model.fixed_point(lambda v0: 2 * v0, 0.05, 1.25)


def test_bracketed_root():
    assert model.bracketed_root(lambda x: x ** 3 - 0.125, 0.0, 1.0, "cube") == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ValueError):
        model.bracketed_root(lambda x: x + 1, 0.0, 1.0, "line")


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def test_signal_power():
    # 0.75^2 / (2 * 281.25) = 1 mW
    assert model.signal_power(0.75, 281.25) == pytest.approx(1e-3)


def test_noise_factor_of_the_tank_alone_is_one():
    assert model.noise_factor(4 * K * 300 / 250, 250, 300) == pytest.approx(1.0)
    assert model.noise_factor(2.5 * 4 * K * 300 / 250, 250, 300) == pytest.approx(2.5)


def test_leeson_at_a_hand_computed_point():
    # F 2, 300 K, 1 mW, f0 2.4 GHz, Q 10, 1 MHz:
    # 2 F k T / Psig = 1.6568e-17, (f0 / (2 Q df))^2 = 14400,
    # 10 log10(1.6568e-17 * 14401) = -126.223 dBc/Hz
    assert model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 300) == pytest.approx(-126.223, abs=0.01)


def test_leeson_moves_the_right_way():
    base = model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 300)
    assert model.leeson(1e6, 2.4e9, 10, 1e-3, 4, 300) == pytest.approx(base + 3.0103, abs=1e-3)
    assert model.leeson(1e6, 2.4e9, 10, 2e-3, 2, 300) == pytest.approx(base - 3.0103, abs=1e-3)
    assert model.leeson(2e6, 2.4e9, 10, 1e-3, 2, 300) == pytest.approx(base - 6.02, abs=0.01)


def test_figure_of_merit():
    # 120 + 20 log10(2400) - 0 = 187.604 dB
    assert model.figure_of_merit(-120, 2.4e9, 1e-3) == pytest.approx(187.604, abs=1e-3)
    assert model.figure_of_merit(-120, 2.4e9, 10e-3) == pytest.approx(177.604, abs=1e-3)


def test_kelvin():
    assert model.kelvin(27) == pytest.approx(300.15)
