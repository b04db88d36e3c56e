# Via endcaps and small landing pads

## Failure

The first DRC of lo24_div1 (signoff run --only drc,lvs on a scratch
configuration equal to signoff/lo24_div1.toml, 2026-12-20) gave these
findings besides the switch and ring ones:

1. M3.c1 at 17 Via2 cuts where a Metal3 wire ended on the cut centre.
2. M3.d and M3.b at the load resistors, where the Via2 cut on the bottom pad
   lay 0.15 um above the end of the q column.
3. M2.d at the 0.4 by 0.3 um landings of the data and hold cuts on Q1 and Q2.

After those were fixed, M4.b flagged a 0.16 um notch between the enable via
pad of each tail switch and the en line just below it.

## Cause

The wires were drawn between cut centres, so nothing was left past the cut
for the 0.05 um endcap enclosure, and two short items were drawn from a
wrong sign or size.

## Fix

Every wire now runs half its width past both end points, the q column starts
at the load resistor's bottom pad, the landings are 0.5 by 0.3 um, and the
enable stub is as wide as its via pad.
