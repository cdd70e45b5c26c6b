# ---------------------------------------------------------------------------
# waveform.py   Crossings, cycles and averages of transient vectors
# ---------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from veslo import MeasurementError

HYSTERESIS       = 1e-3    # V below zero that arms the next rising crossing
MIN_CYCLES       = 10      # whole cycles a window needs to decide a figure
SETTLED_FRACTION = 0.90    # of the final amplitude, for the start-up time
SETTLED_SPREAD   = 0.10    # greatest (max - min)/final of a settled window
STEP_RESOLUTION  = 0.005   # least |final - initial|/initial of a step
SETTLE_SPAN      = 50e-9   # s, end of the run that the settle check reads
SETTLE_LIMIT     = 0.1     # %, greatest creep of a settled envelope
SETTLE_AVERAGE   = 8       # cycles in each running mean of the settle check


class Cycle(NamedTuple):
    start: float
    end: float
    amplitude: float

    @property
    def mid(self):
        return 0.5 * (self.start + self.end)


# ---------------------------------------------------------------------------
# Crossings and cycles
# ---------------------------------------------------------------------------

def rising_crossings(time, values, level=0.0, hysteresis=0.0):
    """Interpolated times where values rise through level."""
    crossings = []
    armed = False
    for i in range(len(values) - 1):
        if values[i] < level - hysteresis:
            armed = True
        if armed and values[i] < level <= values[i + 1]:
            fraction = (level - values[i]) / (values[i + 1] - values[i])
            crossings.append(time[i] + fraction * (time[i + 1] - time[i]))
            armed = False
    return np.array(crossings)


def vertex(time, values, k):
    """Value at the vertex of the parabola through samples k - 1, k and k + 1."""
    if k == 0 or k == len(values) - 1:
        return values[k]
    before, after = time[k - 1] - time[k], time[k + 1] - time[k]
    rise_before, rise_after = values[k - 1] - values[k], values[k + 1] - values[k]
    determinant = before * after * (after - before)
    if determinant == 0:
        return values[k]
    slope = (rise_before * after ** 2 - rise_after * before ** 2) / determinant
    curvature = (rise_after * before - rise_before * after) / determinant
    if curvature == 0 or not before <= -slope / (2 * curvature) <= after:
        return values[k]
    return values[k] - slope ** 2 / (4 * curvature)


def cycles(time, values):
    """Cycles between rising zero crossings, each with half its crest-to-trough swing."""
    # Each crossing is armed only HYSTERESIS below zero, so that solver noise
    # about zero in a dead oscillator gives no cycles.
    crossings = rising_crossings(time, values, 0.0, HYSTERESIS)
    result = []
    for start, end in zip(crossings[:-1], crossings[1:]):
        first = np.searchsorted(time, start, side="left")
        last = np.searchsorted(time, end, side="right")
        segment = values[first:last]

        # Read crest and trough at the vertex of the parabola through the
        # extreme sample and its neighbours. The extreme sample alone misses
        # by up to 0.45 % at 12.5 ps and 2.4 GHz, in a slow beat with the period.
        peak = vertex(time, values, first + int(np.argmax(segment)))
        trough = vertex(time, values, first + int(np.argmin(segment)))
        result.append(Cycle(start, end, (peak - trough) / 2))
    return result


def inside(cycle_list, t_from, t_to):
    """The cycles lying wholly inside [t_from, t_to]."""
    return [cycle for cycle in cycle_list if cycle.start >= t_from and cycle.end <= t_to]


def window(cycle_list, t_from, t_to, what):
    """As inside, failing with fewer than MIN_CYCLES cycles."""
    cycles_inside = inside(cycle_list, t_from, t_to)
    if len(cycles_inside) < MIN_CYCLES:
        raise MeasurementError(f"{what}: {len(cycles_inside)} whole cycles from "
                               f"{t_from * 1e9:.2f} ns to {t_to * 1e9:.2f} ns, {MIN_CYCLES} needed")
    return cycles_inside


def frequency(cycle_list):
    return len(cycle_list) / (cycle_list[-1].end - cycle_list[0].start)


def mean_amplitude(cycle_list):
    return float(np.mean([cycle.amplitude for cycle in cycle_list]))


# ---------------------------------------------------------------------------
# Levels and averages
# ---------------------------------------------------------------------------

def rise_time(time, values, what):
    """First rising crossing through half the final value."""
    final = values[-1]
    if final <= 0:
        raise MeasurementError(f"{what} ends at {final:.3g} V and is never asserted")
    crossings = rising_crossings(time, values, final / 2)
    if len(crossings) == 0:
        raise MeasurementError(f"{what} never rises through half its final value")
    return crossings[0]


def time_mean(time, values, t_from, t_to):
    """Time-weighted mean over [t_from, t_to], trapezoidal."""
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasurementError(f"mean from {t_from * 1e9:.2f} ns to {t_to * 1e9:.2f} ns "
                               f"lies outside the run")
    between = (time > t_from) & (time < t_to)
    points = np.concatenate(([t_from], time[between], [t_to]))
    samples = np.concatenate(([np.interp(t_from, time, values)], values[between],
                              [np.interp(t_to, time, values)]))
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return area / (t_to - t_from)


# ---------------------------------------------------------------------------
# Envelope figures
# ---------------------------------------------------------------------------

def settling_time(cycle_list, t_en, t_end, steady_window):
    """Time from t_en after which every cycle stays at or above 90 % of final.

    A run that does not oscillate, or whose last window spreads by more than
    10 %, gives its whole length from t_en, so that the figure fails.
    """
    run_length = t_end - t_en
    if t_en > t_end - steady_window:
        raise MeasurementError("enable comes after the start of the steady window")

    last = inside(cycle_list, t_end - steady_window, t_end)
    if len(last) < MIN_CYCLES:
        return run_length

    amplitudes = [cycle.amplitude for cycle in last]
    final = mean_amplitude(last)
    if (max(amplitudes) - min(amplitudes)) / final > SETTLED_SPREAD:
        return run_length

    threshold = SETTLED_FRACTION * final
    envelope = [cycle for cycle in cycle_list if cycle.start >= t_en]
    below = [k for k, cycle in enumerate(envelope) if cycle.amplitude < threshold]
    if not below:
        return envelope[0].mid - t_en

    before, after = envelope[below[-1]], envelope[below[-1] + 1]
    fraction = (threshold - before.amplitude) / (after.amplitude - before.amplitude)
    return before.mid + fraction * (after.mid - before.mid) - t_en


def creep_pct(cycle_list, t_end, what):
    """Spread of the envelope over the last SETTLE_SPAN, in % of its mean.

    Each point of the envelope is a running mean over SETTLE_AVERAGE cycles,
    so that a tail and a ringing both count and single cycles do not.
    """
    last = window(cycle_list, t_end - SETTLE_SPAN, t_end, what)
    amplitudes = np.array([cycle.amplitude for cycle in last])
    envelope = np.convolve(amplitudes, np.ones(SETTLE_AVERAGE) / SETTLE_AVERAGE, mode="valid")
    return float(100 * (envelope.max() - envelope.min()) / amplitudes.mean())


def settled(cycle_list, t_end, what):
    """creep_pct, failing beyond SETTLE_LIMIT so that no figure is read."""
    creep = creep_pct(cycle_list, t_end, what)
    if creep > SETTLE_LIMIT:
        raise MeasurementError(f"{what} creeps by {creep:.3f} % over the last "
                               f"{SETTLE_SPAN * 1e9:.0f} ns, more than {SETTLE_LIMIT} %")
    return creep


def overshoot_pct(before, last, after):
    """Overshoot of the amplitude envelope after an upward step."""
    initial = mean_amplitude(before)
    final = mean_amplitude(last)
    peak = max(cycle.amplitude for cycle in after)
    if abs(final - initial) < STEP_RESOLUTION * initial:
        raise MeasurementError(f"the amplitude moved from {initial:.4f} V to {final:.4f} V, "
                               f"too little to decide an overshoot")
    if final < initial:
        raise MeasurementError(f"the amplitude fell from {initial:.4f} V to {final:.4f} V "
                               f"after an upward step")
    if peak <= final:
        return 0.0
    return 100 * (peak - final) / (final - initial)
