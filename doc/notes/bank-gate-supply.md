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
