# ---------------------------------------------------------------------------
# test_model_bench.py   Model bench measurements on generated runs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import make_cases
from veslo import MeasurementError
from veslo import model
from veslo import model_bench

FREQUENCY = 2.4e9
AMPLITUDE = 0.78
VDD       = 1.2


# ---------------------------------------------------------------------------
# Steady-state run
# ---------------------------------------------------------------------------

def steady_vectors(stop=60e-9, amplitude=AMPLITUDE, creep=0.0):
    time = make_cases.time_grid(stop, 1 / (FREQUENCY * 200))
    phase = 2 * math.pi * FREQUENCY * time
    envelope = amplitude * (1 + creep * time / stop)
    tank_p, tank_n = make_cases.tank(time, envelope, FREQUENCY, VDD)
    ripple = 1e-3 * np.sin(2 * phase)
    return {
        "time":                   time,
        "v(xdut.tank_p)":         tank_p,
        "v(xdut.tank_n)":         tank_n,
        "v(xdut.xcore.g_p)":      0.82 - 0.25 * np.sin(phase),
        "v(xdut.xcore.g_n)":      0.82 + 0.25 * np.sin(phase),
        "v(xdut.xcore.vctrl)":    np.full_like(time, 0.82),
        "v(vdd)":                 np.full_like(time, VDD),
        "i(vsup)":                np.full_like(time, -6e-3),
        "v(iref)":                np.full_like(time, 0.7),
        "v(out_p)":               np.full_like(time, 0.5),
        "v(out_n)":               np.full_like(time, 0.5),
        "i(l.xdut.xind.l1)":      -2.1e-3 + 5e-3 * np.sin(phase) + ripple,
        "i(l.xdut.xind.l2)":      2.1e-3 + 5e-3 * np.sin(phase) + ripple,
        "i(@r.xdut.xind.rp1[i])": -1e-5 + 1e-3 * np.sin(phase),
        "i(@r.xdut.xind.rp2[i])": 1e-5 - 1e-3 * np.sin(phase),
    }


def test_steady_figures_of_a_known_sine(tmp_path):
    make_cases.write_raw(tmp_path / "steady.raw", steady_vectors(), "steady case")
    steady = model_bench.measure_steady(tmp_path)
    assert steady["v0"] == pytest.approx(AMPLITUDE, rel=2e-3)
    assert steady["frequency"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert steady["gate_mid"] == pytest.approx(0.82, abs=1e-3)
    assert steady["gate_swing"] == pytest.approx(0.25, rel=2e-3)
    assert steady["coupling"] == pytest.approx(0.25 / AMPLITUDE, rel=2e-3)
    assert steady["idc"] == pytest.approx(4.22e-3, rel=1e-3)
    assert steady["power"] == pytest.approx(7.2e-3, rel=1e-6)
    assert steady["v0_creep"] < 0.01


def test_steady_still_falling_fails(tmp_path):
    make_cases.write_raw(tmp_path / "steady.raw", steady_vectors(creep=-0.005), "steady case")
    with pytest.raises(MeasurementError, match="steady tank creeps by"):
        model_bench.measure_steady(tmp_path)


def test_steady_without_a_coil_current_fails(tmp_path):
    vectors = steady_vectors()
    del vectors["i(l.xdut.xind.l2)"]
    make_cases.write_raw(tmp_path / "steady.raw", vectors, "steady case")
    with pytest.raises(MeasurementError):
        model_bench.measure_steady(tmp_path)


def test_steady_with_a_dead_tank_fails(tmp_path):
    make_cases.write_raw(tmp_path / "steady.raw", steady_vectors(amplitude=0.0), "steady case")
    with pytest.raises(MeasurementError):
        model_bench.measure_steady(tmp_path)


def test_steady_with_the_pair_current_reversed_fails(tmp_path):
    vectors = steady_vectors()
    vectors["i(l.xdut.xind.l1)"], vectors["i(l.xdut.xind.l2)"] = vectors["i(l.xdut.xind.l2)"], vectors["i(l.xdut.xind.l1)"]
    vectors["i(@r.xdut.xind.rp1[i])"], vectors["i(@r.xdut.xind.rp2[i])"] = \
        vectors["i(@r.xdut.xind.rp2[i])"], vectors["i(@r.xdut.xind.rp1[i])"]
    make_cases.write_raw(tmp_path / "steady.raw", vectors, "steady case")
    with pytest.raises(MeasurementError):
        model_bench.measure_steady(tmp_path)


def test_steady_garbled_raw_fails(tmp_path):
    make_cases.write_raw(tmp_path / "steady.raw", steady_vectors(), "steady case")
    content = (tmp_path / "steady.raw").read_bytes()
    (tmp_path / "steady.raw").write_bytes(content[: len(content) // 2])
    with pytest.raises(MeasurementError):
        model_bench.measure_steady(tmp_path)


# ---------------------------------------------------------------------------
# Tank admittance
# ---------------------------------------------------------------------------

def write_tank(folder, rows=None):
    frequency = np.linspace(1.8e9, 3.2e9, 141)
    omega = 2 * math.pi * frequency
    core = 1 / 1800 + 1j * omega * 2.05e-12
    coil = 1 / 310 - 1j / (omega * 2.0e-9)
    total, alone = 1 / (core + coil), 1 / coil
    columns = [frequency, total.real, frequency, total.imag, frequency, alone.real, frequency, alone.imag,
               frequency, np.full_like(frequency, 0.34)]
    data = np.column_stack(columns)
    np.savetxt(folder / "tank.txt", data if rows is None else data[:rows])


def test_tank_of_a_known_lc(tmp_path):
    write_tank(tmp_path)
    tank = model_bench.measure_tank(tmp_path)
    assert tank["f0"] == pytest.approx(model.f0(2e-9, 2.05e-12), rel=1e-3)
    assert tank["c"] == pytest.approx(2.05e-12, rel=1e-3)
    assert tank["l"] == pytest.approx(2.0e-9, rel=1e-3)
    assert tank["rp"] == pytest.approx(1 / (1 / 1800 + 1 / 310), rel=1e-4)


def test_tank_without_its_resonance_fails(tmp_path):
    write_tank(tmp_path, rows=30)
    with pytest.raises(MeasurementError):
        model_bench.measure_tank(tmp_path)


# ---------------------------------------------------------------------------
# Unit I-V surface
# ---------------------------------------------------------------------------

def known_unit(gate, drain, source):
    return 1e-4 * np.clip(gate - source - 0.5, 0, None) * (1 + 0.05 * drain)


def write_unit_iv(folder, drop=0):
    rows = []
    for drain in model_bench.DRAIN_SWEEP:
        for source in model_bench.SOURCE_SWEEP:
            for gate in model_bench.GATE_SWEEP:
                rows.append((gate, known_unit(gate, drain, source)))
    np.savetxt(folder / "unit_iv.txt", np.array(rows[drop:]))


def test_unit_surface_between_grid_points(tmp_path):
    write_unit_iv(tmp_path)
    unit_current = model_bench.unit_surface(tmp_path)
    gate, drain, source = np.array([0.913, 1.4]), np.array([0.84, 1.63]), np.array([0.031, 0.117])
    assert np.allclose(unit_current(gate, drain, source), known_unit(gate, drain, source), rtol=1e-3)


def test_unit_surface_short_of_points_fails(tmp_path):
    write_unit_iv(tmp_path, drop=5)
    with pytest.raises(MeasurementError):
        model_bench.unit_surface(tmp_path)


def test_unit_surface_outside_its_sweep_fails(tmp_path):
    write_unit_iv(tmp_path)
    unit_current = model_bench.unit_surface(tmp_path)
    with pytest.raises(MeasurementError):
        unit_current(np.array([1.0]), np.array([2.5]), np.array([0.0]))


# ---------------------------------------------------------------------------
# Copy against Vctrl
# ---------------------------------------------------------------------------
# Vctrl falls by 10 mV per uA of replica current through 0.8 V at 500 uA,
# the fold's level falls by 0.1 V per mA, and sum rises by 20 mV per volt
# that Vctrl falls.

def write_copy(folder, vctrl_drop=1.0, rows=None):
    current = np.linspace(0, 1.2e-3, model_bench.COPY_POINTS)
    vctrl = np.clip(0.8 - vctrl_drop * 1e4 * (current - 500e-6), 0.05, 1.15)
    rep = 0.75 - 100 * current
    summing = 0.55 + 0.02 * (0.8 - vctrl)
    data = np.column_stack([current, vctrl, current, rep, current, summing])
    np.savetxt(folder / "copy.txt", data if rows is None else data[:rows])


def test_copy_of_a_known_curve(tmp_path):
    write_copy(tmp_path)
    copy_at, summing_at, (low, high) = model_bench.copy_curve(tmp_path)
    assert low == pytest.approx(0.051) and high == pytest.approx(1.149)
    copy, rep = copy_at(0.8)
    assert copy == pytest.approx(500e-6, rel=1e-6)
    assert rep == pytest.approx(0.70, abs=1e-6)
    assert copy_at(0.9123)[0] == pytest.approx(500e-6 - 11.23e-6, rel=1e-6)
    assert summing_at(0.9123) == pytest.approx(0.55 - 0.02 * 0.1123, abs=1e-9)


def test_copy_outside_the_sweep_fails(tmp_path):
    write_copy(tmp_path)
    copy_at, summing_at, _ = model_bench.copy_curve(tmp_path)
    with pytest.raises(ValueError):
        copy_at(1.2)
    with pytest.raises(ValueError):
        summing_at(1.2)


def test_copy_that_never_balances_fails(tmp_path):
    write_copy(tmp_path, vctrl_drop=0.01)
    with pytest.raises(MeasurementError):
        model_bench.copy_curve(tmp_path)


def test_copy_short_of_points_fails(tmp_path):
    write_copy(tmp_path, rows=1000)
    with pytest.raises(MeasurementError):
        model_bench.copy_curve(tmp_path)


def test_copy_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.copy_curve(tmp_path)
    (tmp_path / "copy.txt").write_text("0 0.8 0\n1e-6 nan 1e-6 0.7\n")
    with pytest.raises(MeasurementError):
        model_bench.copy_curve(tmp_path)


# ---------------------------------------------------------------------------
# Driven gate swing
# ---------------------------------------------------------------------------

def write_gate(folder, gate=0.25, cycles=12.5, harmonic=0.0):
    time = np.arange(model_bench.GATE_START, model_bench.GATE_START + cycles / FREQUENCY, 2e-12)
    phase = 2 * math.pi * FREQUENCY * time
    tank = 0.8 * np.sin(phase) + harmonic * np.sin(3 * phase)
    gate_p = 0.82 - gate * np.sin(phase + 0.01) + harmonic * np.sin(2 * phase)
    gate_n = 0.82 + gate * np.sin(phase + 0.01) + harmonic * np.sin(2 * phase)
    np.savetxt(folder / "gate.txt", np.column_stack([time, tank, time, gate_p, time, gate_n]))


def test_gate_coupling_of_known_sines(tmp_path):
    write_gate(tmp_path)
    assert model_bench.measure_gate(tmp_path, FREQUENCY) == pytest.approx(0.25 / 0.8, rel=1e-3)


def test_gate_coupling_takes_the_fundamental(tmp_path):
    write_gate(tmp_path, gate=0.2, harmonic=0.03)
    assert model_bench.measure_gate(tmp_path, FREQUENCY) == pytest.approx(0.2 / 0.8, rel=1e-3)


def test_gate_run_short_of_cycles_fails(tmp_path):
    write_gate(tmp_path, cycles=6)
    with pytest.raises(MeasurementError):
        model_bench.measure_gate(tmp_path, FREQUENCY)


def test_gate_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.measure_gate(tmp_path, FREQUENCY)
    (tmp_path / "gate.txt").write_text("4e-9 0.1 4e-9 0.8\n")
    with pytest.raises(MeasurementError):
        model_bench.measure_gate(tmp_path, FREQUENCY)


# ---------------------------------------------------------------------------
# Resistor noise
# ---------------------------------------------------------------------------

def write_resistor_noise(folder, rsil_share=1.0, temperature=300.15):
    four_kt = 4 * model.BOLTZMANN * temperature
    np.savetxt(folder / "resistor_dc.txt", [[5e-3, 5e-3, 5e-3, 2.4e-4]])
    np.savetxt(folder / "rppd_noise.txt", [[1e6, math.sqrt(four_kt * 5000)]])
    np.savetxt(folder / "rsil_noise.txt", [[1e6, math.sqrt(rsil_share * four_kt * 240)]])
    np.savetxt(folder / "coil_ac.txt", [[2.4e9, 3.0]])
    np.savetxt(folder / "coil_noise.txt", [[2.4e9, math.sqrt(four_kt * 3.0)]])


def test_resistor_noise_of_thermal_resistors(tmp_path):
    write_resistor_noise(tmp_path)
    ratios, r_rsil = model_bench.check_resistor_noise(tmp_path, 300.15)
    assert r_rsil == pytest.approx(240)
    assert all(ratio == pytest.approx(1.0, rel=1e-6) for ratio in ratios.values())


def test_resistor_noise_missing_from_a_resistor_fails(tmp_path):
    write_resistor_noise(tmp_path, rsil_share=0.0)
    with pytest.raises(MeasurementError):
        model_bench.check_resistor_noise(tmp_path, 300.15)
