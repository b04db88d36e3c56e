# Power-down operating point at slow_cold

## Failure

The stress run of the whole LO at slow_cold (2.75 V, -20 C, band 0,
vtune 0.5 V) stopped before its first time point: the operating point with
enable low did not converge, and ngspice reported trouble in the vg diode of
lo24_bias. A plain operating point of the control, bias, VCO, buffer and div1
cells failed the same way. Once the tail and sink emitters were tied
to vbn for power-down, the operating point at fast_hot failed as well.

## Cause

With enable low the buffer followers carry no current, and at -20 C their
junction currents are in the femtoampere range, so the follower emitters and
everything AC-coupled to them are held by almost nothing. The run converges
with the buffer's devices removed, and it still fails with a 100 kOhm resistor
from each follower base to its emitter, or with self-heating of the followers
switched off.

## Fix

With `.options rshunt=1e12` (1 TOhm from every node to ground, about 3 pA a
node at 2.75 V) the stress runs at slow_cold and at fast_hot converge and
complete in about 45 s each. The option belongs to every bench that starts
with enable low (stress, powerdown, startup), or to the [spice] options of the
configuration, and is not yet set there.
