# I/Q phase over mismatch

## 1 Failure

The own row iq_phase_mismatch held every one of the 30 mismatch samples of
each corner within 3 degrees of quadrature. The CI draw of commit 47ce144
reached 2.959 degrees, and another draw gave a signed mean of about -0.6
degrees with a standard deviation of 0.65 to 0.92 degrees, so about one draw
in three would have failed. The row now judges the signed error (Q against
I less 90 degrees, positive when Q leads by more) as its mean and three
standard deviations either side, within 3 degrees.

## 2 Attempts

Every figure comes from the mc_divider bench at 2.25 V and -20 C with 30
fixed-seed samples (signoff sim, 2026-12-20). The extracted netlist numbers
its devices anew after each layout change, so the same seed draws other
mismatch on another drawing and no two attempts compare sample by sample.

| Attempt | Design | Corner | Mean (deg) | Sigma (deg) | Mean and 3 sigma (deg) |
|---|---|---|---|---|---|
| 1 | as landed: drivers at 3 mA and schematics of buffer and driver | slow_cold | -0.47 | 1.25 | -4.22 to +3.27 |
| 2 | drivers at 2 mA, every drawn block merged and extracted | tt | -0.65 | 1.21 | -4.27 to +2.98 |
| 3 | attempt 2 with the Q ports of div2 drawn as the mirror of its I ports | slow_cold | +0.14 | 2.07 | -6.06 to +6.34 |

Without mismatch the error is -0.51, -0.66 and -0.37 degrees at tt,
slow_cold and fast_hot on the drawing of attempt 2, and -0.12, -0.15 and
-0.06 degrees on that of attempt 3. The Q ports of div2 used to leave the
stage on a Metal3 run of about 22 um to each side, about 1.5 fF more on each
Q net than on I, at about 0.35 degrees per femtofarad. Attempt 3 removes that
offset. The wider spread of attempt 3 comes from one sample at +8.18 degrees
(sample 30), whose next largest is +3.31 degrees. Its waveforms give 6.0
degrees between the Q and I outputs of div2 and 2.2 degrees more across the
two drivers, with div2's clock from div1 at 50.9% duty (1.6 degrees), so
div1, div2 and the drivers all add spread in that sample.

The driver current (3 to 2 mA) moved each sample of a schematic draw by
-0.035 degrees with a standard deviation of 0.10 degrees, so the driver's
current is not what limits the row.

## 3 Status

The row stays open in signoff/pending with the best figure of attempt 1.
Lowering the spread means larger latch and driver devices at the same
current density, which costs current in div2 and the drivers that the power
target of 92 mW does not leave.
