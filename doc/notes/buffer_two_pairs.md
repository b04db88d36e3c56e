# Buffer with a pin pair and a div1 pair

## Failure

With the rated LO input of benches/lo_input.spice on vco_p and vco_n, the
landed buffer of one follower pair and 5 mA sinks fell to -0.004 mA of
follower current at slow_cold, -20 C and iref 110 uA (tune bench, schematic,
2026-12-20), against the 0.3 mA of buffer_current.

## Attempts

The attempts below were run on a scratch copy of the tune deck with the
buffer split into a pin pair and a div1 pair, one range end each (schematic,
2026-12-20). Unless stated, the point is slow_cold, -20 C, iref 110 uA,
band 0 and vtune 2.0 V, and the sinks have one emitter per 0.5 mA vbn unit.
The table gives the smallest follower current of each pair, and the final
sizes follow in the fixes below.

| Attempt | Pin pair (mA) | div1 pair (mA) | Result |
|---|---|---|---|
| plain sinks, pin 4 mA, div1 3 mA | 0.091 | -0.135 | both short |
| plain sinks, pin 4.5 mA, div1 3 mA | 0.275 | -0.148 | both short, 16 mA of buffer |
| sink bases driven by 50 fF from the opposite output | -0.256 | -0.307 | worse |
| the same with 300 fF across RE | -0.372 | -0.383 | worse |
| ideal current sinks, pin 4.4 mA | 0.957 | | upper bound |
| one-emitter pin follower, div1 through 150 Ohm | 1.165 | 0.466 | tank 23.13 GHz and 0.33 V |
| two-emitter pin follower 4.5 mA, div1 2 mA through 200 Ohm | 0.505 | 0.262 | see next row |
| the same at fast_hot, 85 C, band 1 | 0.273 | 0.547 | pin pair short |
| pin sink of three emitters, RE trimmed, fast_hot | 0.412 | 0.572 | met at 4.67 mA |

A sink current that follows the opposite output is in phase with that
voltage, but the follower needs help on its falling slope, a quarter cycle
away, so the cross drive only deepens the dip. The ideal sinks show that the
sink's own collector charge, taken from the output through RC, costs about
0.9 mA at 4.4 mA. A denser sink has less of it, and three emitters at 1.5 mA
gained about 0.36 mA at the same current. The one-emitter pin follower loads
the tank with its base resistance: the tank fell 400 MHz and lost a tenth of
its amplitude. A series resistor between the div1 follower and div1 lowers
the current that div1's input draws, and with it the swing at the clock
input.

## Second failure

The sizes above, 4.5 mA for the pin sink and 2 mA for the div1 sink behind
203 Ohm, met buffer_current in the tune bench, but the drawn buffer did not
meet its own follower row. With 0.37 V a side on the bases at iref 90 uA,
benches/lo24_buffer_stage.spice read 0.110 mA on the pin pair and 0.289 mA
on the div1 pair at slow_cold, and 0.156 and 0.301 mA at tt (extracted
layout, 2026-12-20). The schematic read 0.179 and 0.380 mA at slow_cold.

## Cause

That row holds the largest tank amplitude of slow_cold while iref, and with
it every sink, is 10% low. At slow_cold and iref 90 uA the tank of the tune
bench stays below 0.31 V, so the tune bench never meets this case there. The drawing adds about
0.07 mA of demand on the pin pair and 0.09 mA on the div1 pair.

## Fix

RE of the pin pair was shortened from 1.0 to 0.82 um (60 to 52 Ohm), which
raises the pin sink from about 4.4 to 4.8 mA at tt, and RS was lengthened
from 1.56 to 1.85 um (203 to 229 Ohm). The same stage run read 0.325 mA on
the pin pair and 0.352 mA on the div1 pair (extracted, 2026-12-20).

## Third failure

With the one-emitter div1 follower, the power-down operating point of the
stress bench failed at fast_hot, 2.75 V, at all four band and vtune points
("Transient op failed, timestep too small", 2026-12-20). The same deck with
the landed buffer converged.

## Cause

In power-down each follower emitter is held by junction currents alone
(powerdown_convergence.md), and the buffer now has four such nodes. The
failure followed the one-emitter follower: with self-heating off on it the
operating point still failed, and with two emitters it converged.

## Fix

The div1 follower has two emitters. The power-down operating point then
converges at all twelve stress points (three corners, both bands, vtune 0.5
and 2.0 V, 2.75 V, scratch runs of 20 ps, 2026-12-20). The larger follower
adds emitter capacitance to the falling edge of the div1 pair, and RS was raised
to 2.1 um (256 Ohm) to keep the div1 pair's margin in the stage run.

## Result

The tune bench with the rated loads reads the smallest follower current
below, over its four range ends (schematic with RCD at 105 Ohm,
2026-12-20). The div1 pair sets every figure, and the pin pair reads at
least 0.71 mA.

| Corner | iref 90 uA, -20 C | iref 90 uA, 85 C | iref 110 uA, -20 C | iref 110 uA, 85 C |
|---|---|---|---|---|
| tt | 0.637 | 0.590 | 0.741 | 0.667 |
| slow_cold | 0.679 | 0.593 | 0.724 | 0.652 |
| fast_hot | 0.582 | 0.545 | 0.678 | 0.610 |

The drawn buffer's own run (signoff/lo24_buffer.toml, extracted) reads
0.326 mA on the pin pair and 0.338 mA on the div1 pair at slow_cold with
iref 90 uA, which is its least margin. With RCD at 105 Ohm the stress bench
put 1.476 V of time-averaged Vce on the div1 sink QSD_P at fast_hot and
2.75 V, against 1.5 V. RCD of 121 Ohm (2.4 by 0.85 um) drops 0.23 V and
brings it to 1.449 V, at a cost of 0.005 mA of div1 follower current in the
stage run (schematic, 2026-12-20).

## Power

The six tuning points of the chain bench at tt read as below (schematic
buffer, extracted divider stages, drivers at about 2.1 mA, 2026-12-20).

| Band | vtune 0.5 V (mW) | vtune 1.25 V (mW) | vtune 2.0 V (mW) |
|---|---|---|---|
| 0 | 91.671 | 92.289 | 93.345 |
| 1 | 90.210 | 90.832 | 91.890 |

With the pin sink at 4.4 mA and a one-emitter div1 follower the same bench
read 91.222 mW at band 0 and vtune 2.0 V. The 0.43 mA a side that the drawn
buffer's row at iref 90 uA needs therefore takes the LO 1.3 mW over the
92 mW target in band 0, while it stays 1.6 mW under the power row of 95 mW.
The tune bench alone would allow the smaller pin sink, since the tank there
stays below 0.31 V at slow_cold with iref 90 uA.
