# Settle check of the osc, step and model benches

## 1 Failure

The osc, step and model benches read their figures from the last cycles of a run whether or not the envelope had stopped moving. On the waveforms of the CI run of 2026-12-23 (runs/2026-12-23-ci, commit 31cd5f8, extracted core), the means of the cycle amplitude over windows of 10 ns still rose by 0.03 % to 0.07 % per 10 ns over the last 50 ns at tt, 27 °C, 1.20 V and by 0.13 % to 0.17 % per 10 ns at ss_cold, 85 °C, 1.08 V. At ff_hot, -40 °C, 1.32 V the envelope rang with a period of 17.8 ns. The model bench's 150 ns transient was still falling at its end, or ringing where the core rings (design note on the start of the model bench's steady-state transient). amp_mid, buf_out, t_start, loop_step and model_agreement were all read from such envelopes.

A check on the cycle amplitude as the benches read it could not tell a creep of 0.1 % from the sampling. Each cycle's amplitude was half the difference between its greatest and least sample. At a step of 12.5 ps a cycle at 2.4 GHz holds about 33 points, so the greatest sample misses the crest by up to 0.45 %. The miss beats slowly with the period. At tt (27 °C, 1.20 V and -40 °C, 1.08 V), ss_cold (85 °C, 1.08 V) and ff_hot (85 °C, 1.32 V) the cycle amplitudes of the same run spread by 0.14 % to 0.48 % about a line fitted to their last 50 ns.

## 2 Cause

The benches had no settle check, and the cycle amplitude carried the sampling of the time step.

## 3 Fix

Each cycle's crest and trough are now read at the vertex of the parabola through the extreme sample and its two neighbours. On the same four waveforms this leaves a spread of 0.012 % to 0.041 % about the fitted line.

The settle check takes the cycles that lie wholly inside the last 50 ns of the run, forms the running mean of their amplitude over 8 cycles, and divides the difference between the greatest and least mean by the mean amplitude. A steady tail counts with nearly its whole rise over the window. The running mean spans 3.3 ns, so a ringing with a period of 10 ns or more counts with at least 80 % of its swing. The check fails the bench, so that no figure is read, when this creep exceeds 0.1 %. The osc bench checks the tank and the buffer output and prints creep_pct and buf_creep_pct. The step bench checks the tank and prints creep_pct. The model bench checks its steady-state transient and prints v0_tran_creep_pct among its parameters.

The table below gives the creep of every whole-IP waveform of the same CI run, read from the raw files by the functions of veslo/waveform.py at commit 23998f3.

| Bench | Point | Tank creep | Buffer creep | Check |
|---|---|---|---|---|
| osc | tt, 27 °C, 1.20 V | 0.244 % | 0.191 % | fails |
| osc | tt, -40 °C, 1.08 V | 0.224 % | 0.161 % | fails |
| osc | tt, -40 °C, 1.32 V | 0.194 % | 0.148 % | fails |
| osc | tt, 85 °C, 1.08 V | 0.288 % | 0.233 % | fails |
| osc | tt, 85 °C, 1.32 V | 0.252 % | 0.209 % | fails |
| osc | tt, 27 °C, 1.20 V, samples 1 to 10 | 0.243 % to 0.252 % | 0.189 % to 0.200 % | fails |
| osc | ss_cold, -40 °C, 1.08 V | 0.518 % | 0.405 % | fails |
| osc | ss_cold, -40 °C, 1.32 V | 0.434 % | 0.359 % | fails |
| osc | ss_cold, 85 °C, 1.08 V | 0.687 % | 0.594 % | fails |
| osc | ss_cold, 85 °C, 1.32 V | 0.562 % | 0.500 % | fails |
| osc | ff_hot, -40 °C, 1.08 V | 0.207 % | 0.142 % | fails |
| osc | ff_hot, -40 °C, 1.32 V | 3.364 % | 2.407 % | fails |
| osc | ff_hot, 85 °C, 1.08 V | 0.095 % | 0.072 % | passes |
| osc | ff_hot, 85 °C, 1.32 V | 0.078 % | 0.061 % | passes |
| step | tt | 0.083 % | | passes |
| step | ss_cold | 0.414 % | | fails |
| step | ff_hot | 0.131 % | | fails |
| model | every point | 0.969 % to 67.8 % | | fails |

Every whole-IP run of this design fails the check, except the osc runs at ff_hot and 85 °C and the step run at tt. The osc run of the planted fault with the replica drains on vdd creeps by 0.012 %, so that fault still reaches the power row. Run again at tt, 27 °C, 1.20 V on commit 23998f3, the osc bench (`signoff sim -j 1 --out build/signoff/settle.5 signoff/veslo.toml osc --corner tt --samples 0 --at vdd=1.2 --at temp=27`, 133 s) failed with a creep of 0.244 %, and the step bench (`signoff sim -j 1 --out build/signoff/settle.6 signoff/veslo.toml step --corner tt --samples 0 --at vdd=1.2 --at temp=27`, 163 s) passed with creep_pct 0.0829 and overshoot_pct 8.03.

Reading the crest at the vertex moves the figures. The table below gives the change on the osc and step runs of the same CI run.

| Figure | Change |
|---|---|
| amp_v, least cycle over the last 30 ns | +1.5 mV to +3.8 mV |
| amp_v, greatest cycle over the last 30 ns | 0.0 mV to +1.0 mV |
| buf_mv | +1.0 mV to +2.2 mV |
| t_start_ns | -1.8 ns to +0.5 ns |
| overshoot_pct at tt, ss_cold and ff_hot | 8.04 % to 8.03 %, 2.00 % to 0.93 %, 14.42 % to 12.68 % |

amp_mid's ends would read 0.6545 V at ss_cold, 85 °C, 1.08 V (from 0.6519 V) and 0.8466 V at ff_hot, -40 °C, 1.08 V (from 0.8465 V). The overshoot falls because the greatest cycle after the step no longer gains the sampling's miss over the mean of the final window.

The pytest cases of tests/test_waveform.py sample a tank at 12.5 ps with a third harmonic of 1 %, a fifth of 0.2 % and 20 µV of noise. A settled envelope whose greatest samples spread by more than 0.2 % passes with a creep below 0.02 %. A tail of 0.05 % and of 0.1 % per 10 ns, and a ringing of ±1 % with a period of 10 ns, 17.8 ns or 50 ns, fail.

## 4 On the settled loop

The waveforms above are of the design before the bias loop was settled (design note on the bias loop's settling). On the settled loop every whole-IP run passes the check in the CI run of 2026-12-23 (runs/2026-12-23-settled-ci): the osc runs creep by 0.0012 % to 0.018 %, the step runs by 0.020 % to 0.032 % and the model's steady runs by 0.0015 % to 0.016 %. The osc runs of the two planted faults creep by 0.0018 % (code bus reversed) and 0.0060 % (replica drains on vdd), so each still reaches the row that it fails.
