# Varactor bias after enable

## Failure

In the first whole-LO start-up runs at tt, band 1, vtune 0.5 V, the divided
frequency took 20.5 ns to come within 0.1% of its separately settled value,
and 21.6 ns at band 0. At 2.0 V it took 1.4 ns. Probing showed vsd resting at
0.52 V in power-down and decaying towards 0 V for more than 20 ns after enable,
while the varactor gates moved by 25 to 35 mV and recovered slowly.

## Cause

With enable low the follower's sink was open, so vsd floated up to about
vtune - Vth. After enable the follower is cut off while vsd is above its
target, and vsd can only fall through the 11 kOhm sink into about 1 pF. The
gate nodes recovered through 10 kOhm of R_G into more than 1 pF.

## Fix

An sg13_hv_pmos switch on enb opens the follower drain in power-down, and an
sg13_hv_nmos on enb holds vsd at 0 V. After enable the follower charges vsd
from below, which is fast. R_G is now 2 kOhm, so the gate nodes settle in
about 2 ns. The R_G loading of the tank is small because the 800 fF coupling
capacitor sits between it and the tank. The same run at vtune 1.25 V, which
failed to find its operating point before, now settles in 10.6 ns.

## Later change

The hold of vsd at 0 V inverted the whole channel of the follower in
power-down, and each wake returned that charge to vtune. The hold-down and
the drain switch were replaced by a keeper (vco_vtune_charge.md). The sink
is now 1.2 kOhm instead of 11 kOhm, so vsd falls from its power-down level to
its running level about 1.2 ns after enable.
