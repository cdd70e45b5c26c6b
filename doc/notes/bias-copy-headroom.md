# Copy into Vctrl loses current at low supply

## 1 Failure

At ss, 85 °C, 1.08 V the osc bench settled near 0.61 V, below the amplitude window, while ff at 85 °C and 1.32 V came out near 0.84 V. Vctrl sat at 0.91 V at the first point and 0.72 V at the second. The signoff run of 2026-12-22 on the drawn pair gave 0.561 V at ss_cold, 85 °C, 1.08 V, with Vctrl near 0.94 V, and its model points show the pair's current falling from 4.17 mA at 1.32 V to 3.86 mA at 1.08 V there.

## 2 Cause

The copy MC was a PMOS mirror of the Iref diode MR, whose drain sits at its own gate, about 0.5 V below vdd. MC's drain was Vctrl, so at 1.08 V it had only 0.14 V to 0.17 V across it and at 1.32 V about 0.6 V. A DC sweep of the pair MR and MC, drawn 320 um by 0.5 um at a ratio of 1.46, gave the ratios below against the nominal 1.46.

| MR | ss, 85 °C, 1.08 V, Vctrl 0.913 V | tt, 27 °C, 1.20 V, Vctrl 0.79 V | ff, 85 °C, 1.32 V, Vctrl 0.715 V |
|---|---|---|---|
| 320 um by 0.5 um | 0.913 | 0.990 | 1.030 |
| 640 um by 1 um | 0.942 | 0.995 | 1.020 |
| 1280 um by 2 um | 0.959 | 0.997 | 1.013 |

Drawing MR and its mirrors at 1 um kept 94 % of the copy at the low corner but not more, and a cascode does not fit in 0.17 V. The 2 um version delayed the start-up charge by about 30 ns through its gate capacitance on nref.

## 3 Fix

The copy no longer drives Vctrl. The copy of n Iref is now an NMOS sink, MCS, mirrored from the diode MND, and it meets the folded replica current from MF2 at a summing node, sum. An NMOS gain stage, MA with the load MAL, takes sum to Vctrl, and Cb with RZ is its Miller capacitor. MA runs at about the current density of MND, so it holds sum at the level of ncopy, the drain of MCS's diode, at every supply, corner and temperature, and Vctrl is free to rise to vdd less the drop across MAL. A first scratch DC sweep with MA at half the current density of MND put sum 76 mV to 99 mV below ncopy with Vctrl at vdd - 0.15 V, so MA is sized with MND, 10 um by 2 um at 94 uA against 20 um by 4 um at about 77 uA.

The copy bench of the block, run on the schematic with `signoff sim signoff/veslo_bias.toml bias_copy --schematic`, gives the figures below. The reach is Vctrl's distance from vdd at which sum has fallen 50 mV below ncopy, and the offset is sum less ncopy with Vctrl at vdd - 0.15 V.

| Corner, temperature, supply | Replica current held, over Iref | Reach | Offset at vdd - 0.15 V |
|---|---|---|---|
| tt, 27 °C, 1.20 V | 1.493 | 0.050 V | +16.4 mV |
| ss_cold, -40 °C, 1.08 V | 1.440 | 0.031 V | +30.9 mV |
| ss_cold, 85 °C, 1.08 V | 1.537 | 0.057 V | +26.9 mV |
| ff_hot, 85 °C, 1.32 V | 1.562 | 0.073 V | -2.5 mV |

The held current no longer collapses at low supply. Scratch DC sweeps of the same block at ss and 85 °C gave 1.514 at 1.08 V and 1.492 at 1.32 V, so it now falls by 1.5 % from 1.08 V to 1.32 V rather than rising by 7.5 % (design note on the fold's supply drift).
