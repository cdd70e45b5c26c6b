# Floating rppd bodies in the bank's extraction

## 1 Failure

Each whole-IP run on the bank's merged extraction reports a singular matrix at the operating point, at a node such as xdut.xcore.xbank.a_10050_n14456#. Dynamic and true gmin stepping and source stepping fail, and ngspice takes the operating point from its transient fallback instead. The osc and band runs at tt, ss_cold and ff_hot of section 1 of design note 'Band pulled down by the bank's extracted wiring' all show it.

## 2 Cause

Magic 8.3.629 gives the body of each rppd its own node and writes that node's coupling capacitors, up to 0.44 fF each, although the resistor's line names only its two ends. The 16 body nodes of RP0 to RP4, RN0 to RN4 and RR0 to RR5 therefore reach the netlist with capacitors alone and no DC path. They are the only nets of the extraction without the schematic's names, and a label cannot name them, because the schematic has no such net.

## 3 Fix

Not yet made, because it lies outside the layout. Magic's tee model of resistors splits each rppd into two devices, which no longer match the schematic, and ext2spice's capacitance threshold would drop every small capacitor and not these alone. A shunt resistance of 1 TΩ on every node (ngspice option rshunt) gives the bodies a DC path. In an AC run of the bank alone with it the operating point converges at once and the capacitance across the tank is unchanged.
