| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at mid code (16), whole IP, typical | at least 2.38, at most 2.5 | 2.4243 | GHz | tt | 2.4243 | 2.4243 | met on the schematic |
| oscillation frequency at mid code (16), whole IP, every corner | at least 2.28, at most 2.6 | 2.3521 | GHz | ss_cold | 2.3521 | 2.5032 | met on the schematic |
| frequency with every bank bit off (code 0) reaches the top of the band | at least 2.52 | 2.6974 | GHz | ss_cold | 2.6974 | 2.8244 | met on the schematic |
| frequency with every bank bit on (code 31) reaches the bottom of the band | at most 2.36 | 2.2865 | GHz | ff_hot | 2.1269 | 2.2865 | met on the schematic |
| phase noise at 1 MHz offset, mid code, from the model, across supply and temperature | at most -112 | -121.42 | dBc/Hz | ss_cold temp=85 vdd=1.32 | -125.3 | -121.42 | met on the schematic |
| stretch: phase noise at 1 MHz offset at typical, from the model | at most -118 | -123.22 | dBc/Hz | tt | -123.22 | -123.22 | met on the schematic (stretch) |
| model tank amplitude against the transistors' at the same corner and conditions | at most 10 | 8.1306 | % | ss_cold temp=85 vdd=1.08 | 1.3878 | 8.1306 | met on the schematic |
| steady tank amplitude, peak differential, mid code, across supply and temperature | at least 0.6375, at most 0.8625 | 0.6536 | V | ss_cold temp=85 vdd=1.08 | 0.6536 | 0.84284 | met on the schematic |
| steady tank amplitude with device mismatch (replica ratio), fixed seeds | at least 0.6375, at most 0.8625 | 0.77767 | V | tt sample 4 | 0.74233 | 0.77767 | met on the schematic |
| amplitude overshoot after a +10 % reference-current step: bias-loop stability | at most 20 | 10.481 | % | ff_hot | 0.91993 | 10.481 | met on the schematic |
| enable to the last time the amplitude is below 90 % of its final value | at most 200 | 140.92 | ns | ss_cold temp=85 vdd=1.08 | 64.157 | 140.92 | met on the schematic |
| least margin of any sg13_lv device's peak terminal voltage to its rating, start-up included | at least 0 | 0.21093 | V | ss_cold temp=-40 vdd=1.32 | 0.21093 | 0.23748 | met on the schematic |
| least margin of any sg13_hv device's peak terminal voltage to its rating, start-up included | at least 0 | 1.1363 | V | ff_hot temp=-40 vdd=1.32 | 1.1363 | 1.3544 | met on the schematic |
| buffer output, peak differential, into 30 fF per side | at least 400 | 457.11 | mV | ss_cold temp=85 vdd=1.08 | 457.11 | 536.25 | met on the schematic |
| supply power of the whole IP in steady oscillation, reference branch included | at most 11 | 8.038 | mW | tt | 8.038 | 8.038 | met on the schematic |
| stretch: supply pushing at mid code | at most 15 | 37.99 | MHz/V | ss_cold | 29.381 | 37.99 | missed on the schematic (stretch) |
| stretch: least hv drain and source to bulk margin against the model card's 1.6 V, start-up included | at least 0 | -0.26373 | V | ff_hot temp=-40 vdd=1.32 | -0.26373 | -0.045546 | missed on the schematic (stretch) |
| supply current with en low, code inputs at mid code, Iref sink connected | at most 50 | 12.304 | uA | ff_hot temp=85 vdd=1.32 | 5.9292 | 12.304 | met on the schematic |
