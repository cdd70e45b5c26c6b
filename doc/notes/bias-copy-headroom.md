# Copy into Vctrl loses current at low supply

## 1 Failure

At ss, 85 °C, 1.08 V the osc bench settled near 0.61 V, below the amplitude window, while ff at 85 °C and 1.32 V came out near 0.84 V. Vctrl sat at 0.91 V at the first point and 0.72 V at the second.

## 2 Cause

The copy MC is a PMOS mirror of the Iref diode MR, whose drain sits at its own gate, about 0.5 V below vdd. MC's drain is Vctrl, so at 1.08 V it has only 0.17 V across it and at 1.32 V about 0.6 V. A DC sweep of the pair MR and MC, drawn 320 um by 0.5 um at a ratio of 1.46, gave the ratios below against the nominal 1.46. The copy therefore fell 8.7 % at the low corner and rose 3 % at the high one, and the amplitude, which moves about twice as fast as the current, spread by 24 % from this alone.

| MR | ss, 85 °C, 1.08 V, Vctrl 0.913 V | tt, 27 °C, 1.20 V, Vctrl 0.79 V | ff, 85 °C, 1.32 V, Vctrl 0.715 V |
|---|---|---|---|
| 320 um by 0.5 um | 0.913 | 0.990 | 1.030 |
| 640 um by 1 um | 0.942 | 0.995 | 1.020 |
| 1280 um by 2 um | 0.959 | 0.997 | 1.013 |

## 3 Fix

MR and every mirror of nref are drawn at 1 um, MR 640 um wide, so that the copy keeps 94 % of its current at the low corner. The 2 um version was more accurate but its gate capacitance on nref delayed the start-up charge by about 30 ns and the start then overshot and rang. A cascode does not fit in 0.17 V.
