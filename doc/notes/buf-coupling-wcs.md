# Buffer coupling ratio at cap wcs

## 1 Failure

An early cut of veslo_buf had C1 and C2 at 13 µm × 13 µm and 80 µm followers, sized for a coupling ratio of 0.845 at tt. With 0.6375 V peak differential on the tank, bench/design/buf.sp measured the ratios below against the limit of 0.85.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Coupling ratio | 0.846 | 0.857 | 0.832 |

## 2 Cause

The wcs corner raises the MIM capacitance by 10 % while the follower's gate capacitance stays put, so the ratio at ss_cold sits about 0.012 above its tt value. The bcs corner lowers it by about as much at ff_hot.

## 3 Fix

The ratio is set to 0.826 at tt, with C1 and C2 at 10.6 µm × 10.6 µm (170 fF) and 60 µm followers. The ratio is then 0.839 at ss_cold and 0.812 at ff_hot. The output at ff_hot, the lowest corner, is 421 mV peak differential from 0.6375 V on the tank.

## 4 Later change

The followers now sit in isolated p-wells with their bodies on their sources, which bootstraps more of their gate capacitance and raised the coupling with the same 10.6 µm C1 and C2 to 0.848 at ss_cold, 85 °C (design note 'Buffer gain at the low edge of the amplitude window').
