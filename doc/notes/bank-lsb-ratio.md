# Bank LSB on/off ratio at ss_cold

## 1 Failure

The first cut of veslo_bank scaled every switch as an exact multiple of an 85 µm unit and gave each of a_k and b_k the same rppd bias resistor (0.5 µm × 70 µm, about 30 kΩ). The table below gives the on/off ratio of each bit from bench/design/bank.sp at ss_cold against the floor of 3.1.

| Bit | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| Ratio, ss_cold | 3.05 | 3.16 | 3.22 | 3.25 | 3.27 |
| Ratio, tt | 2.91 | 3.02 | 3.07 | 3.10 | 3.12 |

The LSB missed the floor, and its step was 4 % short of a binary LSB at tt (22.4 fF against 23.2 fF).

## 2 Cause

Each resistor end puts about 3 fF of rppd capacitance on a_k or b_k. That is the same for every bit, so it is 10 % of the LSB's off-state node capacitance and under 1 % of the MSB's. It raises the LSB's off capacitance and lowers its ratio, while the larger bits hardly notice it.

## 3 Fix

Every switch is 7.5 µm narrower than its 2^k units (77.5 µm, 162.5 µm, 332.5 µm, 672.5 µm and 1352.5 µm, all in 2.5 µm fingers), so each one gives up as much junction capacitance as the resistor ends add. A shorter resistor would have done the same but put more loss on the tank at code 0. After the fix the ratios are 3.21 to 3.28 at ss_cold and 3.06 to 3.13 at tt, and the LSB step at tt is 22.98 fF against a mean of 23.22 fF.

## 4 Later change

The trim was dropped when the bank was resized for the wider pair. Its larger unit MIM keeps the LSB ratio at 3.76 at ss_cold with identical units (design note 'Bank band after the pair was widened').
