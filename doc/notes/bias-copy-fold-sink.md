# Fold sink and start-up charge in the copy bench

## 1 Failure

The first run of bench/bias_copy.sp at tt, with rep held at vdd - 0.45 V, printed -508 uA into the Vctrl source against a copy near 548 uA. After the fold was narrowed to MF1 and MF2 of 320 um at 0.3 um, the same bench gave a ratio of 3.37 at ss_cold.

## 2 Cause

MF4 sinks the fold's current from Vctrl, so the current into the source is the copy less that sink. Adding the rep current back is not enough, because the fold's two mirrors do not copy at unity, and it gave 1.277 against the 1.461 read from ammeters in MC and MCT. A second instance with its iref pin left at zero current then failed its operating point at ss_cold, and ngspice fell back to a transient one.

With the narrower fold, vdd - 0.45 V on rep gives only 59 uA at ss_cold. MD1 then sinks less than MD2 sources, det stays high and MST keeps charging Vctrl, which adds about 765 uA to the copy.

## 3 Fix

The bench holds two instances. The second has the same fold and its iref pin held at vdd, so its mirrors carry no current, and the copy is the difference of the two Vctrl currents. Each rep pin has 550 uA drawn from it, the replica current at which the loop balances, so that the start-up charge is released at every corner. The bench prints the drop across MF1 (0.475 V at tt) and MF4's sink (601 uA at tt). It gives 1.459 at tt on the extracted layout, 0.1 % from the ammeters, with no transient fallback.

## 4 Summing node

The summing node removed MF3 and MF4, and the copy no longer reaches Vctrl (design note on the copy headroom). The bench now sweeps the current drawn from rep through the balance point of one instance and prints the held replica current over Iref, so it needs neither the second instance nor a fixed rep current.
