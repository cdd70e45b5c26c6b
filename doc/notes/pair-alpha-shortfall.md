# Amplitude window, pair width and copy ratio

## 1 Failure

The first cut drew each side of the pair as one 192 um instance with Rs bypassed and a copy ratio of 1.15. At tt, mid code, it settled at 0.436 V peak differential against the specification's 0.6375 V to 0.8625 V, and at 85 °C and 1.08 V it did not start.

## 2 Cause

The kit's sg13_hv model puts about 35 ohm of gate resistance on every instance, whatever its width. A pair drawn as one wide instance dissipates tank power in it, and its alpha fell to about 0.6. The pair was also too narrow to stay deep in class-C when hot, so alpha fell with temperature.

## 3 Fix

The pair is now 24 unit instances of 24 um per side, with 3 replica units per side on the same gates, so that the ratio is 1:8 by count and the gate loss divides by the number of units. Rs is 30 ohm (eight 240 ohm units, the replica one unit) and is no longer bypassed, because the wider pair is deeper in class-C and m must stay at 1.0 or less (design review R12). The copy into Vctrl is 1.49 x Iref at 27 °C, drawn at 1 um so that it holds at low supply (design note on the copy headroom), and a quarter of it rises with temperature.

The choice rests on the scratch runs below, each one osc run on the schematic netlists with the sizes given, Iref in the bench rising 0.1 % per kelvin to stand in for the proportional-to-temperature part of the copy, and the first cut's bank unless a smaller fixed MIM is named. Amplitudes are the least cycle over the last 30 ns.

| Pair per side | Rs | n | Fixed MIM | Corner, temperature, supply | f | Amplitude |
|---|---|---|---|---|---|---|
| 16 units, replica 2 | 20 ohm | 1.40 | 18.4 um | tt, 27 °C, 1.20 V | 2.352 GHz | 0.712 V |
| 16 units, replica 2 | 20 ohm | 1.40 | 18.4 um | tt, 85 °C, 1.08 V | 2.346 GHz | 0.680 V |
| 16 units, replica 2 | 20 ohm | 1.40 | 18.4 um | tt, -40 °C, 1.32 V | 2.357 GHz | 0.711 V |
| 16 units, replica 2 | 20 ohm | 1.45 | 18.4 um | ss, 85 °C, 1.08 V | 2.264 GHz | 0.613 V |
| 16 units, replica 2 | 20 ohm | 1.45 | 18.4 um | ff, 85 °C, 1.32 V | 2.446 GHz | 0.810 V |
| 24 units, replica 3 | 20 ohm | 1.40 | 18.4 um | tt, 27 °C, 1.20 V | 2.278 GHz | 0.696 V |
| 24 units, replica 3 | 20 ohm | 1.40 | 18.4 um | tt, 85 °C, 1.08 V | 2.272 GHz | 0.671 V |
| 24 units, replica 3 | 20 ohm | 1.40 | 18.4 um | tt, -40 °C, 1.32 V | 2.282 GHz | 0.691 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 18.4 um | ss, 85 °C, 1.08 V | 2.195 GHz | 0.628 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 18.4 um | ff, 85 °C, 1.32 V | 2.366 GHz | 0.785 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 15.2 um | tt, 27 °C, 1.20 V | 2.451 GHz | 0.783 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 15.2 um | ss, 85 °C, 1.08 V | 2.365 GHz | 0.682 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 15.2 um | ff, 85 °C, 1.32 V | 2.539 GHz | 0.846 V |
| 24 units, replica 3 | 25 ohm | 1.43 | 15.2 um | tt, 27 °C, 1.20 V | 2.451 GHz | 0.755 V |
| 24 units, replica 3 | 25 ohm | 1.43 | 15.2 um | ss, 85 °C, 1.08 V | 2.365 GHz | 0.641 V |
| 24 units, replica 3 | 25 ohm | 1.46 | 15.2 um | ff, 85 °C, 1.32 V | 2.540 GHz | 0.839 V |

At tt the 16-unit pair held its three points within -4.5 % and 0 % of 27 °C, inside the ±6 % that the hot-to-cold ratio is allowed. Across the process corners it spread from 0.613 V to 0.810 V, a ratio of 1.32 against the window's 1.35, which leaves nothing for the rest. The 24-unit pair spread by 1.25 over the same points. The frequency falls with the wider pair, and the smaller fixed MIM that brings it back also raises Rp, which is Q·ωL, so the bank was resized with it. With Rs raised to 25 ohm for m, the copy ratio of 1.46 centres the window between ss at 85 °C and ff at 85 °C.

The table above emulated the proportional-to-temperature part with a slope on the bench's Iref, which has no corner of its own. Built from the kit's rppd, that part falls at ss (resistor wcs) and rises at ff, which widens the corner spread (design note on the copy across the corners). Three attempts were made at the whole window and are recorded here.

| Attempt | Design | Least amplitude | Greatest amplitude |
|---|---|---|---|
| 1 | 16 units per side, Rs 20 ohm, copy 1.45 at 0.5 um, slope emulated in the bench | 0.613 V, ss, 85 °C, 1.08 V | 0.810 V, ff, 85 °C, 1.32 V |
| 2 | 24 units per side, Rs 25 ohm, copy 1.46 at 0.5 um with a built part of a quarter, fixed MIM 15.2 um | 0.605 V, ss, 85 °C, 1.08 V | 0.865 V, ff, -40 °C, 1.32 V |
| 3 | as 2 with the copy at 1 um | 0.630 V, ss, 85 °C, 1.08 V | 0.855 V, ff, -40 °C, 1.32 V |

Attempts 1 to 3 are scratch osc runs on the schematic netlists. Rs was then raised to 30 ohm and the copy to 1.49 so that m stays below 1.0 at ff and -40 °C. The signoff run of 2026-12-22 on the drawn pair gives 0.561 V at ss_cold, 85 °C, 1.08 V and 0.851 V at ff_hot, 85 °C, 1.32 V (README, section 3), so amp_mid stays open. The larger Rs lifts Vctrl by about 25 mV, to 0.94 V at the slow and hot point, and leaves the copy MC only 0.14 V at 1.08 V, where it loses current steeply (design note on the copy headroom). Rs therefore trades m at ff and -40 °C against the copy's headroom at ss and 85 °C. What is left is to take the copy's headroom out of the trade, for example by integrating on a node below Vctrl and level-shifting it to Rb, and a part of the copy that tracks the process, which a resistor-defined current cannot give. A wider pair flattens the spread little: a scratch run with 32 units per side gained about 2 %.
