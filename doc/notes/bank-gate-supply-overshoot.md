# Gate-supply overshoot after a code rise and a supply step

## 1 Failure

The row gate_supply_overshoot, 40 mV above gate_supply's level at code 31, is missed at 10 of its 36 figures in `signoff sim -j 2 --out build/signoff/reg.13 signoff/veslo.toml gate_supply --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.08,1.32 --at temp=-40,85` at commit 78839ef. The table below gives the figures above the limit.

| Corner, temperature, vdd | After code 0 to 31 | After vdd from 1.08 V to 1.32 V |
|---|---|---|
| tt, -40 °C, 1.32 V | 71.1 mV | |
| tt, 85 °C, 1.32 V | 66.8 mV | |
| ss_cold, -40 °C, 1.08 V | | 67.9 mV |
| ss_cold, -40 °C, 1.32 V | 65.0 mV | 67.9 mV |
| ss_cold, 85 °C, 1.08 V | | 62.3 mV |
| ss_cold, 85 °C, 1.32 V | 60.8 mV | 62.0 mV |
| ff_hot, -40 °C, 1.32 V | 77.1 mV | |
| ff_hot, 85 °C, 1.32 V | 74.1 mV | |

At tt, 27 °C and 1.20 V the code's rise gives 54.6 mV. The same rise at 1.08 V gives 31.1 mV or less. The supply steps of the bench take 1 µs, and the overshoot grows with the edge rate. With 100 ns edges (the same command with `--at t_edge=100n` at 1.08 V and -40 °C, into build/signoff/reg.16) the step from 1.08 V to 1.32 V at code 31 gives 120.0 mV at tt, 200.7 mV at ss_cold and 92.1 mV at ff_hot. gate_supply stays below vdd throughout, so no device is stressed, but the bank's capacitance and loss move with it for up to 0.7 µs.

## 2 Cause

Both cases are the loop recovering with its control node far from its operating level. After the code's rise at tt, -40 °C and 1.32 V the on-switch gates share the hold MIM's charge, and gate_supply dips from 1.063 V to 0.725 V. The loop pulls control from 0.880 V to 0.619 V, turning the pass device hard on. gate_supply is back at its level within 80 ns, while control is still near 0.74 V and rises only as fast as the mirror's current charges the Miller MIM, so gate_supply peaks at 1.134 V at 117 ns. At 1.08 V the pass device has too little headroom to overshoot as far.

At ss_cold and 1.08 V the regulator is in dropout. gate_supply sits at 1.077 V, below its regulated 1.100 V, and control rests at 0.213 V. When vdd rises, gate_supply follows it until control has climbed to about 0.63 V, and at -40 °C it peaks at 1.169 V, 440 ns into the 1 µs edge.

## 3 Attempts

Six changes to the regulator were tried in scratch runs of the gate_supply bench on copies of the bank's schematic and extracted netlists, each edited alike, on commit d6965f6 (`signoff sim -j 1 signoff/veslo.toml gate_supply` with the copies set in a scratch configuration, one point each). None of them is in the design. The table below gives the row's figure at two points: at ff_hot, -40 °C, 1.32 V, where the code's rise sets it, and at ss_cold, -40 °C, 1.08 V, where the supply step out of dropout sets it (the greatest of the point's three figures at code 31).

| Attempt | Change | ff_hot, -40 °C, 1.32 V | ss_cold, -40 °C, 1.08 V | Other |
|---|---|---|---|---|
| Design | hold MIM 0.6 pF, Miller MIM 150 fF | 77.1 mV | 67.9 mV | |
| 1 | hold MIM 20 µm to 45 µm square, about 3 pF | 81.7 mV | not run | |
| 2 | the five gate drivers' PMOS 1 µm long, then 3 µm | 81.2 mV, then 27.9 mV | not run | 65.8 mV, then 183.3 mV after the code's fall |
| 3 | Miller MIM 10 µm to 14 µm square, then 20 µm | 41.2 mV, then 31.9 mV | 93.6 mV, then 133.0 mV | start 1046 ns with 20 µm |
| 4 | error amplifier at twice its current (chain of 25 µm units, sense 1 µm wide), then also the 14 µm Miller MIM | 110.2 mV, then 59.6 mV | 35.6 mV, then 50.7 mV | level 21 mV lower at ff_hot |
| 5 | as 4 with 2 kohm or 5 kohm of rppd in series with the Miller MIM | 109.2 mV, 108.0 mV | 35.6 mV, 35.6 mV | |
| 6 | the five gate drivers' PMOS 0.5 µm by 0.5 µm, from 2 µm by 0.13 µm | 46.7 mV | not run | 61.0 mV at ss_cold, 85 °C, 1.32 V after the step back from 1.08 V; 1 µm by 0.5 µm gave 80.4 mV at ff_hot |

The series resistor changes nothing, so the overshoot is not a lack of phase margin in the small-signal loop. Both cases are the recovery of control from far off its level, at the rate that the error amplifier's current charges the Miller MIM. After the code's rise a larger Miller MIM holds control nearer its level, and a larger current drags it further, so the overshoot falls as the ratio of the MIM to the current grows. In dropout control must climb from 0.21 V, and the overshoot rises with the same ratio. At a fixed ratio, twice the current took both cases down by about a quarter (attempt 4 with the 14 µm MIM), which extrapolates to about four times the current, some 20 µA more of idle current, for both below 40 mV. A weaker gate driver (attempt 6) spreads the switch gates' charge over a longer time, so that the loop winds up less after the code's rise, but it leaves the step out of dropout as it was. A longer driver (attempt 2) does the same at the rise and couples the bias node's fall into gate_supply through its larger gate capacitance, which raises the overshoot after the code's fall.

## 4 Fix

None yet. The row stands missed in signoff/pending with its best figure. What the attempts point at is a clamp that holds control near its level while the pass device is saturated or in dropout, so that the loop recovers without slewing, rather than more current. A clamp of control a PMOS threshold below vdd would also raise the dropout at ss_cold and 1.08 V, where the amplitude window's low end lies (design note on the amplitude window, section 5), so it needs care there. The tank swing, which the bench leaves out, adds about 3.6 mV to the overshoot after the code's rise at tt and 1.20 V (design note on the bank loss against supply, section 4).
