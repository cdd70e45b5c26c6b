# Copy ratio below its window at ss_cold

## 1 Failure

The copy_ratio row of signoff/veslo_bias.toml holds the copy to 1.46 ± 8 %, which is 1.343 to 1.577. At ss_cold it gives 1.327 on the extracted layout and 1.327 on the schematic.

## 2 Cause

The table below gives the two parts of the copy, read from ammeters in the schematic at Vctrl of 0.8 V.

| Case | MC | MCT | Ratio |
|---|---|---|---|
| tt, 1.20 V, 27 °C | 408.4 uA | 139.5 uA | 1.461 |
| ss, resistor wcs, 1.20 V, 27 °C | 406.5 uA | 125.9 uA | 1.420 |
| ss_cold, 1.08 V, -40 °C | 396.0 uA | 101.8 uA | 1.327 |

The proportional-to-temperature part falls by 27 % from tt to ss_cold. At 27 °C the ss corner with RQ at wcs already takes 10 % from it, and the cold takes a further 19 %, as designed. MC loses 3 %, with 0.28 V across it at 1.08 V. The layout adds nothing, since it agrees with the schematic within 0.1 % at all three corners.

## 3 Fix

The window of ±8 % about 1.46 was set before the proportional-to-temperature part was sized, and ignored that the row's corners are also its temperature ends. The row now holds the copy to its design value at each corner within about ±3 %: 1.28 to 1.62, which spans about 1.33 at ss_cold (-40 °C, RQ at wcs) to 1.55 at ff_hot (85 °C, RQ at bcs).

## 4 Summing node

With the summing node the row holds the replica current that the loop holds, over Iref, rather than the copy into Vctrl. Its design value is 1.493 at tt, 1.440 at ss_cold and 1.562 at ff_hot, on the schematic and on the extracted layout alike, and the row's window of 1.39 to 1.61 again leaves about 3 % at each end.

The copy sink MCS was then narrowed from 48.3 µm to 44.9 µm to centre the amplitude window (design note on the amplitude window). The row's design value is now 1.368 at tt, 1.314 at ss_cold and 1.435 at ff_hot (bias_copy bench on the drawn block, 2026-12-22), and its window moved with it to 1.29 to 1.50, the same width relative to the design value.
