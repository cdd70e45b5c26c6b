# Replica ratio above 8 at DC

## 1 Failure

The row replica_ratio of signoff/veslo_pair.toml asks for 7.8 to 8.2. The bench bench/pair_ratio.sp, with both gates at 0.8 V, the pair drains at vdd and the replica drains at vdd - 0.45 V, gives the ratios below on the schematic and on the extracted layout alike.

| Corner | Pair current | Replica current | Ratio |
|---|---|---|---|
| tt, 1.20 V, 27 °C | 2.909 mA | 0.339 mA | 8.59 |
| ss_cold, 1.08 V, -40 °C | 1.199 mA | 0.131 mA | 9.14 |
| ff_hot, 1.32 V, 85 °C | 4.855 mA | 0.579 mA | 8.39 |

## 2 Cause

The units are equal in size and count, and the replica's single Rs unit matches the pair's eight. With the replica drains also at vdd the same bench gives 8.00 at every corner. The whole error is the 0.45 V lower drain of the replica, which costs the sg13_hv unit at 0.45 um 7 % of its current at tt and 12.5 % at ss_cold through drain-induced barrier lowering and channel-length modulation.

## 3 Fix

Not made in the layout, which matches the schematic. The fold has to hold the replica drains closer to the tank's mean level, or the copy ratio n has to absorb the error at each corner. Either is a change to veslo_bias and the loop, and the row stays open until then.
