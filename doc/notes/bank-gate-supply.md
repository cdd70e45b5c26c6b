# Bank loss against supply

## 1 Failure

The model bench's tank run (the whole IP enabled with Vctrl held at 0 V, rp_ohm at resonance, code 16) gave the loss resistance below in the signoff run of 2026-12-22 (runs/2026-12-22-model, model_points.csv). Rp fell by 7.2 % from 1.32 V to 1.08 V at ss_cold and 85 °C, where the amplitude window is missed at its low edge.

| Corner, temperature | Rp at 1.08 V | Rp at 1.32 V | Rp(1.32 V) / Rp(1.08 V) − 1 |
|---|---|---|---|
| ss_cold, 85 °C | 236.6 Ω | 253.5 Ω | +7.2 % |
| ss_cold, -40 °C | 257.1 Ω | 269.7 Ω | +4.9 % |
| tt, 85 °C | 255.1 Ω | 267.9 Ω | +5.0 % |
| tt, -40 °C | 273.0 Ω | 282.0 Ω | +3.3 % |
| ff_hot, 85 °C | 272.6 Ω | 282.3 Ω | +3.6 % |
| ff_hot, -40 °C | 287.8 Ω | 294.3 Ω | +2.3 % |

## 2 Cause

The on switches took their gate drive from vdd, so their Ron moved with the supply. At ss_cold, 85 °C and 1.08 V the bank alone, driven differentially at 2.4 GHz, loses 825 µS at code 16 and 546 µS at 1.32 V, against 46 µS with every bit off, so the 282 µS change of the whole tank's conductance is the MSB's Ron. Holding the ratio within 2 % needs that change below about 70 µS.

Width cannot buy it. The change falls only as 1/W, so the switches would have to be about four times wider, and the on/off ratio is 1 + CP/Cx with Cx growing with W, so it would fall far below 3.1. At a fixed ratio the bit's loss is proportional to its step and to Ron·Coff, whatever the width. A gate drive above vdd does not help either: the tank run is an AC analysis at the DC operating point, where nothing inside the IP can hold a node above vdd without a clock.

## 3 Fix

The on-switch gates take gate_supply, a regulated node inside veslo_bank, instead of vdd. An lv PMOS pass device (8 µm, 0.3 µm) feeds it from vdd. An hv sense device (0.5 µm, 4 µm) on gate_supply draws a current that a 1:1 PMOS mirror compares on the pass device's gate with a third of the current of a chain of six 50 µm rppd from gate_supply into a diode of three long lv NMOS units. The loop settles where the two currents meet, near 1.08 V at ss and 1.02 V at ff, with a flat temperature coefficient, because the sense device runs near its zero-TC current and the chain's current follows the lv threshold. Below that level the pass device is fully on and gate_supply follows vdd. A 150 fF Miller MIM damps the loop, a 0.6 pF MIM holds gate_supply at RF, and three small devices turn the pass on from a dead supply. In a transient of the bank alone at code 0, ff_hot and -40 °C, with the supply stepped between 1.08 V and 1.32 V, gate_supply rang between 0.84 V and 1.30 V without the Miller MIM and settled with it. In a DC run of the bank alone at code 16 the bank draws 5.4 µA to 7.1 µA over the corners and both supplies, all of it in the regulator.

The model bench on this design (`signoff sim signoff/veslo.toml model --corner C --samples 0 --at vdd=V --at temp=T`, pair from its extracted layout, 2026-12-22) gives Rp below, with gate_supply from a DC run of the bank alone at code 16.

| Corner, temperature | Rp at 1.08 V | Rp at 1.32 V | Rp(1.32 V) / Rp(1.08 V) − 1 | gate_supply at 1.08 V and 1.32 V |
|---|---|---|---|---|
| ss_cold, 85 °C | 235.9 Ω | 237.5 Ω | +0.65 % | 1.072 V, 1.083 V |
| ss_cold, -40 °C | 249.1 Ω | 252.3 Ω | +1.28 % | 1.077 V, 1.100 V |
| tt, 85 °C | 253.6 Ω | 254.2 Ω | +0.23 % | 1.047 V, 1.050 V |
| tt, -40 °C | 267.3 Ω | 268.1 Ω | +0.29 % | 1.058 V, 1.063 V |
| ff_hot, 85 °C | 270.5 Ω | 271.0 Ω | +0.20 % | 1.015 V, 1.017 V |
| ff_hot, -40 °C | 282.9 Ω | 283.5 Ω | +0.23 % | 1.021 V, 1.024 V |

The fix holds Rp at high supply near its 1.08 V value rather than raising it at 1.08 V, so the amplitude at 1.32 V falls (0.645 V against 0.715 V in the model's steady-state run at ss_cold, 85 °C) and the one at 1.08 V does not rise. Rp at 1.08 V is 0.3 % lower than before at ss_cold and 85 °C: the six-finger switches and the pass device's 8 mV drop cost 1 %, and the wider units of 78 µm win most of it back (design note 'Bank switch fingers'). In the same transient at ss_cold and 85 °C the loop settled within about 1 µs of a supply or code step, so a code change moves the frequency for that long.

## 4 Regulator bench

The gate_supply bench (bench/gate_supply.sp) runs the bank alone from its merged extraction, with tank_p and tank_n held at vdd as the inductor's centre tap holds them. vdd ramps from 0 V in 10 µs at code 0, then steps to the other end of the supply range and back with edges of 1 µs. The code then rises from 0 to 31 with a 100 ps edge through 1 kΩ, the supply steps again at code 31, and the code falls back to 0. Each state is held for 5 µs, and the run of 45 µs takes about 11 s on one thread. At the grid point of 1.08 V the steps go up to 1.32 V, and at 1.32 V they go down to 1.08 V.

The measurement reads the final level of each state as the mean of gate_supply over 1 µs ending 100 ns before the next edge, and refuses a state whose two halves of that window differ by more than 0.5 mV. The start is the time from vdd reaching 90 % of its level until gate_supply stays within 10 mV of its final level, and it is 0 when gate_supply is already there. Settling is counted from the end of each edge to the same band, and overshoot is the peak of gate_supply above the final level from the start of each edge. The band of 10 mV is taken from the design deck bench/design/gate_drive.sp, which forces gate_supply at code 31 and reads the bank's admittance at 2.4 GHz. The table below gives its slopes near the regulated level (`ngspice -b design/gate_drive.sp` from bench/, commit 78839ef, with the corner and temperature swapped in as the deck's header says, about 4 s each).

| Corner, temperature | Level | Loss at code 31 | Capacitance at code 31 | One LSB's step |
|---|---|---|---|---|
| tt, 27 °C | 1.03 V to 1.07 V | 2.66 µS/mV | 0.035 fF/mV | 26.0 fF, 26.7 µS |
| ss_cold, -40 °C | 1.07 V to 1.10 V | 4.06 µS/mV | 0.055 fF/mV | 29.3 fF, 34.7 µS |
| ss_cold, 85 °C | 1.07 V to 1.10 V | 3.99 µS/mV | 0.074 fF/mV | 29.1 fF, 47.6 µS |
| ff_hot, 85 °C | 1.00 V to 1.03 V | 1.81 µS/mV | 0.023 fF/mV | 22.7 fF, 20.5 µS |

Within 10 mV the bank's loss at code 31 is within about one LSB's loss step of its final value and its capacitance within a fiftieth of a code step or less. At ss_cold and 85 °C, 43 mV above the level at 1.08 V (1.072 V) moves the code-31 capacitance by 2.9 fF, a tenth of the code step, and the overshoot row rounds that down to 40 mV.

The tank swing is left out of the bench. The design deck bench/design/gate_swing.sp runs two banks at tt, 27 °C and 1.20 V through a code step from 0 to 31, one with a 2.4 GHz sine of 0.75 V peak differential on its tank and one without (`ngspice -b design/gate_swing.sp` from bench/, commit 78839ef, 340 s). The swing moved gate_supply's level by less than 0.01 mV at code 0 and code 31, its dip after the code step by 0.003 mV and its peak after the step by 3.6 mV, with 0.11 mV peak to peak of ripple. It would make the bench's run some two hundred times longer.

The table below gives the figures of `signoff sim -j 2 --out build/signoff/reg.13 signoff/veslo.toml gate_supply --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.08,1.32 --at temp=-40,85` at commit 78839ef (61 s for the 12 runs, two at a time). The overshoot at code 31 is given after the code rises, after the step away from the grid point's supply and after the step back.

| Corner, temperature, vdd | Start | Overshoot at code 31 | Greatest overshoot at code 0 | Longest settling | Level at 1.08 V and at 1.32 V, any code |
|---|---|---|---|---|---|
| tt, -40 °C, 1.08 V | 1481 ns | 9.5, 19.8, 3.4 mV | 18.9 mV | 98 ns | 1.0583 V, 1.0628 V |
| tt, -40 °C, 1.32 V | 0 ns | 71.1, 3.4, 19.8 mV | 18.9 mV | 213 ns | 1.0583 V, 1.0628 V |
| tt, 85 °C, 1.08 V | 1633 ns | 15.1, 26.6, 2.3 mV | 25.3 mV | 680 ns | 1.0468 V, 1.0502 V |
| tt, 85 °C, 1.32 V | 0 ns | 66.8, 2.3, 26.6 mV | 25.3 mV | 365 ns | 1.0468 V, 1.0502 V |
| ss_cold, -40 °C, 1.08 V | 905 ns | 0.5, 67.9, 22.1 mV | 68.5 mV | 87 ns | 1.0769 V, 1.1002 V |
| ss_cold, -40 °C, 1.32 V | 0 ns | 65.0, 22.1, 67.9 mV | 68.5 mV | 233 ns | 1.0769 V, 1.1002 V |
| ss_cold, 85 °C, 1.08 V | 872 ns | 1.5, 62.3, 10.5 mV | 62.4 mV | 280 ns | 1.0720 V, 1.0834 V |
| ss_cold, 85 °C, 1.32 V | 100 ns | 60.8, 10.5, 62.0 mV | 62.0 mV | 408 ns | 1.0718 V, 1.0834 V |
| ff_hot, -40 °C, 1.08 V | 1036 ns | 27.2, 9.4, 1.7 mV | 12.6 mV | 358 ns | 1.0208 V, 1.0237 V |
| ff_hot, -40 °C, 1.32 V | 0 ns | 77.1, 1.7, 9.4 mV | 14.8 mV | 194 ns | 1.0208 V, 1.0237 V |
| ff_hot, 85 °C, 1.08 V | 1149 ns | 31.1, 16.4, 1.6 mV | 14.9 mV | 511 ns | 1.0147 V, 1.0173 V |
| ff_hot, 85 °C, 1.32 V | 0 ns | 74.1, 1.6, 16.4 mV | 14.9 mV | 325 ns | 1.0147 V, 1.0173 V |

The regulator starts at every point and settles within 680 ns of every edge, so gate_supply_start (2000 ns) and gate_supply_settle (1000 ns) are met. The longest settling follows the code's rise at every point but ss_cold, 85 °C, 1.08 V. At 1.08 V the start is mostly the ramp itself, since gate_supply follows vdd up to its level. gate_supply_overshoot is missed at 10 of its 36 figures, after the code rises at 1.32 V and after the step from 1.08 V to 1.32 V at ss_cold (design note on the gate-supply overshoot). At tt, 27 °C and 1.20 V (`signoff sim -j 1 --out build/signoff/reg.14 signoff/veslo.toml gate_supply --corner tt --samples 0 --at vdd=1.2 --at temp=27`, 11 s) the start is 531 ns, the overshoot at code 31 at most 54.6 mV and the settling at most 325 ns.

A ramp of 1 µs (the same command with `--at t_ramp=1u` at ss_cold and ff_hot, into build/signoff/reg.15, 44 s) gives starts of 88 ns to 594 ns and the same step figures. A ramp of 100 µs, run in a scratch copy of the deck at ss_cold, -40 °C, 1.08 V, gave a start of 9.05 µs, because gate_supply follows vdd in dropout there and so reaches its level only with the ramp's last tenth. The start row's 2 µs therefore holds for ramps of up to about 10 µs to 20 µs, and a slower power-on edge lengthens the start by the time the ramp takes over its last tenth.
