# Bias loop settling inside each run

## 1 Failure

On the extracted core the envelope was still moving at the end of the runs. The osc runs at commit 24fecdb (`signoff sim -j 1 signoff/veslo.toml osc --corner C --samples 0 --at vdd=V --at temp=T`) gave the figures below, read as the mean cycle amplitude in 10 ns windows. The creep is the change of that mean over the last 50 ns, from the window ending at 350 ns to the one ending at 400 ns.

| Corner and point | Window mean at 200 ns | Window mean at 400 ns | Creep over the last 50 ns |
|---|---|---|---|
| ss_cold, 85 °C, 1.08 V | 0.6167 V | 0.6557 V | +0.76 % |
| tt, 27 °C, 1.20 V | 0.7637 V | 0.7653 V | +0.27 % |
| ff_hot, -40 °C, 1.32 V | 0.8390 V | 0.8227 V | -0.22 %, ringing |

The step bench at ff_hot (`signoff sim -j 1 signoff/veslo.toml step --corner ff_hot`, same commit) gave an overshoot of 14.4 % and was still falling by 0.17 % over its last 50 ns. A scratch run of the model bench's steady deck on the same netlists (section 3) fell by 2.2 % over its last 50 ns at ss_cold, 85 °C, 1.08 V. The ringing at ff_hot and -40 °C is traced in the design note on the envelope ringing, and this note covers the slow tail and the fix of both.

## 2 Cause

The slow tail is the bias loop's pole near its zero, at RZ Cb of 112 ns. The rest of the loop holds Vctrl almost still, because at m near 1 a fraction of a millivolt of Vctrl moves the amplitude by tenths of a percent. The replica current then differs from its target by the current in RZ over k, and that current decays only as Cb relaxes through RZ. In the step run at ff_hot with Cb at 7.5 pF (section 4), Vctrl moved by 1.2 mV from 290 ns to 390 ns, while the node between RZ and Cb moved by 6.7 mV and the amplitude fell by 0.56 %. Every creep above followed that time constant, about 120 ns at ss_cold, 85 °C, 1.08 V.

RZ Cb is the product of the loop's proportional gain k RZ and its integral capacitance Cb / k, so it cannot be shortened without changing one of them. A smaller RZ or a smaller Cb alone removed the tail but raised the step overshoot well above the 20 % of loop_step (table in section 4). The loop's damping also depends on the gate node, which sees Rb in series with the source impedance of the gain stage at Vctrl. With MA at 94 uA that impedance is roughly 1 kohm to 2 kohm, an estimate from MA's transconductance, which is not small against Rb. A smaller Rb damped the step but loaded the tank, and it took 1.3 % off the amplitude at ss_cold, 85 °C, 1.08 V.

## 3 Fix

The bias block is changed in three ways.

- Cb is one MIM of 100 um by 25 um, 3.75 pF, so that RZ Cb is 28 ns. RZ stays at 7.5 kohm and k at 1/3.
- MAL is 480 um by 1 um, three quarters of MR, and MA is 18 um by 1 um in two fingers. The stage runs at 281 uA with about three times the transconductance. MA is 1 um long so that its gate loads sum no more than before, and its width keeps sum at the level it held with MA at 10 um by 2 um, within 1 mV at ff_hot, -40 °C, 1.32 V and 6 mV at ss_cold, 85 °C, 1.08 V.
- RZ now joins sum to Cb's top plate, and Cb's bottom plate is on vctrl, which takes the bottom plate's capacitance off sum (design note on the envelope ringing).

The supply current rises by about 0.19 mA. The bias block's own configuration (`signoff run -j 1 signoff/veslo_bias.toml`, commit 9b54f67) passes DRC and LVS, with copy_ratio from 1.319 to 1.428 and copy_headroom at 0.058 V. The same command at commit 24fecdb gave 1.314 to 1.435 and 0.057 V.

The table below gives the runs of the final design at commit 9b54f67, from `signoff sim -j 1 signoff/veslo.toml osc --corner C --samples 0 --at vdd=V --at temp=T` and `signoff sim -j 1 signoff/veslo.toml step --corner C`, the step at each corner's default point. The amplitude is the osc bench's least and greatest cycle amplitude over its last 30 ns.

| Run | Amplitude | t_start | Window means, last 50 ns | Creep over the last 50 ns | Overshoot |
|---|---|---|---|---|---|
| osc, ss_cold, 85 °C, 1.08 V | 0.662 V to 0.665 V | 62.0 ns | 0.6635 V to 0.6639 V | +0.005 % | |
| osc, tt, 27 °C, 1.20 V | 0.766 V to 0.767 V | 34.8 ns | 0.7669 V | -0.004 % | |
| osc, ff_hot, -40 °C, 1.32 V | 0.827 V to 0.831 V | 49.2 ns | 0.8293 V to 0.8294 V | -0.002 % | |
| osc, ff_hot, -40 °C, 1.08 V | 0.843 V to 0.847 V | 56.4 ns | 0.8456 V to 0.8457 V | +0.016 % | |
| step, tt | | | | -0.03 % | 8.3 % |
| step, ss_cold | | | | -0.02 % | 6.4 % |
| step, ff_hot | | | | -0.03 % | 6.4 % |

The model bench's steady transient starts with Vctrl at its quiet level near vdd, so Cb has far to move. Scratch runs of the model bench's steady deck on the final netlists, made in the same way as those of section 4, read 0.6644 V at 150 ns at ss_cold, 85 °C, 1.08 V, 0.1 % above the osc bench, where the netlists of commit 24fecdb read 0.6949 V. Its creep over the last 50 ns is -0.60 % there, against -2.2 % before, and -0.17 % at ff_hot, -40 °C, 1.32 V, where the netlists of commit 24fecdb still rang, with cycles from 0.63 V to 1.09 V in the last 10 ns. That bench's run does not yet settle to 0.1 % over its last 50 ns at ss_cold. The model bench itself (`signoff sim -j 1 signoff/veslo.toml model --corner ss_cold --samples 0 --at vdd=1.08 --at temp=85`, commit 9b54f67) reads v0_tran of 0.6646 V, v0_tran_drift_pct of -0.07 % against -0.60 % in the CI run of 2026-12-23, and model_agreement of 4.2 % against 8.3 %.

The pair is unchanged, and m with Vctrl held does not rise. The hold bench at ff_hot, -40 °C, 1.32 V (`signoff sim -j 1 signoff/veslo.toml hold --corner ff_hot --samples 0 --at vdd=1.32 --at temp=-40 --at f0=2.51321g --at amp=0.8287`, commit 9b54f67) gives m of 0.89 with Rs in place, against 0.93 before.

The faster loop also lets the first amplitude peak after the kick grow. At ff_hot, -40 °C, 1.32 V the largest cycle amplitude of the start rose from 1.209 V to 1.376 V and the peak of tank_p from 1.910 V to 1.994 V. stress_hv holds 1.006 V of margin there, and the stretch row stress_hv_card reads -0.394 V against -0.311 V before.

## 4 Runs behind the choice

The runs below were scratch runs of the osc and step decks that the commands of section 1 write at commit 24fecdb, with the bias block's merged extraction edited by hand as listed and run by ngspice alone at the same options. Swap means RZ on the sum side and Cb's bottom plate on vctrl. The osc runs are at ss_cold, 85 °C, 1.08 V and at ff_hot, -40 °C, 1.32 V, and the step runs at ff_hot. A dash marks a run that was not made.

| Change | osc ss_cold, creep | Step overshoot | Step creep | osc ff_hot, -40 °C, 1.32 V |
|---|---|---|---|---|
| none | +0.76 % | 14.4 % | -0.17 % | rings, 0.823 V to 0.835 V |
| RZ 3.75 kohm | +0.013 % | 38.9 % | -0.18 % | settled, +0.007 % |
| Cb 7.5 pF | +0.067 % | 24.3 % | -0.16 % | - |
| Cb 3.75 pF | - | 28.9 % | -0.03 % | - |
| Rb 2.5 kohm | - | 11.6 % | -0.12 % | rings, 0.802 V to 0.840 V |
| Rb 2.5 kohm, Cb 7.5 pF | +0.10 %, amplitude 1.3 % below the row with Cb 7.5 pF | 20.6 % | -0.12 % | - |
| swap, MA 10 um by 1 um, MAL 320 um, Cb 15 pF | - | 3.8 % | -0.05 % | settled, +0.08 % |
| swap, MA 10 um by 1 um, MAL 320 um, Cb 7.5 pF | +0.044 %, amplitude 1.0 % higher | 10.3 % | -0.16 % | settled, -0.013 % |
| swap, MA 20 um by 2 um, MAL 320 um, Cb 7.5 pF | +0.027 % | 12.5 % | -0.11 % | squegs |
| swap, MA 20 um by 2 um, MAL 320 um, Cb 3.75 pF | +0.051 % | 15.5 % | -0.002 % | - |
| swap, MA 30 um by 2 um, MAL 480 um, Cb 3.75 pF | - | 10.5 % | -0.05 % | - |
| swap, MA 24 um by 1 um, MAL 480 um, Cb 3.75 pF | -0.007 %, amplitude 2.5 % lower | 5.7 % | -0.06 % | settled, amplitude 1.7 % lower |

The step at tt and ss_cold with RZ at 3.75 kohm gave 30.8 % and 21.7 %. MA of 20 um by 2 um doubled the gate load on sum and squegged at ff_hot and -40 °C, so MA is 1 um long. At 1 um the level of sum moves with MA's width, and with it the fold's output current through MF2's drain voltage. At ss_cold, 85 °C, 1.08 V, MA of 10 um with MAL of 320 um raised the amplitude by 1.0 % and MA of 24 um with MAL of 480 um lowered it by 2.5 %. MA of 18 um with MAL of 480 um keeps it within 0.2 % (section 3).

A Cb of 1.875 pF, RZ Cb of 14 ns, was tried on the final netlists. It brought the model bench's creep at ss_cold, 85 °C, 1.08 V to -0.045 %, with step overshoots of 5.4 % at ff_hot and 10.6 % at tt. The start at ff_hot, -40 °C, 1.32 V then rang, with 5 ns window means from 0.56 V to 1.30 V until about 100 ns, a largest cycle of 1.460 V, tank_p at 2.031 V and t_start 86.6 ns, so Cb stays at 3.75 pF.

## 5 In the CI run

The figures of sections 3 and 4 were read with each cycle's crest at its greatest sample. With the settle check of the benches (design note on the settle check), which reads the crest at the vertex of a parabola, the copy sink MCS at 44.5 µm (design note on the amplitude window, section 5) and the osc run ended at 350 ns, the CI run of 2026-12-23 (runs/2026-12-23-settled-ci) gives the figures below. Each creep is the bench's creep_pct over its last 50 ns, and the step's overshoot is loop_step.

| Bench | Greatest creep | Where | Other |
|---|---|---|---|
| osc, 15 points and 10 tt seeds | 0.018 % | ff_hot, 85 °C, 1.08 V | t_start 36.5 ns to 62.0 ns |
| step, three corners | 0.032 % | tt | overshoot 7.86 % at tt, 6.12 % at ss_cold, 4.66 % at ff_hot |
| model steady run, 12 points | 0.016 % | ff_hot, 85 °C, 1.08 V | model_agreement 0.28 % to 4.41 % |

The model's steady run now starts with cbt at the level of sum, where RZ leaves it in steady oscillation (design note on the steady run's start, section 4). The hold bench at the six corner ends on the same sources (runs/2026-12-23-settled-hold) gives m with Rs in place from 0.63 at ss_cold, 85 °C, 1.08 V to 0.89 at ff_hot, -40 °C, 1.32 V, each below the figure before the change.
