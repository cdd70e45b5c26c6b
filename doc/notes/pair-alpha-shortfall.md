# Amplitude window, pair width and copy ratio

## 1 Failure

The first cut drew each side of the pair as one 192 um instance with Rs bypassed and a copy ratio of 1.15. At tt, mid code, it settled at 0.436 V peak differential against the specification's 0.6375 V to 0.8625 V, and at 85 °C and 1.08 V it did not start.

## 2 Cause

The kit's sg13_hv model puts about 35 ohm of gate resistance on every instance, whatever its width. A pair drawn as one wide instance dissipates tank power in it, and its alpha fell to about 0.6. The pair was also too narrow to stay deep in class-C when hot, so alpha fell with temperature.

## 3 Fix

The pair is now 24 unit instances of 24 um per side, with 3 replica units per side on the same gates, so that the ratio is 1:8 by count and the gate loss divides by the number of units. Rs is 30 ohm (eight 240 ohm units, the replica one unit) and is no longer bypassed, because the wider pair is deeper in class-C and m must stay at 1.0 or less (design review R12). The copy into Vctrl is 1.49 x Iref at 27 °C, drawn at 1 um so that it holds at low supply (design note on the copy headroom), and a quarter of it rises with temperature.

The choice rests on the scratch runs below, each one osc run on the schematic netlists with the sizes given, Iref in the bench rising 0.1 % per kelvin to stand in for the proportional-to-temperature part of the copy, and the first cut's bank unless a smaller fixed MIM is named. Amplitudes are the least cycle over the last 30 ns.

| Pair per side | Rs | n | Fixed MIM | Corner, temperature, supply | f | Amplitude |
|---|---|---|---|---|---|---|
| 16 units, replica 2 | 20 ohm | 1.40 | 18.4 um | tt, 27 °C, 1.20 V | 2.352 GHz | 0.712 V |
| 16 units, replica 2 | 20 ohm | 1.40 | 18.4 um | tt, 85 °C, 1.08 V | 2.346 GHz | 0.680 V |
| 16 units, replica 2 | 20 ohm | 1.40 | 18.4 um | tt, -40 °C, 1.32 V | 2.357 GHz | 0.711 V |
| 16 units, replica 2 | 20 ohm | 1.45 | 18.4 um | ss, 85 °C, 1.08 V | 2.264 GHz | 0.613 V |
| 16 units, replica 2 | 20 ohm | 1.45 | 18.4 um | ff, 85 °C, 1.32 V | 2.446 GHz | 0.810 V |
| 24 units, replica 3 | 20 ohm | 1.40 | 18.4 um | tt, 27 °C, 1.20 V | 2.278 GHz | 0.696 V |
| 24 units, replica 3 | 20 ohm | 1.40 | 18.4 um | tt, 85 °C, 1.08 V | 2.272 GHz | 0.671 V |
| 24 units, replica 3 | 20 ohm | 1.40 | 18.4 um | tt, -40 °C, 1.32 V | 2.282 GHz | 0.691 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 18.4 um | ss, 85 °C, 1.08 V | 2.195 GHz | 0.628 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 18.4 um | ff, 85 °C, 1.32 V | 2.366 GHz | 0.785 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 15.2 um | tt, 27 °C, 1.20 V | 2.451 GHz | 0.783 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 15.2 um | ss, 85 °C, 1.08 V | 2.365 GHz | 0.682 V |
| 24 units, replica 3 | 20 ohm | 1.45 | 15.2 um | ff, 85 °C, 1.32 V | 2.539 GHz | 0.846 V |
| 24 units, replica 3 | 25 ohm | 1.43 | 15.2 um | tt, 27 °C, 1.20 V | 2.451 GHz | 0.755 V |
| 24 units, replica 3 | 25 ohm | 1.43 | 15.2 um | ss, 85 °C, 1.08 V | 2.365 GHz | 0.641 V |
| 24 units, replica 3 | 25 ohm | 1.46 | 15.2 um | ff, 85 °C, 1.32 V | 2.540 GHz | 0.839 V |

At tt the 16-unit pair held its three points within -4.5 % and 0 % of 27 °C, inside the ±6 % that the hot-to-cold ratio is allowed. Across the process corners it spread from 0.613 V to 0.810 V, a ratio of 1.32 against the window's 1.35, which leaves nothing for the rest. The 24-unit pair spread by 1.25 over the same points. The frequency falls with the wider pair, and the smaller fixed MIM that brings it back also raises Rp, which is Q·ωL, so the bank was resized with it. With Rs raised to 25 ohm for m, the copy ratio of 1.46 centres the window between ss at 85 °C and ff at 85 °C.

The table above emulated the proportional-to-temperature part with a slope on the bench's Iref, which has no corner of its own. Built from the kit's rppd, that part falls at ss (resistor wcs) and rises at ff, which widens the corner spread (design note on the copy across the corners). Three attempts were made at the whole window and are recorded here.

| Attempt | Design | Least amplitude | Greatest amplitude |
|---|---|---|---|
| 1 | 16 units per side, Rs 20 ohm, copy 1.45 at 0.5 um, slope emulated in the bench | 0.613 V, ss, 85 °C, 1.08 V | 0.810 V, ff, 85 °C, 1.32 V |
| 2 | 24 units per side, Rs 25 ohm, copy 1.46 at 0.5 um with a built part of a quarter, fixed MIM 15.2 um | 0.605 V, ss, 85 °C, 1.08 V | 0.865 V, ff, -40 °C, 1.32 V |
| 3 | as 2 with the copy at 1 um | 0.630 V, ss, 85 °C, 1.08 V | 0.855 V, ff, -40 °C, 1.32 V |

Attempts 1 to 3 are scratch osc runs on the schematic netlists. Rs was then raised to 30 ohm and the copy to 1.49 so that m stays below 1.0 at ff and -40 °C. The signoff run of 2026-12-22 on the drawn pair gives 0.561 V at ss_cold, 85 °C, 1.08 V and 0.851 V at ff_hot, 85 °C, 1.32 V (README, section 3), so amp_mid stays open. The larger Rs lifts Vctrl by about 25 mV, to 0.94 V at the slow and hot point, and leaves the copy MC only 0.14 V at 1.08 V, where it loses current steeply (design note on the copy headroom). Rs therefore trades m at ff and -40 °C against the copy's headroom at ss and 85 °C. What is left is to take the copy's headroom out of the trade, for example by integrating on a node below Vctrl and level-shifting it to Rb, and a part of the copy that tracks the process, which a resistor-defined current cannot give. A wider pair flattens the spread little: a scratch run with 32 units per side gained about 2 %.

## 4 Class-AB operation and the loop off Vctrl

The signoff run of 2026-12-22 on the drawn pair (runs/2026-12-22-model, model_points.csv) shows where the amplitude went at the slow and hot end. At ss_cold and 85 °C, from 1.32 V to 1.08 V, the pair's current fell from 4.17 mA to 3.86 mA (-7.5 %, the copy MC with 0.14 V across it), Rp fell from 253.5 Ω to 236.6 Ω (-7 %, the bank's hv switches with only 1.08 V of gate drive), and alpha fell from 0.655 to 0.616. The supply alone moved the amplitude by 20 % there.

The same run gives a conduction angle of 220° to 310° at every point, so the pair works in class AB, not class C. That follows from the choices above. With Rs unbypassed and no tail source, m stays at 1.0 or below only while Vctrl sits above the hv threshold, and a pair biased above threshold conducts for more than half of each cycle. Its alpha then lies near the range from 2/π (0.64, each side carrying a square half-cycle of current) to π/4 (0.79, each side carrying a half sine), and the run gives 0.616 to 0.739. A deeper class C would raise alpha but would need Vctrl below threshold, where m rises above 1.0 (design review R12). m is therefore kept at or below 1.0, and the three other terms were worked on.

- The copy of Iref no longer drives Vctrl. It meets the folded replica current at a summing node held at the copy diode's level, and Cb with RZ is the Miller capacitor of a gain stage whose output is Vctrl (design note on the copy headroom). The held replica current now moves by -1.3 % to -2.7 % from 1.08 V to 1.32 V (design note on the fold's supply drift).
- The bank's on switches take a regulated gate supply, so Rp moves by at most 1.3 % between 1.08 V and 1.32 V at every corner end (design note on the bank loss against supply).
- The copy ratio n was then re-centred.

Three further attempts were made at centring the window with at least 3 % of margin at both ends (0.6566 V to 0.8366 V). Each is a scratch osc run on 2026-12-22 of the merged design, with the pair from its extracted layout and the bias block and bank from their schematics, at the points given. n is set by the width of the copy sink MCS and is given as the replica current held at tt and 27 °C over Iref (bias_copy bench).

| Attempt | n | Points run | Least amplitude | Greatest amplitude |
|---|---|---|---|---|
| 4 | 1.49 (MCS 48.3 µm) | every corner and grid point | 0.723 V, ss_cold, 85 °C, 1.08 V | 0.927 V, ff_hot, -40 °C, 1.08 V |
| 5 | 1.40 (MCS 45.9 µm) | the two ends of attempt 4 | 0.675 V, ss_cold, 85 °C, 1.08 V | 0.867 V, ff_hot, -40 °C, 1.08 V |
| 6 | 1.37 (MCS 44.9 µm) | every corner and grid point | 0.654 V, ss_cold, 85 °C, 1.08 V | 0.843 V, ff_hot, -40 °C, 1.08 V |

The amplitude moved by about 1.35 times the change of n at both ends, so n scales the window and leaves its spread, a ratio of 1.28 to 1.29, greater than the 1.274 that 3 % of margin at both ends allows and less than the window's own 1.353. Attempt 6 is the design. The CI run of 2026-12-22 on it (runs/2026-12-22-ci) gives 0.654 V at ss_cold, 85 °C, 1.08 V and 0.843 V at ff_hot, -40 °C, 1.08 V, 2.5 % and 2.3 % of margin, with 0.742 V to 0.778 V over the ten tt seeds. The spread is now process and temperature. Rp alone runs from 236 Ω at ss_cold and 85 °C to 283 Ω at ff_hot and -40 °C (model bench), a ratio of 1.20, because Rp is Q·ωL with Q flat, the MIM corner moves f0, and the bank's and pair's loss grow when hot. A larger proportional-to-temperature part of the copy was tried in scratch DC runs of the bias copy bench on the schematic, with MCT raised from 20 µm to 30 µm and 40 µm and MCF lowered to keep the total at tt. Relative to tt at 27 °C, the half-again larger part moved the copy at ss_cold and -40 °C by -3.3 % and at ff_hot and -40 °C by only -0.5 %, and left ss_cold at 85 °C unchanged, because the resistor corner takes back what the temperature gives at the slow end. It lowers a point near the bottom of the window more than the top, so it was not taken.

At ss_cold and 85 °C the amplitude still rises slowly at the end of the 400 ns osc run, by about 0.4 % per 25 ns, with the bias loop's slow mode near RZ·Cb (112 ns). Its least and greatest cycle amplitude over the last 30 ns agree within 0.4 %. Run to 1.2 µs at that point on the same netlists, the envelope rose from 0.6563 V at 400 ns to a settled 0.6647 V, towards the centre of the window (design review, R18). At ff_hot and -40 °C the run has settled. A loop that settles inside the run, and a settle check in the benches, stand in signoff/pending.

## 5 The settled amplitude on the extracted core

With the bias loop settled inside each run (design note on the bias loop's settling) and each cycle's crest read at the vertex of a parabola (design note on the settle check), the two ends of the window are again ss_cold at 85 °C and 1.08 V and ff_hot at -40 °C and 1.08 V. Three more attempts at 3 % of margin at both ends were made, each a scratch osc run at those points and their 1.32 V neighbours (`signoff sim -j 1 signoff/veslo.toml osc --corner C --samples 0 --at vdd=V --at temp=T`, with copies of the bias block's and the bank's netlists edited alike in a scratch configuration), on the sources of the settled loop. The amplitudes are the least and greatest cycle over the last 30 ns.

| Attempt | Design | ss_cold, 85 °C, 1.08 V | ff_hot, -40 °C, 1.08 V | Ratio | Margins |
|---|---|---|---|---|---|
| 7 | settled loop, MCS 44.9 µm | 0.6646 V | 0.8469 V | 1.274 | 4.2 %, 1.8 % |
| 8 | as 7 with MCS 44.5 µm | 0.6561 V | 0.8371 V | 1.276 | 2.9 %, 2.9 % |
| 9 | as 8 with the bank's reference chain of 60 µm units, gate_supply 40 mV lower | 0.6310 V | 0.8257 V | 1.309 | -1.0 %, 4.3 % |

3 % at both ends needs the two ends within a ratio of 1.274 (0.6566 V to 0.8366 V). Attempt 7 sits at that ratio and attempt 8, which centres it, only 0.15 % above it, so centring alone leaves each margin 0.05 % to 0.1 % short. The lower gate supply of attempt 9 raises the switches' loss most at ss_cold, where the bank's loss at code 31 follows the gate drive by 3.99 µS/mV against 1.81 µS/mV at ff_hot (design note on the bank loss against supply, section 4), so it widens the spread. The half-again larger part of the copy that rises with temperature (section 4) would narrow it by about 0.5 % to 0.7 %, but it would also take copy_ratio at ss_cold, now 1.304, about 3.3 % lower and below its 1.29, so it was not built.

Attempt 8 is the design. The CI run of 2026-12-23 on it (runs/2026-12-23-settled-ci) gives 0.6561 V at ss_cold, 85 °C, 1.08 V and 0.8371 V at ff_hot, -40 °C, 1.08 V, margins of 2.9 % and 2.95 %, with 0.7446 V to 0.7708 V over the ten tt seeds.
