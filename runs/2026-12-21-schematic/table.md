| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at mid code (16), whole IP, typical | at least 2.38, at most 2.5 | 2.4361 | GHz | tt | 2.4361 | 2.4361 | met on the schematic |
| oscillation frequency at mid code (16), whole IP, every corner | at least 2.28, at most 2.6 | 2.5378 | GHz | ff_hot | 2.3451 | 2.5378 | met on the schematic |
| frequency with every bank bit off (code 0) reaches the top of the band | at least 2.52 | 2.6027 | GHz | ss_cold | 2.6027 | 2.7875 | met on the schematic |
| frequency with every bank bit on (code 31) reaches the bottom of the band | at most 2.36 | 2.3558 | GHz | ff_hot | 2.1639 | 2.3558 | met on the schematic |
| phase noise at 1 MHz offset, mid code, from the model, across supply and temperature | at most -112 |  | dBc/Hz |  |  |  | not measured |
| stretch: phase noise at 1 MHz offset at typical, from the model | at most -118 |  | dBc/Hz |  |  |  | not measured (stretch) |
| model tank amplitude against the transistors' at the same corner and conditions | at most 10 |  | % |  |  |  | not measured |
| steady tank amplitude, peak differential, mid code, across supply and temperature | at least 0.6375, at most 0.8625 |  | V |  |  |  | not measured |
| steady tank amplitude with device mismatch (replica ratio), fixed seeds | at least 0.6375, at most 0.8625 | 0.40861 | V | tt sample 5 | 0.40861 | 0.46613 | missed on the schematic |
| amplitude overshoot after a +10 % reference-current step: bias-loop stability | at most 20 | 10.766 | % | tt | 3.8391 | 10.766 | met on the schematic |
| enable to the last time the amplitude is below 90 % of its final value | at most 200 |  | ns |  |  |  | not measured |
| least margin of any sg13_lv device's peak terminal voltage to its rating, start-up included | at least 0 |  | V |  |  |  | not measured |
| least margin of any sg13_hv device's peak terminal voltage to its rating, start-up included | at least 0 |  | V |  |  |  | not measured |
| buffer output, peak differential, into 30 fF per side | at least 400 |  | mV |  |  |  | not measured |
| supply power of the whole IP in steady oscillation, reference branch included | at most 11 | 6.4582 | mW | tt | 6.4582 | 6.4582 | met on the schematic |
| stretch: supply pushing at mid code | at most 15 | 32.326 | MHz/V | ss_cold | 25.333 | 32.326 | missed on the schematic (stretch) |
| stretch: least hv drain and source to bulk margin against the model card's 1.6 V, start-up included | at least 0 |  | V |  |  |  | not measured (stretch) |
