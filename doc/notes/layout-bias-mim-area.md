# Cb above the largest MIM

## 1 Failure

The first DRC of veslo_bias gave one error of MIM.g, at most 5625 um² of MIM in one device, on Cb. After Cb was split, TM1.b, TopMetal1 space at least 1.64 um, failed twice at the gap between the two halves.

## 2 Cause

The schematic's Cb is one cap_cmim of 100 um by 100 um, which is 10000 um². The two halves placed 1.2 um apart leave their TopMetal1 plates 1.6 um apart.

## 3 Fix

Cb is drawn as two cap_cmim of 100 um by 50 um in parallel, which LVS merges into the schematic's one device. A TopMetal1 bar across the gap joins the two top plates and removes the narrow space.

## 4 Later change

Cb is now one cap_cmim of 100 um by 25 um, 3.75 pF, which lies inside MIM.g, so the split and the TopMetal1 bar across the gap are gone (design note on the bias loop's settling).
