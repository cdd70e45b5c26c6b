# Replica ratio above 8 at DC

## 1 Failure

The row replica_ratio of signoff/veslo_pair.toml asks for 7.8 to 8.2. The first version of bench/pair_ratio.sp, with both gates at 0.8 V, the pair drains at vdd and the replica drains at vdd - 0.45 V, gave the ratios below on the schematic and on the extracted layout alike (Rs then 20 ohm).

| Corner | Pair current | Replica current | Ratio |
|---|---|---|---|
| tt, 1.20 V, 27 °C | 2.909 mA | 0.339 mA | 8.59 |
| ss_cold, 1.08 V, -40 °C | 1.199 mA | 0.131 mA | 9.14 |
| ff_hot, 1.32 V, 85 °C | 4.855 mA | 0.579 mA | 8.39 |

## 2 Cause

The units are equal in size and count, and the replica's single Rs unit matches the pair's eight. With the replica drains also at vdd the same bench gave 8.00 at every corner. The error was the bench's drain condition. In class-C the pair conducts only while its drain sits near the bottom of its swing, about vdd - V0/2, and that is the drain voltage that the fold's diode gives the replica. Holding the pair at vdd compared the replica with a drain voltage that the pair never carries current at, and the 0.45 V of drain-induced barrier lowering and channel-length modulation showed as a ratio error.

## 3 Fix

The bench holds the pair drains at vdd - 0.4 V, where a tank of 0.8 V peak differential puts them while the pair conducts. The ratio then compares the replica with the pair at its conduction point, and the row judges the layout's matching and wiring.
