# VCO tail headroom

## Failure

At slow_cold (2.25 V, -20 C) the VCO tail QT sat with its base-collector
junction forward-biased by 0.15 to 0.2 V in steady state. The tune bench,
which now prints the tail's mean and smallest Vcb over the last nanosecond,
read a mean of -0.18 V at nominal iref and -0.35 V with iref 10% high, with
50 Ohm core emitter resistors in place (trial runs of 2026-12-20, schematic).

## Cause

The core emitters, and with them the tail collector, sat one Vbe below the
core bases, which a divider held at 0.88 vcc. The tail base sat on vbn, one
Vbe plus the 0.35 V of the vbn degeneration above ground. At 2.25 V and
-20 C two Vbe are 1.86 V, so vbn's 0.38 V (wcs) left no room at any core
base level below the rail.

## First fix and its failure

A line of its own for the tail (vbt, a 0.5 mA diode master in lo24_bias with
0.1 V and then 0.06 V of degeneration) brought the mean Vcb at slow_cold to
+0.02 V. The stress bench then read 1.57 V DC collector-emitter on QT and QB
at fast_hot, 2.75 V and 85 C (`signoff sim signoff/lo24.toml stress`,
2026-12-20), over the 1.5 V limit. With the core bases a fixed share of vcc,
the tail collector moves 0.44 V with the supply and 0.3 V with two Vbe from
-20 to 85 C, and no degeneration keeps the tail both unsaturated at 2.25 V,
-20 C and under 1.5 V at 2.75 V, 85 C.

## Fix

The core base divider now ends on two diode-connected npn13G2 instead of the
enable switch alone, so vb = 2 Vbe + 0.58 (vcc - 2 Vbe). The diodes cancel the
Vbe drift of the core and the tail base, and the divider passes 58% of the
supply swing to the core emitters, so core and tail share it. The tail keeps
vbt with 0.06 V of degeneration, and the band-0 step QB moved to vbt as well.
In power-down vbt is tied to vbn, so the tied tail emitters sit where the
other mirrors' do.

Tune runs of 2026-12-20 (schematic VCO, extracted div1) at iref 90 and
110 uA give a mean tail Vcb of at least +0.05 V at every locked corner and at
the crossed corners of crossed_corners.md. The stress bench gives 1.40 V on
QT at fast_hot, 2.75 V, band 1, vtune 0.5 V. The core's largest
instantaneous forward Vbc is 0.36 V at the locked corners with iref 10% high
(fast_hot, -20 C) and 0.52 V at the crossed fast-cold corner.

## Power-down level of vbt

vbt is tied to vbn in power-down through a transmission gate (MBT, MBTP).
With 3 pF on vbt, that tie pulled 0.9 pC out of vbn when enable fell, and
at slow_cold vbn after 200 ns of sleep still sat 14.6 mV from its level after
a long sleep, against the 10 mV of the own row wake_bias_shift (CI run of
2026-12-20). CVBT is now 0.6 pF, and the wake bench at slow_cold gives
3.9 mV (`signoff sim signoff/lo24.toml wake --corner slow_cold`,
2026-12-20).
