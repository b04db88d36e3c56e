# Bias reference leg over-stressed in power-down

## Failure

The first stress run of the whole LO at fast_hot (2.75 V, 85 C, band 0,
vtune 2.0 V) gave 1.91 V DC collector-emitter on Q1 of lo24_bias with enable
low. The limit is 1.5 V.

## Cause

Q1 copies the iref pin into the PMOS diode P1. Its emitter switch opens in
power-down, so no current flows, but its collector still reaches vcc through
RC and the PMOS diode while its base stays at the always-on iref level and
the emitter floats one junction below it.

## Fix

An sg13_hv_nmos switch (MC, gate en) now sits between RC and the collector.
A second sg13_hv_nmos on enb (MCT) ties the collector to the base in
power-down, so the device is a diode with an open emitter and sees no voltage
from collector to emitter, and its collector node is defined for the
operating point. The enabled operating point is unchanged,
since MC drops a few millivolts at 100 uA.
