# CI time with the drawn buffer, driver and quadrature output

## 1 Failure

Once the buffer and the driver were drawn, signoff/lo24.toml gave both a
layout key, so every whole-LO bench simulated their extraction. CI on a clean
clone of commit 4b37d6c then took 3749 s, with a second worker's runs on the
machine. One start-up run at tt (band 0, vtune 0.5 V) took 359 s of CPU with
the extracted buffer and driver and 166 s with their schematics, run side by
side on 2026-12-20. Magic extracts each finger of the buffer's two 66-finger
sink switches and of the driver's 48-finger tail switch as a device of its
own, so the whole LO gained about 180 sg13_hv transistors, each a full
model evaluation at every time step. The KLU solver (`.options klu`) cut a
12 ns piece of that run by 7% only.

With the schematic buffer and driver and the added quadrature driver, CI on
commit 4f7c31e took 2191 s, again with other runs on the machine. The
start-up bench was 39% of the simulation time.

## 2 Fix

1. The whole-LO benches simulate the schematics of the buffer and the
   driver. Each is signed off on its own extracted layout in
   signoff/lo24_buffer.toml and signoff/lo24_driver.toml, and a chain and
   tune run at tt with both extracted moved the VCO about 40 MHz down and the
   followers' smallest current about 0.25 mA down, inside both rows.
2. The phase-noise bench runs its four range ends and its two slope points
   side by side. Its run took 953 s in the CI run of 4b37d6c and 251 s in
   that of 47ce144, both on a loaded machine for part of the time.
3. The start-up bench steps at 2 ps instead of 1.5 ps (startup_bench_time.md,
   section 4).
4. The project's own rows are listed with the longest runs first, so that
   the band-change and wake runs no longer start last.

CI on a clean clone of commit 47ce144, with nothing else on the machine,
then took 1791 s, of which the sign-off of signoff/lo24.toml took 1436 s and
its planted faults 205 s. That is 9 s inside 30 minutes, so any further
bench needs time found elsewhere. The model bench's transistor points (1.2 ns
each) and its wake-up run (14 ns) are the next places to look.
