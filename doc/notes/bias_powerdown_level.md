# Power-down level of vbn

## Failure

Two faults showed with enable low. The stress bench at fast_hot (2.75 V,
85 C, band 0, vtune 2.0 V) gave 1.465 V DC collector-emitter on the driver
tail QT, and 1.43 to 1.44 V on the VCO tail and the buffer sinks, 35 mV
under the limit of 1.5 V. The second fault is in the wake. The powerdown
bench now also runs the LO from enable high into 200 ns of sleep and a wake,
and compares vbn with a wake from the power-down operating point. Before
the fix, vbn was 156 to 225 mV lower after the short sleep (fast_hot, tt and
slow_cold), and still 101 to 187 mV lower 1 and 4 ns after the wake.

## Cause

In power-down the tied emitters sit at vbn, and the collectors of these
devices float about 0.2 V below vcc, so their Vce is nearly vcc less vbn.
vbn rested on RH (82 kOhm) at the iref pin voltage, 17 mV below its running
value at fast_hot.

When enable fell, the ties lifted the emitter nodes and the large drains of
their switches from 0 to 0.35 V up to vbn, and that charge came out of vbn.
In the short-sleep run vbn fell by 0.29 to 0.38 V and recovered through RH
with a time constant of 0.23 us (fast_hot) to 0.57 us (slow_cold). With
that fixed, a second cause showed. pg, the gate of the PMOS feeds, rose to
about 0.15 V below vcc after the enable edge and was still creeping up
after 100 ns, so after a short sleep the feeds started from another gate
voltage. With the tie alone, vbn 1 ns after a wake from 100 ns of sleep
still differed by 18 mV at fast_hot.

## Fix

RA and R1 are each 1 kOhm longer (18.75 and 18.85 um). Q1 still copies
the reference current, so the running vbn does not move, but the iref pin
now sits about 0.1 V above vbn. In power-down a transmission gate (MVT on
enb, MVP on en) ties vbn to the iref pin, which the bench reference holds
through RA and QG. RH is removed, because with the pins 0.1 V apart it
would draw 1.2 uA from the reference while the LO runs. MVP is needed at
slow_cold, where MVT alone has only about 0.9 V of gate drive with its
source 1.3 V above ground. MPG holds pg at vcc in power-down, so every wake
starts the feeds from the same kick.

vbn therefore rests 71 mV (fast_hot) to 134 mV (slow_cold) above its running
value while the LO sleeps, and the tied emitters rise with it. The mirrors
start each wake above their running current, by about the ratio of that
step to their 0.35 V of degeneration. At slow_cold vbn then undershoots its
running value by 31 mV at 3 ns and is back within 2 mV at 8 ns, where it
used to undershoot by 9 mV and settle by 4 ns (powerdown deck with the
long-sleep run extended to 60 ns, a scratch run).

## Results

The figures come from the schematic netlists. Stress is
`signoff sim signoff/lo24.toml stress --at vdd=2.75 --at band=0,1 --at
vtune=0.5,2.0`, and the wake figures are from `signoff sim
signoff/lo24.toml powerdown`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vbn running (V) | 1.185 | 1.254 | 1.105 |
| vbn in power-down (V) | 1.290 | 1.388 | 1.179 |
| vbn after 200 ns of sleep, against a long sleep (mV) | 0.06 | 0.9 | 0.01 |
| vbn 1 and 4 ns after the wake, largest difference (mV) | 1.7 | 1.2 | 3.0 |
| power-down current (uA) | 0.0014 | 0.0012 | 0.011 |
| largest power-down Vce at 2.75 V (V) | 1.121 | 0.900 | 1.375 |

After 100 ns of sleep the difference was still 15.6 mV at slow_cold, so the
dip recovers through the reference with a time constant near 35 ns there.

## Side effect on the start-up phase

The start-up bench at slow_cold, band 1, vtune 0.5 V (`signoff sim
signoff/lo24.toml startup --corner slow_cold --at band=1 --at vtune=0.5`)
settles in 4.3 ns, but the +1 mV and -1 mV wakes now come out with VCO
phases 136 degrees apart, against 162 degrees with the previous lo24_bias
in the same netlist. Scratch runs tie this to the transmission gate, not to
the raised level. With RH in its place the phases were 158 degrees apart,
with MVT alone 147 degrees. A run with no seed at all shows the tank
imbalance growing from about 0.7 ns after the enable edge, when the tail
current arrives, in the old and the new bias alike. By then the 1 mV seed
has mostly rung down, so the phase check is marginal at this point either
way, and small changes in the wake transient decide it.
