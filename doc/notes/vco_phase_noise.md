# Phase noise of the VCO

## Failure

The landed VCO estimated -85.1 dBc/Hz at 1 MHz from 24.125 GHz against the
stretch limit of -97 dBc/Hz. The Leeson term was -96.7 dBc/Hz, and
low-frequency noise across the varactors, through 3.96 GHz/V at vtune 1.18 V
in band 1, added -85.4 dBc/Hz of FM noise. The estimate also read that noise
as v(vsd, vg), which leaves out the gate resistors between vg and the gates.

## Cause

Each range tuned about twice what coverage needs, so Kvco was twice as high
as it had to be. The vtune follower ran at 31 uA into an 11 kOhm sink, and
its 4 um by 0.45 um channel gave 10.6 nV/rtHz of flicker noise at 1 MHz, most
of the 12.6 nV/rtHz at the varactor terminals. In the Leeson term, the base
and emitter resistance noise of the unit core HBTs made the noise factor
13.2.

## Estimate

benches/phasenoise.py now forms the mean of the two gate-to-vsd voltages with
noiseless controlled sources and takes its noise, since each varactor sees
its own gate and each side moves half the tank. It trims by regula falsi
steps, which keep the target bracketed on the curved ends of a range, and it
takes Kvco and the follower gain from steps of 20 mV either side of the trim
point. The 1 kOhm tuning source is noiseless in .noise, because the loop
filter that drives vtune belongs to the PLL. The figure stays an estimate from
.noise at the operating point, since ngspice has no periodic noise analysis.

## Attempts

Each attempt was run with `signoff sim` of the phasenoise bench at tt on the
schematic netlists, on 2026-12-20, with a configuration that pointed lo24_vco
at a trial netlist.

| Attempt | Change | Leeson (dBc/Hz) | FM (dBc/Hz) | Total (dBc/Hz) |
|---|---|---|---|---|
| landed | | -96.7 | -85.4 | -85.1 |
| 1 | tuning varactor 28 to 19 fingers, fixed part 47 to 54, bank 90 to 78 fF; follower 40 by 1 um into 1.75 kOhm; both gates counted | -96.8 | -97.2 | -94.0 |
| 2 | 50 Ohm rppd in each core emitter; noiseless tuning source | -99.1 | -97.2 | -95.0 |
| 3 | follower 80 by 1 um into 1.23 kOhm (0.25 mA at mid-range); gate feed 2 to 1 kOhm | -98.5 | -98.8 | -95.6 |

In attempt 1 the noise at the varactor terminals was 6.3 nV/rtHz, split
between the two gate resistors (2.8 nV/rtHz each after averaging), the
follower (2.0 flicker, 1.8 thermal), the tuning source (2.3), the vg diode
(2.3) and the sink (1.5). A 25 Ohm emitter resistor gave a noise factor of
9.2 and two-emitter core devices 7.3, but the latter lowered the tank
frequency, moved the trim point to vtune 1.40 V where Kvco is 2.5 GHz/V, and
gave -93.8 dBc/Hz. A 1 kOhm gate feed halves its low-frequency noise but
loads the tank, and the amplitude fell from 0.60 to 0.57 V.

The tail bias, range centring and band-switch changes that came after
attempt 3 (vco_tail_headroom.md, bank_switch_charge.md) put the trim point at
vtune 1.19 V in band 1, on the flatter lower part of the range, where Kvco is
1.43 GHz/V. The run of the phasenoise bench at tt on the whole LO with both
stages extracted (`signoff sim signoff/lo24.toml phasenoise --corner tt`,
2026-12-20) then gave -98.8 dBc/Hz Leeson, -101.9 dBc/Hz FM and -97.1 dBc/Hz
in all, with a noise factor of 7.6 and 0.59 V of differential amplitude.

## Fix

The design keeps the attempt-3 follower and gate feed, the 50 Ohm core
emitter resistors and the narrower ranges. The estimate meets the stretch
limit by 0.1 dB at tt, which is less than the spread of the trim point, so
the figure of each sign-off run is the one that counts.
