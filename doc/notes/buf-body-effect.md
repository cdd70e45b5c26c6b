# Buffer gain at the low edge of the amplitude window

## 1 Failure

The signoff run of 2026-12-22 (runs/2026-12-22-model) gave buf_out of 379.8 mV at ss_cold, 85 °C, 1.08 V, against 400 mV, with 0.561 V on the tank, a gain of 0.677. With the tank at 0.6375 V, the low edge of the amplitude window, bench/design/buf.sp gave 432 mV at the same point with 30 fF per side, and the whole IP loads each output with 40 fF, so the row would be missed there even once the amplitude reaches the window.

## 2 Cause

The gain is the coupling divider times the follower's gain, 0.841 times 0.806 at that point. The coupling may not pass 0.85 (architecture, section 4.3). The follower's own gain is held down by its body effect, because its source sits near 0.35 V over a grounded substrate. Its level is set by the gate bias, which cannot rise at ss_cold and 1.08 V because the ibias pin sits at it with only 0.2 V left for the source feeding it (design note 'Buffer bias pin compliance at ss_cold'). Small-signal AC runs of the buffer alone at that point, with 40 fF per side, gave the figures below. More sink current lowers the output level and with it the body bias, so the follower gains nothing, and a wider follower loads the coupling divider.

| Change | Coupling | Follower | Gain |
|---|---|---|---|
| as built, 0.4 mA sinks | 0.842 | 0.817 | 0.688 |
| sinks of 60 µm, 0.58 mA | 0.841 | 0.818 | 0.688 |
| follower of 80 µm | 0.805 | 0.821 | 0.661 |
| body on the source, isolated p-well of 11 µm by 9 µm | 0.848 | 0.841 | 0.713 |
| the same with sinks of 60 µm, 0.58 mA | 0.851 | 0.859 | 0.731 |

## 3 Fix

Each follower sits in an isolated p-well with its body on its source (the kit's isolbox, 11 µm by 9 µm, its n-well on vdd), the sinks are 60 µm for 0.58 mA each, and C1 and C2 stay at 10.6 µm so that the coupling is 0.848 at cap wcs. The isolated well adds about 74 fF from each output to vdd, which the sink current pays for. When the buffer is drawn, each follower needs that well.

bench/design/buf.sp now runs at ss_cold, 85 °C and 1.08 V with 0.6375 V on the tank, and gives the figures below (2026-12-22). The stress case is ss_cold, -40 °C, 1.32 V with 1.4 V on the tank.

| Point | Tank | buf_mv | Coupling | Gate bias | Gate peak |
|---|---|---|---|---|---|
| ss_cold, 85 °C, 1.08 V | 0.6375 V | 452 mV | 0.848 | 0.872 V | 1.148 V |
| ss_cold, -40 °C, 1.08 V | 0.6375 V | 462 mV | 0.847 | 0.894 V | 1.170 V |
| tt, 27 °C, 1.20 V | 0.75 V | 519 mV | 0.834 | 0.814 V | 1.134 V |
| ff_hot, 85 °C, 1.32 V | 0.6375 V | 442 mV | 0.823 | 0.726 V | 0.994 V |
| ss_cold, -40 °C, 1.32 V | 1.4 V | 804 mV | 0.834 | 0.911 V | 1.518 V |

On the whole IP, the osc bench at ss_cold, 85 °C, 1.08 V (`signoff sim signoff/veslo.toml osc --corner ss_cold --samples 0 --at vdd=1.08 --at temp=85`, pair from its extracted layout, 2026-12-22) gives buf_mv of 396.1 mV from a tank of 0.557 V, a gain of 0.711, so buf_out there still follows the short tank amplitude of amp_mid. With the tank at 0.6375 V the same gain gives 453 mV.

With the amplitude inside its window, the CI run of 2026-12-22 (runs/2026-12-22-ci) gives buf_out of 457.1 mV at ss_cold, 85 °C, 1.08 V from a tank of 0.654 V to 0.656 V, a gain of 0.70, and 536.2 mV at most. stress_lv keeps 0.211 V of margin at worst, at ss_cold, -40 °C, 1.32 V.
