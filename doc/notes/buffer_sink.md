# Buffer sink current and degeneration

## Failure

Three points of the plan for the buffer sink did not hold in simulation.

1. A sink of 3 mA per side left the follower with 0.05 mA of emitter current
   on the falling edge at slow_cold and -20 C, close to cut-off.
2. The plan gives the sink 0.5 V of degeneration.
3. A sink returned straight to the follower emitter sits at 1.56 V DC
   collector-emitter at fast_hot, 2.75 V and 85 C.

## Cause

The follower drives about 45 fF of wire and div1 input per side with a swing
of about 0.6 V pp at 24 to 26 GHz, and the sink's own collector capacitance
adds to it. The degeneration of a mirror from vbn is fixed by the vbn
contract at 0.35 V, and a 0.5 V drop would need a sink Vbe 0.15 V below that
of the master, which is a current density more than 300 times lower. At 85 C
the follower Vbe is only about 0.86 V, so the follower emitter sits at 1.89 V.

## Fix

Each sink is an npn13G2 of seven emitters carrying 3.5 mA, with 92 Ohm of rppd
and an sg13_hv_nmos switch in its emitter (700/7 Ohm in all, per the vbn
contract). A 60 Ohm rppd (RC) between the follower emitter and the sink
collector drops 0.21 V. The smallest follower current is now 0.15 mA at
slow_cold and -20 C and 0.31 mA at tt, and the largest enabled sink Vce at
2.75 V is 1.37 V (fast_hot, 85 C). The buffer draws 7.0 mA at tt.

## Second failure

With the bench reference 10% high the tank amplitude rises with the tail, and
at slow_cold, -20 C the smallest follower current fell to 0.16 mA (tune with
iref 110 uA, 2026-12-20, schematic). In that run the follower current swung
from 0.45 to 8.4 mA over a cycle, so the falling edge alone asks about 4 mA
of about 75 fF at 0.37 V of amplitude. A 4.5 mA sink still left 0.28 mA at
pw_cold (ff devices, wcs passives, bcs HBTs, 2.25 V, -20 C).

## Second fix

Each sink now carries 5 mA from ten vbn units, with RE 64 Ohm and the switch
330 um wide. RC is 42 Ohm, so it still drops 0.21 V and the sink's Vce at
2.75 V and 85 C is unchanged. The tune runs of 2026-12-20 with iref 90 and
110 uA read at least 0.78 mA at every locked and crossed corner of
crossed_corners.md, and the own row buffer_current holds 0.3 mA at every
corner, at both temperatures and both ends of iref. The buffer draws 10 mA.
