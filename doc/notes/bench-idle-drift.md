# Current with en low and the idle bench's drift

## 1 Failure

The idle bench's first cut started with en high and dropped it 5 ns into a 300 ns run, so that the edge rather than the operating point set every latch and clamp. It gave 8.1 µA at tt, -40 °C, 1.32 V, and 25.3 µA at ff_hot, 85 °C, 1.32 V (`signoff sim signoff/veslo.toml idle`, schematic bias block and bank). A current that high when cold is not leakage.

## 2 Cause

A rerun of the tt, -40 °C point that saved every node showed the supply current still falling at the end of the run: 18.4 µA at 100 ns, 10.6 µA at 200 ns and 7.6 µA at 300 ns. The diode-connected nodes of the bias block (qa of the proportional-to-temperature part, the fold and the buffer's mirror) discharge through devices that are only weakly on once en falls, so they take microseconds to reach their disabled levels, and the devices that they drive conduct meanwhile.

## 3 Fix

The bench now keeps en low for the whole run, so the operating point starts every node at its disabled level, and the run is still a transient, 200 ns long. The post takes the mean over the last 50 ns and refuses a run whose two halves of that window differ by more than 2 %, so that a node still moving fails the run rather than giving a figure. The same points now give 0.060 µA at tt, -40 °C and 23.4 µA at ff_hot, 85 °C, each settled.
