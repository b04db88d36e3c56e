# Switch gate bar off the gate pads

## Failure

The first DRC of lo24_div1 flagged M2.d (0.144 um2 area) on every gate pad
of the sg13_hv_nmos switches and V2.c1 on every drain cut, and LVS found
en without any switch gate and 24 separate switch fingers (signoff run
--only drc,lvs on a scratch configuration equal to signoff/lo24_div1.toml,
2026-12-20).

## Cause

The switch procedure placed its bars from assumed positions of the
generator's Metal2. The generated cell puts the source and drain strips from
w/2 - 0.125 um below to w/2 + 0.065 um above the centre and the gate pads
from w/2 + 0.27 um to w/2 - 0.02 um below it. The gate bar sat 0.3 um under
the pads without touching them, and the drain cuts sat above the strip ends.

## Fix

The positions were read from a generated cell and written into the
procedure. The gate bar runs from w/2 + 0.5 um to w/2 + 0.085 um below the
centre, 0.21 um from the strip ends, and the drain cuts sit 0.25 um below
the strip tops.
