# Start-up boost tried and removed

## 1 Failure

A start-up boost was built into veslo_bias to hold Vctrl above the replica's diode level until the gates swung or a time-out of about 100 ns ran out. It added about half of the copy into Vctrl through a switched mirror, and released on a rectified gate swing (hv devices on g_p and g_n against their common mode) or on a timer capacitor. Two failures were met with it on the whole IP at tt. In the first version the detector read a large amplitude while the gates were still below the hv threshold, and released 9 ns after en, before the kick. With that mended, the boosted start took the tank to 1.06 V at 27 °C and 1.20 V, rang between 0.69 V and 0.81 V after the release and moved t_start from 59 ns to 106 ns. At -40 °C and 1.32 V the core squegged between 0.15 V and 1.49 V.

## 2 Cause

The detector's first comparison used a pull-up from nref against a device on the gates' common mode, which carries nothing until the gates are biased. The squegging was traced later, with the boost removed, to the replica fold. The fold grown for matching (PMOS 960 um by 0.4 um, NMOS 96 um by 2 um) squegged at ff, -40 °C, 1.32 V without any boost, and the first cut's fold did not (design note on the fold).

## 3 Fix

The boost is removed. The start-up charge of the first cut brings Vctrl to the replica's diode level and stops, and the wider pair starts from there. The signoff run of 2026-12-22 gives t_start of at most 125.9 ns over every corner and grid point (ss_cold, 85 °C, 1.08 V). The start at code 31 when hot is shown by the band rows at ff_hot and by the crossings run at ff, 85 °C, 1.32 V with cap wcs.

## 4 Summing node

With Cb as a Miller capacitor the start-up charge also holds the summing node at ncopy while it runs, and it is released without a latch at 0.44 of the held replica current (design note on the start-up release).
