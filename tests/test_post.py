# ---------------------------------------------------------------------------
# test_post.py   Bench figures from generated runs, end to end
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import make_cases
from veslo import MeasurementError
from veslo import post
from veslo.netlist import Mos
from veslo.rawfile import Plot

ROOT   = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

OSC_FIGURES = ["f_mid_ghz", "amp_v", "amp_v", "t_start_ns", "buf_mv", "power_mw",
               "lv_margin_v", "hv_margin_v", "hv_junction_margin_v", "creep_pct", "buf_creep_pct"]


def figures_of(text):
    return [(match[1], float(match[2])) for line in text.splitlines()
            if (match := FIGURE.match(line))]


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    run = subprocess.run(["python3", "-m", "veslo.post", bench], cwd=ROOT, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    return run.returncode, run.stdout


def post_here(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def osc_folder(cases, tmp_path, change=None, envelope_knots=None):
    folder = tmp_path / "osc"
    shutil.copytree(cases / "osc", folder)
    vectors = make_cases.osc_vectors(envelope_knots)
    if change is not None:
        change(vectors)
    make_cases.write_raw(folder / "osc.raw", vectors, "osc variant")
    return folder


def tank_run(folder, bench, tanks, extra, stop):
    """Raw file of one or more instances, each a sine of given frequency and amplitude."""
    fastest = max(frequency for frequency, _ in tanks.values())
    time = make_cases.time_grid(stop, 1 / (fastest * 40))
    vectors = {"time": time}
    for instance, (frequency, envelope) in tanks.items():
        amplitude = envelope(time) if callable(envelope) else envelope
        tank_p, tank_n = make_cases.tank(time, amplitude, frequency)
        vectors[f"v({instance}.tank_p)"] = tank_p
        vectors[f"v({instance}.tank_n)"] = tank_n
    for name, values in extra(time).items():
        vectors[name] = values
    make_cases.write_raw(folder / f"{bench}.raw", vectors, f"{bench} case")


# ---------------------------------------------------------------------------
# osc, end to end
# ---------------------------------------------------------------------------

def test_osc_end_to_end(cases):
    code, text = run_post("osc", cases / "osc")
    assert code == 0, text
    figures = figures_of(text)
    assert [name for name, _ in figures] == OSC_FIGURES
    values = dict(figures[:1] + figures[3:])
    amp_least, amp_greatest = figures[1][1], figures[2][1]

    assert values["f_mid_ghz"] == pytest.approx(2.4, abs=1e-4)
    assert 0.74 <= amp_least <= amp_greatest <= 0.7501
    t_en = (make_cases.OSC_EN_START + make_cases.OSC_EN_STOP) / 2
    ramp = make_cases.OSC_RAMP_STOP - make_cases.OSC_RAMP_START
    expected_start = make_cases.OSC_RAMP_START + 0.9 * ramp - t_en
    assert values["t_start_ns"] == pytest.approx(expected_start * 1e9, abs=0.05)
    buffer_mv = make_cases.OSC_BUFFER * make_cases.SINE_AMPLITUDE * 1e3
    assert buffer_mv * 0.985 <= values["buf_mv"] <= buffer_mv
    power_mw = make_cases.OSC_VDD * make_cases.OSC_CURRENT * 1e3
    assert values["power_mw"] == pytest.approx(power_mw, rel=1e-3)

    # Buffer drain at vdd over a grounded bulk, pair drain at vdd plus half the swing
    assert values["lv_margin_v"] == pytest.approx(1.6 - make_cases.OSC_VDD, abs=1e-9)
    tank_peak = make_cases.OSC_VDD + make_cases.SINE_AMPLITUDE / 2
    assert values["hv_margin_v"] == pytest.approx(3.0 - tank_peak, abs=0.003)
    assert values["hv_junction_margin_v"] == pytest.approx(1.6 - tank_peak, abs=0.003)
    assert values["creep_pct"] < 0.01 and values["buf_creep_pct"] < 0.01

    reports = [line for line in text.splitlines() if line.startswith("worst ")]
    assert len(reports) == 3 and all("=" not in line for line in reports)
    assert reports[0].startswith("worst lv: xdut.xbuf.xm")


@pytest.mark.parametrize("sign", [1, -1])
def test_osc_least_and_greatest_in_either_order(cases, tmp_path, monkeypatch, capsys, sign):
    # a ripple of 0.06 % peak to peak, inside the settle limit
    time = np.linspace(8e-9, make_cases.OSC_STOP, 400)
    ripple = 0.75 * (1 + sign * 0.0003 * np.sin(2 * np.pi * time / 20e-9))
    knots = [(0, 0), (2e-9, 0)] + list(zip(time, ripple))
    code, text = post_here("osc", osc_folder(cases, tmp_path, envelope_knots=knots),
                           monkeypatch, capsys)
    assert code == 0, text
    figures = figures_of(text)
    assert [name for name, _ in figures] == OSC_FIGURES
    assert figures[1][1] == pytest.approx(0.75 * (1 - 0.0003), abs=2e-5)
    assert figures[2][1] == pytest.approx(0.75 * (1 + 0.0003), abs=2e-5)
    assert 0.04 < dict(figures)["creep_pct"] < 0.06


@pytest.mark.parametrize("start, end", [(0.70, 0.80), (0.80, 0.70), (0.749, 0.751)])
def test_osc_drifting_end_fails(cases, tmp_path, monkeypatch, capsys, start, end):
    knots = [(0, 0), (2e-9, 0), (8e-9, start), (40e-9, start), (make_cases.OSC_STOP, end)]
    code, text = post_here("osc", osc_folder(cases, tmp_path, envelope_knots=knots),
                           monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "xdut tank creeps by" in text


def test_osc_buffer_drifting_alone_fails(cases, tmp_path, monkeypatch, capsys):
    def sag_buffer(vectors):
        sag = 1 - 0.002 * np.clip((vectors["time"] - 50e-9) / 50e-9, 0, 1)
        for pin in ("v(out_p)", "v(out_n)"):
            vectors[pin] = 0.35 + (vectors[pin] - 0.35) * sag

    code, text = post_here("osc", osc_folder(cases, tmp_path, sag_buffer), monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "buffer output creeps by" in text


def test_osc_without_signoff_dir_fails():
    code, text = run_post("osc", None)
    assert code != 0 and figures_of(text) == []
    assert "SIGNOFF_DIR" in text


def test_osc_with_empty_folder_fails(tmp_path):
    code, text = run_post("osc", tmp_path)
    assert code != 0 and figures_of(text) == []
    assert "osc.raw" in text


def test_unknown_bench_fails(cases):
    code, text = run_post("noise", cases / "osc")
    assert code != 0 and figures_of(text) == []


# ---------------------------------------------------------------------------
# osc, bad runs
# ---------------------------------------------------------------------------

def put_nan(vectors):
    vectors["v(out_p)"][500] = np.nan


def drop_gate(vectors):
    del vectors["v(xdut.xbuf.gate_n)"]


def swap_current_sign(vectors):
    vectors["i(vsup)"] = -vectors["i(vsup)"]


def stop_oscillation(vectors):
    vectors["v(xdut.tank_p)"] = np.full_like(vectors["time"], 1.2)
    vectors["v(xdut.tank_n)"] = np.full_like(vectors["time"], 1.2)


def keep_enable_low(vectors):
    vectors["v(en)"] = np.zeros_like(vectors["time"])


@pytest.mark.parametrize("change, reason", [
    (put_nan,           "non-finite"),
    (drop_gate,         "no vector v(xdut.xbuf.gate_n)"),
    (swap_current_sign, "sign"),
    (stop_oscillation,  "whole cycles"),
    (keep_enable_low,   "never asserted"),
])
def test_osc_bad_run_fails(cases, tmp_path, monkeypatch, capsys, change, reason):
    code, text = post_here("osc", osc_folder(cases, tmp_path, change), monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert reason in text


@pytest.mark.parametrize("cut", [0.5, 0.999])
def test_osc_truncated_raw_fails(cases, tmp_path, monkeypatch, capsys, cut):
    folder = osc_folder(cases, tmp_path)
    content = (folder / "osc.raw").read_bytes()
    (folder / "osc.raw").write_bytes(content[: int(len(content) * cut)])
    code, text = post_here("osc", folder, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "truncated" in text


def test_osc_without_netlist_fails(cases, tmp_path, monkeypatch, capsys):
    folder = osc_folder(cases, tmp_path)
    (folder / "run.sp").unlink()
    code, text = post_here("osc", folder, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "run.sp" in text


def test_osc_with_unknown_cell_fails(cases, tmp_path, monkeypatch, capsys):
    folder = osc_folder(cases, tmp_path)
    cells = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(cells.replace("veslo_buf in_p", "veslo_buffer in_p"))
    code, text = post_here("osc", folder, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "veslo_buf" in text


# ---------------------------------------------------------------------------
# Stress margins
# ---------------------------------------------------------------------------

def sine_plot(peaks, spike=None):
    time = np.linspace(0, 10e-9, 2001)
    vectors = {"time": time}
    for node, peak in peaks.items():
        vectors[f"v({node})"] = peak * np.sin(2 * np.pi * 1e9 * time)
    if spike is not None:
        vectors[f"v({spike})"] = vectors[f"v({spike})"] + 2.0 * (np.abs(time - 0.25e-9) < 0.01e-9)
    return Plot(vectors)


def mos(name, model, d="0", g="0", s="0", b="0"):
    return Mos(name, model, {"d": d, "g": g, "s": s, "b": b})


HV_LOW  = mos("xlow", "sg13_hv_nmos", d="dlow")
HV_HIGH = mos("xhigh", "sg13_hv_pmos", d="dhigh")
LV_PAIR = mos("xpair", "sg13_lv_nmos", g="gp", s="gn")
LV_LONE = mos("xlone", "sg13_lv_pmos", d="dlone")
PEAKS   = {"dlow": 2.0, "dhigh": 2.5, "gp": 0.8, "gn": -0.8, "dlone": 1.2}


@pytest.mark.parametrize("devices", [[HV_LOW, HV_HIGH, LV_PAIR, LV_LONE],
                                     [LV_LONE, LV_PAIR, HV_HIGH, HV_LOW]])
def test_stress_picks_the_worst_in_either_order(devices):
    figures, notes = post.stress_margins(sine_plot(PEAKS), devices, 0.0)
    values = dict(figures)
    assert values["lv_margin_v"] == pytest.approx(1.6 - 1.6, abs=1e-3)
    assert values["hv_margin_v"] == pytest.approx(3.0 - 2.5, abs=1e-3)
    assert values["hv_junction_margin_v"] == pytest.approx(1.6 - 2.5, abs=1e-3)
    assert notes[0].startswith("worst lv: xpair gs")
    assert notes[1].startswith("worst hv: xhigh")
    assert notes[2].startswith("worst hv_junction: xhigh db")


def test_stress_counts_from_enable_only():
    plot = sine_plot(PEAKS, spike="dlone")
    before = dict(post.stress_margins(plot, [LV_LONE, HV_LOW], 0.0)[0])
    after = dict(post.stress_margins(plot, [LV_LONE, HV_LOW], 1e-9)[0])
    assert before["lv_margin_v"] == pytest.approx(1.6 - 1.2 - 2.0, abs=0.02)
    assert after["lv_margin_v"] == pytest.approx(1.6 - 1.2, abs=1e-3)


def test_stress_with_a_node_missing_fails():
    with pytest.raises(MeasurementError, match="no vector v\\(dgone\\)"):
        post.stress_margins(sine_plot(PEAKS), [LV_LONE, mos("xgone", "sg13_hv_nmos", d="dgone")], 0)


def test_stress_without_an_lv_device_fails():
    with pytest.raises(MeasurementError, match="lv margin"):
        post.stress_margins(sine_plot(PEAKS), [HV_LOW, HV_HIGH], 0.0)


# ---------------------------------------------------------------------------
# band, push, step
# ---------------------------------------------------------------------------

def test_band_frequencies(tmp_path, monkeypatch, capsys):
    tank_run(tmp_path, "band", {"xcode0": (2.65e9, 0.7), "xcode31": (2.22e9, 0.8)},
              lambda time: {}, 30e-9)
    code, text = post_here("band", tmp_path, monkeypatch, capsys)
    assert code == 0, text
    values = dict(figures_of(text))
    assert values["f_code0_ghz"] == pytest.approx(2.65, abs=1e-4)
    assert values["f_code31_ghz"] == pytest.approx(2.22, abs=1e-4)


def test_band_with_one_dead_instance_fails(tmp_path, monkeypatch, capsys):
    tank_run(tmp_path, "band", {"xcode0": (2.65e9, 0.7), "xcode31": (2.22e9, 0.0)},
              lambda time: {}, 30e-9)
    code, text = post_here("band", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "xcode31" in text


@pytest.mark.parametrize("f_lo, f_hi", [(2.4000e9, 2.4012e9), (2.4012e9, 2.4000e9)])
def test_push_in_either_direction(tmp_path, monkeypatch, capsys, f_lo, f_hi):
    supplies = lambda time: {"v(vdd_lo)": np.full_like(time, 1.15),
                             "v(vdd_hi)": np.full_like(time, 1.25)}
    tank_run(tmp_path, "push", {"xlo": (f_lo, 0.75), "xhi": (f_hi, 0.75)}, supplies, 30e-9)
    code, text = post_here("push", tmp_path, monkeypatch, capsys)
    assert code == 0, text
    values = dict(figures_of(text))
    assert values["f_lo_ghz"] == pytest.approx(f_lo / 1e9, abs=1e-5)
    assert values["f_hi_ghz"] == pytest.approx(f_hi / 1e9, abs=1e-5)
    assert values["pushing_mhz_per_v"] == pytest.approx(1.2 / 0.1, rel=0.01)


def test_push_with_swapped_supplies_fails(tmp_path, monkeypatch, capsys):
    supplies = lambda time: {"v(vdd_lo)": np.full_like(time, 1.25),
                             "v(vdd_hi)": np.full_like(time, 1.15)}
    tank_run(tmp_path, "push", {"xlo": (2.4e9, 0.75), "xhi": (2.401e9, 0.75)}, supplies, 30e-9)
    code, text = post_here("push", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []


def step_run(folder, initial, peak, final, end=None):
    knots = ([0, 60e-9, 70e-9, 80e-9, 90e-9, 200e-9],
             [initial, initial, peak, peak, final, final if end is None else end])
    step = lambda time: {"v(step)": make_cases.ramp(time, 60e-9, 60.2e-9, 1.0)}
    tank_run(folder, "step", {"xdut": (2.4e9, lambda time: np.interp(time, *knots))}, step,
              200e-9)


def test_step_overshoot(tmp_path, monkeypatch, capsys):
    step_run(tmp_path, 0.70, 0.784, 0.77)
    code, text = post_here("step", tmp_path, monkeypatch, capsys)
    assert code == 0, text
    figures = figures_of(text)
    assert [name for name, _ in figures] == ["overshoot_pct", "creep_pct"]
    assert figures[0][1] == pytest.approx(20.0, abs=0.5)
    assert figures[1][1] < 0.01


def test_step_still_creeping_fails(tmp_path, monkeypatch, capsys):
    step_run(tmp_path, 0.70, 0.784, 0.77, end=0.772)
    code, text = post_here("step", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "creeps by" in text


def test_step_too_small_is_undecided(tmp_path, monkeypatch, capsys):
    step_run(tmp_path, 0.750, 0.760, 0.752)
    code, text = post_here("step", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []


def test_step_too_late_is_undecided(tmp_path, monkeypatch, capsys):
    late_step = lambda time: {"v(step)": make_cases.ramp(time, 110e-9, 110.2e-9, 1.0)}
    tank_run(tmp_path, "step", {"xdut": (2.4e9, 0.75)}, late_step, 130e-9)
    code, text = post_here("step", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures_of(text) == []
    assert "after the Iref step" in text


# ---------------------------------------------------------------------------
# idle
# ---------------------------------------------------------------------------

def idle_run(folder, current, en_level=0.0):
    time = make_cases.time_grid(200e-9, 1e-9)
    vectors = {
        "time":    time,
        "v(en)":   np.full_like(time, en_level),
        "v(vdd)":  np.full_like(time, 1.32),
        "i(vsup)": -current(time),
    }
    make_cases.write_raw(folder / "idle.raw", vectors, "idle case")
    return folder


def test_idle_current_when_settled(tmp_path, monkeypatch, capsys):
    folder = idle_run(tmp_path, lambda time: np.full_like(time, 2.5e-6))
    code, text = post_here("idle", folder, monkeypatch, capsys)
    assert code == 0, text
    assert figures_of(text) == [("idle_ua", pytest.approx(2.5, rel=1e-6))]


@pytest.mark.parametrize("slope", [-1e-6 / 50e-9, 1e-6 / 50e-9])
def test_idle_current_still_moving_is_undecided(tmp_path, monkeypatch, capsys, slope):
    folder = idle_run(tmp_path, lambda time: 10e-6 + slope * time)
    code, text = post_here("idle", folder, monkeypatch, capsys)
    assert code == 1 and "drifts" in text


def test_idle_with_en_high_fails(tmp_path, monkeypatch, capsys):
    folder = idle_run(tmp_path, lambda time: np.full_like(time, 2.5e-6), en_level=1.32)
    code, text = post_here("idle", folder, monkeypatch, capsys)
    assert code == 1 and "en leaves" in text
