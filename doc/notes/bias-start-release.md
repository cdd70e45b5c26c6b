# Start-up charge with a Miller integrator

## 1 Failure

Two forms of the start-up charge failed in scratch runs of the whole IP on the schematic netlists, at ff, -40 °C, 1.32 V.

- Released without a latch once the replica reached four fifths of the held current, the start-up charge came back on between 40 ns and 70 ns, while the first amplitude overshoot of 1.22 V collapsed and the replica current dipped. The run did not settle (design note on the Miller integrator).
- A latch kept the charge off after its release in every later run, but a DC operating point of the block with en high and det low has two solutions. With Vctrl held by a source, as the model's decks hold it, ngspice chose the start-up charge on at 0 V and off from 0.6 V to 0.9 V at ff, -40 °C, 1.32 V, so the state depends on the solver's path.

## 2 Cause

A Miller integrator keeps the charge of Cb as the difference of Vctrl and sum. A start-up charge on Vctrl alone would couple sum up with it and turn MA on against the charge, and whatever voltage Cb holds when the charge stops sets where Vctrl settles. The replica current, which the release compares, follows the gates through the gate node of about 12 ns, so the gates keep rising after the release and the first amplitude overshoots. At ff and -40 °C the overshoot collapses far enough to take the replica current back under a high threshold.

## 3 Fix

While the start-up charge is on, the transmission gate MHN and MHP holds sum at ncopy, the level at which MA balances MAL, so Cb charges to Vctrl less that level and the loop takes over from the right state. The charge is released, without a latch, once the replica current reaches 0.44 of the held current (MD1 against MD2). In DC the block then has one operating point, with the start-up charge off at balance and on only where the replica carries less than 0.44 of the held current. The scratch runs with this release gave 0.934 V in 83 ns at ff, -40 °C, 1.32 V, with det no lower than 1.28 V after 60 ns, and 0.699 V to 0.701 V in 131 ns at ss, 85 °C, 1.08 V, where the release comes 35 ns after en because the gates approach their level from only 1.08 V.
