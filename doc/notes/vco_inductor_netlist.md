# Inductor model in the VCO netlist

## Failure

With the inductor subcircuit only in the [spice] include of the sign-off
configuration, `signoff sim` refused the tune bench: the schematic of
lo24_vco has no .subckt lo24_ind, which lo24_vco uses.

## Cause

The sign-off checks each cell's schematic netlist for the subcircuits that it
instantiates, and a file named only in [spice] include does not count.

## Fix

lo24_vco.sch holds a code block with `.include ../../spice/lo24_ind.spice`,
which resolves from build/xschem, so the cell netlist carries its inductor
model. spice/lo24_ind.spice stays the one definition. ngspice then notes that
the second copy from [spice] include is ignored, which is harmless.
