| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at mid code (16), whole IP, typical | at least 2.38, at most 2.5 | 2.4293 | GHz | tt | 2.4293 | 2.4293 | met on the schematic |
| oscillation frequency at mid code (16), whole IP, every corner | at least 2.28, at most 2.6 | 2.3589 | GHz | ss_cold | 2.3589 | 2.5065 | met on the schematic |
| frequency with every bank bit off (code 0) reaches the top of the band | at least 2.52 | 2.6729 | GHz | ss_cold | 2.6729 | 2.7929 | met on the schematic |
| frequency with every bank bit on (code 31) reaches the bottom of the band | at most 2.36 | 2.3078 | GHz | ff_hot | 2.149 | 2.3078 | met on the schematic |
| phase noise at 1 MHz offset, mid code, from the model, across supply and temperature | at most -112 | -121.22 | dBc/Hz | ss_cold temp=85 vdd=1.32 | -125.17 | -121.22 | met on the schematic |
| stretch: phase noise at 1 MHz offset at typical, from the model | at most -118 | -123.07 | dBc/Hz | tt | -123.07 | -123.07 | met on the schematic (stretch) |
| model tank amplitude against the transistors' at the same corner and conditions | at most 10 | 4.411 | % | ss_cold temp=85 vdd=1.32 | 0.27897 | 4.411 | met on the schematic |
| steady tank amplitude, peak differential, mid code, across supply and temperature | at least 0.6375, at most 0.8625 | 0.65606 | V | ss_cold temp=85 vdd=1.08 | 0.65606 | 0.83705 | met on the schematic |
| steady tank amplitude with device mismatch (replica ratio), fixed seeds | at least 0.6375, at most 0.8625 | 0.77079 | V | tt sample 8 | 0.74455 | 0.77079 | met on the schematic |
| amplitude overshoot after a +10 % reference-current step: bias-loop stability | at most 20 | 7.856 | % | tt | 4.6608 | 7.856 | met on the schematic |
| enable to the last time the amplitude is below 90 % of its final value | at most 200 | 62.031 | ns | ss_cold temp=85 vdd=1.08 | 36.503 | 62.031 | met on the schematic |
| least margin of any sg13_lv device's peak terminal voltage to its rating, start-up included | at least 0 | 0.20607 | V | ss_cold temp=-40 vdd=1.32 | 0.20607 | 0.22843 | met on the schematic |
| least margin of any sg13_hv device's peak terminal voltage to its rating, start-up included | at least 0 | 1.0164 | V | ff_hot temp=-40 vdd=1.32 | 1.0164 | 1.2803 | met on the schematic |
| buffer output, peak differential, into 30 fF per side | at least 400 | 458.27 | mV | ss_cold temp=85 vdd=1.08 | 458.27 | 533.53 | met on the schematic |
| supply power of the whole IP in steady oscillation, reference branch included | at most 11 | 8.2137 | mW | tt | 8.2137 | 8.2137 | met on the schematic |
| stretch: supply pushing at mid code | at most 15 | 34.949 | MHz/V | ss_cold | 27.34 | 34.949 | missed on the schematic (stretch) |
| stretch: least hv drain and source to bulk margin against the model card's 1.6 V, start-up included | at least 0 | -0.38362 | V | ff_hot temp=-40 vdd=1.32 | -0.38362 | -0.11966 | missed on the schematic (stretch) |
| supply current with en low, code inputs at mid code, Iref sink connected | at most 50 | 12.351 | uA | ff_hot temp=85 vdd=1.32 | 5.9293 | 12.351 | met on the schematic |
| gate_supply within 10 mV of its level, from vdd at 90 % of a 10 us ramp from 0 V, code 0 | at most 2000 | 1632.7 | ns | tt temp=85 vdd=1.08 | 0 | 1632.7 | met |
| gate_supply above its level at code 31, after code 0 to 31 and after vdd steps between 1.08 V and 1.32 V in 1 us | at most 40 | 77.065 | mV | ff_hot temp=-40 vdd=1.32 | 0.47753 | 77.065 | missed |
| gate_supply back within 10 mV of its level after each vdd step (1 us edge) and code edge, at code 0 and code 31 | at most 1000 | 679.69 | ns | tt temp=85 vdd=1.08 | 0 | 679.69 | met |
