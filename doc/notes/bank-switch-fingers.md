# Bank switch fingers

## 1 Failure

Magic extracts every finger as its own transistor, and the 31 unit switches in 30 fingers of 2.5 µm gave 930 of the bank's 950. The first cut with fewer fingers drew each unit in three fingers of 25 µm. The bank_bit bench on the schematic (`signoff sim signoff/veslo_bank.toml bank_bit --schematic`, 2026-12-22) then gave the MSB's on/off ratio and Q below, against 3.1 or more, with the later choices for comparison.

| Unit switch | Ratio, ff_hot | Ratio, ss_cold | Q, ff_hot | Q, ss_cold |
|---|---|---|---|---|
| 30 fingers of 2.5 µm | 3.64 | 4.05 | 33.3 | 23.2 |
| 3 fingers of 25 µm | 3.20 | 3.53 | 20.7 | 16.5 |
| 6 fingers of 12.5 µm | 3.54 | 3.95 | 20.2 | 16.9 |
| 6 fingers of 13 µm, unit of 78 µm | 3.44 | 3.83 | 21.0 | 17.5 |

## 2 Cause

Two effects of the kit's model add up. With an odd finger count each terminal of a unit takes one outer strip, whose long edge faces the field oxide along the whole finger, so three fingers of 25 µm put about 20 % more junction capacitance on a and b than thirty fingers. With an even count one terminal takes both outer strips and the total falls back (15.0 fF between a and b for ten fingers, 15.3 fF for six, 15.7 fF for four, 17.7 fF for three, from an AC run of one unit at ss_cold and 85 °C). Ron per micrometre also rises with the finger width (107.7 Ω for the unit in 2.5 µm fingers, 114.1 Ω in 12.5 µm fingers, same run), which lowers the bits' Q.

## 3 Fix

Each unit is six fingers, drawn on its side so that it fits a unit row of 8.7 µm, with the outer strips on a in even rows and on b in odd rows. The wider fingers cost Rp in the model bench's tank deck, run alone at code 16 and 1.08 V with the gate supply: 234.3 Ω against 237.1 Ω at ss_cold and 85 °C, and 247.8 Ω against 258.4 Ω at ss_cold and -40 °C, for units of 75 µm. The drawn ratio left room for wider units, so each unit is now 78 µm in six fingers of 13 µm, which gives back most of it (235.9 Ω and 249.1 Ω at the same points, in the model bench of 2026-12-22). The drawn bank has 186 hv fingers and 217 transistors in all, and its MSB ratio is 3.18 at ff_hot, 3.35 at tt and 3.51 at ss_cold (design note 'Bank MSB ratio lost to the switch wiring'). The bits' Q at code 31 from bench/design/bank.sp is 17.5 at ss_cold, above the 15 that the bank needs.
