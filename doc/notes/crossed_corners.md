# Crossed corners

## 1 Corners

The locked corners pair slow devices with cold and the bottom of the supply,
and fast devices with hot and the top. Each block's shortest bench was also
run once, outside CI, at the crossings that the ranges allow, all at 2.25 V.
The corners were defined in scratch configurations beside the project's own.

| Corner | MOS | res, cap | hbt | Temp (C) |
|---|---|---|---|---|
| slow_hot | ss | wcs | wcs | 85 |
| fast_cold | ff | bcs | bcs | -20 |
| pw_cold, pw_hot | ff | wcs | bcs | -20, 85 |
| pb_cold, pb_hot | ss | bcs | wcs | -20, 85 |

The tune bench runs both temperatures at every corner by its rows, so for it
slow_hot repeats slow_cold at 2.25 V, and pw and pb give one run each.

## 2 Results

The figures below come from `signoff sim` of tune, div1, div2 and chain on
2026-12-20, with the final circuit: VCO, buffer, bias, control and driver as
schematics, and both divider stages extracted. Tune ran at iref 100 uA, chain
at vtune 1.25 V in both bands.

| Corner | f_low (GHz) | f_high (GHz) | overlap (MHz) | tail Vcb (V) | div1 swing (mV) | div2 swing (mV) | PLL input (mV) |
|---|---|---|---|---|---|---|---|
| slow_hot | 22.396 | 24.985 | 139 | 0.074 | 517 | 497 | 675 |
| fast_cold | 23.386 | 25.565 | 358 | 0.201 | 647 | 559 | 672 |
| pw_cold | 22.116 | 24.677 | 172 | 0.153 | 729 | 653 | 778 |
| pw_hot | | | | | 658 | 588 | 750 |
| pb_cold | 23.635 | 25.844 | 334 | 0.125 | 540 | 498 | 635 |
| pb_hot | | | | | 402 | 408 | 554 |

The coverage columns give the worst over both temperatures. The lowest
frequency reached is at most 23.635 GHz (pb, 85 C), 265 MHz under the
specification's 23.90 GHz, and the highest at least 24.677 GHz (pw, -20 C),
327 MHz over 24.35 GHz. Every chain run divides by exactly four. In tune
runs with iref 90 and 110 uA at these corners, the smallest buffer follower
current is 0.78 mA (pw_cold, -20 C, 110 uA) and the smallest mean tail Vcb
0.108 V (pb_cold, -20 C, 110 uA). The core's largest instantaneous forward
Vbc is 0.52 V at fast_cold, -20 C, with iref 110 uA.

## 3 What failed

Before the repairs, the stage benches at pb_hot gave 300 mV (div1) and no
transient at all (div2), and div1 at slow_hot gave 450 mV. The cause and fix
are in div_bias_replica.md, layout_bias_switch.md and the note on the stage
bench start below. The VCO ranges were also centred against these corners:
the pb and pw crossings move the tank 3 to 4% either way, more than the
locked corners, because the MOS fixed capacitance no longer offsets the MIM
spread there.

The stage benches set their slave with an .ic at first. At ss and 85 C,
2.25 V, that left no operating point ("Transient op failed, timestep too
small") while the same deck without the .ic converged. The benches now pull
one slave collector for 20 ps instead.

The margins at pb_hot are thin: div1 clears its 400 mV floor by 2 mV and div2
by 8 mV. The crossed corners are not rows of the stage configurations, so
sign-off does not guard them.
