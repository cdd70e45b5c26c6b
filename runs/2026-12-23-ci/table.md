| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at mid code (16), whole IP, typical | at least 2.38, at most 2.5 | 2.4295 | GHz | tt | 2.4295 | 2.4295 | met on the schematic |
| oscillation frequency at mid code (16), whole IP, every corner | at least 2.28, at most 2.6 | 2.3588 | GHz | ss_cold | 2.3588 | 2.5068 | met on the schematic |
| frequency with every bank bit off (code 0) reaches the top of the band | at least 2.52 | 2.6699 | GHz | ss_cold | 2.6699 | 2.7932 | met on the schematic |
| frequency with every bank bit on (code 31) reaches the bottom of the band | at most 2.36 | 2.308 | GHz | ff_hot | 2.1486 | 2.308 | met on the schematic |
| phase noise at 1 MHz offset, mid code, from the model, across supply and temperature | at most -112 | -121.34 | dBc/Hz | ss_cold temp=85 vdd=1.32 | -125.27 | -121.34 | met on the schematic |
| stretch: phase noise at 1 MHz offset at typical, from the model | at most -118 | -123.17 | dBc/Hz | tt | -123.17 | -123.17 | met on the schematic (stretch) |
| model tank amplitude against the transistors' at the same corner and conditions | at most 10 | 8.2644 | % | ss_cold temp=85 vdd=1.08 | 1.5665 | 8.2644 | met on the schematic |
| steady tank amplitude, peak differential, mid code, across supply and temperature | at least 0.6375, at most 0.8625 | 0.65194 | V | ss_cold temp=85 vdd=1.08 | 0.65194 | 0.8465 | met on the schematic |
| steady tank amplitude with device mismatch (replica ratio), fixed seeds | at least 0.6375, at most 0.8625 | 0.77863 | V | tt sample 10 | 0.74138 | 0.77863 | met on the schematic |
| amplitude overshoot after a +10 % reference-current step: bias-loop stability | at most 20 | 14.421 | % | ff_hot | 1.9974 | 14.421 | met on the schematic |
| enable to the last time the amplitude is below 90 % of its final value | at most 200 | 159.72 | ns | ff_hot temp=-40 vdd=1.32 | 67.416 | 159.72 | met on the schematic |
| least margin of any sg13_lv device's peak terminal voltage to its rating, start-up included | at least 0 | 0.20632 | V | ss_cold temp=-40 vdd=1.32 | 0.20632 | 0.22911 | met on the schematic |
| least margin of any sg13_hv device's peak terminal voltage to its rating, start-up included | at least 0 | 1.0893 | V | ff_hot temp=-40 vdd=1.32 | 1.0893 | 1.3543 | met on the schematic |
| buffer output, peak differential, into 30 fF per side | at least 400 | 455.63 | mV | ss_cold temp=85 vdd=1.08 | 455.63 | 530.09 | met on the schematic |
| supply power of the whole IP in steady oscillation, reference branch included | at most 11 | 8.0375 | mW | tt | 8.0375 | 8.0375 | met on the schematic |
| stretch: supply pushing at mid code | at most 15 | 35.755 | MHz/V | ss_cold | 27.518 | 35.755 | missed on the schematic (stretch) |
| stretch: least hv drain and source to bulk margin against the model card's 1.6 V, start-up included | at least 0 | -0.31066 | V | ff_hot temp=-40 vdd=1.32 | -0.31066 | -0.045742 | missed on the schematic (stretch) |
| supply current with en low, code inputs at mid code, Iref sink connected | at most 50 | 12.304 | uA | ff_hot temp=85 vdd=1.32 | 5.9292 | 12.304 | met on the schematic |
