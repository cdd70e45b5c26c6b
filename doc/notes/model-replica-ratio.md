# Model pair current above eight times the copy

## 1 Failure

The predicting model first took the pair's average current as eight times the copy, Idc = 8·Icopy, with Vctrl solved from the replica's balance against the copy. Its amplitude then came out low at every point of tt and ss_cold. The table below gives amp_err_pct from the model bench (`signoff sim signoff/veslo.toml model --corner C --samples 0 --at vdd=1.08,1.32 --at temp=-40,85`, drawn pair, gate coupling from the small-signal tank run), beside the same runs with Idc taken as the pair's own average current at the same Vctrl. The two ff_hot points at 85 °C were run only in the second form.

| Corner | Point | Idc = 8·Icopy | Idc of the pair itself |
|---|---|---|---|
| tt | -40 °C, 1.08 V | 3.2 % | 0.7 % |
| tt | -40 °C, 1.32 V | 3.0 % | 0.3 % |
| tt | 85 °C, 1.08 V | 3.6 % | 0.4 % |
| tt | 85 °C, 1.32 V | 4.2 % | 2.0 % |
| ss_cold | -40 °C, 1.08 V | 5.4 % | 0.3 % |
| ss_cold | -40 °C, 1.32 V | 5.1 % | 1.1 % |
| ss_cold | 85 °C, 1.08 V | 3.8 % | 1.8 % |
| ss_cold | 85 °C, 1.32 V | 5.6 % | 2.6 % |
| ff_hot | -40 °C, 1.08 V | 0.3 % | 2.4 % |
| ff_hot | -40 °C, 1.32 V | 0.3 % | 2.1 % |

## 2 Cause

The replica's drains sit at the fold's level, 0.54 V to 0.88 V over the points above, while the pair's drains swing about vdd, so the pair carries more current per unit than the replica at the same gates. From the unit's I-V the pair draws 8.14 to 8.25 times the replica's average over the cycle. The steady-state transient at tt, 27 °C, 1.20 V was run once more by hand with 0 V sources in the replica's drain line and in the pair's ground return, and gave a pair current of 4.144 mA against a replica current of 507.4 µA, a ratio of 8.17, where the model gives 8.19. The copy that the bias block alone sinks at the transient's Vctrl of 0.820 V is 504.0 µA, within 0.7 % of the replica's current in the loop, so the copy run itself was not in error.

## 3 Fix

The model takes Idc as the pair's own average current from the unit's I-V, computed over the cycle at the Vctrl that the replica's balance sets, with the pair's drains swinging about vdd and its shared source through Rs. The bench prints the resulting ratio Idc/Icopy as replica_ratio. Eight times the copy remains the design's intent, and the gap of 2 % to 3 % between the two is the replica ratio error of the class-C pair against its replica with fixed drains.
