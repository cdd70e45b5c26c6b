# Miller integrator of the bias loop

## 1 Failure

The first settings of the Miller integrator failed in scratch runs of the whole IP on the schematic netlists. With the fold ratio k of MF2 to MF1 at 1/2, Cb of 15 pF and RZ of 4 kohm, the step bench gave 21.7 % at tt, 27 °C, 1.20 V. With RZ of 8 kohm it gave 11.4 % at tt, but the osc run at ff, -40 °C, 1.32 V did not settle: the amplitude wandered between 0.886 V and 0.918 V over the last 30 ns, with Vctrl swinging by about 20 mV at a period near 40 ns. A slower loop (k of 1/4, RZ of 12 kohm) squegged at the same point, between 0.626 V and 1.173 V, and left ss, 85 °C, 1.08 V still creeping at 400 ns.

## 2 Cause

With an ideal gain stage the loop sees the replica current difference through k (RZ + 1/sCb), followed by the gate node of Rb and the pair's gate capacitance. Below the zero it is an integrator of capacitance Cb / k, and above it a resistance k RZ, which the gate node turns into a second integrator. The copy's former structure placed the gate capacitance in parallel with Cb, so it had no separate gate pole. The step overshoot falls as Cb / k grows and as k RZ grows. At ff and -40 °C, where m is highest, the loop must stay fast enough to hold the envelope, and at ss, 85 °C and 1.08 V the slow doublet at RZ Cb sets how long the amplitude creeps after the start, the more so because Vctrl sits within 0.1 V of vdd there and the gain stage's load MAL is close to its triode region.

## 3 Fix

k is 1/3 (MF1 of 33 fingers, MF2 of 11), Cb stays at two MIMs of 7.5 pF, and RZ is 7.5 kohm, so that Cb / k is 45 pF and k RZ is 2.5 kohm. The copy diode MND and the sink MCS are drawn 4 um long so that their mismatch stays below that of the fold. The table below lists the scratch runs behind the choice, each a whole-IP run on the schematic netlists with n at 1.49.

| k | Cb | RZ | Step, tt | Step, ff_hot | osc, ss, 85 °C, 1.08 V | osc, ff, -40 °C, 1.32 V |
|---|---|---|---|---|---|---|
| 1/2 | 15 pF | 8 kohm | 11.4 % | not run | 0.665 V to 0.668 V, 139 ns | 0.886 V to 0.918 V, not settled, start not latched |
| 1/2 | 15 pF | 4 kohm | 21.7 % | not run | 0.678 V, 108 ns | 0.904 V, 79 ns |
| 1/2 | 15 pF | 6 kohm | 14.7 % | 18.2 % | not run | 0.903 V to 0.904 V, 86 ns |
| 1/4 | 15 pF | 12 kohm | 1.8 % | 3.7 % | 0.637 V to 0.643 V, 191 ns | squegs, 0.626 V to 1.173 V |
| 1/2 | 22.5 pF | 6 kohm | 1.1 % | 6.3 % | 0.663 V to 0.667 V, 174 ns | 0.901 V to 0.902 V, 105 ns |
| 1/2 | 22.5 pF | 4 kohm | 10.1 % | 16.4 % | 0.685 V, 162 ns | 0.904 V, 87 ns |
| 1/2 | 22.5 pF | 5 kohm | not run | 10.6 % | 0.673 V to 0.676 V, 136 ns | not run |
| 1/3 | 15 pF | 7.5 kohm | 2.6 % | 8.2 % | 0.698 V to 0.700 V, 144 ns | 0.934 V, 83 ns |

The osc figures are the least and greatest cycle amplitude over the last 30 ns and t_start. The rows with k of 1/2 had the copy diode at 2 um, which holds a current about 3 % lower than the final block. Every run but the first had a start-up charge latched off once the replica reached two thirds to four fifths of the held current, and the first released at four fifths without a latch. With the final release at 0.44 of it (design note on the start-up release) the last row's osc runs gave 0.699 V to 0.701 V in 131 ns and 0.934 V in 83 ns.

## 4 Later change

On the extracted core the slow doublet at RZ Cb still moved the envelope at the end of every run, and sum's capacitance made the loop ring at ff_hot and -40 °C. Cb is now 3.75 pF, so that RZ Cb is 28 ns and Cb / k is 11.25 pF, and the gain stage runs at 281 uA, which restores the damping that the smaller Cb takes away (design note on the bias loop's settling).
