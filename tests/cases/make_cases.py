#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py   Synthetic raw files and netlists for the tests
# ---------------------------------------------------------------------------

import sys
import time as clock
from pathlib import Path

import numpy as np

GENERATOR = "tests/cases/make_cases.py"
KIT_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# ---------------------------------------------------------------------------
# Case values
# ---------------------------------------------------------------------------

SINE_AMPLITUDE = 0.75      # V peak differential
SINE_FREQUENCY = 2.4e9     # Hz
SINE_STOP      = 6e-9      # s
SINE_POINTS    = 36        # per cycle

OSC_STOP       = 100e-9    # s, beyond the settle check's 50 ns
OSC_POINTS     = 20        # per cycle
OSC_EN_START   = 1.0e-9    # en edge from 0 V to OSC_VDD
OSC_EN_STOP    = 1.1e-9
OSC_RAMP_START = 2e-9      # envelope grows linearly from zero
OSC_RAMP_STOP  = 8e-9      # to SINE_AMPLITUDE
OSC_VDD        = 1.2       # V
OSC_CURRENT    = 5e-3      # A drawn from vsup
OSC_BUFFER     = 0.64      # out_p - out_n over the tank difference


# ---------------------------------------------------------------------------
# Raw file writer
# ---------------------------------------------------------------------------

def write_raw(path, vectors, title, binary=True):
    """Write vectors (time first) in ngspice's raw layout."""
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}

    header = [
        f"Title: {title}",
        f"Date: {clock.strftime('%a %b %d %H:%M:%S  %Y')}",
        f"Command: {GENERATOR}",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kinds[name[0].lower()]}"
               for index, name in enumerate(names)]

    if binary:
        body = "\n".join(header + ["Binary:"]).encode() + b"\n"
        body += columns.astype("<f8").tobytes()
    else:
        points = []
        for index, row in enumerate(columns):
            lines = [f" {index}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
            points.append("\n".join(lines) + "\n\n")
        body = ("\n".join(header + ["Values:"]) + "\n" + "".join(points)).encode()
    Path(path).write_bytes(body)


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------

def time_grid(stop, step):
    """Points about step apart, jittered as a variable-step simulator gives them."""
    count = int(round(stop / step))
    index = np.arange(count + 1)
    grid = index * step + 0.25 * step * np.sin(1.7 * index)
    grid[-1] = stop
    return grid


def ramp(time, start, stop, level):
    return level * np.clip((time - start) / (stop - start), 0.0, 1.0)


def tank(time, envelope, frequency, common=OSC_VDD):
    """tank_p and tank_n of a differential sine vd = envelope * sin(2 pi f t)."""
    difference = envelope * np.sin(2 * np.pi * frequency * time)
    return common + difference / 2, common - difference / 2


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def sine_vectors():
    time = time_grid(SINE_STOP, 1 / (SINE_FREQUENCY * SINE_POINTS))
    tank_p, tank_n = tank(time, SINE_AMPLITUDE, SINE_FREQUENCY)
    return {
        "time":            time,
        "v(xdut.tank_p)":  tank_p,
        "v(xdut.tank_n)":  tank_n,
        "i(vsup)":         np.full_like(time, -OSC_CURRENT),
    }


def osc_vectors(envelope_knots=None):
    """Start-up from en, the envelope a ramp or a line through (time, amplitude) knots."""
    time = time_grid(OSC_STOP, 1 / (SINE_FREQUENCY * OSC_POINTS))
    if envelope_knots is None:
        envelope = ramp(time, OSC_RAMP_START, OSC_RAMP_STOP, SINE_AMPLITUDE)
    else:
        envelope = np.interp(time, *zip(*envelope_knots))
    tank_p, tank_n = tank(time, envelope, SINE_FREQUENCY)
    difference = tank_p - tank_n
    ripple = 0.2 * np.sin(4 * np.pi * SINE_FREQUENCY * time)
    return {
        "time":                  time,
        "v(en)":                 ramp(time, OSC_EN_START, OSC_EN_STOP, OSC_VDD),
        "v(vdd)":                np.full_like(time, OSC_VDD),
        "i(vsup)":               -OSC_CURRENT * (1 + ripple),
        "v(out_p)":              0.35 + OSC_BUFFER / 2 * difference,
        "v(out_n)":              0.35 - OSC_BUFFER / 2 * difference,
        "v(xdut.tank_p)":        tank_p,
        "v(xdut.tank_n)":        tank_n,
        "v(xdut.xpair.g_p)":     0.55 - 0.45 * difference,
        "v(xdut.xpair.g_n)":     0.55 + 0.45 * difference,
        "v(xdut.xbuf.gate_p)":   0.85 + 0.40 * difference,
        "v(xdut.xbuf.gate_n)":   0.85 - 0.40 * difference,
    }


OSC_DECK = f"""\
* generated by {GENERATOR}: flattened osc deck for the post-processing test
.lib {KIT_MODELS}/cornerMOSlv.lib mos_tt
.lib {KIT_MODELS}/cornerMOShv.lib mos_tt
.include {KIT_MODELS}/sg13g2_moshv_mod.lib
.include cells.spice

.subckt veslo vdd vss en out_p out_n
Xpair tank_p tank_n vss veslo_pair
Xbuf  tank_p tank_n out_p out_n vdd vss veslo_buf
.ends veslo

Xdut vdd 0 en out_p out_n veslo
Vsup vdd 0 1.2
Ven  en 0 pwl(0 0 1n 0 1.1n 1.2)

.control
tran 2p 40n
write osc.raw
.endc
.end
"""

OSC_CELLS = f"""\
* generated by {GENERATOR}: leaf cells of the osc case
.subckt veslo_pair tank_p tank_n vss
XM1 tank_p g_p vss vss sg13_hv_nmos w=48u l=0.45u ng=12
XM2 tank_n g_n vss vss sg13_hv_nmos w=48u l=0.45u ng=12
XC1 tank_n g_p cap_cmim w=10u l=10u m=1
XC2 tank_p g_n cap_cmim w=10u l=10u m=1
.ends

.subckt veslo_buf in_p in_n out_p out_n vdd vss
XC1 in_p gate_p cap_cmim w=8u l=8u m=1
XC2 in_n gate_n cap_cmim w=8u l=8u m=1
XM3 vdd gate_p out_p vss sg13_lv_nmos w=20u l=0.13u ng=4
XM4 vdd gate_n out_n vss sg13_lv_nmos w=20u l=0.13u ng=4
.ends
"""

NETLIST_DECK = f"""\
* generated by {GENERATOR}: flattening case
.lib {KIT_MODELS}/cornerMOShv.lib mos_tt
.include "{KIT_MODELS}/sg13g2_moslv_mod.lib"
.include "lib/cells.spice"
.param vsupply=1.2
.global vbias

XDUT vdd 0 en out
+ veslo_top vt=1
* comment line between devices
Vsup vdd 0 {{vsupply}} ; inline comment
Vb   vbias 0 0.6 $ inline comment too

.control
XSKIPPED a b not_defined
.endc
.end
"""

NETLIST_CELLS = f"""\
* generated by {GENERATOR}: cells of the flattening case
.subckt veslo_top vdd vss en out params: vt=1
XCore vdd vss en tank core_cell
XM9 out tank vss vss sg13_lv_pmos w=1u l=0.13u   $ buffer device
XR1 tank vbias rppd w=1u l=2u b=0 m=1
.ends veslo_top

.SUBCKT core_cell vdd vss en tank
.param half=0.5
XPair tank en vss
+ pair_cell
XM1 tank vbias gnd vss sg13_hv_nmos w = 10u l=0.45u
.ENDS

.subckt pair_cell d g s
XM2 d g src s sg13_hv_pmos w=2u l=0.45u ; inline comment
XM3 src g s s sg13_lv_nmos w=1u
+ l=0.13u
.ends
"""

RC_DECK = f"""\
* generated by {GENERATOR}: reader check against ngspice itself
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 1p
.control
tran 1p 2n
write rc.raw
set filetype=ascii
write rc_ascii.raw
.endc
.end
"""


def write_cases(folder):
    folder = Path(folder)
    (folder / "osc").mkdir(parents=True, exist_ok=True)
    (folder / "netlist" / "lib").mkdir(parents=True, exist_ok=True)

    sine = sine_vectors()
    write_raw(folder / "sine.raw", sine, f"generated by {GENERATOR}: 0.75 V at 2.4 GHz")
    write_raw(folder / "sine_ascii.raw", sine, f"generated by {GENERATOR}: 0.75 V at 2.4 GHz",
              binary=False)

    write_raw(folder / "osc" / "osc.raw", osc_vectors(),
              f"generated by {GENERATOR}: osc start-up from en")
    (folder / "osc" / "run.sp").write_text(OSC_DECK)
    (folder / "osc" / "cells.spice").write_text(OSC_CELLS)

    (folder / "netlist" / "deck.sp").write_text(NETLIST_DECK)
    (folder / "netlist" / "lib" / "cells.spice").write_text(NETLIST_CELLS)
    (folder / "rc.sp").write_text(RC_DECK)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
