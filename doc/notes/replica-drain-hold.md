# Replica drains held by the fold diode

## 1 Note

The architecture holds the replica drains near vdd - 0.4 V with a cascode, so that the replica sees the drain voltage of the pair at its conduction peak. An NMOS cascode cannot do that here. Its gate would have to sit near vdd + 0.2 V, and its drain, Vctrl, sits near 0.85 V at tt, below the replica drain it would have to hold.

## 2 Design

The replica drains feed a diode-connected lv PMOS, MF1, 320 um by 0.3 um, which holds them at vdd minus its source-gate voltage, about vdd - 0.45 V at 375 uA, and follows vdd. MF2 copies the replica current, and the NMOS mirror MF3 and MF4 sinks it from Vctrl against the copy of Iref. CREP filters the 2f0 pulses of the replica current at that node. The fold costs one more branch of 0.43 mA.

## 3 Later change

The NMOS mirror MF3 and MF4 is removed. MF1 is now 330 um by 0.3 um, and MF2, a third of its width, sources a third of the replica current into the bias loop's summing node, where the NMOS copy MCS sinks n Iref / 3 (design note on the copy headroom). The level of rep is unchanged, about vdd - 0.48 V at tt.
