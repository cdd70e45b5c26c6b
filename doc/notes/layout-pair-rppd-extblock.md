# Rb not recognised as rppd

## 1 Failure

The first extraction of veslo_pair found no rppd. The LVS report named the resistor at (134.6, -15.38) as having no EXTBlock (111/0), counted no rppd against the two of the schematic, and found the Rb ends missing on vctrl, g_p and g_n.

## 2 Cause

Magic's GDS output of the kit draws EXTBlock over rsil but not over rppd, and the kit's deck recognises an rppd only under that layer.

## 3 Fix

layout/veslo_core.tcl sets the cell property MASKHINTS_EXTBLOCK of veslo_pair to the two Rb outlines grown by 0.18 um, and Magic writes them to 111/0. The values of that property are read in um.
