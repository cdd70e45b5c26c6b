# Bank MSB ratio lost to the switch wiring

## 1 Failure

The first extraction of veslo_bank passed LVS and DRC but missed bank_msb_ratio at every corner. The schematic gives 3.64 at ff_hot. The table below gives the extracted ratio after each change, from `signoff sim signoff/veslo_bank.toml bank_bit`, with the extracted coupling of a4 to b4 over its 16 units.

| Layout | a4 to b4 | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| generator's metal2 on every strip, full contacts | 171.8 fF | 2.51 | 2.63 | 2.39 |
| metal2 only at the strip ends, full contacts | 82.1 fF | 2.92 | 3.07 | 2.77 |
| contacts over half the finger | 51.0 fF | 3.17 | 3.33 | 3.00 |
| gate and vss spines under the channels, narrow buses and spines | 50.3 fF | 3.18 | 3.35 | 3.01 |
| contacts over 30 % of the finger | 39.6 fF | 3.28 | 3.44 | 3.10 |
| resistors of bits 3 and 4 beside their own rows | 39.6 fF | 3.30 | 3.47 | 3.12 |

## 2 Cause

The ratio is 1 + CP/Cx, where Cx is what a or b sees in the off state, and the a to b coupling counts twice in Cx. In a 30-finger unit the 31 source and drain strips interleave at a 0.83 µm pitch. With the generator's via1 and metal2 on each of them, the strips put 10.7 fF between a and b in every unit, against a Cx of about 28 fF for the device alone, as the schematic's ratio implies. The a and b buses, the spines of a4 and b4 down the lower bits and the gate spines in their own column added a further 4 fF to the substrate.

## 3 Fix

The switch is drawn without the generator's metal2 (viasrc 0, viadrn 0). Each strip leaves the finger on metal2 from one via1 at its outer end, drains upward over the gate bar and sources downward. The contacts cover 30 % of the finger (diffcov 30), which halves the strips' facing length again and leaves the bit's Q unchanged (33.0 at ff_hot, 23.1 at ss_cold). The gate spines run under the a channel and the vss spine under the b channel, the MSB's stacks sit nearest the switches, and the buses and spines are drawn narrow. RP3, RN3, RP4 and RN4 lie in the channel beside their own rows, so a3, a4, b3 and b4 carry no spine down the lower bits. The ratio at ff_hot is 3.12, which leaves 0.7 % of margin.

## 4 Later change

The bank was redrawn with six fingers of 13 µm per unit of 78 µm (design note 'Bank switch fingers'). Each unit lies on its side, its seven strips stacked in the row and contacted over the middle 30 % of their length. The a strips rise at one via each onto a metal2 bar west of the unit's middle and the b strips onto a bar east of it, and the a and b buses leave those bars west and east on metal3 at the same height, so that no a and b metal faces along the strips. `signoff run signoff/veslo_bank.toml` of 2026-12-22 on the redrawn bank gives a ratio of 3.18 at ff_hot, 3.35 at tt and 3.51 at ss_cold, and 68.5 fF of extracted wiring on each tank node. The same layout with units of 75 µm gave 3.26, 3.43 and 3.60.
