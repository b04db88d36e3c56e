# Clock bias switch too narrow at ss and 85 C

## Failure

The extracted lo24_div1 gave a smallest latch swing of 347.6 mV against the
400 mV floor of div1_swing at ss, 2.25 V and 85 C with bcs resistors and
capacitors and wcs HBTs, with the pass switch xmb_on as a single 10 um
finger. The mean drop from vrep to bias was 83.8 mV. The deck was the one
that `signoff sim` writes for benches/div1.spice on a scratch configuration
equal to signoff/lo24_div1.toml with that corner added, run again in ngspice
with two added measures of the mean vrep and bias levels and judged by
benches/stage_post.py (2026-12-20).

## Cause

The clock pairs draw their base current through xmb_on and the two 2 kOhm
base resistors, so the drop across the switch lowers the clock base level,
the tail voltage and the tail current together. The drop grows with the
base current and with the on-resistance of the hv pmos, which are both
high at ss, 2.25 V and 85 C with wcs HBTs.

## Fix

xmb_on is four fingers of 10 um (w=40u, ng=4) in both stages, in the
schematic and in the layout. The table below gives the results after the
change. The swings come from `signoff sim` on the extracted stages and the
drops from the same deck with the two measures.

| Stage and corner | vrep to bias (mV) | smallest swing (mV) |
|---|---|---|
| div1, ss, bcs passives, wcs HBT, 2.25 V, 85 C | 22.6 | 401.9 |
| div1, ss, wcs passives, wcs HBT, 2.25 V, 85 C | 16.7 | 517.2 |
| div2, ss, bcs passives, wcs HBT, 2.25 V, 85 C | not probed | 408.2 |
| div2, ss, wcs passives, wcs HBT, 2.25 V, 85 C | not probed | 497.3 |

The single-finger figures come from the extracted four-finger stage with
three of its xmb_on fingers removed from the netlist, so the rest of the
wiring is the same in both runs. At ss with wcs passives that single finger
dropped 62.0 mV and gave 487.2 mV of swing. The div1 margin at bcs passives
is 1.9 mV, and none of these corners is in the stage configurations.
