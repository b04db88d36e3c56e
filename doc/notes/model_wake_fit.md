# Wake-up frequency offset of the model

## 1 Failure

The first model bench fitted the frequency offset after a wake as
df_wake exp(-t/t_wake), with t counted from the enable edge. The fit only
sees cycles after the 90% point of the envelope, about 3.5 to 6 ns after
enable, so the offset at the enable edge was an extrapolation. In
`signoff sim signoff/lo24.toml model --corner slow_cold` of 2026-12-20 it
came out as -37.8% with t_wake 1.06 ns, while the largest offset the fit
actually saw was about -0.13%. The model's frequency at the edge was then
38% low, hidden only because its envelope was still zero.

## 2 Fix

The exponential now starts at t_start, the half-amplitude point, and is held
at df_wake before it. df_wake is then the offset at half amplitude, which is
close to the cycles the fit sees, and the model never runs far from its tank
law while its outputs are growing.
