# TopMetal1 enclosure at the Cc stacks

## 1 Failure

The first DRC of veslo_pair gave 12 errors of TV1.d, TopMetal1 enclosure of TopVia1 at least 0.42 um, at the via stacks from the gate lines to the Cc top plates.

## 2 Cause

The TopMetal1 strap to the top plate was drawn with the same outline as the stack, and Magic places the TopVia1 cuts less than 0.42 um inside that outline.

## 3 Fix

The strap extends 0.5 um beyond the stack on its three free sides.
