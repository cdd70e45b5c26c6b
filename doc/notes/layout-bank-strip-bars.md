# Bank strip bars joined across rows

## 1 Failure

The first extraction of the redrawn bank passed DRC on its rows but failed LVS: 10 MIMs in the layout against 14 in the schematic, parallel ones counted as one. Selecting the net of a3 in Magic took in every row from row 7 to row 30, so a3 and a4 were one net, and so were b3 and b4.

## 2 Cause

Each row draws its metal2 bars over the extent of its own a and b strips, found as the least and greatest strip height. The search started from 100 µm and -100 µm, so every row above 100 µm kept 100 µm as its lowest strip, and its bar reached down through the rows below it.

## 3 Fix

The search starts from 1e9 and -1e9. `signoff run signoff/veslo_bank.toml` then matched 92 devices and 9 ports.
