# Input capacitance missing from the batch run

## 1 Failure

The first bench/design/buf.sp held a .tran and an .ac analysis with their own .meas lines. Run with ngspice -b, it printed the transient figures and none of the AC ones, with no error. A .meas ac line reading vi() of a node also stopped the AC run with "can't parse 'vi'" unless the node was named on a .save line.

## 2 Cause

In batch mode ngspice ran both analyses, the AC one first, and evaluated only the .meas lines of the transient, which ran last. Moving the .ac line ahead of the .tran line changed nothing.

## 3 Fix

The AC point runs from a .control block, and cin_ff and rin_kohm are computed there with let and printed as name = value lines. The transient figures stay on .meas lines.
