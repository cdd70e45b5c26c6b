| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at mid code (16), whole IP, typical | at least 2.38, at most 2.5 | 2.4326 | GHz | tt | 2.4326 | 2.4326 | met on the schematic |
| oscillation frequency at mid code (16), whole IP, every corner | at least 2.28, at most 2.6 | 2.3591 | GHz | ss_cold | 2.3591 | 2.5126 | met on the schematic |
| frequency with every bank bit off (code 0) reaches the top of the band | at least 2.52 | 2.7215 | GHz | ss_cold | 2.7215 | 2.8491 | met on the schematic |
| frequency with every bank bit on (code 31) reaches the bottom of the band | at most 2.36 | 2.2878 | GHz | ff_hot | 2.1261 | 2.2878 | met on the schematic |
| phase noise at 1 MHz offset, mid code, from the model, across supply and temperature | at most -112 | -120.44 | dBc/Hz | ss_cold temp=85 vdd=1.08 | -125.79 | -120.44 | met on the schematic |
| stretch: phase noise at 1 MHz offset at typical, from the model | at most -118 | -123.68 | dBc/Hz | tt | -123.68 | -123.68 | met on the schematic (stretch) |
| model tank amplitude against the transistors' at the same corner and conditions | at most 10 | 3.145 | % | ss_cold temp=85 vdd=1.32 | 0.094588 | 3.145 | met on the schematic |
| steady tank amplitude, peak differential, mid code, across supply and temperature | at least 0.6375, at most 0.8625 | 0.56083 | V | ss_cold temp=85 vdd=1.08 | 0.56083 | 0.87335 | missed on the schematic |
| steady tank amplitude with device mismatch (replica ratio), fixed seeds | at least 0.6375, at most 0.8625 | 0.80075 | V | tt sample 1 | 0.7574 | 0.80075 | met on the schematic |
| amplitude overshoot after a +10 % reference-current step: bias-loop stability | at most 20 | 1.5297 | % | ss_cold | 0.81217 | 1.5297 | met on the schematic |
| enable to the last time the amplitude is below 90 % of its final value | at most 200 | 125.86 | ns | ss_cold temp=85 vdd=1.08 | 60.965 | 125.86 | met on the schematic |
| least margin of any sg13_lv device's peak terminal voltage to its rating, start-up included | at least 0 | 0.094136 | V | ss_cold temp=-40 vdd=1.32 | 0.094136 | 0.20498 | met on the schematic |
| least margin of any sg13_hv device's peak terminal voltage to its rating, start-up included | at least 0 | 1.0884 | V | ff_hot temp=-40 vdd=1.32 | 1.0884 | 1.3347 | met on the schematic |
| buffer output, peak differential, into 30 fF per side | at least 400 | 379.83 | mV | ss_cold temp=85 vdd=1.08 | 379.83 | 540.29 | missed on the schematic |
| supply power of the whole IP in steady oscillation, reference branch included | at most 11 | 8.4301 | mW | tt | 8.4301 | 8.4301 | met on the schematic |
| stretch: supply pushing at mid code | at most 15 | 46.992 | MHz/V | ss_cold | 37.605 | 46.992 | missed on the schematic (stretch) |
| stretch: least hv drain and source to bulk margin against the model card's 1.6 V, start-up included | at least 0 | -0.31159 | V | ff_hot temp=-40 vdd=1.32 | -0.31159 | -0.065283 | missed on the schematic (stretch) |
| supply current with en low, code inputs low, Iref sink connected | at most 50 | 23.386 | uA | ff_hot temp=85 vdd=1.32 | 0.013672 | 23.386 | met on the schematic |
