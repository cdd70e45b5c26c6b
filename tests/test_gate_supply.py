# ---------------------------------------------------------------------------
# test_gate_supply.py   Gate-supply regulator figures from synthetic runs
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

import make_cases
from veslo import post

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# ---------------------------------------------------------------------------
# Case values, on the bench's timing
# ---------------------------------------------------------------------------

RAMP  = 10e-6     # s, vdd from 0 V
HOLD  = 5e-6      # s between edges
EDGE  = 1e-6      # s, supply steps
STOP  = 45e-6
STEP  = 2e-9
DECAY = 80e-9     # s, of every excursion
LOW   = 1.050     # V, gate_supply at code 0 with vdd at 1.08 V
HIGH  = 1.058     # V, at code 0 with vdd at 1.32 V
ON    = 1.052     # V, at code 31

# Excursion after each edge in the bench's order: supply step and back at
# code 0, code up, supply step and back at code 31, code down
KICKS = (0.040, -0.030, 0.025, 0.060, 0.018, 0.012)


def gate_run(folder, final=1.08, kicks=KICKS, started=True, drift=0.0, ringing=0.0):
    other = 2.4 - final
    time = make_cases.time_grid(STOP, STEP)

    # Supply and code
    knots = [(0.0, 0.0), (RAMP, final)]
    steps = [RAMP + HOLD * k for k in (1, 2, 4, 5)]
    for k, start in enumerate(steps):
        old, new = (final, other) if k % 2 == 0 else (other, final)
        knots += [(start, old), (start + EDGE, new)]
    supply = np.interp(time, *zip(*knots))
    code_on, code_off = RAMP + 3 * HOLD, RAMP + 6 * HOLD
    code = final * ((time >= code_on) & (time < code_off))

    # Level of each state, and a decaying excursion from each edge's end
    level = np.where(code > 0, ON, np.where(supply > 1.2, HIGH, LOW))
    gate = np.minimum(supply, level)
    ends = [steps[0] + EDGE, steps[1] + EDGE, code_on, steps[2] + EDGE, steps[3] + EDGE, code_off]
    for end, kick in zip(ends, kicks):
        after = time >= end
        gate[after] += kick * np.exp(-(time[after] - end) / DECAY)
    gate += drift * time / STOP + ringing * np.sin(2 * np.pi * time / 100e-9)
    if not started:
        gate = 0.02 * supply

    vectors = {
        "time":                time,
        "v(vdd)":              supply,
        "v(code4)":            code,
        "v(xdut.gate_supply)": gate,
    }
    make_cases.write_raw(folder / "gate_supply.raw", vectors, "gate_supply case")
    return folder


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["gate_supply"])
    captured = capsys.readouterr()
    text = captured.out + captured.err
    return code, text, [(match[1], float(match[2])) for line in text.splitlines()
                        if (match := FIGURE.match(line))]


def values_of(figures, name):
    return [value for figure, value in figures if figure == name]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("final", [1.08, 1.32])
def test_gate_supply_figures(tmp_path, monkeypatch, capsys, final):
    code, text, figures = run(gate_run(tmp_path, final), monkeypatch, capsys)
    assert code == 0, text

    # gate_supply follows vdd up to its level, so it starts 10 mV short of it
    first = LOW if final < 1.2 else HIGH
    start = max(0.0, RAMP * (first - post.GATE_BAND) / final - 0.9 * RAMP)
    assert values_of(figures, "start_ns") == pytest.approx([start * 1e9], abs=5)

    # A level that falls at an edge counts as overshoot until the edge crosses
    # 1.2 V, and an undershoot counts as none.
    states = [LOW, HIGH, LOW, ON, ON, ON, LOW] if final < 1.2 else [HIGH, LOW, HIGH, ON, ON, ON, HIGH]
    overshoot = [max(kick, states[k] - states[k + 1], 0.0) * 1e3 for k, kick in enumerate(KICKS)]
    assert values_of(figures, "overshoot_code0_mv") == pytest.approx(
        [overshoot[k] for k in (0, 1, 5)], abs=1.5)
    assert values_of(figures, "overshoot_code31_mv") == pytest.approx(
        [overshoot[k] for k in (2, 3, 4)], abs=1.5)

    # Settling counts from 1 % of a supply step before its end
    early = [post.GATE_EDGE * EDGE if k not in (2, 5) else 0.0 for k in range(6)]
    settle = [(lead + DECAY * math.log(abs(kick) / post.GATE_BAND)) * 1e9
              for lead, kick in zip(early, KICKS)]
    assert values_of(figures, "settle_ns") == pytest.approx(settle, abs=3)
    assert values_of(figures, "level_v") == pytest.approx(states, abs=1e-4)


def test_gate_supply_kick_inside_band_settles_at_once(tmp_path, monkeypatch, capsys):
    kicks = KICKS[:5] + (0.005,)
    code, text, figures = run(gate_run(tmp_path, kicks=kicks), monkeypatch, capsys)
    assert code == 0, text
    assert values_of(figures, "settle_ns")[5] == 0.0
    assert values_of(figures, "overshoot_code0_mv")[2] == pytest.approx(5, abs=0.3)


# ---------------------------------------------------------------------------
# Runs that cannot be decided
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("options, reason", [
    ({"started": False}, "not started"),
    ({"drift": 0.1},     "drifts"),
    ({"ringing": 0.015}, "settled window"),
])
def test_gate_supply_undecided(tmp_path, monkeypatch, capsys, options, reason):
    code, text, figures = run(gate_run(tmp_path, **options), monkeypatch, capsys)
    assert code == 1 and figures == []
    assert reason in text


def test_gate_supply_without_a_step_fails(tmp_path, monkeypatch, capsys):
    time = make_cases.time_grid(STOP, STEP)
    supply = np.minimum(time / RAMP, 1.0) * 1.2
    vectors = {"time": time, "v(vdd)": supply, "v(code4)": 0 * time,
               "v(xdut.gate_supply)": np.minimum(supply, LOW)}
    make_cases.write_raw(tmp_path / "gate_supply.raw", vectors, "flat supply")
    code, text, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == []
    assert "no supply step" in text


def test_gate_supply_without_its_node_fails(tmp_path, monkeypatch, capsys):
    time = make_cases.time_grid(STOP, STEP)
    vectors = {"time": time, "v(vdd)": np.minimum(time / RAMP, 1.0) * 1.08, "v(code4)": 0 * time}
    make_cases.write_raw(tmp_path / "gate_supply.raw", vectors, "no gate supply")
    code, text, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == []
    assert "xdut.gate_supply" in text
