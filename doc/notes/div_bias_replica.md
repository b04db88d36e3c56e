# Divider replica current

## Failure

At the crossed corner of slow MOS and HBTs with fast passives (ss, res and cap
bcs, hbt wcs, 2.25 V, 85 C) the extracted div1 stage swung 300 mV peak to
peak differential at 26 GHz, under its own 400 mV floor, and div2 swung
386 mV (div1 and div2 stage benches, 2026-12-20). An operating point at
16 GHz read a replica current of 130 uA where 150 uA was fed, and 75 mV
across the stage's bias pass switch.

## Cause

The replica of each stage also supplies the base current of both clock
pairs. With HBT beta near 270 that is about 20 uA for div1, 13% of its
150 uA, so the replica Vbe and its resistor drop fell and took the tail
voltage with them. The 10 um sg13_hv_pmos pass switch carries the same base
current with only about 1.25 V of gate drive at 2.25 V, and its drop adds to
the loss.

## Fix

Each replica now carries three times its current, 450 uA for div1 (18 PMOS
units) and 225 uA for div2 (9 units), so the base current is under 5% even at
low beta. The replica resistors are 1.48 kOhm and 2.87 kOhm, which give the
same vrep at tt as the old 24 times R_T at 150 and 75 uA with the Vbe of the
denser replica taken off. The pass switch is 40 um in four fingers
(layout_bias_switch.md).

The PMOS gate line pg then carries 71 units instead of 33, and in power-down
it is held at vcc. The kick capacitor that steps pg on enable was scaled
with it from 0.1 to 0.22 pF. Without that, vrep2 was still 60 mV low 5 to
8 ns after enable, and the stress bench's enabled average put 1.47 V on the
div2 clock pair at fast_hot.
