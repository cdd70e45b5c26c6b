# Recorded runs

Each folder holds the result tables of one recorded run, so that every figure in the README and the datasheet can name the run that made it. Waveforms and logs are not kept.

| Folder | Run | Contents |
|---|---|---|
| 2026-12-21-schematic | `signoff run signoff/veslo.toml` on the schematic netlists, every corner and point of the locked rows, and `signoff sim signoff/veslo.toml hold --corner tt` | table.md and values.csv as written by signoff, osc_points.csv as written by tools/osc_points.py from the same run, and hold_tt.txt, the printed line of the hold bench |

The plot doc/plots/startup_tt.png is written by `make plots` (tools/plot_startup.py) from the tt osc run of the 2026-12-21 run.
