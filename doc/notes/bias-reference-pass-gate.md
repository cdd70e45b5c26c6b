# Iref diode cut off at ss_cold

## 1 Failure

The first bias block joined the Iref pin to the mirror gate node nref through a single lv PMOS pass device, gate at enb. In a scratch run of the core at ss (1.08 V, -40 °C) the pin sat at 0.05 V and nref at 0.56 V. The reference delivered 173 µA, the copy into Vctrl about 160 µA, and the replica settled at 0.128 mA instead of 0.375 mA, so the pair drew 1.15 mA and did not oscillate.

## 2 Cause

nref sits near vdd - 0.5 V at that corner. A PMOS pass device with its gate at vss then has about 0.56 V of gate drive, under its cold threshold, so it barely conducts. The diode MR lost its gate connection to its drain, the external sink pulled the pin into its compliance region, and every mirror copied the wrong current.

## 3 Fix

The pass device is a transmission gate, MTP with MTN, so the low nref of ss_cold passes through the NMOS. After the fix the same scratch run held the replica at Iref and started at about 150 ns.
