# Integration step of the whole-IP transients

## 1 Failure

CI took 3282 s on 8 cores against an aim of 30 minutes, and 20,334 core-seconds, more than a 2-core machine can run inside CI's limit of 7200 s. Nearly all of it went to the whole-IP transients, which ran under gear with a maximum step of 5 ps, so that each osc run took 80,026 time points. The step was never set by the solver's error control, since every run took exactly one point per 5 ps.

A coarser gear step moves the figures. The osc run at tt, 27 °C, 1.20 V read the figures in the table below at 5 ps and at 10 ps. Each run was made with ngspice on the run deck that `signoff sim signoff/veslo.toml osc --corner tt --samples 0 --at vdd=1.2 --at temp=27` wrote on the sources of the commit that extracted the bias block and the bank with Magic's merged extraction, with the bias block and the bank from their schematics, and with only the tran line changed.

| Figure | Gear, 5 ps | Gear, 10 ps |
|---|---|---|
| f_mid_ghz | 2.42426 | 2.41031 |
| amp_v, least cycle | 0.76288 V | 0.75081 V |
| t_start_ns | 92.21 | 93.77 |
| power_mw | 8.0380 | 8.0405 |

## 2 Cause

Second-order gear shifts the phase of an oscillation by a step error that grows as the cube of 2π f h, and it damps it. At 2.42 GHz that puts f 4.6 MHz low at 5 ps and 18.1 MHz low at 10 ps, and takes 0.07 % and 0.52 % of the amplitude in each cycle. The bias loop holds the amplitude against that loss only in part, so the amplitude falls with the step. The trapezoidal rule has a quarter of gear's phase error at the same step and no damping. At 10 ps it therefore reads f as gear does at 5 ps, at any frequency of the band, and reads the amplitude without gear's loss.

## 3 Fix

The configuration and the crossings configuration set the trapezoidal rule, and the osc, band, step and push benches and the model's steady-state run step at 10 ps. The model's driven gate run steps at 5 ps in place of 2 ps, which still gives 80 points a cycle for the fundamentals that it reads. No run is shorter than before, and no save was dropped. The osc bench's saves of every MOS terminal node cost nothing that could be measured: with only the tank, output, en and supply saved, the same run took the same 237,554 Newton iterations and as long.

The table below compares every figure that each bench prints, before (gear, 5 ps, and 2 ps for the gate run) and after (trapezoidal, 10 ps, and 5 ps for the gate run). The runs were made as in section 1, and the model's through `signoff sim signoff/veslo.toml model --corner tt --samples 0 --at vdd=1.08 --at temp=85`. A run at tt with the trapezoidal rule at 5 ps read f_mid 2.42787 GHz and the amplitude 0.76468 V to 0.76600 V, so the step of 10 ps leaves the amplitude within 0.07 % of a finer run, while gear at 5 ps had read it 0.24 % low.

| Bench and point | Figure | Before | After | Change |
|---|---|---|---|---|
| osc, tt, 27 °C, 1.20 V | f_mid_ghz | 2.42426 | 2.42436 | +0.10 MHz |
| | amp_v, least and greatest cycle | 0.76288 V, 0.76415 V | 0.76420 V, 0.76563 V | +0.17 %, +0.19 % |
| | t_start_ns | 92.21 | 91.81 | -0.40 ns |
| | buf_mv | 516.64 | 517.24 | +0.12 % |
| | power_mw | 8.0380 | 8.0375 | -0.01 % |
| | lv_margin_v | 0.34132 | 0.34141 | +0.1 mV |
| | hv_margin_v | 1.40127 | 1.39941 | -1.9 mV |
| | hv_junction_margin_v | 0.00127 | -0.00059 | -1.9 mV |
| osc, ss_cold, 85 °C, 1.08 V | f_mid_ghz | 2.34295 | 2.34305 | +0.10 MHz |
| | amp_v, least and greatest cycle | 0.65361 V, 0.65609 V | 0.65479 V, 0.65767 V | +0.18 %, +0.24 % |
| | t_start_ns | 140.92 | 140.83 | -0.09 ns |
| | buf_mv | 457.11 | 457.80 | +0.15 % |
| | power_mw | 7.2905 | 7.2911 | +0.01 % |
| | lv_margin_v | 0.46931 | 0.46931 | 0 |
| | hv_margin_v | 1.59581 | 1.59499 | -0.8 mV |
| | hv_junction_margin_v | 0.19581 | 0.19499 | -0.8 mV |
| band, tt, 27 °C, 1.20 V | f_code0_ghz | 2.75858 | 2.75875 | +0.17 MHz |
| | f_code31_ghz | 2.20262 | 2.20268 | +0.06 MHz |
| push, tt, 27 °C, 1.20 V | f_lo_ghz, f_hi_ghz | 2.42261, 2.42555 | 2.42271, 2.42565 | +0.10 MHz each |
| | pushing_mhz_per_v | 29.382 | 29.383 | +0.002 MHz/V |
| step, tt, 27 °C, 1.20 V | overshoot_pct | 4.33 | 4.44 | +0.11 points |
| model, tt, 85 °C, 1.08 V | pn_1m_dbc | -122.087 | -122.087 | 0 |
| | amp_err_pct | 5.18 | 5.36 | +0.18 points |
| | v0_model_v | 0.71869 | 0.71869 | 0 |
| | v0_tran_v | 0.75795 | 0.75942 | +0.19 % |
| | gate_coupling | 0.312911 | 0.312909 | 0 |
| | power_mw | 7.5749 | 7.5751 | 0 |
| idle, tt, 27 °C, 1.20 V | idle_ua | 6.4276 | 6.4276 | 0 |

Each change is far inside its row's margin. The frequencies move by 0.2 MHz or less. The amplitudes rise by about 0.2 %, the loss that gear had taken, which is also about the resolution of a cycle's peak read from points 10 ps apart. The stress margins move by 2 mV or less. hv_junction_margin_v belongs to the stretch row stress_hv_card, which is missed at ff_hot by 0.26 V either way. The step's overshoot moves by 0.11 points, where the peak of one cycle read from points 10 ps apart is uncertain by up to about 2.5 points.

The table below gives the time of one run of each bench before and after, on one thread, with other runs beside it on the remaining cores. Runs named side by side were made at the same time, and the others at different times of a shared machine, so their times carry its load. The counts of time points and Newton iterations do not depend on the load.

| Bench and point | Time points | Newton iterations | Time of one run |
|---|---|---|---|
| osc, tt, side by side | 80,026 to 40,026 | 237,554 to 134,089 | 334 s to 173 s |
| osc, ss_cold, 85 °C, 1.08 V | 80,026 to 40,026 | 229,841 to 121,609 | 308 s to 150 s |
| band, tt, side by side | 60,026 to 30,026 | 181,526 to 101,124 | 669 s to 406 s |
| push, tt, side by side | 60,026 to 30,026 | 178,833 to 106,887 | 742 s to 440 s |
| step, tt | 78,032 to 39,032 | 231,599 to 130,466 | 312 s to 181 s |
| model, tt, 85 °C, 1.08 V | steady run 30,025 to 15,026 | | 189 s to 98 s |

Of the model run's 98 s, the steady-state run takes 63 s, the two gate runs about 17 s, the model's own solve about 11 s and the other block runs 5 s.

## 4 Step of 12.5 ps

On the extracted core, with the step at 10 ps, .ci/run on a clean clone of commit 01e83b1 took 1853 s on 8 cores, over the 30 minutes. signoff printed 1436 s for the spec check and 372 s for the faults, and the processes used 10,460 core-seconds. The three push runs, the longest at about 420 s each, start last in the order of the rows, at about 1000 s, and five cores stand idle while they finish. The replica fault's single osc run takes 367 s, since the core then swings 1.7 V.

Four osc runs at ff_hot, -40 °C, 1.32 V, made side by side on the sources of commit 01e83b1 with only the options or the step changed, gave the figures in the table below.

| Variant | Run time | f_mid | Amplitude, last 30 ns | t_start | hv margin |
|---|---|---|---|---|---|
| 10 ps, reltol 1e-4 | 252 s | 2.5161 GHz | 0.8149 V to 0.8430 V | 159.7 ns | 1.0876 V |
| 10 ps, reltol 1e-3 | 267 s | 2.5161 GHz | 0.8152 V to 0.8431 V | 159.7 ns | 1.0885 V |
| 12.5 ps, reltol 1e-4 | 209 s | 2.5132 GHz | 0.8154 V to 0.8419 V | 159.7 ns | 1.0893 V |
| 12.5 ps, reltol 1e-3 | 201 s | 2.5132 GHz | 0.8151 V to 0.8417 V | 159.6 ns | 1.0889 V |

A looser reltol saved no time, and is not used. At 12.5 ps the trapezoidal rule's phase error, which grows as the square of the step, reads f 0.3 % low against 0.2 % at 10 ps, and a cycle's peak read from the points may lie up to 0.5 % below the true one, against 0.3 % at 10 ps. Both stay far inside the rows' margins. The osc, band, step and push benches and the model's steady-state run now step at 12.5 ps.
