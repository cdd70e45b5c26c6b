# Fold ratio drifts with supply

## 1 Failure

MF2 sources the folded replica current into sum, which the gain stage holds at an NMOS gate-source voltage of 0.4 V to 0.55 V, while its diode MF1 sits at its own source-gate voltage of about 0.45 V to 0.55 V. MF2 therefore sees 0.3 V to 0.4 V more across it at 1.32 V than at 1.08 V. A scratch DC sweep of the pair drawn 320 um by 0.3 um at 560 uA, with MF2's drain held at 0.5 V, gave MF2 1.090 times MF1's current at ff, -40 °C, 1.32 V and 1.017 times at ss, 85 °C, 1.08 V, a drift of the fold ratio of up to 9 %.

## 2 Cause

Channel-length modulation of a 0.3 um device. The feed of the copy diode, MCF and MCT from nref and ntat, drains into ncopy at the same level as sum, so it drifts the same way with supply, and the drift of the held replica current is the difference of the two.

## 3 Fix

The fold's length is chosen so that the two drifts nearly cancel, and the rest is left slightly negative, because the amplitude rises with supply at a fixed pair current. The table below gives the held replica current over Iref from scratch DC sweeps of the block at ss, 85 °C, with Vctrl crossing 0.6 V, for the fold sizes tried, and the level of rep at tt, 27 °C, 1.20 V.

| MF1 | MF2 | 1.08 V | 1.32 V | Drift | rep at tt |
|---|---|---|---|---|---|
| 320 um by 1 um | 320 um by 1 um | 1.502 | 1.520 | +1.2 % | 0.646 V |
| 320 um by 0.6 um | 320 um by 0.6 um | 1.489 | 1.498 | +0.6 % | 0.689 V |
| 200 um by 0.4 um | 200 um by 0.4 um | 1.483 | 1.483 | 0.0 % | 0.672 V |
| 320 um by 0.3 um | 160 um by 0.3 um | 1.479 | 1.460 | -1.3 % | 0.724 V |

MF1 stays at the first cut's 0.3 um, 330 um wide, and MF2 is a third of it. That keeps rep at vdd - 0.48 V at tt, where the replica's ratio to the pair was measured (design note on the replica drain hold), and it keeps the fold's gate capacitance near the first cut's (design note on the fold). The copy bench on the final schematic gives the held current below at both supply ends.

| Corner, temperature | 1.08 V | 1.32 V | Drift |
|---|---|---|---|
| tt, -40 °C | 1.449 | 1.414 | -2.4 % |
| tt, 85 °C | 1.557 | 1.535 | -1.4 % |
| ss_cold, -40 °C | 1.440 | 1.402 | -2.7 % |
| ss_cold, 85 °C | 1.537 | 1.513 | -1.6 % |
| ff_hot, -40 °C | 1.462 | 1.429 | -2.2 % |
| ff_hot, 85 °C | 1.582 | 1.562 | -1.3 % |
