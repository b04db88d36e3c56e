# Follower collector shorted to its emitter

## Failure

LVS of the first complete lo24_div1 layout reported "the ports vcc and out_p
are shorted; the ports vcc and out_n are shorted" (signoff run --only
drc,lvs on a scratch configuration equal to signoff/lo24_div1.toml,
2026-12-20). The master's mout_p and mout_n, and the sink resistor ends, had
merged into vcc as well.

## Cause

The drawing procedures extend every wire by half its width past both end
points. The 0.6 um Metal1 wire from the follower's collector bar to the vcc
band started 1.0 um above the emitter centre, so its extended end came down
to 0.7 um and touched the emitter Metal1 of the npn13G2 cell, which reaches
0.785 um above the emitter centre.

## Fix

The collector wire starts 1.3 um above the emitter centre, so its end lies
on the collector bar (1.02 to 1.26 um). LVS has matched on both stages since.
