# Charge on vtune at each wake

## 1 Failure

The PLL holds vtune on its loop filter while the LO sleeps (2 pF on the pin,
2 kOhm in series with 20 pF, 1 MOhm to the charge pump's level). On that
network each wake of the landed LO raised the held node by 7.6 mV at 40 ns
after enable, 170 fC in all, at tt, band 0, vtune 1.25 V (VCO, bias and buffer
on schematics without the dividers, 2026-12-20). At the peak Kvco of
3.1 GHz/V a shift of that size is up to 24 MHz, which the PLL must pull back
after every wake.

## 2 Cause

The vtune follower MT (80 by 1 um) is the only gate on vtune. In power-down
its drain switch opened and a hold-down switch pulled vsd to 0 V, so the
whole channel was inverted under a gate at vtune. At each wake vsd rose to
its running level, MT went into saturation with a small overdrive, and the
channel charge left the gate through vtune. The charge grows with vtune. In
a deck of the follower alone (MT, its sink, the varactors and ideal
controls, schematic, 2026-12-20) it was 50, 170 and 352 fC at vtune 0.5,
1.25 and 2.0 V at tt. The same deck gave 170.2 fC at 1.25 V, against 170.0 fC
for the VCO with its bias and buffer, so it was used for the sizing below.

## 3 Fix

The drain of MT now stays on vcc, the hold-down switch is gone, and a 1 MOhm
rhigh keeper (RH) from vsd to gnd sets the follower's current in power-down.
vsd then rests a subthreshold Vth below vtune, and the channel of MT is
nearly empty while the LO sleeps. A wake still draws the running channel
charge of MT from vtune. A long hv MOS capacitor MC (3 by 5 um), gate on
vtune and source and drain on en, is inverted while en is low and empties
when en rises, which returns about the same charge. Both terms follow the
threshold of the same hv device, so they track over the corners. MC's 5 um
length keeps its overlap with en small, since that part of its charge does
not depend on vtune.

The figures of the fix and of the attempts are from the follower-only deck
(schematic, 2026-12-20), in fC at 40 ns after enable, positive when vtune
rises. A move of 2 mV on the filter's 22 pF is 44 fC.

| Attempt | Corner | vtune 0.5 V | 1.25 V | 2.0 V |
|---|---|---|---|---|
| landed, vsd held at 0 V | tt | +50.0 | +170.2 | +351.9 |
| keeper of 1 MOhm alone | tt | -1.8 | -40.3 | -70.2 |
| keeper of 1 MOhm alone | fast_hot | -6.2 | -48.4 | -81.0 |
| keeper of 0.5 MOhm alone | fast_hot | -5.8 | -47.6 | -79.9 |
| keeper, MT 160 by 0.5 um | fast_hot | -9.8 | -32.8 | -53.3 |
| keeper, MC 10 by 1 um | tt | +13.6 | -6.1 | -11.0 |
| keeper, MC 3 by 5 um | tt | +4.1 | -4.6 | +2.9 |
| keeper, MC 3 by 5 um | fast_hot | +2.3 | -6.9 | -0.5 |
| keeper, MC 3 by 5 um | slow_cold | +4.6 | -3.7 | +4.0 |

The keeper alone leaves the running channel charge, which exceeds the limit
at vtune 2.0 V. A stronger keeper barely helps, because the channel in
saturation holds charge in proportion to the overdrive of the full running
current. A shorter, wider MT at the same area lowers that overdrive, but it
moved vsd up by about 0.2 V at vtune 2.0 V, which would shift the tuning
curves, and it still missed the limit. MC at 10 by 1 um coupled 15 fC from
the en edge through its overlap at every vtune. At 3 by 5 um the same gate
area has a third of the overlap. Over vtune 0.3 to 2.4 V the final sizes
stay within 10 fC at every corner in the same deck.

RH sets the power-down current of the follower. The powerdown bench at
fast_hot (vtune 2.0 V, schematic, 2026-12-20) reads 1.77 uA with it, against
0.013 uA before. With RS at 1.2 kOhm, vsd falls from its power-down level to
its running level about 1.2 ns after enable (tt, band 0, vtune 1.25 V), so
the hold-down that vco_vsd_powerdown.md added for the start-up is no longer
needed.

## 4 Whole LO

The startup bench prints the move of the held node (the mean over the
nanosecond before 40 ns after enable, against the mean over the sleep before
enable) and the charge that it implies on the filter's two capacitors. The
runs below are `signoff sim signoff/lo24.toml startup` at every corner, with
the extracted divider stages and the other blocks on schematics, on
2026-12-20. The move is the same in both bands within 2 uV, so one column is
given for each tuning voltage.

| Corner | vtune 0.5 V | 1.25 V | 2.0 V | Slowest start |
|---|---|---|---|---|
| tt | +0.186 mV, +4.1 fC | -0.145 mV, -3.2 fC | +0.336 mV, +7.4 fC | 4.709 ns |
| slow_cold | +0.206 mV, +4.5 fC | -0.113 mV, -2.5 fC | +0.390 mV, +8.6 fC | 6.934 ns |
| fast_hot | +0.118 mV, +2.6 fC | -0.227 mV, -5.0 fC | +0.200 mV, +4.4 fC | 2.722 ns |

The largest move is 0.39 mV, a fifth of the 2 mV allowed, and the slowest
start is 6.934 ns. The powerdown bench reads 1.77 uA at fast_hot, and the
stress bench 1.104 V of lv oxide at slow_cold, band 0, 2.75 V and vtune 2.0 V,
both on the same netlists. In power-down the keeper leaves vsd 0.48 V above
the varactor gates at fast_hot and vtune 2.0 V (follower-only deck), so the
worst oxide is still that of the fixed varactor part on the ringing tank
after enable falls.

## 5 Model

The model bench reads the vtune pin at 1 MHz through the loop filter, awake
at its 26 transistor points and asleep at the operating point of its wake-up,
and takes the charge of that wake-up (band 0, vtune 1.25 V) from the filter's
capacitors. model/lo24.va carries the mean awake capacitance, the sleeping
one and the charge, and the bench reads all three back from the compiled
model. The runs of the model bench on 2026-12-20 (extracted div1, the rest
schematic) gave the figures below, transistors first and the compiled model
after them. The model returns each charge within 2%.

| Corner | Awake (fF) | Asleep (fF) | Charge (fC) | Model charge (fC) | error_pct |
|---|---|---|---|---|---|
| tt | 151.98 | 156.90 | -3.17 | -3.14 | 0.0625 |
| slow_cold | 146.83 | 153.86 | -2.45 | -2.43 | 0.0626 |
| fast_hot | 158.66 | 160.38 | -4.93 | -4.88 | 0.0621 |

## 6 Planted fault

The planted fault follower_leak now leaves the follower's sink switch on in
power-down, since the drain switch that it used to hold on is gone. The
powerdown bench reads 695 uA with it at fast_hot (schematic, 2026-12-20).
