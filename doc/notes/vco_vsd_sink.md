# Resistor sink on the varactor level shifter

## Failure

The plan drives the varactor sources and drains (vsd) from an sg13_hv_nmos
follower on vtune whose sink is an npn13G2 mirror from vbn. In a run at tt,
2.5 V and 27 C with vtune at 0.5 V and the bench stand-in for vbn, vsd stayed
at 0.22 V, the mirror transistor saturated, and its base current pulled vbn
down from 1.19 V to 1.15 V, which shifts every mirror in the LO.

## Cause

The follower must pull vsd to about 0 V at the low end of vtune, because the
varactor gate capacitance (gate at vg = 0.8 V) steps between vsd = 0.3 V and
0.6 V and reaches its full value only below about 0.1 V. A mirror from vbn has
its emitter at the 0.35 to 0.4 V degeneration level, so its collector cannot
follow vsd below that without saturating.

## Fix

The sink is an 11 kOhm rppd (RS) in series with an sg13_hv_nmos switch on en
(MS). vsd now reaches 3 mV at vtune 0.5 V and 0.92 V at vtune 2.0 V, where the
follower carries 80 uA. The sink current falls with vtune, which only matters
at the low end, where the varactors sit on the flat part of their curve. In
power-down the switch opens and vsd floats to about vtune - Vth, as the plan
expects.
