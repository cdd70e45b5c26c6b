# Bank band after the pair was widened

## 1 Failure

Widening veslo_pair to 24 unit devices per side, with 3 replica units per side, pulled the whole band down. With the first cut's bank (fixed MIM 2 × 511 fF, unit MIM 6.7 µm × 6.7 µm, unit switch 85 µm) the band bench gave the figures below, and the osc bench gave f_mid near 2.28 GHz at tt against 2.38 GHz to 2.50 GHz.

| Corner, point | Code 0 | Code 31 |
|---|---|---|
| tt, 1.20 V, 27 °C | 2.483 GHz | 2.127 GHz |
| ff_hot, 1.32 V, 85 °C | 2.565 GHz | 2.216 GHz |

Code 0 at tt missed band_high (2.52 GHz or more).

## 2 Cause

The capacitance across the tank outside the bank (pair, buffer, wiring and the inductor's own) rose from about 0.40 pF to about 0.70 pF differential. The bank was sized for the smaller pair, so its fixed MIM was 0.3 pF too large, and its range too small to cover 2.36 GHz to 2.52 GHz at both capacitor corners with the larger fixed part.

## 3 Fix

The fixed MIM is 2 × 294 fF (13.95 µm × 13.95 µm each), which sets code 16 near 2.44 GHz at tt. The unit MIM grows to 7.35 µm × 7.35 µm (82 fF per side), so the range at tt grows from 0.72 pF to 0.94 pF. The unit switch narrows to 75 µm and each unit is its own instance, which raises the on/off ratio from 3.1 to 3.6 or more and leaves room for the layout's wiring on a and b. The first cut's switches were 7.5 µm short of their units to offset the bias resistor ends (design note 'Bank LSB on/off ratio at ss_cold'). With the larger MIM the LSB keeps its ratio without that trim, so every unit is the same.

The drawn pair then added about 113 fF across the tank through its wiring, and the fixed MIM was trimmed to 2 × 258 fF (13.05 µm × 13.05 µm each). The signoff run of 2026-12-22 gives f_mid of 2.433 GHz at tt, band_high 2.722 GHz at ss_cold and band_low 2.288 GHz at ff_hot (README, section 3).
