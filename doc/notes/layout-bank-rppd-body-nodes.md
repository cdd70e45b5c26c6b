# Floating rppd bodies in the bank's extraction

## 1 Failure

Each whole-IP run on the bank's merged extraction reports a singular matrix at the operating point, at a node such as xdut.xcore.xbank.a_10050_n14456#. Dynamic and true gmin stepping and source stepping fail, and ngspice takes the operating point from its transient fallback instead. The osc and band runs at tt, ss_cold and ff_hot of section 1 of design note 'Band pulled down by the bank's extracted wiring' all show it.

## 2 Cause

Magic 8.3.629 gives the body of each rppd its own node and writes that node's coupling capacitors, up to 0.44 fF each, although the resistor's line names only its two ends. The 16 body nodes of RP0 to RP4, RN0 to RN4 and RR0 to RR5 therefore reach the netlist with capacitors alone and no DC path. They are the only nets of the extraction without the schematic's names, and a label cannot name them, because the schematic has no such net.

## 3 Fix

The [spice] options of signoff/veslo.toml and bench/crossings.toml set rshunt=1e15, a resistance of 1 PΩ from every node to ground, which gives the bodies a DC path. signoff ties the floating nodes of its own extractions to ground through the same 1e15 Ω. Magic's tee model of resistors was not used, because it splits each rppd into two devices that no longer match the schematic, and ext2spice's capacitance threshold would drop every small capacitor and not these alone. The bias block's RQ and RZ have such bodies too. With the option in place, the osc runs at tt of the design note on the junction area of merged devices reported no singular matrix.
