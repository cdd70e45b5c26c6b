# Frequency on the bank's extraction

## 1 Failure

With the bank simulated from its merged extraction and the tank wire loads cut to the 21 fF strap estimate, the whole IP missed f_mid_typ at tt and band_high at ss_cold. The runs were `signoff sim signoff/veslo.toml BENCH --corner C --samples 0 --at vdd=V --at temp=T` on commit c604907 with the bank's labels added and the bias block on its schematic, at each corner's nominal point (tt 1.20 V and 27 °C, ss_cold 1.08 V and -40 °C, ff_hot 1.32 V and 85 °C). The table below compares them with the signoff run of 2026-12-22 (runs/2026-12-22-ci), in which the bank was its schematic with an 89.5 fF estimate on each tank node.

| Figure | Corner | Signoff run of 2026-12-22 | Bank extracted | Limit |
|---|---|---|---|---|
| f_mid | tt | 2.424 GHz | 2.319 GHz | 2.38 GHz to 2.50 GHz |
| band_high, code 0 | ss_cold | 2.697 GHz | 2.510 GHz | 2.52 GHz or more |
| band_low, code 31 | ff_hot | 2.286 GHz | 2.287 GHz | 2.36 GHz or less |

## 2 Cause

Most of the shift came from the extraction itself. Extracted on the drawn hierarchy, the merged switches carried several times their drawn junction area on a and b, which loads every bit that is off (design note on the junction area of merged devices). Extracted from a flat copy, with both the bias block and the bank from their extractions, the whole IP gave the figures below, at the same points on commit 117871d.

| Figure | Corner | Schematic bank, 89.5 fF | Bank extracted from a flat copy, 21 fF |
|---|---|---|---|
| f_mid | tt | 2.424 GHz | 2.397 GHz |
| amp_mid | tt | 0.764 V | 0.753 V |
| band_high, code 0 | tt | 2.759 GHz | 2.685 GHz |
| band_high, code 0 | ss_cold | 2.697 GHz | 2.624 GHz |
| band_low, code 31 | tt | 2.203 GHz | 2.200 GHz |
| band_low, code 31 | ff_hot | 2.286 GHz | 2.283 GHz |

The rest is the wiring on a and b, which the schematic's off state lacks. Each unit couples about 1.75 fF from a to b across its switch and about 3.3 fF from each of a and b to vss and the gate spine. Against the schematic with its estimate, which held 68.5 fF from each tank node to vss (34 fF across the tank), the extraction holds about 85 fF more across the tank at code 16 and more again at code 0, while with every bit on the two netlists agree within 3 MHz.

## 3 Fix

CFp and CFn go from 13.05 µm to 12.3 µm square, about 29 fF less each, in the schematic and the layout. With 2 nH across the tank this takes out the 58 fF that f_mid at tt had lost against 2.43 GHz, near the middle of f_mid_typ. On commit 16a5378 the whole IP gave f_mid 2.430 GHz and 0.761 V to 0.763 V at tt, band_high 2.670 GHz at ss_cold and band_low 2.308 GHz at ff_hot, at the same points.
