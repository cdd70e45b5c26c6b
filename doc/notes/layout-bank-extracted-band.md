# Band pulled down by the bank's extracted wiring

## 1 Failure

With the bank simulated from its merged extraction, carrying the schematic's net names, and the tank wire loads cut to the 21 fF strap estimate, the whole IP missed f_mid_typ at tt and band_high at ss_cold. The runs were `signoff sim signoff/veslo.toml BENCH --corner C --samples 0 --at vdd=V --at temp=T` on commit c604907 with this change, the bias block on its schematic, at each corner's nominal point (tt 1.20 V and 27 °C, ss_cold 1.08 V and -40 °C, ff_hot 1.32 V and 85 °C). The table below compares them with the signoff run of 2026-12-22 (runs/2026-12-22-ci), in which the bank was its schematic with an 89.5 fF estimate on each tank node.

| Figure | Corner | Signoff run of 2026-12-22 | Bank extracted | Limit |
|---|---|---|---|---|
| f_mid | tt | 2.424 GHz | 2.319 GHz | 2.38 GHz to 2.50 GHz |
| amp_mid | tt | 0.764 V | 0.719 V | 0.6375 V to 0.8625 V |
| band_high, code 0 | tt | 2.759 GHz | 2.576 GHz | 2.52 GHz or more |
| band_high, code 0 | ss_cold | 2.697 GHz | 2.510 GHz | 2.52 GHz or more |
| band_high, code 0 | ff_hot | 2.824 GHz | 2.648 GHz | 2.52 GHz or more |
| band_low, code 31 | tt | 2.203 GHz | 2.203 GHz | 2.36 GHz or less |
| band_low, code 31 | ss_cold | 2.127 GHz | 2.127 GHz | 2.36 GHz or less |
| band_low, code 31 | ff_hot | 2.286 GHz | 2.287 GHz | 2.36 GHz or less |

## 2 Cause

The wiring on a and b raises the capacitance of every bit that is off. In the extraction each unit couples about 1.75 fF from a to b across its switch and about 3.3 fF from each of a and b to vss and the gate spine. The schematic's off state holds only the switch's own capacitance, and the fixed MIM was trimmed on it. An AC run of the bank alone at 2.4 GHz and tt, driven 1 V differential as in the bank_bit bench, gives the capacitance across the tank below.

| Code | Schematic with 68.5 fF on each tank node | Extraction | Difference |
|---|---|---|---|
| 0 | 900 fF | 1151 fF | +251 fF |
| 16 | 1375 fF | 1576 fF | +201 fF |
| 31 | 1818 fF | 1816 fF | −2 fF |

With every bit on the two agree, so the 68.5 fF estimate of the tank wiring holds. With the 2 nH tank, 201 fF more at code 16 predicts 2.318 GHz from 2.424 GHz, as the osc run gives. The bank's range shrinks by about 250 fF at the top of the band and not at the bottom.

## 3 Fix

Not yet made. Trimming CFp and CFn alone cannot meet every row. With the 2 nH tank, f_mid of 2.44 GHz at tt needs 228 fF less across the tank, each fixed MIM at about 144 fF (9.7 µm × 9.7 µm instead of 13.05 µm). band_low at ff_hot would then rise to about 2.40 GHz. The lower edge of f_mid_typ, 2.38 GHz, needs each fixed MIM at about 198 fF (11.4 µm × 11.4 µm) and leaves band_low at ff_hot near 2.345 GHz and band_high at ss_cold near 2.59 GHz. Centring the band again needs the off-state capacitance of a and b reduced or the bank's range widened.
