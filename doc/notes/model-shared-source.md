# Model amplitude and the shared source node

## 1 Failure

The model's first cut took alpha from one side alone. It swept one pair unit over its gate and drain voltage with its own share of Rs (three rsil units in series, 24 Rs) and drove it with the gate and drain swing of the steady-state run. At tt, 27 °C, 1.20 V (model bench, signoff sim with the drawn pair) it gave alpha = 0.591 and 0.661 V against 0.792 V from the transistors, an error of 16.5 % against the model_agreement limit of 10 %.

## 2 Cause

A scratch run of the same bench with the pair's schematic and a 0 V source in each drain, at the same point, measured the pair's own current. The differential fundamental in phase with the tank was 2.84 mA at an average of 4.14 mA, so alpha was 0.687, and Rp = V0/I1 = 268 ohm agreed with the model's 270 ohm from the small-signal run. The error was therefore in alpha. At this bias the two sides overlap (each conducts for about 240 degrees), so the source node carries the sum of both currents. Rs then degenerates the pair's average and second harmonic, but not its differential fundamental, for which the shared source is a virtual ground. A unit with its own share of Rs degenerates its own pulse and flattens it, which gave too low an alpha.

## 3 Fix

The unit is now swept over gate, drain and source voltage with its source driven (bench/model/unit_iv.sp). The model drives both sides in antiphase and solves the shared source node at each instant from v = Rs (ip + in), with Rs taken from the kit's rsil unit at the same corner (eight in parallel). On the same runs it gives alpha = 0.693 and 0.775 V against 0.792 V (2.1 %), and 0.688 against the measured 0.687 on the probed schematic run. The pair's average current that the model computes from the swept unit, 4.19 mA, agrees with the 4.14 mA measured through the coil, which checks the sweep and the solved source node as well.
