# Driver layout: stray cut and doubled Via1

## Failure

The first DRC of lo24_driver in the kit's KLayout deck gave three findings
(`signoff run signoff/lo24_driver.toml --only drc,lvs --out
build/run/driver/lvs -j 2`, 2026-12-20). LVS matched in the same run.

1. M3.c1 and M3.d at (-11.585, 4.7), the source strip of MB.
2. V1.b (0.22 um Via1 space) four times at the lower pads of RB_P and RB_N
   (x = 15.2 and -15.2, y = -8.99).

## Cause

The single-finger switch procedure cut a Via2 on both strips, but the source
of MB rises to the ground rail on Metal2, so its cut had no Metal3 around it.
At the bias resistors a Metal1 to Metal2 via was stacked on the resistor pad,
whose own Via1 cuts lie underneath.

## Fix

The switch procedure takes the list of strips that get a cut, and MB cuts
only its drain. The extra via at RB_P and RB_N was removed, since the base
line on Metal1 already overlaps the Metal1 of the resistor end. The next run
with the same command gave no DRC error and an LVS match.
