# Buffer bench judged before div1 had settled

## Failure

The first version of benches/lo24_buffer_stage.spice ran 2 ns and judged the
follower current from 1 ns on. At slow_cold, iref 110 uA and 0.37 V a side
it read 0.43 mA, and the smallest current of each cycle was still rising by
about 0.1 mA per nanosecond at the end of the run (`signoff sim` on a scratch
copy of signoff/lo24_buffer.toml with the extracted lo24_div1, 2026-12-20,
extracted buffer).

## Cause

The same deck run for 6 ns in ngspice showed the clock bases of div1 falling
from 1.62 to 1.554 V and its replica line vrep1 from 1.637 to 1.604 V over
the first 3 to 4 ns, as clock rectification in the stage settles. The
follower's smallest current rose in step, from 0.27 to 0.59 mA, and then
held.

## Fix

The bench runs 4 ns and benches/lo24_buffer_post.py judges the last 1.5 ns.
In that window the same corner reads 0.543 mA, within 0.05 mA of the settled
value.
