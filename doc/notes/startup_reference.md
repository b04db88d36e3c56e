# Start-up settling judged against a drifting reference

## Failure

The start-up bench judged settling against a separate reference run, enabled
from the start, kicked and read over its last 3 ns at 6 ns. In the run
`signoff sim signoff/lo24.toml startup --corner tt` of 2026-12-20 on the
schematic netlists, that reference moved by 0.12% (band 0) and 0.13% (band 1)
between its 1 to 3 ns and 3 to 6 ns windows at vtune 1.25 V. It read 0.036%
and 0.039% above the last 3 ns of the 42 ns wake-up run at the same point, so
the settle figures of 10.58 and 11.40 ns were taken on a slow tail and against
a frequency that the LO never reaches. An offset of 0.1% would make a wake-up
that has settled read as one that never settles.

The same run printed `seed_plus_mv = -0.864` for the run named +1 mV, because
the seed sources pulled tank_p down.

## Cause

The reference had run for about one thermal time constant of the HBTs (rth
cth near 5 ns in the start-up budget), and its frequency was still moving when
it was read. The wake-up run
itself is flat at its end. Its divided frequency over 39 to 42 ns differs from
that over 29 to 32 ns by at most 0.0015% at any corner in the corner run of
the new deck (extracted divider stages, 2026-12-20).

## Fix

The settled frequency and the full swing are now taken from the last 3 ns of
the 42 ns wake-up run, so the reference has run exactly as long as the run it
judges. The separate reference run is removed. A reference taken from the run
itself could hide a run that still drifts or one that woke into a wrong state,
so the end of the run counts as settled only if both conditions below hold.
Otherwise settle_ns is printed as nan and the row fails.

| Printed figure | Condition |
|---|---|
| settled_drift_pct | divided frequency over the last 3 ns within 0.01% of the same window 10 ns earlier |
| settled_ratio | every divided cycle of the last 3 ns spans four VCO cycles |

The window of 0.1% over 8 divided cycles and the 90% swing are unchanged. The
seed sources are reversed, so the +1 mV run now starts with tank_p high
(`seed_plus_mv = 0.864` in band 0). Section 2 of the note on the CPU time of
the start-up bench lists the settle figures before and after at tt.
