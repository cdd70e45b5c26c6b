# Replica fold grown for matching squegs at ff, -40 °C

## 1 Failure

The replica fold was grown to cut its mismatch, MF1 and MF2 to 960 um by 0.4 um and MF3 and MF4 to 96 um by 2 um (16 times the NMOS area). Scratch osc runs on the schematic at ff, -40 °C, 1.32 V then squegged, with the amplitude between 0.09 V and 1.97 V and Vctrl swinging from 0.13 V to 1.18 V, with or without a start-up boost and with a latched start-up charge. The other corners settled.

| Fold PMOS | Fold NMOS | ff, -40 °C, 1.32 V |
|---|---|---|
| 960 um by 0.4 um | 96 um by 2 um | squegs, 0.09 V to 1.97 V |
| 640 um by 0.6 um | 40 um by 1 um | squegs, 0.23 V to 1.77 V |
| 320 um by 0.3 um | 96 um by 2 um | squegs, 0.18 V to 1.76 V |
| 960 um by 0.4 um | 20 um by 0.5 um | 0.849 V to 0.880 V, not settled at 400 ns |
| 320 um by 0.3 um | 20 um by 0.5 um | settles at 0.855 V |

## 2 Cause

At ff and -40 °C the pair is deepest in class-C and m is highest (design review R12), so the envelope barely restores itself and the loop depends on its direct path from Vctrl to the replica current. The gate capacitance of a larger fold adds delay to that path through the rep and fold nodes, and the loop then cycles through its rails.

## 3 Fix

The fold keeps the first cut's sizes. Its NMOS mirror is then the largest mismatch term of the loop, so the ten fixed seeds of amp_mid_mismatch are the check on the replica ratio, and the mismatch share of the amplitude window is taken from their spread.

## 4 Summing node

The fold now sources the replica current straight into the summing node, and its NMOS mirror MF3 and MF4 is gone. MF1 keeps the first cut's 0.3 um at 330 um, and MF2 is a third of it, so the gate capacitance on rep is 440 um by 0.3 um against the first cut's 640 um by 0.3 um. The osc run at ff_hot, -40 °C, 1.32 V on the schematic settles at 0.934 V in 83 ns. The copy's mirror MND and MCS is drawn 4 um long, and the ten fixed seeds of amp_mid_mismatch stay the check on the replica ratio.
