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
enough, and 10 GOhm still failed in the stress bench at tt, 2.75 V, band 1.

## Fix

The simulator option rshunt=1e9 puts 1 GOhm from every node to ground in
every run. The runs with enable high do not move, and the power-down current
reads high by the shunt current of the nodes near vcc, a few hundred nA at
most against the 5 uA limit. On the circuit side, vsd is now held at
0 V in power-down (see vco_vsd_powerdown.md), so the varactor bias no longer
floats.
