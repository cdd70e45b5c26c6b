# Fold sink in the Vctrl current

## 1 Failure

The first run of bench/bias_copy.sp at tt printed -508 uA into the Vctrl source against a copy near 548 uA.

## 2 Cause

With rep held at vdd - 0.45 V the fold carries 987 uA at tt, and MF4 sinks it from Vctrl. The current into the source is the copy less that sink. Adding the rep current back is not enough, because the fold's two mirrors gain 7 % at that current, and it gave 1.277 instead of the 1.461 read from ammeters in the copy devices. A second instance with its iref pin left at zero current then failed its operating point at ss_cold, and ngspice fell back to a transient one.

## 3 Fix

The bench holds two instances. The second has the same fold and its iref pin held at vdd, so its mirrors carry no current, and the copy is the difference of the two Vctrl currents. It gives 1.459 at tt on the extracted layout, 0.1 % from the ammeters, with no transient fallback.
