# Power-down operating point

## Failure

Every bench that starts with enable low (stress, startup, powerdown) first
solves the power-down operating point of the whole LO. It failed with
"timestep too small" in the stress run at slow_cold (2.75 V, -20 C), at
fast_hot once the tail and sink emitters were tied to vbn, in the start-up run
at tt with vtune 1.25 V, and later at tt with vtune 0.5 V and in the stress
run at tt, 2.75 V, band 1. gmin stepping and source stepping both failed,
ngspice named the vg diode of lo24_bias, and the iref node went to nan. One
enabled chain run at fast_hot failed the same way.

## Cause

With enable low the tails, sinks and feeds are open, and a number of nodes
are held only by junction currents of femtoamperes to picoamperes, most of
all the buffer follower emitters and what is AC-coupled to them at -20 C. A
plain operating point of the control, bias, VCO, buffer and div1 cells fails
the same way, and it converges with the buffer removed. A 100 kOhm resistor
from each follower base to its emitter, or self-heating switched off in the
followers, did not help.

Every failure named the same device, QG, the always-on 100 uA diode that sets
vg, whose self-heating node went to NaN during the iteration. Its neighbour
Q1 made the iref node hard to solve as well. After the power-down stress fix
(bias_powerdown_vce.md) Q1 had both its collector and its emitter open while
its base sat on iref, so two nodes hung on the iref node through junctions
alone.

The bench reference was an ideal current source. It forces 100 uA into the
iref node whatever the junctions below it do in a trial iteration, and the
first CI run with the fixes below still failed every operating point at
fast_hot, enabled or not, on QG.

## Fix

Every bench feeds iref through a current source with 10 MOhm of output
resistance, as a real reference has. In lo24_bias every emitter that its
switch leaves open in power-down is tied to its own base by an sg13_hv_nmos on
enb: Q1's emitter (MET) and collector (MCT) to iref, and QM's emitter (MEM)
to vbn. The cell then has no node that junction leakage alone defines, and
the enabled operating point does not move, since the ties are off with their
gates at 0 V. QG runs with self-heating off (selft=0 on the instance), which
changes nothing at 100 uA. The simulator option rshunt=1e12, in the [spice]
options of the configuration, puts 1 TOhm from every node to ground, about
3 pA a node at 2.75 V.

With these, the operating points of every start-up, stress and chain point of
the sign-off (66 in all, enabled and in power-down, each as a 20 ps run in a
scratch sweep) converge. Without the two emitter ties one stress point at tt
still failed, and a larger shunt (1 GOhm) traded convergence for 1.3 uA of
false power-down current. On the circuit side, vsd is also held at 0 V in
power-down (vco_vsd_powerdown.md), so the varactor bias no longer floats.
