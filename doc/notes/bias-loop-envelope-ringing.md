# Envelope ringing at ff_hot and -40 °C on the extracted core

## 1 Failure

On the extracted core the tank amplitude at ff_hot, -40 °C, 1.32 V rings with a period of 17.8 ns and decays slowly. The osc run (`signoff sim signoff/veslo.toml osc --corner ff_hot --samples 0 --at vdd=1.32 --at temp=-40`, commit 01e83b1) read the least and greatest cycle amplitude over its last 30 ns as 0.815 V and 0.843 V, and t_start as 159.7 ns. The table below gives the spread of the cycle amplitudes in windows of 10 ns from the same run.

| Window | Least cycle | Greatest cycle |
|---|---|---|
| 250 ns to 260 ns | 0.787 V | 0.863 V |
| 300 ns to 310 ns | 0.803 V | 0.842 V |
| 350 ns to 360 ns | 0.813 V | 0.847 V |
| 390 ns to 400 ns | 0.817 V | 0.831 V |

Vctrl and the summing node sum ring with it, Vctrl by ±5 mV at 390 ns, while the bank's gate supply holds within 1.2 mV. The ringing is not an artefact of the integration: with gear at 5 ps the same run read 0.817 V to 0.838 V and t_start 159.0 ns, and with the trapezoidal rule at 5 ps 0.815 V to 0.845 V and 176.5 ns. On the schematics of the bias block and the bank (runs/2026-12-22-ci) this point read 0.826 V to 0.827 V.

## 2 Cause

Not yet traced. The envelope decays with a time constant of about 130 ns, so the mode has a quality factor of about 20. This corner end has the highest m of the six, 0.93 with Vctrl held (README, hold bench), and the extraction adds about 190 fF of wiring to sum and loads Vctrl, which drives both gates through Rb.

## 3 Fix

None yet. The rows still hold at this point, amp_mid with 2.3 % of margin and t_start with 40 ns, but the amplitude is read before it has settled. The item osc-settle of signoff/pending carries it with the bias loop's slow tail.
