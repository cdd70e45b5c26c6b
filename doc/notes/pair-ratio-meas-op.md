# No figures from .meas op

## 1 Failure

The first bench/pair_ratio.sp measured the pair and replica currents after an .op line with `.meas op`. ngspice stopped each run with "unrecognized analysis type 'op'", so the row had no value. A one-point .dc sweep of Vtp then failed every measure with "out of interval".

## 2 Cause

ngspice's .meas reads only tran, ac, dc and sp results, and a find at the single point of a one-point sweep falls outside the interval that it searches.

## 3 Fix

The bench sweeps an idle source Vidle from 0 V to 1 V in one step and reads each current with `find ... at=0.5`. The circuit does not depend on Vidle, so both points are the operating point.
