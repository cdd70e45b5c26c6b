# Recorded runs

Each folder holds the result tables of one recorded run, so that every figure in the README and the datasheet can name the run that made it. Waveforms and logs are not kept.

| Folder | Run | Contents |
|---|---|---|
| 2026-12-23-conditions | `signoff sim -j 1 signoff/veslo.toml osc --corner C --samples 0 --at vdd=1.08 --at temp=85`, outside CI, on a clean clone of commit cdf891f, whose circuits, benches and extracted netlists are those of 2026-12-23-settled-ci, with the osc bench edited in the clone and not in the project. For code31.txt the harness line is at code=31 in place of 16, at ss_cold and tt. For order.txt, at ss_cold, Vsup ramps from 0 V at 5 ns to vdd at 25 ns, en and the code inputs follow vdd through voltage-controlled sources in the harness, and the run lasts 1200 ns, so t_start is counted from en's half level, mid-ramp | the printed lines of each run |
| 2026-12-23-crossings-settled | `make crossings CROSSING_DIR=runs/2026-12-23-crossings-settled CROSSING_JOBS=8`, outside CI, on the same sources and netlists as 2026-12-23-settled-ci: osc at the crossed corners (ss with cap bcs, ff with cap wcs, ff at 85 °C and 1.08 V), osc at tt with the kick halved and doubled, and band from en at the crossed corners and at 85 °C and 1.08 V for tt and ss | one file per run as printed by `signoff sim`, and summary.txt |
| 2026-12-23-settled-ci | .ci/run on a clean clone with an empty HOME, started on 2026-12-23, on the sources of the commit that settled the bias loop inside each run, added the settle check to the osc, step and model benches, added the gate_supply bench and its rows, and centred the amplitude window with the copy sink MCS at 44.5 um: `signoff run` on signoff/veslo.toml, with the pair, the bias block and the bank from their extracted layouts, every corner and point of the locked rows and the project's own rows, the model bench and both circuit faults, then the three configurations of the drawn leaves | table.md and values.csv as written by signoff, osc_points.csv and model_points.csv as written by tools/osc_points.py and tools/model_points.py from the same run (`make record`), verdict.txt with the printed lines of the whole-IP run and the run's time, drawn.txt with the printed lines of the drawn leaves' runs, and faults.txt, step.txt and samples.txt with the figures that the osc runs of the two planted faults, the three step runs and the ten tt seeds printed, copied from their post.log files |
| 2026-12-23-settled-hold | the hold bench at the six corner ends, `signoff sim -j 1 signoff/veslo.toml hold --corner C --samples 0 --at vdd=V --at temp=T --at f0=F --at amp=A`, with the drive at the frequency and amplitude of the osc run at each point from a run of the osc bench over its grid on the same sources as 2026-12-23-settled-ci | hold.txt with the printed line of each hold run |
| 2026-12-23-ci | .ci/run on a clean clone with an empty HOME, started on 2026-12-23, on the sources of the commit that took the bias block and the bank into the whole-IP runs on their merged Magic extractions and stepped the transients at 12.5 ps under the trapezoidal rule: `signoff run` on signoff/veslo.toml, with the pair, the bias block and the bank from their extracted layouts, every corner and point of the locked rows and the project's own rows, the model bench and both circuit faults, then the three configurations of the drawn leaves | table.md and values.csv as written by signoff, osc_points.csv and model_points.csv as written by tools/osc_points.py and tools/model_points.py from the same run (`make record`), verdict.txt with the printed lines of the whole-IP run and the run's time, and drawn.txt with the printed lines of the drawn leaves' runs |
| 2026-12-23-crossings-extracted | `make crossings CROSSING_DIR=runs/2026-12-23-crossings-extracted`, outside CI, on the same sources and netlists as 2026-12-23-ci: osc at the crossed corners (ss with cap bcs, ff with cap wcs, ff at 85 °C and 1.08 V), osc at tt with the kick halved and doubled, and band from en at the crossed corners and at 85 °C and 1.08 V for tt and ss | one file per run as printed by `signoff sim`, and summary.txt |
| 2026-12-23-hold | the hold bench at the six corner ends, `signoff sim signoff/veslo.toml hold` with the drive at the osc run's frequency and amplitude at each point from 2026-12-23-ci, on the same sources | hold.txt with the printed line of each hold run |
| 2026-12-22-ci | .ci/run on a clean clone with an empty HOME, started on 2026-12-22, on the sources of the commit that took the amplitude into its window (loop comparison off Vctrl, regulated bank gate supply, isolated-well buffer, predicting model): `signoff run` on signoff/veslo.toml, with the pair from its extracted layout and the bias block and bank from their schematics, every corner and point of the locked rows and the project's own rows, the model bench and both circuit faults, then the three configurations of the drawn leaves | table.md and values.csv as written by signoff, osc_points.csv and model_points.csv as written by tools/osc_points.py and tools/model_points.py from the same run (`make record`), verdict.txt with the printed lines of the whole-IP run and the run's time, and drawn.txt with the checks, notes and figures of each drawn leaf taken from its report.json |
| 2026-12-23-crossings | `make crossings`, outside CI, on the same sources and netlists as 2026-12-22-ci, with the bias block and the bank as schematics: osc at the crossed corners (ss with cap bcs, ff with cap wcs, ff at 85 °C and 1.08 V), osc at tt with the kick halved and doubled, and band from en at the crossed corners and at 85 °C and 1.08 V for tt and ss | one file per run as printed by `signoff sim`, and summary.txt |
| 2026-12-22-amplitude | the hold bench at the six corner ends, `signoff sim signoff/veslo.toml hold` with the drive at the osc run's frequency and amplitude at each point, on the same sources as 2026-12-22-ci | hold.txt with the printed line of each hold run |
| 2026-12-22-model | `signoff run signoff/veslo.toml` on the sources of the commit that added the model, with the pair from its extracted layout and the bias block and bank from their schematics, every corner and point of the locked rows and the project's own rows, the model bench and both circuit faults; `signoff run -v` on the three configurations of the drawn leaves | table.md and values.csv as written by signoff, osc_points.csv and model_points.csv as written by tools/osc_points.py and tools/model_points.py from the same run (`make record`), drawn.txt with the printed lines of the drawn leaves' runs, and verdict.txt with the checks of the whole-IP run. Three model points (tt at -40 °C and 1.08 V, at -40 °C and 1.32 V, and at 85 °C and 1.08 V) ran before the bench printed gate_coupling, so that column of model_points.csv is blank for them, and their other figures come from the same code. The idle_current row of table.md still describes the code inputs as low; the idle bench holds them at mid code, as the configuration now says |
| 2026-12-22-extracted-pair | `signoff run signoff/veslo.toml` run by .ci/run on a clean clone, with the pair from its extracted layout and the bias block and bank from their schematics, every corner and point of the locked rows; the hold bench at four points; `signoff run` on the three configurations of the drawn leaves | table.md and values.csv as written by signoff, osc_points.csv as written by tools/osc_points.py from the same run, hold.txt with the printed line of each hold run, and drawn.txt with the checks and figures of the drawn leaves |
| 2026-12-22-crossings | `make crossings`, outside CI, with the same netlists: osc at the crossed corners (ss with cap bcs, ff with cap wcs, ff at 85 °C and 1.08 V), osc at tt with the kick halved and doubled, and band from en at the crossed corners and at 85 °C and 1.08 V for tt and ss | one file per run as printed by `signoff sim`, and summary.txt |
| 2026-12-21-schematic | `signoff run signoff/veslo.toml` on the schematic netlists, every corner and point of the locked rows, and `signoff sim signoff/veslo.toml hold --corner tt` | table.md and values.csv as written by signoff, osc_points.csv as written by tools/osc_points.py from the same run, and hold_tt.txt, the printed line of the hold bench |

The plots of the datasheet (frequency_code.png, amplitude_supply_temperature.png and phase_noise.png in doc/plots/) are written by `make plots` (tools/plot_datasheet.py) from runs/2026-12-23-settled-ci, and startup_tt.png (tools/plot_startup.py) from the tt osc run of the same CI run. The pictures of the drawn cells are written by `make layout-plots` (tools/plot_layout.py) from their GDS. The folders below 2026-12-23-crossings-settled hold runs of earlier designs and are kept for the design notes that cite them.
