# Copy fingers drawn at 9 um

## 1 Failure

The first LVS of veslo_bias that reached the devices reported XMC at W=639 um against 701 um and XMCT at W=126 um against 137 um. Every other device matched.

## 2 Cause

The finger width is the total width over the finger count. In Tcl both were integers for MC (701 over 71) and MCT (137 over 14), so the division truncated to 9 um. MB (170.6 over 18) and the 10 um devices were not affected.

## 3 Fix

layout/veslo_core.tcl divides in floating point and rounds each finger to 10 nm. MC is drawn at 9.87 um fingers (700.8 um) and MCT at 9.79 um (137.1 um), both within 0.1 % of the schematic.
