# Divider stage layouts

## 1 Design

Both divider stages are drawn by Magic from layout/lo24_div1.tcl and
layout/lo24_div2.tcl, which differ in the device sizes of section 3 of
div_design.md, the sizes of the coupling capacitors and the load of the
master. The master of lo24_div1 drives two dummy loads, while that of
lo24_div2 leaves the stage as the Q output. The procedures they share are in
layout/lo24_latch.tcl, where the quadrature argument of lo24::build selects
the Q output. The HBTs are the kit's npn13G2 cell, the
resistors rppd, the capacitors cap_cmim and the switches sg13_hv_nmos and
sg13_hv_pmos, all placed by hand and wired by hand. `make layout` writes
build/layout/lo24_div1.gds and lo24_div2.gds and the LVS netlists beside
them, and `make layout-png` draws doc/lo24_div1_layout.png and
doc/lo24_div2_layout.png.

A vcc band runs across the middle of the stage. The master latch lies above
it and the slave below it, and the master is the mirror image of the slave
about the band. Each latch is built on the stage axis, with the p side of
every pair on the right and the n side on the left.

| Row, from the band outward | Left of the axis (x = -3.3 um) | Right of the axis (x = +3.3 um) |
|---|---|---|
| collector loads | R1 (q_n) | R2 (q_p) |
| data pair | Q3 | Q4 |
| latching pair | Q5 | Q6 |
| clock pair | Q1 | Q2 |
| tail | R3 and the tail switch M1 on the axis | |

The followers Q8 and Q7 sit beside the data pair at x = -10.4 and +10.4 um,
with their sink resistors and switches below them. The clock coupling
capacitors and their 2 kOhm bias resistors are at the left (clk_p) and right
(clk_n) sides of the slave and the bias switches at the left of the band. In
lo24_div1 the master's dummy loads (3.6 um cap_cmim) stand at both sides of
the master, 10 um above the band. In lo24_div2 the same Metal3 track carries
each master follower output out to a port 32 um from the axis, qout_n on
the left and qout_p on the right. The ground rails with
their substrate taps run along the top and bottom edges and are joined at the
right edge, and en runs along the left edge.

The pass switch xmb_on (vrep to bias) is centred at x = -23.25 um on the
band and has four fingers of 10 um. vrep is taken from its outer and middle
Metal2 strips and bias from the other two, each on a Metal3 line across the
device. Its gate pads are joined by a Metal2 bar at each end, 0.21 um clear
of the strips, and enb reaches the upper bar. xmb_off stands to its left at
x = -29.8 um.

The metal layers are used as listed below.

| Layer | Use |
|---|---|
| Metal1 | device bars, base stubs, substrate taps |
| Metal2 | emitter lines, vcc band, resistor and switch pads, follower outputs |
| Metal3 | q columns, data and hold lines to the clock pair, switch bars, bias, Q outputs of lo24_div2 |
| Metal4 | clock lines, cross-coupling tracks, enable |
| Metal5 | collector lines between the latches, MIM bottom plates |
| TopMetal1 | MIM top plates |

## 2 Matching

The two devices of each pair stand side by side in the same orientation,
6.6 um apart, and their collector, base and emitter wiring is mirrored
about the stage axis. The crossings that the circuit needs (the latching
pair, the master to slave data lines and the slave to master data lines)
each use two tracks 0.8 um apart, so one side of each crossing is about
1.6 um longer than the other. clk_p runs down the left side to master Q1 and
slave Q2, and clk_n down the right side to master Q2 and slave Q1. The two
clock lines are mirror images about the stage axis except that they swap
tracks at the clock pairs, and they have the same length.

The table below gives the wiring capacitance of the main nets in the
extracted netlists of the sign-off runs of section 5 (Magic, capacitance
only, extracted layout, 2026-12-20). Each figure is the sum of every
capacitor on the net, to ground and to other nets. The master follower
outputs are mout_p and mout_n in lo24_div1 and the ports qout_p and qout_n
in lo24_div2, whose Metal3 lines to the ports replace the routes to the
dummies.

| Net | div1 (fF) | div2 (fF) |
|---|---|---|
| clk_p, clk_n | 9.96, 9.95 | 9.07, 9.05 |
| mq_p, mq_n | 7.73, 8.11 | 7.39, 7.78 |
| sq_p, sq_n | 7.29, 7.50 | 6.95, 7.17 |
| master outputs (p, n) | 3.08, 3.09 | 2.74, 2.67 |
| out_p, out_n | 1.18, 1.18 | 1.18, 1.18 |
| master data, hold | 3.79, 3.28 | 3.78, 3.28 |
| master tail, slave tail | 2.58, 2.68 | 2.35, 2.45 |
| bias | 14.09 | 14.08 |

The coupling between the two sides of a pair is 1.49 fF for mq_p and mq_n,
0.77 fF for sq_p and sq_n and 0.60 fF for the clock lines, in both stages.

## 3 Area

Each stage measures 68.0 by 84.1 um, or 5719 um2 (lo24_div1.area_um2 and
lo24_div2.area_um2 of 5718.8 in the runs of section 5). The four-finger pass
switch fits inside the outline. lo24_div2 keeps the outline of lo24_div1
although its coupling capacitors are smaller.

## 4 Nets for probing

Every port and the inner nets below are labelled on drawn metal in the top
cell. In the netlist of `signoff extract` they keep these names, and the
clock-pair HBTs are Xmaster_XQ1, Xmaster_XQ2, Xslave_XQ1 and Xslave_XQ2.

| Net | Layer of the label | Name in the extracted netlist |
|---|---|---|
| clock bases | Metal4 | clk_p, clk_n |
| clock base bias | Metal3 | bias |
| master collectors | Metal3 | mq_p, mq_n |
| slave collectors | Metal3 | sq_p, sq_n |
| master follower outputs | Metal2 | mout_p, mout_n (qout_p, qout_n in lo24_div2) |
| latch tails | Metal2 | xmaster_tail, xslave_tail |

lo24_div2 keeps the mout_p and mout_n labels, but they lie on the nets of
the ports qout_p and qout_n, and the extracted netlist takes the port names.
Its benches therefore probe the master outputs at the ports.

## 5 Results

Both stages were signed off on 2026-12-20, after `make layout` with the Q
output of lo24_div2 drawn, with `signoff run signoff/lo24_div1.toml --out
build/run/quad/div1 -j 2` and the same for lo24_div2. Both runs ended
SIGNOFF PASS. The checks gave the results below.

| Check | lo24_div1 | lo24_div2 |
|---|---|---|
| drc (KLayout deck) | 0 errors | 0 errors |
| lvs | 40 devices and 9 ports match | 38 devices and 11 ports match |
| pex | 186.4 fF of wiring | 153.9 fF of wiring |
| fault tail_resistor | caught by lvs | not listed |

The stage rows of those runs are simulated on the extracted netlist, at the
three corners of the configuration, as given in the next table. Each swing
is the smaller of the slave and master outputs. The div2 bench loads both
outputs of lo24_div2 with a schematic lo24_driver and a PLL input model, and
its master gives the smaller swing at every corner.

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| div1_ratio | 2.0 | 2.0 | 2.0 | 1.99 to 2.01 |
| div1_swing (mV) | 632.1 | 618.6 | 611.3 | at least 400 |
| div2_ratio | 2.0 | 2.0 | 2.0 | 1.99 to 2.01 |
| div2_swing (mV) | 562.9 | 576.7 | 525.5 | at least 400 |

The density and antenna rules are not run on these cells, and current
density is not checked. The tail path carries the full tail current on a
1 um wide line with a row of cuts at each level, and each collector tap has
two cuts per via level. Mismatch is not simulated in these configurations.

## 6 Planted fault

tests/faults/tail_resistor.patch draws R3 of the slave latch in lo24_div1 at
0.565 um instead of 1.13 um. It applies to a clean copy and the GDS builds
and passes DRC, but LVS fails with "xslave/XR3 is rppd W=2 L=1.13 in the
schematic and W=2 L=0.57 in the layout", and `signoff extract` then refuses
the stage. LVS in the sign-off tool compares the length of rppd, so this
slip is caught by lvs and never reaches a row on the extracted stage. The
patch was last applied to a copy of the tree on 2026-12-20, after the pass
switch was widened, and `signoff run signoff/lo24_div1.toml --only drc,lvs`
on that copy gave no DRC violation and the LVS message above.
