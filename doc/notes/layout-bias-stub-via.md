# Metal1 enclosure at the gate stubs

## 1 Failure

The first DRC of veslo_bias gave 59 errors each of V1.c and V1.c1, Metal1 enclosure of Via1, at the gate stubs of the fold and NMOS rows.

## 2 Cause

Each gate is taken to its bus by a Via1 at every source column on a Metal1 tab over the poly contacts. The tab ended 0.1 um beyond the outer columns, flush with the Via1 there, so the outer cuts had no Metal1 enclosure on their outer side.

## 3 Fix

The tab extends 0.25 um beyond the outer columns.
