# ---------------------------------------------------------------------------
# post.py   Sign-off figures of the oscillator benches
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from veslo import MeasurementError
from veslo import waveform
from veslo.netlist import mos_devices
from veslo.rawfile import read_raw

# ---------------------------------------------------------------------------
# Windows and ratings
# ---------------------------------------------------------------------------

OSC_WINDOW  = 30e-9    # s, steady end of the start-up run
BAND_WINDOW = 20e-9
STEP_WINDOW = 30e-9
PUSH_WINDOW = 20e-9
IDLE_WINDOW = 50e-9
IDLE_DRIFT  = 0.02     # of the idle current, between the two halves of its window

GATE_BAND   = 10e-3    # V about each final level, for the start and settling times
GATE_WINDOW = 1e-6     # s of each state that gives its final level
GATE_GUARD  = 100e-9   # s kept clear of the next edge
GATE_DRIFT  = 0.5e-3   # V, greatest change between the halves of that window
GATE_STEP   = 0.05     # V, least supply step that counts as one
GATE_EDGE   = 0.01     # of a step, the distance from a level that counts as on it

RATING          = {"lv": 1.6, "hv": 3.0}    # V, every terminal pair
JUNCTION_RATING = 1.6                       # V, hv drain and source to bulk, model card
PAIRS           = ("gs", "gd", "gb", "ds", "db", "sb")
JUNCTION_PAIRS  = ("db", "sb")


# ---------------------------------------------------------------------------
# Shared measurements
# ---------------------------------------------------------------------------

def tank_cycles(plot, instance):
    difference = plot.voltage(f"{instance}.tank_p") - plot.voltage(f"{instance}.tank_n")
    return waveform.cycles(plot.time, difference)


def steady_cycles(plot, instance, length):
    end = plot.time[-1]
    return waveform.window(tank_cycles(plot, instance), end - length, end, f"{instance} tank")


def stress_margins(plot, devices, t_en):
    """Least margin of each device class to its rating, from t_en on."""
    after = plot.time >= t_en
    worst = {}
    for device in devices:
        voltages = {terminal: plot.voltage(node)[after] for terminal, node in device.nodes.items()}
        for pair in PAIRS:
            peak = np.max(np.abs(voltages[pair[0]] - voltages[pair[1]]))
            checks = [(device.kind, RATING[device.kind])]
            if device.kind == "hv" and pair in JUNCTION_PAIRS:
                checks.append(("hv_junction", JUNCTION_RATING))
            for group, rating in checks:
                if group not in worst or rating - peak < worst[group][0]:
                    worst[group] = (rating - peak, device.name, pair, peak)

    figures = []
    notes = []
    for group in ("lv", "hv", "hv_junction"):
        if group not in worst:
            raise MeasurementError(f"the netlist has no device for the {group} margin")
        margin, name, pair, peak = worst[group]
        figures.append((f"{group}_margin_v", margin))
        notes.append(f"worst {group}: {name} {pair} peak {peak:.3f} V")
    return figures, notes


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def measure_osc(folder):
    plot = read_raw(folder / "osc.raw")
    devices = mos_devices(folder / "run.sp")
    time = plot.time
    end = time[-1]
    t_en = waveform.rise_time(time, plot.voltage("en"), "v(en)")

    tank = tank_cycles(plot, "xdut")
    output = waveform.cycles(time, plot.voltage("out_p") - plot.voltage("out_n"))
    creep = waveform.settled(tank, end, "xdut tank")
    buffer_creep = waveform.settled(output, end, "buffer output")

    steady = waveform.window(tank, end - OSC_WINDOW, end, "xdut tank")
    amplitudes = [cycle.amplitude for cycle in steady]
    buffer = waveform.window(output, end - OSC_WINDOW, end, "buffer output")

    supply = plot.voltage("vdd") * -plot.vector("i(vsup)")
    power = waveform.time_mean(time, supply, steady[0].start, steady[-1].end)
    if power <= 0:
        raise MeasurementError(f"vsup delivers {power * 1e3:.3g} mW, so its current sign is wrong")

    margins, notes = stress_margins(plot, devices, t_en)
    figures = [
        ("f_mid_ghz",  waveform.frequency(steady) / 1e9),
        ("amp_v",      min(amplitudes)),
        ("amp_v",      max(amplitudes)),
        ("t_start_ns", waveform.settling_time(tank, t_en, end, OSC_WINDOW) * 1e9),
        ("buf_mv",     min(cycle.amplitude for cycle in buffer) * 1e3),
        ("power_mw",   power * 1e3),
    ]
    settling = [
        ("creep_pct",     creep),
        ("buf_creep_pct", buffer_creep),
    ]
    return figures + margins + settling, notes


def measure_band(folder):
    plot = read_raw(folder / "band.raw")
    figures = [
        ("f_code0_ghz",  waveform.frequency(steady_cycles(plot, "xcode0", BAND_WINDOW)) / 1e9),
        ("f_code31_ghz", waveform.frequency(steady_cycles(plot, "xcode31", BAND_WINDOW)) / 1e9),
    ]
    return figures, []


def measure_step(folder):
    plot = read_raw(folder / "step.raw")
    time = plot.time
    end = time[-1]
    t_step = waveform.rise_time(time, plot.voltage("step"), "v(step)")
    if t_step > end - STEP_WINDOW:
        raise MeasurementError("the run ends less than one window after the Iref step")

    tank = tank_cycles(plot, "xdut")
    creep = waveform.settled(tank, end, "xdut tank")
    before = waveform.window(tank, t_step - STEP_WINDOW, t_step, "xdut tank before the step")
    last = waveform.window(tank, end - STEP_WINDOW, end, "xdut tank at the end")
    after = [cycle for cycle in tank if cycle.start >= t_step]
    figures = [
        ("overshoot_pct", waveform.overshoot_pct(before, last, after)),
        ("creep_pct",     creep),
    ]
    return figures, []


def measure_push(folder):
    plot = read_raw(folder / "push.raw")
    time = plot.time
    end = time[-1]
    f_lo = waveform.frequency(steady_cycles(plot, "xlo", PUSH_WINDOW))
    f_hi = waveform.frequency(steady_cycles(plot, "xhi", PUSH_WINDOW))
    v_lo = waveform.time_mean(time, plot.voltage("vdd_lo"), end - PUSH_WINDOW, end)
    v_hi = waveform.time_mean(time, plot.voltage("vdd_hi"), end - PUSH_WINDOW, end)
    if v_hi <= v_lo:
        raise MeasurementError(f"vdd_hi ({v_hi:.4f} V) is not above vdd_lo ({v_lo:.4f} V)")

    figures = [
        ("f_lo_ghz",          f_lo / 1e9),
        ("f_hi_ghz",          f_hi / 1e9),
        ("pushing_mhz_per_v", abs(f_hi - f_lo) / (v_hi - v_lo) / 1e6),
    ]
    return figures, []


def measure_idle(folder):
    plot = read_raw(folder / "idle.raw")
    time = plot.time
    end = time[-1]
    if np.max(np.abs(plot.voltage("en"))) > 0.01:
        raise MeasurementError("en leaves 0 V during the run")
    current = -plot.vector("i(vsup)")
    early = waveform.time_mean(time, current, end - IDLE_WINDOW, end - IDLE_WINDOW / 2)
    late = waveform.time_mean(time, current, end - IDLE_WINDOW / 2, end)
    if abs(late - early) > IDLE_DRIFT * abs(late) + 1e-9:
        raise MeasurementError(f"the supply current drifts from {early * 1e6:.4g} uA to {late * 1e6:.4g} uA")
    return [("idle_ua", waveform.time_mean(time, current, end - IDLE_WINDOW, end) * 1e6)], []


def measure_gate_supply(folder):
    plot = read_raw(folder / "gate_supply.raw")
    time = plot.time
    supply = plot.voltage("vdd")
    gate = plot.voltage("xdut.gate_supply")
    code = plot.voltage("code4")
    final = supply[-1]
    if final <= 0:
        raise MeasurementError(f"vdd ends at {final:.3g} V")

    def edge(values, old, new, crossing):
        tolerance = GATE_EDGE * abs(new - old)
        before = np.flatnonzero((time < crossing) & (np.abs(values - old) <= tolerance))
        after = np.flatnonzero((time > crossing) & (np.abs(values - new) <= tolerance))
        if len(before) == 0 or len(after) == 0:
            raise MeasurementError(f"the edge at {crossing * 1e6:.3f} us does not run "
                                   f"from {old:.3f} V to {new:.3f} V")
        return time[before[-1]], time[after[0]]

    # Ramp, supply steps and code edges
    crossings = waveform.rising_crossings(time, supply, 0.9 * final)
    if len(crossings) == 0:
        raise MeasurementError("vdd never reaches 90 % of its final level")
    t_ready = crossings[0]
    ramped = time > time[np.flatnonzero(np.abs(supply - final) <= GATE_EDGE * final)[0]]
    other = supply[ramped][np.argmax(np.abs(supply[ramped] - final))]
    if abs(other - final) < GATE_STEP:
        raise MeasurementError(f"vdd stays within {GATE_STEP * 1e3:.0f} mV of {final:.3f} V "
                               f"after the ramp, so there is no supply step")
    middle = 0.5 * (final + other)
    steps = np.sort(np.concatenate([waveform.rising_crossings(time, supply - middle),
                                    waveform.rising_crossings(time, middle - supply)]))
    steps = steps[steps > time[ramped][0]]
    code_on = waveform.rising_crossings(time, code, 0.5 * final)
    code_off = waveform.rising_crossings(time, -code, -0.5 * final)
    if len(steps) != 4 or len(code_on) != 1 or len(code_off) != 1:
        raise MeasurementError(f"{len(steps)} supply edges, {len(code_on)} rising and "
                               f"{len(code_off)} falling code edges, where 4, 1 and 1 are expected")

    events = [(t_ready, t_ready),
              edge(supply, final, other, steps[0]),
              edge(supply, other, final, steps[1]),
              edge(code, 0.0, final, code_on[0]),
              edge(supply, final, other, steps[2]),
              edge(supply, other, final, steps[3]),
              edge(code, final, 0.0, code_off[0])]
    ends = [event[0] - GATE_GUARD for event in events[1:]] + [time[-1]]
    for (start, finish), end in zip(events, ends):
        if end - finish < GATE_WINDOW:
            raise MeasurementError(f"the state from {finish * 1e6:.3f} us is too short or out "
                                   f"of order to read a settled level")

    # Final level of each state
    levels = []
    for end in ends:
        early = waveform.time_mean(time, gate, end - GATE_WINDOW, end - GATE_WINDOW / 2)
        late = waveform.time_mean(time, gate, end - GATE_WINDOW / 2, end)
        if abs(late - early) > GATE_DRIFT:
            raise MeasurementError(f"gate_supply drifts from {early:.4f} V to {late:.4f} V "
                                   f"before {end * 1e6:.2f} us, so it has not settled")
        levels.append(waveform.time_mean(time, gate, end - GATE_WINDOW, end))
    if levels[0] < 0.5 * final:
        raise MeasurementError(f"gate_supply settles at {levels[0]:.3f} V with vdd at "
                               f"{final:.3f} V, so the regulator has not started")

    # Settling and overshoot of each state
    def settling(finish, end, level):
        outside = np.flatnonzero((time >= finish) & (time < end) & (np.abs(gate - level) > GATE_BAND))
        if len(outside) == 0:
            return 0.0
        k = outside[-1]
        if time[k + 1] > end - GATE_WINDOW:
            raise MeasurementError(f"gate_supply is {GATE_BAND * 1e3:.0f} mV or more from "
                                   f"{level:.4f} V at {time[k] * 1e6:.2f} us, inside its settled window")
        excess = np.abs(gate[k:k + 2] - level) - GATE_BAND
        return time[k] + excess[0] / (excess[0] - excess[1]) * (time[k + 1] - time[k]) - finish

    overshoots = []
    settled = []
    for (start, finish), end, level in zip(events, ends, levels):
        state = (time >= start) & (time < end)
        overshoots.append((gate[state].max() - level) * 1e3)
        settled.append(settling(finish, end, level) * 1e9)

    # Code 31 from its rising edge to its falling edge
    figures = [("start_ns", settled[0])]
    figures += [("overshoot_code0_mv", overshoots[k]) for k in (1, 2, 6)]
    figures += [("overshoot_code31_mv", overshoots[k]) for k in (3, 4, 5)]
    figures += [("settle_ns", value) for value in settled[1:]]
    figures += [("level_v", value) for value in levels]
    notes = [f"vdd {final:.3f} V and {other:.3f} V, edges from "
             + ", ".join(f"{start * 1e6:.3f}" for start, _ in events[1:]) + " us"]
    return figures, notes


BENCHES = {
    "osc":         measure_osc,
    "band":        measure_band,
    "step":        measure_step,
    "push":        measure_push,
    "idle":        measure_idle,
    "gate_supply": measure_gate_supply,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m veslo.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasurementError("SIGNOFF_DIR is not set")
        figures, notes = BENCHES[bench](Path(os.environ["SIGNOFF_DIR"]))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"post {bench} failed: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note, file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
