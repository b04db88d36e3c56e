# One latch cell per divider stage

## Failure

The plan has one latch cell, lo24_latch, for both divider stages. Stage 1
runs 3 mA tails and stage 2 runs 1.5 mA tails, so the load, tail and sink
resistors differ between them.

## Cause

The installed xschem writes the top cell of a netlist as a plain
subcircuit and drops the parameters of its symbol template, so one schematic
cannot carry per-instance resistor values into the SPICE that the sign-off
simulates.

## Fix

The latch exists twice, as lo24_latch1 for stage 1 and lo24_latch2 for
stage 2, with the same topology and devices and their own resistor values.
