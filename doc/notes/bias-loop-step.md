# Bias loop overshoot and squegging

## 1 Failure

Two loop settings failed in scratch runs of the whole core at tt. With Rb of 20 kohm and Cc of 4 pF the gate node time constant was about 90 ns, and the amplitude squegged between 0.24 V and 1.09 V without settling. With Rb of 10 kohm, Cb of 10 pF and RZ of 2 kohm the core settled, but the step bench gave 23 % overshoot after a 10 % Iref step, above the 20 % of loop_step.

## 2 Cause

At the steady point m is close to 1, so the amplitude barely restores itself at a fixed Vctrl and integrates any Vctrl error. With Cb that makes two near-integrators in the loop. Its damping comes from the direct path from Vctrl to the replica current through the gate node, and from RZ. A slow gate node removes the first, and a small RZ the second.

## 3 Fix

Rb is 5 kohm (gate node about 12 ns) and RZ is 8 kohm with Cb at 10 pF. The step bench then gives 10.8 % at tt. A Cb of 20 pF damped the loop further (1.8 %) but stretched t_start at tt to 183 ns, because the amplitude then creeps to its final value with the slow loop. The table below lists the scratch runs at tt behind the choice.

| Rb | RZ | Cb | overshoot | t_start |
|---|---|---|---|---|
| 10 kohm | 2 kohm | 10 pF | 23.2 % | 81 ns |
| 10 kohm | 4 kohm | 20 pF | 7.1 % | 178 ns |
| 5 kohm | 4 kohm | 20 pF | 1.8 % | 183 ns |
| 5 kohm | 4 kohm | 10 pF | 16.6 % | not run |
| 5 kohm | 8 kohm | 10 pF | 10.8 % | 132 ns |
| 5 kohm | 12 kohm | 10 pF | 7.3 % | 143 ns |

## 4 Wider pair

With the pair widened to 24 units per side and Rs unbypassed, the step bench at tt gave 25.9 % (copy 1.45, Rs 20 ohm, Cb 10 pF, RZ 8 kohm). Scratch step runs at tt on the schematic, with the copy at 1.43 and the fixed MIM trimmed so that the tank sits near 2.45 GHz, gave the figures below. RZ no longer helps, because the gate node of the wider pair now sets the loop's phase, and Cb is raised to 15 pF.

| Rs | Rb | RZ | Cb | overshoot |
|---|---|---|---|---|
| 20 ohm | 5 kohm | 12 kohm | 10 pF | 31.0 % |
| 25 ohm | 5 kohm | 4 kohm | 10 pF | 24.3 % |
| 25 ohm | 5 kohm | 8 kohm | 10 pF | 22.2 % |
| 25 ohm | 5 kohm | 12 kohm | 10 pF | 20.1 % |
| 25 ohm | 3 kohm | 8 kohm | 10 pF | 18.6 % |
| 25 ohm | 5 kohm | 8 kohm | 15 pF | 13.5 % |

## 5 Miller integrator

Cb is now the Miller capacitor of a gain stage, with RZ in series, and the loop's settings were chosen again (design note on the Miller integrator). The step bench gives 3.1 % at tt, 1.6 % at ss_cold and 8.4 % at ff_hot with every block from its schematic, and 6.4 %, 1.5 % and 11.7 % with the pair from its extracted layout (`signoff sim signoff/veslo.toml step`, one run per corner).
