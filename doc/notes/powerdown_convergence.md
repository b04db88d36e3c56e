# Power-down operating point

## Failure

The start-up bench begins in power-down. Its operating point failed with
"timestep too small" at tt for vtune 1.25 V, and, once vsd was held low in
power-down, at vtune 0.5 V. gmin stepping and source stepping both failed,
and the iref node went to nan.

## Cause

With enable low the tails, sinks and feeds are open, and a number of nodes
are defined only by junction leakage of picoamperes. The Newton iteration
finds no unique solution for them. A shunt of 1 TOhm on every node was not
enough.

## Fix

The simulator option rshunt=1e10 puts 10 GOhm from every node to ground in
every run. The runs with enable high do not move, and the power-down current
reads at most a few tens of nA high. On the circuit side, vsd is now held at
0 V in power-down (see vco_vsd_powerdown.md), so the varactor bias no longer
floats.
