# ---------------------------------------------------------------------------
# model_bench.py   Block runs for the model, and its figures
# ---------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from veslo import MeasurementError
from veslo import model
from veslo import waveform
from veslo.rawfile import read_raw

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "bench" / "model"

PAIR_UNITS    = 24               # pair units per side
REPLICA_UNITS = 3                # replica units per side
RS_UNITS      = 8                # rsil units in parallel in Rs; the replica has one
OFFSET        = 1e6              # Hz, phase noise offset of the rows
STEADY_WINDOW = 20e-9            # s, end of the steady-state run
KICK_PER_VOLT = 30e-3            # A of steady.sp's 0.2 ns kick per volt of the model's amplitude
NOISE_RATIO   = (0.9, 1.1)       # resistor noise against 4kTR
V0_RANGE      = (0.05, 1.25)     # V, searched for the steady amplitude

# unit_iv.sp sweep: drain levels, then source outer and gate inner
DRAIN_SWEEP  = np.round(np.arange(0.3, 2.1 + 1e-9, 0.2), 6)
SOURCE_SWEEP = np.round(np.arange(0, 0.6 + 1e-9, 0.02), 6)
GATE_SWEEP   = np.round(np.arange(0, 2.2 + 1e-9, 0.01), 6)

# copy.sp sweep of the current drawn from the rep pin
COPY_POINTS  = 2401

# gate.sp drive, written from 4 ns
GATE_START   = 4e-9              # s
GATE_CYCLES  = 12
GATE_RUNS    = 2                 # driven runs, each at the last prediction


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Runner:
    """Writes and runs the model's decks in the run folder, one ngspice at a time."""

    def __init__(self, folder, header, netlist, corner):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.corner = corner
        shutil.copy(ROOT / "bench" / ".spiceinit", folder / ".spiceinit")

    def run(self, deck, outputs, params=None, control=None):
        lines = [f"* model {deck} at {self.corner}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        for name, value in (params or {}).items():
            lines.append(f".param {name} = {value:.6g}")
        if control:
            lines += [".control"] + [f"let {name} = {value:.6g}" for name, value in control.items()] + [".endc"]
        lines += [f".include {DECKS / (deck + '.sp')}", ".end", ""]
        run_deck = self.folder / f"{deck}.run.sp"
        run_deck.write_text("\n".join(lines))

        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.folder / f"{deck}.log"
        with open(log, "w") as stream:
            status = subprocess.run(["ngspice", "-b", run_deck.name], cwd=self.folder,
                                    stdout=stream, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        if status != 0:
            raise MeasurementError(f"ngspice exited with {status} on {deck} (see {log})")
        for marker in ("Error", "error:", "aborted", "doAnalyses"):
            if marker in text:
                raise MeasurementError(f"{deck}: ngspice reported '{marker}' (see {log})")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise MeasurementError(f"{deck} wrote no {output} (see {log})")
        return text


def table(path, columns):
    try:
        values = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path.name} cannot be read: {error}")
    if values.shape[1] != columns or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path.name} holds {values.shape[1]} columns, not {columns}, or non-finite values")
    return values


# ---------------------------------------------------------------------------
# Block measurements
# ---------------------------------------------------------------------------

def measure_tank(folder):
    """C, L and Rp at resonance, from the core's and the coil's admittance."""
    data = table(folder / "tank.txt", 10)
    frequency = data[:, 0]
    total = 1 / (data[:, 1] + 1j * data[:, 3])
    coil = 1 / (data[:, 5] + 1j * data[:, 7])
    core = total - coil
    try:
        f_res, core_at, coil_at = model.resonance(frequency, core, coil)
    except ValueError as error:
        raise MeasurementError(f"tank.txt: {error}")
    tank = {
        "f0":            f_res,
        "c":             model.capacitance(core_at, f_res),
        "l":             model.inductance(coil_at, f_res),
        "rp":            model.loss_resistance(core_at, coil_at),
        "gate_coupling": np.interp(f_res, frequency, data[:, 9]),
    }
    tank["q"] = model.loaded_q(tank["rp"], f_res, tank["c"])
    return tank


def unit_surface(folder):
    """Drain current of one unit against gate, drain and source voltage, trilinear."""
    data = table(folder / "unit_iv.txt", 2)
    axes = (DRAIN_SWEEP, SOURCE_SWEEP, GATE_SWEEP)
    shape = tuple(len(axis) for axis in axes)
    if len(data) != np.prod(shape):
        raise MeasurementError(f"unit_iv.txt holds {len(data)} points, not {np.prod(shape)}")
    if not np.allclose(data[:, 0].reshape(shape), GATE_SWEEP, atol=1e-6):
        raise MeasurementError("unit_iv.txt does not follow the gate sweep of unit_iv.sp")
    current = data[:, 1].reshape(shape)

    def locate(axis, values):
        if np.any(values < axis[0] - 1e-9) or np.any(values > axis[-1] + 1e-9):
            raise MeasurementError("the pair's swing leaves the unit's I-V sweep")
        index = np.clip(np.searchsorted(axis, values) - 1, 0, len(axis) - 2)
        return index, (values - axis[index]) / (axis[index + 1] - axis[index])

    def unit_current(gate, drain, source):
        (d, dw), (s, sw), (g, gw) = locate(DRAIN_SWEEP, drain), locate(SOURCE_SWEEP, source), \
            locate(GATE_SWEEP, gate)
        result = 0
        for dd, dweight in ((0, 1 - dw), (1, dw)):
            for ss, sweight in ((0, 1 - sw), (1, sw)):
                for gg, gweight in ((0, 1 - gw), (1, gw)):
                    result = result + dweight * sweight * gweight * current[d + dd, s + ss, g + gg]
        return result

    return unit_current


def fundamental(time, values, frequency, start, stop, points):
    """Peak of the component at frequency, over whole cycles from start to stop."""
    grid = np.linspace(start, stop, points, endpoint=False)
    return abs(2 * np.mean(np.interp(grid, time, values) * np.exp(-2j * math.pi * frequency * grid)))


def copy_curve(folder):
    """Vctrl's range and, at any Vctrl in it, the copy that balances there, the fold's level and sum's."""
    data = table(folder / "copy.txt", 6)
    if len(data) != COPY_POINTS or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"copy.txt holds {len(data)} points, not the {COPY_POINTS} of a rising sweep")
    current, vctrl, rep, summing = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if vctrl[0] - vctrl[-1] < 0.3:
        raise MeasurementError(f"Vctrl moves only from {vctrl[0]:.3f} V to {vctrl[-1]:.3f} V over the sweep, "
                               "so the copy never balances the replica")

    def at(level, values):
        below = np.nonzero(vctrl < level)[0]
        if len(below) == 0 or below[0] == 0:
            raise ValueError(f"Vctrl of {level:.3f} V is outside the bias block's sweep")
        k = below[0]
        share = (vctrl[k - 1] - level) / (vctrl[k - 1] - vctrl[k])
        return values[k - 1] + share * (values[k] - values[k - 1])

    def copy_at(level):
        return at(level, current), at(level, rep)

    def summing_at(level):
        return at(level, summing)

    return copy_at, summing_at, (vctrl[-1] + 1e-3, vctrl[0] - 1e-3)


def measure_gate(folder, frequency):
    """Gate swing over the differential tank swing, from their fundamentals in the driven run."""
    data = table(folder / "gate.txt", 6)
    time = data[:, 0]
    stop = GATE_START + GATE_CYCLES / frequency
    if np.count_nonzero((time >= GATE_START) & (time < stop)) < 20 * GATE_CYCLES or time[-1] < 0.999 * stop:
        raise MeasurementError(f"gate.txt does not hold {GATE_CYCLES} cycles from {GATE_START * 1e9:.0f} ns")

    def swing(values):
        return fundamental(time, values, frequency, GATE_START, stop, 40 * GATE_CYCLES)

    tank = swing(data[:, 1])
    if tank <= 0:
        raise MeasurementError("gate.txt: the tank is not driven")
    return (swing(data[:, 3]) + swing(data[:, 5])) / (2 * tank)


def measure_steady(folder):
    """Amplitude, frequency, gate bias, pair current and power over the last whole cycles.

    The model reads only v0 and power from here. The rest is printed beside
    the model's own figures for comparison.
    """
    plot = read_raw(folder / "steady.raw")
    time = plot.time
    end = time[-1]
    tank_p = plot.voltage("xdut.tank_p")
    tank_n = plot.voltage("xdut.tank_n")
    tank = waveform.cycles(time, tank_p - tank_n)
    creep = waveform.settled(tank, end, "steady tank")
    cycles = waveform.window(tank, end - STEADY_WINDOW, end, "steady tank")
    t_from, t_to = cycles[0].start, cycles[-1].end

    def mean(values):
        return waveform.time_mean(time, values, t_from, t_to)

    frequency = waveform.frequency(cycles)

    def swing(values):
        return fundamental(time, values, frequency, t_from, t_to, 40 * len(cycles))

    inside = (time >= t_from) & (time <= t_to)
    gate = plot.voltage("xdut.xcore.g_p")
    # the coil's halves feed tank_p through L1 and Rp1 and tank_n through L2 and Rp2
    pair_current = (plot.vector("i(l.xdut.xind.l2)") + plot.vector("i(@r.xdut.xind.rp2[i])")
                    - plot.vector("i(l.xdut.xind.l1)") - plot.vector("i(@r.xdut.xind.rp1[i])"))
    steady = {
        "v0":         waveform.mean_amplitude(cycles),
        "v0_creep":   creep,
        "frequency":  frequency,
        "gate_mid":   mean(gate),
        "gate_swing": (gate[inside].max() - gate[inside].min()) / 2,
        "coupling":   swing(gate) / swing(tank_p - tank_n),
        "vctrl":      mean(plot.voltage("xdut.xcore.vctrl")),
        "drain_mid":  mean(tank_p),
        "idc":        mean(pair_current),
        "power":      mean(plot.voltage("vdd") * -plot.vector("i(vsup)")),
        "iref_pin":   mean(plot.voltage("iref")),
        "out_mid":    mean(plot.voltage("out_p") + plot.voltage("out_n")) / 2,
    }
    if steady["idc"] <= 0 or steady["power"] <= 0:
        raise MeasurementError("the pair current or the supply power is not positive; a current sign is wrong")
    return steady


def check_resistor_noise(folder, temperature):
    """Each kit resistor and the coil give 4kTR, so .noise counts them."""
    dc = table(folder / "resistor_dc.txt", 4)
    r_rppd = dc[0, 1] / 1e-6
    r_rsil = dc[0, 3] / 1e-6
    four_kt = 4 * model.BOLTZMANN * temperature
    ratios = {
        "rppd_noise_ratio": table(folder / "rppd_noise.txt", 2)[0, 1] ** 2 / (four_kt * r_rppd),
        "rsil_noise_ratio": table(folder / "rsil_noise.txt", 2)[0, 1] ** 2 / (four_kt * r_rsil),
        "coil_noise_ratio": table(folder / "coil_noise.txt", 2)[0, 1] ** 2
                            / (four_kt * table(folder / "coil_ac.txt", 2)[0, 1]),
    }
    for name, ratio in ratios.items():
        if not NOISE_RATIO[0] <= ratio <= NOISE_RATIO[1]:
            raise MeasurementError(f"{name} is {ratio:.3f}: that resistor's thermal noise is missing from .noise")
    return ratios, r_rsil


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Each parameter and the run that gives it. The steady-state transient gives
# none of them, and is read only for the amplitude it is compared with and
# for the power.
#
#   f0, C, L, Rp           tank.sp            whole IP, small signal, pair off
#   gate coupling          gate.sp            whole IP, tank driven at the model's V0, Vctrl held
#   unit drain current     unit_iv.sp         one pair unit, DC sweep
#   copy, fold level       copy.sp            veslo_bias alone, DC sweep of the rep current
#   Rs, 8 Rs               resistor_noise.sp  one rsil unit
#   F                      noise.sp           whole IP, Vctrl held at the model's level
#   Vctrl, Idc, alpha, V0  model.py           fixed point of the bias loop

def evaluate(folder, temperature_c, corner, vdd):
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
    temperature = model.kelvin(temperature_c)

    # block runs that the prediction takes
    runner.run("tank", ["tank.txt"])
    tank = measure_tank(folder)
    runner.run("unit_iv", ["unit_iv.txt"])
    unit_current = unit_surface(folder)
    runner.run("copy", ["copy.txt"])
    copy_at, summing_at, gate_range = copy_curve(folder)
    check_log = runner.run("resistor_noise", ["resistor_dc.txt", "rppd_noise.txt", "rsil_noise.txt",
                                              "coil_ac.txt", "coil_noise.txt"],
                           control={"f_carrier": tank["f0"]})
    ratios, r_rsil = check_resistor_noise(folder, temperature)

    # amplitude as the bias loop's fixed point
    core = {
        "rp":             tank["rp"],
        "gate_coupling":  tank["gate_coupling"],
        "rs":             r_rsil / RS_UNITS,
        "rs_replica":     r_rsil,
        "pair_units":     PAIR_UNITS,
        "replica_units":  REPLICA_UNITS,
        "drain_dc":       vdd,
        "gate_range":     gate_range,
        "gate_max":       GATE_SWEEP[-1],
        "source_max":     SOURCE_SWEEP[-1],
    }
    # The first solve takes the pair-off coupling, and each driven run then
    # gives the coupling at the last prediction's amplitude and Vctrl.
    couplings = [tank["gate_coupling"]]
    try:
        point = model.predict_amplitude(core, unit_current, copy_at, V0_RANGE)
        for _ in range(GATE_RUNS):
            runner.run("gate", ["gate.txt"],
                       params={"v0_drive": point["v0"], "vctrl_drive": point["gate_mid"], "f_carrier": tank["f0"]},
                       control={"t_stop": GATE_START + (GATE_CYCLES + 0.5) / tank["f0"]})
            core["gate_coupling"] = measure_gate(folder, tank["f0"])
            couplings.append(core["gate_coupling"])
            point = model.predict_amplitude(core, unit_current, copy_at, V0_RANGE)
    except ValueError as error:
        raise MeasurementError(f"amplitude: {error}")
    v0 = point["v0"]

    # noise factor at the model's own gate bias
    noise_log = runner.run("noise", ["noise.txt"],
                           params={"vctrl_model": point["gate_mid"], "f_carrier": tank["f0"]})
    for name, text in (("noise", noise_log), ("resistor_noise", check_log)):
        if "Using SPARSE" not in text or "KLU" in text:
            raise MeasurementError(f"{name} did not run on the sparse solver")
    input_noise = table(folder / "noise.txt", 4)[0, 1] ** 2
    factor = model.noise_factor(input_noise, tank["rp"], temperature)
    psig = model.signal_power(v0, tank["rp"])
    pn = float(model.leeson(OFFSET, tank["f0"], tank["q"], psig, factor, temperature))

    # whole-IP transient, for the comparison and the power only
    runner.run("steady", ["steady.raw"],
               params={"vctrl_start": point["gate_mid"], "sum_start": summing_at(point["gate_mid"]),
                       "i_kick": KICK_PER_VOLT * v0})
    steady = measure_steady(folder)

    parameters = {
        "f0_ghz":            tank["f0"] / 1e9,
        "c_pf":              tank["c"] * 1e12,
        "l_nh":              tank["l"] * 1e9,
        "rp_ohm":            tank["rp"],
        "q":                 tank["q"],
        "coupling_tank":     couplings[0],
        "gate_coupling":     couplings[-1],
        "coupling_step_pct": 100 * abs(couplings[-1] - couplings[-2]) / couplings[-1],
        "rs_ohm":            core["rs"],
        "vctrl_v":           point["gate_mid"],
        "gate_swing_v":      point["gate_swing"],
        "copy_ua":           point["copy"] * 1e6,
        "rep_v":             point["rep"],
        "idc_ma":            point["idc"] * 1e3,
        "replica_ratio":     point["idc"] / point["copy"],
        "alpha":             point["alpha"],
        "conduction_deg":    math.degrees(model.conduction_angle(point["theta"], point["current_p"])),
        "noise_factor":      factor,
        "v0_model_v":        v0,
        "psig_mw":           psig * 1e3,
        "v0_tran_v":         steady["v0"],
        "v0_tran_creep_pct": steady["v0_creep"],
        "f_tran_ghz":        steady["frequency"] / 1e9,
        "vctrl_tran_v":      steady["vctrl"],
        "gate_swing_tran_v": steady["gate_swing"],
        "coupling_tran":     steady["coupling"],
        "idc_tran_ma":       steady["idc"] * 1e3,
        "power_mw":          steady["power"] * 1e3,
        "iref_pin_v":        steady["iref_pin"],
        "out_mid_v":         steady["out_mid"],
    }
    figures = {
        "pn_1m_dbc":   pn,
        "amp_err_pct": 100 * abs(v0 - steady["v0"]) / steady["v0"],
        "fom_db":      model.figure_of_merit(pn, tank["f0"], steady["power"], OFFSET),
    }
    figures.update(parameters)
    figures.update(ratios)
    (folder / "model.json").write_text(json.dumps(dict(figures, temperature_c=temperature_c), indent=1) + "\n")
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set")
        figures = evaluate(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]),
                           os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print("The phase noise is an estimate from Leeson's equation with F from .noise at the model's gate bias.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
