# Current with en low after the bank's gate supply

## 1 Failure

The idle bench of the CI run of 2026-12-22 (runs/2026-12-22-ci) gives 5.9 µA to 12.3 µA at 1.32 V with en low, against 0.014 µA to 23.4 µA before the bank's gate supply was added (runs/2026-12-22-model). At -40 °C, where leakage is small, it rose at every corner, from 0.014 µA to 0.263 µA before to 5.9 µA to 7.1 µA now. At 85 °C it fell at tt and ff_hot (9.26 µA to 8.21 µA and 23.4 µA to 12.3 µA). The bias block and the buffer were redesigned in the same change, and no run has split that fall by branch. The row idle_current, 50 µA, is still met, but en low no longer leaves only leakage.

## 2 Cause

The gate-supply regulator inside veslo_bank runs from vdd with no enable, because veslo_bank has no en pin. Its sense device and its resistor chain draw 5.4 µA to 7.1 µA over the corners and both supplies (DC runs of the bank alone, design note on the bank loss against supply), and that current flows whatever en does.

## 3 Fix

Not made yet. The regulator needs en, through a new pin of veslo_bank that gates its reference chain and turns its pass device off, with the layout, the symbol and the bank's own configuration to follow. The bank's regulator bench of the review's R19 is the place to show it. The item stands in signoff/pending under gate-supply-loop, and the datasheet gives the current with en low as measured.
