# Power budget at the typical corner

## 1 Target

The project holds the LO at 92 mW or less at tt over both bands and the
whole tuning range, with the rated loads on every port (power_tuning). The
specification's power row allows 95 mW. The power figures below come from
the chain bench at tt with the buffer simulated from its schematic and both
divider stages and the drivers from their merged extraction (2026-12-20).

## 2 Attempts

The table lists the attempts at the target at band 0 and vtune 2.0 V, the
highest-power point of the range.

| Attempt | Change | Power (mW) | Result |
|---|---|---|---|
| 1 | buffer pin sink 4.4 mA, one-emitter div1 follower (buffer_two_pairs.md) | 91.222 | target met, but the drawn buffer's own follower row fails |
| 2 | buffer pin sink 4.8 mA, two-emitter div1 follower (buffer_two_pairs.md) | 93.345 | 1.3 mW over the target in band 0 |
| 3 | attempt 2 with the four div1 follower sinks at 1.80 kOhm in place of 1.31 kOhm | 90.950 | target met at every tuning point |

The buffer's pin sink cannot return to 4.4 mA, because its own row at
slow_cold and iref 90 uA needs the 4.8 mA. The saving therefore comes from
div1. Its followers drive only the clock input of div2 (the slave) or a
dummy of that input (the master), so 1 mA each was more than the load
needs. Lengthening the rppd sinks from 4.8 to 6.7 um lowers each follower
from about 1 mA to about 0.76 mA at tt, and the supply current falls by
0.96 mA. Master and slave keep the same sinks.

## 3 Power over the tuning range

The six tuning points of the chain bench at tt read as below with attempt 3.

| Band | vtune 0.5 V (mW) | vtune 1.25 V (mW) | vtune 2.0 V (mW) |
|---|---|---|---|
| 0 | 89.285 | 89.895 | 90.950 |
| 1 | 87.814 | 88.438 | 89.498 |

Attempt 2 read 91.671 to 93.345 mW in band 0 and 90.210 to 91.890 mW in
band 1, so the sinks save 2.39 mW at every point. The margin to the target
is 1.05 mW at band 0 and vtune 2.0 V.

## 4 Checks of attempt 3

The runs below were made on the drawn div1 with its new sinks (2026-12-20).
The whole-LO benches simulate the buffer, bias, VCO and control from their
schematics and the divider stages and drivers from their merged extraction.

| Run | Corner and point | Result |
|---|---|---|
| signoff run signoff/lo24_div1.toml | tt, slow_cold, fast_hot | DRC, LVS and both rows pass, div1_swing 598.6 mV against 611.3 mV with the 1.31 kOhm sinks (extracted) |
| chain | slow_cold, band 0, vtune 0.5 and 2.0 V | divides by 4, 561.2 and 561.7 mV |
| chain | fast_hot, band 0, vtune 0.5 and 2.0 V | divides by 4, 497.6 and 498.6 mV |
| chain | tt, six tuning points | divides by 4, 529.9 to 530.9 mV, I/Q error 0.26 to 0.67 deg |
| mc_divider, 30 samples | slow_cold | divider_yield 1, swing 565.3 to 621.6 mV |
| stress | fast_hot, 2.75 V, band 0 and 1, vtune 2.0 V | hbt_vce 1.452 V on the buffer's div1 sink, lv_oxide 0.985 V |

The div1 run did not end SIGNOFF PASS. Its planted fault tail_resistor
builds with make layout, which now extracts every drawn cell, and signoff
extract refuses the short tail resistor at LVS, so the fault's build fails
before the run can see it caught. The same happens with the 1.31 kOhm sinks.

## 5 Quadrature over mismatch

The same mc_divider run reads a signed I/Q error of -6.06 to 6.34 degrees
as mean and three standard deviations (standard deviation 2.07 degrees),
against the 3 degrees of iq_phase_mismatch. One sample reads 8.18 degrees
and the next largest 3.31 degrees. A copy of the tree with the 1.31 kOhm
sinks drew the same samples and read -6.08 to 6.40 degrees with 8.32
degrees on the same sample, and no sample moved by more than 0.16 degrees
(schematic bias, extracted divider stages and drivers, 2026-12-20). The
row therefore misses independently of the follower sinks.
