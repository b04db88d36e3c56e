# Benches simulated twice

## Failure

The first chain run took 52 s for a 6 ns transient that needs 26 s, and the
power measure printed a value and then `failed`.

## Cause

In batch mode ngspice executes the .control block first and then the .tran
card of the netlist. A deck with both a .tran card and `run` in its control
block therefore simulates twice, and the second evaluation of a measure that
reads another measure fails.

## Fix

Every bench that writes waveforms starts its analysis with a `tran` command
in the control block and has no .tran card. The chain power is a single
measure over an expression of the supply current.
