# ---------------------------------------------------------------------------
# test_waveform.py   Crossings, cycles and envelopes on known signals
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import make_cases
from veslo import MeasurementError
from veslo import waveform

FREQUENCY = 2.4e9
PERIOD    = 1 / FREQUENCY
AMPLITUDE = 0.75

SIM_STEP      = 12.5e-12   # s, the whole-IP transients' step
SIM_FREQUENCY = 2.43e9     # Hz, 32.9 steps a cycle, so the crest samples beat slowly
HARMONICS     = ((3, 0.01, 0.3), (5, 0.002, 0.5))   # order, share and phase, each above the whole IP's
SOLVER_NOISE  = 20e-6      # V rms on every sample


def grid(stop, points_per_cycle=200):
    return make_cases.time_grid(stop, PERIOD / points_per_cycle)


def enveloped_sine(time, knots):
    """vd with a piecewise-linear envelope through the (time, amplitude) knots."""
    envelope = np.interp(time, [t for t, _ in knots], [a for _, a in knots])
    return envelope * np.sin(2 * np.pi * FREQUENCY * time)


# ---------------------------------------------------------------------------
# Crossings and cycles
# ---------------------------------------------------------------------------

def test_rising_crossings_of_a_delayed_sine():
    time = grid(5e-9)
    delay = 0.1e-9
    values = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (time - delay))
    crossings = waveform.rising_crossings(time, values)
    expected = delay + PERIOD * np.arange(len(crossings))
    assert len(crossings) == 12
    assert np.allclose(crossings, expected, rtol=0, atol=1e-14)


def test_falling_sine_crosses_half_a_period_later():
    time = grid(5e-9)
    values = -AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    crossings = waveform.rising_crossings(time, values)
    assert crossings[0] == pytest.approx(PERIOD / 2, abs=1e-14)


def test_level_crossing_of_an_edge():
    time = np.linspace(0, 10e-9, 1001)
    edge = make_cases.ramp(time, 4e-9, 4.1e-9, 1.2)
    assert waveform.rising_crossings(time, edge, level=0.6)[0] == pytest.approx(4.05e-9, abs=1e-15)
    assert len(waveform.rising_crossings(time, 1.2 - edge, level=0.6)) == 0


def test_hysteresis_rejects_noise_about_zero():
    time = grid(5e-9)
    noise = 0.4e-3 * np.sin(2 * np.pi * 37 * FREQUENCY * time)
    assert len(waveform.rising_crossings(time, noise)) > 100
    assert len(waveform.cycles(time, noise)) == 0

    clean = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    assert len(waveform.cycles(time, clean + noise)) == len(waveform.cycles(time, clean)) == 10


def test_cycle_amplitude_is_peak_differential():
    time = grid(6e-9)
    values = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time) + 0.2
    cycles = waveform.cycles(time, values)
    assert len(cycles) >= 12
    for cycle in cycles:
        assert cycle.amplitude == pytest.approx(AMPLITUDE, rel=2e-4)
        assert cycle.end - cycle.start == pytest.approx(PERIOD, rel=1e-6)


def test_cycle_amplitude_at_the_simulation_step():
    time = make_cases.time_grid(60e-9, SIM_STEP)
    values = AMPLITUDE * np.sin(2 * np.pi * SIM_FREQUENCY * time)
    cycles = waveform.cycles(time, values)
    sampled = []
    for cycle in cycles:
        inside = (time >= cycle.start) & (time <= cycle.end)
        sampled.append((values[inside].max() - values[inside].min()) / 2)
        assert cycle.amplitude == pytest.approx(AMPLITUDE, rel=1e-4)
    assert (AMPLITUDE - min(sampled)) / AMPLITUDE > 0.002


def test_frequency_over_whole_cycles():
    time = grid(20e-9, points_per_cycle=36)
    cycles = waveform.cycles(time, AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time))
    steady = waveform.window(cycles, 5e-9, 20e-9, "test")
    assert all(5e-9 <= cycle.start and cycle.end <= 20e-9 for cycle in steady)
    assert len(steady) == 35
    assert waveform.frequency(steady) == pytest.approx(FREQUENCY, rel=1e-6)


def test_window_with_too_few_cycles_fails():
    time = grid(20e-9, points_per_cycle=36)
    cycles = waveform.cycles(time, AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time))
    with pytest.raises(MeasurementError, match="whole cycles"):
        waveform.window(cycles, 17e-9, 20e-9, "test")


def test_no_oscillation_fails():
    time = grid(20e-9, points_per_cycle=36)
    cycles = waveform.cycles(time, np.full_like(time, 0.3))
    with pytest.raises(MeasurementError):
        waveform.window(cycles, 0, 20e-9, "test")


# ---------------------------------------------------------------------------
# Levels and averages
# ---------------------------------------------------------------------------

def test_rise_time_at_half_the_final_value():
    time = np.linspace(0, 20e-9, 2001)
    enable = make_cases.ramp(time, 5e-9, 5.1e-9, 1.2)
    assert waveform.rise_time(time, enable, "en") == pytest.approx(5.05e-9, abs=1e-15)
    assert waveform.rise_time(time, enable / 2, "en") == pytest.approx(5.05e-9, abs=1e-15)


@pytest.mark.parametrize("shape", ["low", "falling", "pulse"])
def test_enable_that_is_never_asserted_fails(shape):
    time = np.linspace(0, 20e-9, 2001)
    edge = make_cases.ramp(time, 5e-9, 5.1e-9, 1.2)
    enable = {"low": np.zeros_like(time), "falling": 1.2 - edge,
              "pulse": edge - make_cases.ramp(time, 9e-9, 9.1e-9, 1.2)}[shape]
    with pytest.raises(MeasurementError):
        waveform.rise_time(time, enable, "en")


def test_time_mean_weights_uneven_steps():
    time = np.concatenate((np.linspace(0, 0.5, 501), np.linspace(0.6, 1.0, 5)))
    values = 2 * time + 1
    assert np.mean(values[(time >= 0.25) & (time <= 0.75)]) < 1.9
    assert waveform.time_mean(time, values, 0.25, 0.75) == pytest.approx(2.0, rel=1e-12)


def test_time_mean_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        waveform.time_mean(time, time, 0.5e-9, 1.5e-9)


# ---------------------------------------------------------------------------
# Start-up time
# ---------------------------------------------------------------------------

def settling(knots, stop, t_en=2e-9):
    time = grid(stop, points_per_cycle=60)
    cycles = waveform.cycles(time, enveloped_sine(time, knots))
    return waveform.settling_time(cycles, t_en, time[-1], 30e-9)


def test_settling_time_of_a_linear_ramp():
    knots = [(0, 0), (10e-9, 0), (50e-9, AMPLITUDE), (120e-9, AMPLITUDE)]
    assert settling(knots, 120e-9) == pytest.approx(46e-9 - 2e-9, abs=0.05e-9)


def test_settling_time_takes_the_last_upward_crossing():
    knots = [(0, 0), (20e-9, AMPLITUDE), (40e-9, AMPLITUDE), (42e-9, 0.6 * AMPLITUDE),
             (44e-9, AMPLITUDE), (100e-9, AMPLITUDE)]
    assert settling(knots, 100e-9) == pytest.approx(43.5e-9 - 2e-9, abs=0.05e-9)


def test_settling_time_of_a_run_already_settled():
    knots = [(0, AMPLITUDE), (60e-9, AMPLITUDE)]
    first_cycle = np.ceil(2e-9 / PERIOD) * PERIOD
    assert settling(knots, 60e-9) == pytest.approx(first_cycle + PERIOD / 2 - 2e-9, abs=1e-13)


@pytest.mark.parametrize("spread, settled", [(0.05, True), (0.15, False)])
def test_settling_time_of_a_drifting_end(spread, settled):
    knots = [(0, 0), (10e-9, AMPLITUDE), (70e-9, AMPLITUDE), (100e-9, AMPLITUDE * (1 + spread))]
    result = settling(knots, 100e-9)
    if settled:
        final = AMPLITUDE * (1 + spread / 2)
        assert result == pytest.approx(10e-9 * 0.9 * final / AMPLITUDE - 2e-9, abs=0.05e-9)
    else:
        assert result == pytest.approx(100e-9 - 2e-9)


def test_settling_time_without_oscillation_is_the_run_length():
    knots = [(0, 0), (100e-9, 0)]
    assert settling(knots, 100e-9) == pytest.approx(98e-9)


# ---------------------------------------------------------------------------
# Step overshoot
# ---------------------------------------------------------------------------

def step_windows(knots, stop=130e-9, t_step=60e-9):
    time = grid(stop, points_per_cycle=60)
    cycles = waveform.cycles(time, enveloped_sine(time, knots))
    before = waveform.window(cycles, t_step - 30e-9, t_step, "before")
    last = waveform.window(cycles, stop - 30e-9, stop, "last")
    after = [cycle for cycle in cycles if cycle.start >= t_step]
    return before, last, after


def step_knots(initial, peak, final):
    return [(0, initial), (60e-9, initial), (70e-9, peak), (80e-9, peak), (90e-9, final),
            (130e-9, final)]


def test_overshoot_of_a_known_step():
    windows = step_windows(step_knots(0.70, 0.784, 0.77))
    assert waveform.overshoot_pct(*windows) == pytest.approx(20.0, abs=0.3)


def test_overshoot_of_a_larger_step():
    windows = step_windows(step_knots(0.60, 0.90, 0.80))
    assert waveform.overshoot_pct(*windows) == pytest.approx(50.0, abs=0.5)


def test_no_overshoot_when_the_peak_stays_at_final():
    before = [waveform.Cycle(k, k + 1, 0.625) for k in range(10)]
    rise = [waveform.Cycle(k, k + 1, 0.625 + 0.004 * (k - 10)) for k in range(10, 40)]
    last = [waveform.Cycle(k, k + 1, 0.75) for k in range(40, 50)]
    assert waveform.overshoot_pct(before, last, rise + last) == 0.0


def test_smooth_approach_gives_only_sampling_overshoot():
    windows = step_windows(step_knots(0.70, 0.77, 0.77))
    assert 0.0 <= waveform.overshoot_pct(*windows) < 0.5


def test_step_too_small_to_decide_fails():
    windows = step_windows(step_knots(0.750, 0.760, 0.752))
    with pytest.raises(MeasurementError, match="too little"):
        waveform.overshoot_pct(*windows)


def test_falling_amplitude_after_an_upward_step_fails():
    windows = step_windows(step_knots(0.77, 0.70, 0.70))
    with pytest.raises(MeasurementError, match="fell"):
        waveform.overshoot_pct(*windows)


# ---------------------------------------------------------------------------
# Settle check
# ---------------------------------------------------------------------------

def simulated_tank(envelope, stop=150e-9, seed=7):
    """vd on the 12.5 ps grid, with a class-C tank's harmonics and solver noise."""
    time = make_cases.time_grid(stop, SIM_STEP)
    phase = 2 * np.pi * SIM_FREQUENCY * time
    shape = np.sin(phase)
    for order, share, offset in HARMONICS:
        shape = shape + share * np.sin(order * phase + offset)
    noise = np.random.default_rng(seed).normal(0, SOLVER_NOISE, len(time))
    return time, envelope(time) * shape + noise


def tank_creep(envelope):
    time, values = simulated_tank(envelope)
    return waveform.creep_pct(waveform.cycles(time, values), time[-1], "test")


def test_settled_envelope_passes_despite_its_sampling():
    time, values = simulated_tank(lambda time: np.full_like(time, AMPLITUDE))
    cycles = waveform.cycles(time, values)
    last = waveform.inside(cycles, time[-1] - 50e-9, time[-1])
    sampled = []
    for cycle in last:
        inside = (time >= cycle.start) & (time <= cycle.end)
        sampled.append((values[inside].max() - values[inside].min()) / 2)
    assert 100 * np.ptp(sampled) / np.mean(sampled) > 0.2

    creep = waveform.settled(cycles, time[-1], "test")
    assert creep < 0.02


@pytest.mark.parametrize("rate, creep", [(0.05, 0.232), (0.1, 0.461)])
def test_creeping_envelope_fails(rate, creep):
    # rate in % per 10 ns, as the tails at tt and at ss_cold, 85 C, 1.08 V
    envelope = lambda time: AMPLITUDE * (1 + rate / 100 * time / 10e-9)
    assert tank_creep(envelope) == pytest.approx(creep, abs=0.01)
    time, values = simulated_tank(envelope)
    with pytest.raises(MeasurementError, match="creeps by"):
        waveform.settled(waveform.cycles(time, values), time[-1], "test")


def test_slow_tail_inside_the_limit_passes():
    envelope = lambda time: AMPLITUDE * (1 + 0.01 / 100 * time / 10e-9)
    assert 0.03 < tank_creep(envelope) < 0.06


@pytest.mark.parametrize("period", [17.8e-9, 10e-9, 50e-9])
def test_ringing_envelope_fails(period):
    envelope = lambda time: AMPLITUDE * (1 + 0.01 * np.sin(2 * np.pi * time / period))
    assert tank_creep(envelope) > 1.0
    time, values = simulated_tank(envelope)
    with pytest.raises(MeasurementError, match="creeps by"):
        waveform.settled(waveform.cycles(time, values), time[-1], "test")


def test_settle_check_of_a_short_run_fails():
    time, values = simulated_tank(lambda time: np.full_like(time, AMPLITUDE), stop=3e-9)
    with pytest.raises(MeasurementError, match="whole cycles"):
        waveform.settled(waveform.cycles(time, values), time[-1], "test")
