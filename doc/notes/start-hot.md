# No start-up at 85 °C

## 1 Failure

In the signoff run of 2026-12-21 the osc bench found no cycle in the last 30 ns of 400 ns at 85 °C for tt at 1.08 V and for ss_cold at 1.08 V and 1.32 V. At 85 °C the other points started late, in 268 ns for tt at 1.32 V and 254 ns for ff_hot at 1.08 V, against 200 ns. An earlier cut with the copy at 1:1 also failed at tt, 85 °C, 1.08 V, and at 1.32 V was still growing from 0.02 V at the end of the run.

## 2 Cause

The core starts as a mirror of the replica, so the pair draws 8 x the copy of Iref and no more. A driven-tank sweep of the pair at that current gives a small-signal negative conductance of 4.4 mS at tt, 27 °C, against about 3.7 mS needed by a 270 ohm tank, and only 3.8 mS to 3.9 mS at 85 °C. Widening the pair does not help, because the hv gate power grows with width (3.6 mS at 384 um per side and 85 °C). The kick then decays or grows with a time constant of tens of nanoseconds.

## 3 Fix

The pair is now 24 unit instances of 24 um per side, so that the gate loss divides by the number of units, and the copy into Vctrl is 1.49 x Iref with a part that rises with temperature. The start-up charge still brings Vctrl to the replica's diode level and stops. A start-up boost that held Vctrl higher was built and removed (design note on the start-up boost), because the start at the diode level is enough. The signoff run of 2026-12-22 on the drawn pair gives t_start of 60.9 ns to 125.9 ns over every corner and grid point, the longest at ss_cold, 85 °C, 1.08 V, and the crossings run starts codes 0 and 31 from en at ff, 85 °C, 1.32 V.
