# ---------------------------------------------------------------------------
# plot_startup.py   Start-up plot of one osc run
# ---------------------------------------------------------------------------
"""python3 -m tools.plot_startup RUN_FOLDER OUTPUT.png

Plots the differential tank voltage, its cycle amplitude and Vctrl of the osc
run in RUN_FOLDER (a signoff run folder holding osc.raw).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from veslo import waveform  # noqa: E402
from veslo.rawfile import read_raw  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[0])
    folder = Path(sys.argv[1])
    plot = read_raw(folder / "osc.raw")
    time = plot.time * 1e9
    tank = plot.voltage("xdut.tank_p") - plot.voltage("xdut.tank_n")
    cycles = waveform.cycles(plot.time, tank)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(time, tank, linewidth=0.3, color="0.6", label="tank_p - tank_n")
    upper.plot([cycle.mid * 1e9 for cycle in cycles], [cycle.amplitude for cycle in cycles],
               color="C0", label="cycle amplitude")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(time, plot.voltage("xdut.xcore.vctrl"), color="C1", label="Vctrl")
    lower.plot(time, plot.voltage("en"), color="C2", label="en")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("V")
    lower.legend(loc="lower right", fontsize=8)
    upper.set_title(f"osc bench, {folder.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
