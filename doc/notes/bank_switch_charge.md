# Band bank during a band change

## Failure

A band change while the LO runs was first simulated with the bandswitch
bench (VCO, buffer and div1 from a settled start, vtune 1.25 V, band moved
at 2 ns and 48 ns run after it). At tt, turning the bank off pulled bank_p
and bank_n to -1.47 V. The switch junctions conducted and MB turned on again
with its source below its gate, the tank amplitude fell from 0.33 to 0.21 V,
and the frequency took 12.7 ns to come within 0.1% of its new value. Turning
the bank on pushed both nodes to +1.22 V.

## Cause

MB is 300 um wide, and a gate edge of 0.4 ns leaves its channel charge on
the bank nodes. They were held only by 21 kOhm (RK_P, RK_N) to ground, so
they followed the gate down until the channel closed, and MB turned on again
once they were a threshold below its gate at 0 V. With the bank off they
rested at 0 V, where the tank swing on the nodes already reaches the
junctions.

## Fix

The bank nodes now sit at a level defined by the bank state. A local
inverter (MKP, MKN) drives bank_dc, the complement of bank, and RK_P and
RK_N (2 kOhm each) tie the nodes to it. With the bank on they sit at 0 V and
MB sees the full supply on its gate. With the bank off they sit at vcc, so
the junctions are reverse-biased by the supply and MB has -vcc from gate to
source. In the on state the junctions are at zero bias, not reversed, because
any positive level there would need a reference that the turn-on charge
disturbs.

MB's gate (bank_g) follows bank_dc through RD and CD (20 kOhm, 0.1 pF) and
three inverters that square the edge, the last one as strong as the band
inverter of lo24_ctrl. When the bank turns off, the nodes rise through RK
with the gate still at vcc, so MB turns off from its source side and its
channel charge leaves through RK. The gate then falls about 4 ns later, and
only its overlap capacitance kicks the nodes. When the bank turns on, the
nodes fall to 0 V first and the gate rises about 2 ns later in one fast
edge. The first inverter of the delay (MSP1, MSN1) has a weak pull-down,
which lengthens the turn-off delay against the turn-on delay.

Two attempts came first. A slow falling edge on the band inverter itself
(MN3 at 1u/1u) with the nodes still on resistors left -0.63 V on the nodes,
since the channel charge still had nowhere to go but the node capacitance.
A local gate driver with a weak pull-down let the rising nodes lift the gate
above vcc through the channel, and MB then stayed on until the weak
pull-down had discharged it.

With bank_dc at vcc the off-state junction capacitance is smaller, so band 1
sits 1.1 to 1.3% higher than before and the band step is larger. With the
varactor sizes of the README's sign-off run, the tune runs (`signoff sim
signoff/lo24.toml tune`, every corner at -20 and 85 C, schematic,
frequencies read from the run waveforms) give a smallest overlap of
412 MHz, at slow_cold and 85 C, where that sign-off run had 669 MHz. The
band 1 amplitude at tt and 85 C is 0.291 V at vtune 0.5 V, as before.

## Results

The figures below come from `signoff sim signoff/lo24.toml bandswitch
--corner tt,slow_cold,fast_hot` on the schematic netlists, with the varactor
and core sizes of the same working tree. Up is band 0 to band 1, down is
band 1 to band 0. The tank runs at 0.27 to 0.33 V per side before and after
a change.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| settling, up (ns) | 4.8 | 5.3 | 4.5 |
| settling, down (ns) | 2.4 | 3.2 | 2.0 |
| lowest bank node (V) | -0.09 | -0.12 | -0.05 |
| highest bank node (V) | 2.65 | 2.40 | 2.91 |
| smallest tank amplitude, up (V) | 0.172 | 0.144 | 0.199 |
| smallest tank amplitude, down (V) | 0.253 | 0.224 | 0.284 |

The lowest node comes from the tank swing on the bank nodes in the short
interval of the turn-on where they sit at 0 V with the gate still low. A DC
sweep of MB alone at fast_hot gives about 1 nA through both junctions at
-0.3 V, 30 nA at -0.4 V and 0.75 uA at -0.5 V.

## Tail step

The smallest amplitude occurred on the turn-off, 39 to 47% below the steady
swing. MTB in the tail section stepped the tail current down with bank,
ahead of the bank itself, so for about 2 ns the tank carried band 0 losses
on band 1 current. With RK at 1 kOhm instead the smallest amplitude at
slow_cold was 0.158 V rather than 0.144 V, which did not justify the extra
loss on the off state. MTB's gate is now on bank_g, and in the CI run of
2026-12-20 the smallest amplitude after a band change is 0.23 V at slow_cold,
0.25 V at tt and 0.28 V at fast_hot.
