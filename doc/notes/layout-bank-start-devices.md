# Gate supply start-up devices below the DRC minimum

## 1 Failure

The first drawing of the gate supply failed the kit's DRC on its three start-up devices, drawn at the schematic's 0.3 µm width: metal1 area below 0.09 µm² and metal1 spacing below 0.18 µm at the sources and drains of the two nmos, and metal2 area below 0.144 µm² at the pmos. Three further errors were in the wiring: a metal5 tab 0.1 µm short of the via stack it was meant to join, which also left the 0.6 pF MIM's bottom plate off vss, and two TopVia1 landings with no TopMetal1 enclosure on one side.

## 2 Cause

At 0.3 µm the generator's contacts and gate pad leave too little metal1 on each diffusion and too little room between them. The other errors were drawing slips.

## 3 Fix

The start-up devices are 0.5 µm wide in the schematic and the layout, which leaves their function unchanged, the pmos's source pad is lengthened on metal2, the tab reaches into the stack, and the TopMetal1 straps run 1 µm past the via stacks. DRC then reports no violation.
