# ---------------------------------------------------------------------------
# plot_datasheet.py   Datasheet curves from a recorded signoff run
# ---------------------------------------------------------------------------
"""python3 -m tools.plot_datasheet RUN_RECORD PLOT_FOLDER

Draws frequency against code, amplitude against supply and temperature, and
the phase noise estimate against offset, from values.csv and
model_points.csv in RUN_RECORD (a folder under runs/).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from veslo import model  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
COLOURS = {"ss_cold": "C0", "tt": "C2", "ff_hot": "C3"}
WINDOW  = (0.6375, 0.8625)      # V, amp_mid
PN_MAX  = -112                  # dBc/Hz at 1 MHz, pn_1m


def point_label(name):
    """ss_cold_temp_85_vdd_1.08 as ss_cold, 85 °C, 1.08 V."""
    corner, _, rest = name.partition("_temp_")
    temperature, _, vdd = rest.partition("_vdd_")
    return f"{corner}, {float(temperature):g} °C, {float(vdd):.2f} V"


def read_rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def values(rows, row, where):
    found = [float(entry["value"]) for entry in rows if entry["row"] == row and entry["where"] == where]
    if not found:
        sys.exit(f"values.csv has no {row} at {where}")
    return found


def frequency_against_code(rows, output):
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    for corner in CORNERS:
        points = [values(rows, "band_high", corner)[0], values(rows, "f_mid", corner)[0],
                  values(rows, "band_low", corner)[0]]
        axes.plot([0, 16, 31], points, "o-", color=COLOURS[corner], label=corner)
    axes.axhspan(2.36, 2.52, color="0.9", label="band to be covered")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def amplitude_against_supply_and_temperature(rows, output):
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    for corner in CORNERS:
        for vdd, style in (("1.08", "--"), ("1.32", "-")):
            means = [np.mean(values(rows, "amp_mid", f"{corner} temp={temp} vdd={vdd}")) for temp in (-40, 85)]
            axes.plot([-40, 85], means, "o" + style, color=COLOURS[corner], label=f"{corner}, {vdd} V")
    axes.axhspan(*WINDOW, color="0.9", label="amp_mid window")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("peak differential amplitude (V)")
    axes.legend(fontsize=7, ncol=2, handlelength=3)
    figure.tight_layout()
    figure.savefig(output)


def phase_noise_against_offset(points, output):
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    offset = np.logspace(4, 8, 200)
    worst = max(points, key=lambda point: float(point["pn_1m_dbc"]))
    typical = [point for point in points if point["point"] == "tt"]
    for point, label in ([(typical[0], "tt, 27 °C, 1.20 V")] if typical else []) + \
            [(worst, f"highest, {point_label(worst['point'])}")]:
        curve = model.leeson(offset, float(point["f0_ghz"]) * 1e9, float(point["q"]),
                             float(point["psig_mw"]) * 1e-3, float(point["noise_factor"]),
                             model.kelvin(float(point["temperature_c"])))
        axes.semilogx(offset, curve, label=label)
    axes.plot([1e6], [PN_MAX], "kv", label="pn_1m limit")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz), estimate")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[0])
    record, plots = Path(sys.argv[1]), Path(sys.argv[2])
    rows = read_rows(record / "values.csv")
    frequency_against_code(rows, plots / "frequency_code.png")
    amplitude_against_supply_and_temperature(rows, plots / "amplitude_supply_temperature.png")
    phase_noise_against_offset(read_rows(record / "model_points.csv"), plots / "phase_noise.png")


if __name__ == "__main__":
    main()
