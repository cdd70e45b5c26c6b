# Start of the model bench's steady-state transient

## 1 Failure

With the settle check of the benches (design note on the settle check of the osc, step and model benches), the model bench fails at every point. Its 150 ns transient started from the quiet loop's operating point, and on the waveforms of the CI run of 2026-12-23 (runs/2026-12-23-ci, commit 31cd5f8) its envelope crept by 0.97 % to 2.2 % over the last 50 ns at ten of the twelve points, and by 6.2 %, 20 % and 68 % where the core rings, at tt, -40 °C, 1.32 V and at ff_hot, -40 °C, 1.08 V and 1.32 V.

Run longer from the same start, it still did not settle. The bench's run deck that `signoff sim -j 1 signoff/veslo.toml model --corner ss_cold --samples 0 --at vdd=1.08 --at temp=85` wrote on commit 24fecdb, with the transient lengthened to 450 ns, gave the creeps in the table below, each over the 50 ns before the time given and read by the functions of commit 23998f3.

| End of window | 150 ns | 200 ns | 300 ns | 400 ns | 450 ns |
|---|---|---|---|---|---|
| Creep | 1.871 % | 1.270 % | 0.574 % | 0.254 % | 0.170 % |

The envelope fell from 0.6980 V (mean over 125 ns to 150 ns) to 0.6690 V (425 ns to 450 ns).

## 2 Cause

The quiet loop's operating point leaves Cb charged far from its oscillating level. In the run above, Vctrl sat at 1.029 V and sum at 0.479 V with the pair quiet, so Cb held 0.550 V, against 0.416 V in steady oscillation (Vctrl 0.971 V and sum 0.555 V at 450 ns). Once the tank swings, the loop moves Vctrl within about 50 ns, but Cb's charge moves only through RZ, and the envelope follows the loop's slow mode near RZ·Cb (112 ns). The voltage across RZ fell from 0.11 V at 25 ns to 4 mV at 450 ns.

## 3 Fix

The model bench now starts the transient at its own operating point. The operating point holds Vctrl and cbt at the model's Vctrl, and sum at the level that the bias block alone gives at that Vctrl, read from the copy sweep of the model bench (copy.sp now writes sum as well). A kick of 30 mA per volt of the model's amplitude, 0.2 ns long, sets the tank near that amplitude at once, and the transient runs for 200 ns. Cb then starts within the model's error of its oscillating charge.

The table below gives scratch runs with ngspice at ss_cold, 85 °C, 1.08 V on the run deck of section 1, with Vctrl and cbt started at the model's 0.9749 V and sum at 0.5505 V (from a copy sweep with sum written), and only the kick and the length changed.

| Start | Kick | Creep to 150 ns | Creep to 200 ns | Creep to 300 ns |
|---|---|---|---|---|
| quiet loop, section 1 | 500 µA for 1 ns | 1.871 % | 1.270 % | 0.574 % |
| model's operating point | 500 µA for 1 ns | 0.282 % | 0.192 % | 0.083 % |
| model's operating point | 10 mA for 0.2 ns | 0.142 % | 0.092 % | |
| model's operating point | 19.2 mA for 0.2 ns | 0.113 % | 0.073 % | |

With the kick of 500 µA the tank took 20 ns to swing, and the quiet pair's shortfall in that time left 11 mV across RZ at 60 ns. The sized kick leaves 5 mV, near the model's own error in Vctrl at this point (0.9749 V against 0.9704 V at 200 ns). The bench itself (`signoff sim -j 1 --out build/signoff/settle.4 signoff/veslo.toml model --corner ss_cold --samples 0 --at vdd=1.08 --at temp=85`, commit 23998f3, 105 s) read v0_tran_creep_pct 0.074, v0_tran 0.6675 V and amp_err_pct 4.32, where the CI run's 150 ns transient had read 0.6961 V and 8.26 %. The bench at tt, 27 °C, 1.20 V (`signoff sim -j 1 --out build/signoff/settle.3 signoff/veslo.toml model --corner tt --samples 0 --at vdd=1.2 --at temp=27`, commit 23998f3, 107 s) read v0_tran_creep_pct 0.037, v0_tran 0.7698 V and amp_err_pct 2.85, where the CI run's 150 ns transient had read 0.7848 V and 4.70 %.

At ff_hot, 85 °C, 1.08 V the bench (`signoff sim -j 1 --out build/signoff/settle.7 signoff/veslo.toml model --corner ff_hot --samples 0 --at vdd=1.08 --at temp=85`, commit 23998f3, 144 s) read v0_tran_creep_pct 0.036, v0_tran 0.8131 V and amp_err_pct 2.60, where the CI run had read 0.8223 V and 3.68 %.

The start does not settle the ringing points within 200 ns. At tt, -40 °C, 1.32 V the bench (`signoff sim -j 1 --out build/signoff/settle.8 signoff/veslo.toml model --corner tt --samples 0 --at vdd=1.32 --at temp=-40`, commit 23998f3, 169 s) failed with a creep of 0.196 %. Its ringing decays by about a factor of 5 in each 50 ns, as the table below gives, so a run of 250 ns would likely pass there, at about 24 s more per run.

| End of window | 100 ns | 150 ns | 200 ns |
|---|---|---|---|
| Creep | 5.486 % | 1.078 % | 0.196 % |

At ff_hot, -40 °C, 1.32 V the bench (`signoff sim -j 1 --out build/signoff/settle.2 signoff/veslo.toml model --corner ff_hot --samples 0 --at vdd=1.32 --at temp=-40`, commit 23998f3, 125 s) failed with a creep of 40.0 % over 150 ns to 200 ns, against 67.8 % from the quiet loop at 150 ns. At the model's Vctrl of 0.698 V the tank grew from 0.90 V after the kick to 1.94 V within 5 ns, collapsed to 0.036 V at 24 ns and grew again, and its means over 10 ns still moved between 0.80 V and 0.86 V from 170 ns to 200 ns. Neither start settles this mode within the bench's cost, since it is the loop's own (design note on the envelope ringing).

Alone on one core the transient took 73 s for 200 ns at tt and 72.8 s at ss_cold, and 121 s for 300 ns at ss_cold, so each 50 ns costs about 24 s. The 13 model runs of CI therefore take about 310 core-seconds more alone, and perhaps half as much again beside other runs, since the 150 ns transient took 75 s in the CI run against an estimated 49 s alone. That is about 40 s to 60 s more of CI on 8 cores, if the runs pack.

## 4 Start on the settled loop

The settled loop (design note on the bias loop's settling) joins RZ from sum to cbt and Cb from cbt to Vctrl, so that in steady oscillation cbt sits at the level of sum, not of Vctrl. With cbt still started at the model's Vctrl, Cb started with no charge, and at tt, -40 °C, 1.32 V the envelope rose from 0.678 V at 20 ns to 0.7686 V with a time constant near 30 ns (`signoff sim -j 1 signoff/veslo.toml model --corner tt --samples 0 --at vdd=1.32 --at temp=-40`, after the merge of the settled loop, v0_tran_creep_pct 0.062). cbt now starts at sum's level, and the same run reads v0_tran_creep_pct 0.0039 and amp_err_pct 1.10. At ss_cold, 85 °C, 1.08 V it reads 0.0099 and 4.13, and at ff_hot, -40 °C, 1.32 V, where the quiet start had rung, the run before the change read 0.019 and 0.28.
