# Buffer bias pin compliance at ss_cold

## 1 Failure

The first bench fed ibias from a 1:1 sg13_lv_pmos mirror of 20 µm × 1 µm. At ss_cold and 1.08 V it delivered 90 µA instead of 100 µA, and the gate bias VB fell with it.

## 2 Cause

VB is made by the ibias current in R3 and the mirror diode M5, so the ibias pin sits at VB itself. At ss_cold VB is near 0.9 V, and the source feeding the pin keeps about 0.2 V at 1.08 V. The short copy device, with 0.2 V across it against the full gate-source voltage of its reference, lost 10 % of the current there.

## 3 Fix

The bench mirror is 160 µm × 2 µm in weak inversion. At ss_cold and 1.08 V it delivers 95.5 µA with the pin at 0.894 V, and the output is 439 mV peak differential from 0.6375 V on the tank. The bias block's source into ibias has to work with 0.19 V across it at that corner.

A low current is the safe direction, because it only lowers VB and the swing. A high current raises VB by about 5 mV per µA. At ss_cold, 1.32 V and 1.4 V peak differential on the tank, 108 µA gives a VB of 0.957 V and a follower gate peak of 1.555 V, so ibias is held within 10 % of 100 µA.

## 4 Later change

The sinks now draw 0.58 mA each from the same 100 µA, as six times M5, and the followers' bodies sit on their sources. The gate bias is unchanged, 0.872 V at ss_cold, 85 °C and 1.08 V and 0.911 V at ss_cold, -40 °C and 1.32 V in bench/design/buf.sp.
