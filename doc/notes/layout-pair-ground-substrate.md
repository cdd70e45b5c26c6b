# South ground joined only through the substrate

## 1 Failure

The first LVS of veslo_pair reported that the Rs unit at (-70.05, -22.7) reached the rest of its net only through the well or substrate.

## 2 Cause

The north and south halves of vss, each with its ground bus, its substrate tap and its Rs ends, were joined by nothing but the substrate. The vss label sits on the north ground bus only.

## 3 Fix

A metal2 strap beyond each row end joins the north and south ground buses, with via1 at both ends.
