# Junction area of merged devices

## 1 Failure

The first merged extraction of the bias block and the bank, run on the drawn hierarchy as Magic reads it from the GDS, gave single devices drain and source areas of whole nodes. MTN, a 2 µm transmission-gate device, carried 88.4 µm² of drain on nref and 95.8 µm² of source on iref, and the bank's merged switches carried 14.6 µm² to 56.8 µm² on every one of their fingers. Summed with each instance's M, the netlists held 1660.6 µm² of source and drain area in the bias block and 4419.7 µm² in the bank. Magic's per-finger extraction of the same layouts, the one signoff makes, holds 831.9 µm² and 1072.4 µm². With the bank on that netlist, f_mid at tt, 27 °C and 1.20 V fell to 2.319 GHz (design note on the band and the bank's extracted wiring).

## 2 Cause

In the drawn hierarchy each transistor lies in a device-generator subcell, and the top cell holds only its wiring. ext2spice then gives merged devices the area and perimeter of the node as the parent sees it, and the multiplier M counts that figure once per finger. Neither `merge conservative` nor the `-d` option, which spreads a node's area over its devices by width, gave the drawn areas: with `-d` the bank held 479.4 µm² and the switches less than a quarter of their own.

## 3 Fix

layout/extract.tcl flattens each cell into a copy before it extracts, so that every finger is found with its own junction. The merged netlists then hold 848.7 µm² in the bias block and 951.5 µm² in the bank, 2 % above and 11 % below the per-finger extraction, because a merged device takes one finger's area for all of its M. Against signoff's per-finger extraction of the bias block, an osc run at tt, 27 °C and 1.20 V with the bank on its schematic gave the same 2.421 GHz and 0.760 V to 0.761 V, t_start 92.4 ns against 94.7 ns, and the hv margin 1.247 V against 1.275 V, in 312 s against 553 s (`signoff sim -j 1 signoff/veslo.toml osc --corner tt --samples 0 --at vdd=1.2 --at temp=27` on commit 322561a with each netlist).
