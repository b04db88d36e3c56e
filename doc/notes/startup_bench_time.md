# CPU time of the start-up bench

## 1 Failure

The start-up rows (startup and startup_mid) took 63% of the CPU time of a
whole sign-off run. Each of their 18 runs simulated 60 ns of the whole LO
with Gear integration at a 1 ps step: a 6 ns reference, the 42 ns wake-up
with +1 mV and a 12 ns wake-up with -1 mV. At tt one run took 162 to 179 CPU
seconds. CI must stay within 30 minutes once the divider stages are
extracted and further benches are added.

## 2 Fix and measured effect

Three changes shorten a run without touching the row.

1. The separate reference run is gone, because the wake-up run now serves as
   its own reference (see the note on start-up settling judged against a
   drifting reference).
2. The -1 mV run only has to show its phase. It stops at 9 ns and its phase is
   read at 8 ns. In `signoff sim signoff/lo24.toml startup --corner
   tt,slow_cold,fast_hot` of 2026-12-20 (extracted divider stages, the rest
   schematic), the slowest tank (slow_cold, band 0, vtune 0.5 V) reaches half
   its settled swing at 5.95 ns. The script prints
   `phases_opposite = 0` if either tank has not reached half its settled swing
   by 8 ns.
3. The integration is the trapezoidal rule held at a 1.5 ps step, and only
   the six vectors that the script reads are saved.

The wake-up run keeps its fixed length of 42 ns, which covers the 40 ns
limit and the eight divided cycles after it. The 0.1% window, the eight
cycles and the 90% swing are unchanged.

The step was chosen by running the new deck at 0.5, 1 and 1.5 ps with the
trapezoidal rule, and the old Gear setting at 1 ps, at tt on the schematic
netlists of 2026-12-20. The settle times are listed below (the 1.25 V point
used the seed of the opposite sign).

| Point | trap 0.5 ps | trap 1 ps | trap 1.5 ps | Gear 1 ps |
|---|---|---|---|---|
| band 1, vtune 1.25 V | 9.512 ns | 9.525 ns | 9.588 ns | 9.580 ns |
| band 1, vtune 2.0 V | 3.825 ns | 3.986 ns | 3.840 ns | 3.834 ns |
| band 0, vtune 2.0 V | 3.581 ns | 3.421 ns | 3.428 ns | 3.459 ns |

Every step lands within one divided cycle (0.16 to 0.17 ns) of the 0.5 ps run,
and the settle time moves in steps of that size. At 1.5 ps the divided
frequency over 3 ns windows reads 0.35 to 0.41% below the 0.5 ps run. From
3 ns to the end of the run this offset spreads over at most 0.018%, and over
at most 0.003% from 6 ns on. Gear at 1 ps read 0.70 to 0.77% low, with a
spread of at most 0.013%.

The table below compares the old and the new deck at tt on the same netlists
(schematic, 2026-12-20). The old deck is the one that `signoff sim` wrote, and
the new deck is the same file with the bench lines replaced, both run by
ngspice on one core. CPU seconds are the "Total analysis time" that
`rusage time` prints after each analysis, summed over the run. The machine was
shared, so CPU seconds vary by up to 30% with load, while the Newton iteration
counts do not.

| Point | CPU before | CPU after | Iterations before | Iterations after | settle_ns before | settle_ns after |
|---|---|---|---|---|---|---|
| band 0, vtune 0.5 V | 172 s | 95 s | 236,205 | 147,479 | 1.694 | 1.803 |
| band 0, vtune 2.0 V | 169 s | 101 s | 250,950 | 153,006 | 3.293 | 3.428 |
| band 1, vtune 0.5 V | 170 s | 77 s | 234,211 | 147,677 | 1.705 | 1.764 |
| band 1, vtune 2.0 V | 162 s | 83 s | 257,649 | 154,110 | 3.677 | 3.840 |
| band 0, vtune 1.25 V | 179 s | 96 s | 246,710 | 151,556 | 10.579 | 8.836 |
| band 1, vtune 1.25 V | 174 s | 97 s | 254,356 | 152,512 | 11.397 | 9.443 |

The six runs took 1,025 CPU seconds before and 549 after (46% less), with
39% fewer Newton iterations. The earlier settle times at vtune 1.25 V come
from the reference (the old one read about 0.04% high). The changes of 0.06
to 0.16 ns at the range ends are about one divided cycle, and come partly
from the reference and partly from the step.

## 3 Corners with the extracted stages

The new deck was also run at every corner with
`signoff sim signoff/lo24.toml startup --corner tt,slow_cold,fast_hot` on
2026-12-20, with both divider stages extracted and the other blocks
schematic. Every run converged with the trapezoidal rule. A run took 118 to
189 CPU seconds (118 to 152 at tt, 170 to 189 at slow_cold), 2,880 CPU seconds
for the 18 runs, on a shared machine. The old deck was not run on these
netlists. The worst settle_ns was 5.888 ns for startup and 5.71 ns for
startup_mid, both at slow_cold in band 0, and settled_drift_pct stayed within
0.0015%.

At 7 of the 18 points the two seeds came out only 127 to 148 degrees apart, so
the run printed `phases_opposite = 0`. The step is not the cause: at
slow_cold, band 1, vtune 0.5 V the phases were 136 degrees apart at 1.5 ps,
132 degrees with the trapezoidal rule at 0.5 ps and 143 degrees with Gear at
1 ps. In a run of that point with no seed, the enable transient alone put
0.23 mV on the tank at 1.5 ns, while the seeded runs had rung down from
0.82 mV to 0.02 mV by 1.0 ns, before the oscillation grows. The seed therefore
no longer sets the phase on its own in this netlist.

## 4 Step of 2 ps

With the quadrature driver and its PLL input added, a whole sign-off run took
2191 s on a shared machine, over the 30 minutes that CI may take, and the
start-up bench was 39% of its simulation time. The step was raised from 1.5
to 2 ps. The same decks of commit 4f7c31e (extracted divider stages, the rest
schematic) were run at both steps on one core each, on 2026-12-20.

| Point | settle_ns at 1.5 ps | settle_ns at 2 ps | CPU at 2 ps |
|---|---|---|---|
| tt, band 0, vtune 0.5 V | 4.627 | 4.683 | 192 s |
| slow_cold, band 1, vtune 2.0 V | 6.536 | 6.676 | 241 s |

Both moves are within one divided cycle (0.16 to 0.18 ns), and the settled
drift stayed at 0.001%. A 12 ns piece of the tt deck took 54 s at 1.5 ps, so
the whole run at 1.5 ps takes about 230 s against 192 s at 2 ps. The angle
between the phases of the two seeds moved from 165.5 to 169.8 degrees at the
tt point and from 128.9 to 122.2 degrees at the slow_cold point.
