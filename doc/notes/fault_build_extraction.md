# Planted tail-resistor fault and the merged extraction

## 1 Failure

Once `make layout` also ran `signoff extract` on every drawn block and merged
its fingers, the planted fault tail_resistor of signoff/lo24_div1.toml, whose
build was `make layout`, stopped in its own build. The patched stage no
longer matches its schematic, so `signoff extract` refused it, and the
sign-off of lo24_div1 ended SIGNOFF FAIL on the fault rather than counting it
as caught by LVS (copies of the tree with the old and the new div1 follower
sinks, 2026-12-20).

## 2 Fix

The fault now builds only what its check reads: `make
build/layout/lo24_div1.gds build/layout/lo24_div1.spice`. The configuration
of lo24_div1 simulates signoff's own extraction, not the merged one, so
nothing it runs is left stale. LVS then reports the short resistor as before,
and the CI run of 8bd54dc counts the fault as caught.
