# Driver layout

## 1 Design

The CML driver lo24_driver is drawn by Magic from layout/lo24_driver.tcl,
which sources the drawing procedures of the divider stages in
layout/lo24_latch.tcl. The HBTs are the kit's npn13G2 cell of one emitter,
so Q_P and Q_N are two cells each and QT is four. The resistors are rppd, the
capacitors cap_cmim and the switches sg13_hv_nmos. The device sizes are those
of xschem/lo24_driver.sch. `make layout` writes build/layout/lo24_driver.gds,
signoff's extraction of it (build/extracted/lo24_driver.spice) and the merged
netlist that the whole-LO benches simulate (build/merged/lo24_driver.spice,
see extraction_merge.md). `make layout-png PICTURES=lo24_driver` draws
doc/lo24_driver_layout.png. The LVS netlist is build/cells/lo24_driver.spice
from `make netlist`.

A vcc band on Metal2 runs across the middle of the cell. The differential
part lies below it and is mirrored about the driver axis (x = 0), with the
n-side devices on the left and the p-side devices on the right. The base
divider and its capacitor lie above the band. Ground rails with substrate
taps run along the top and bottom edges and are joined at the right edge,
and en runs along the left edge. The table below lists the rows from the
band outward.

| Row | Left of the axis | On the axis | Right of the axis |
|---|---|---|---|
| above the band | MB (x = -23.5) | RBOT (y = 5.0), RTOP (y = 8.0), both along x | CB (x = 18.7) |
| loads (y = -2.5) | RL_P (x = -6.6) | | RL_N (x = 6.6) |
| pair (y = -7.8) | Q_N (x = -9.9, -3.3), RB_N (x = -15.2), CC_N (x = -25.0) | | Q_P (x = 3.3, 9.9), RB_P (x = 15.2), CC_P (x = 25.0) |
| tail mirror (y = -14.8) | QT (x = -9.9, -3.3) | | QT (x = 3.3, 9.9) |
| degeneration (y = -21.6) | MTIE (x = -12.8) | RT | |
| tail switches (y = -28.6) | MT (x = -11.1, -3.7) | | MT (x = 3.7, 11.1) |

RBOT and RTOP are one rppd body each, 0.5 um wide, turned to run along x
and centred on the driver axis: RBOT (40.1 um) from sb at its left end to vb,
and RTOP (7.4 um) from vcc to vb above it. MT is drawn as four switches of
eight 5 um fingers, one under each QT cell, on a common drain bar up to RT and
a source plate down to the ground rail.

The metal layers are used as listed below.

| Layer | Use |
|---|---|
| Metal1 | device bars, base lines of the pair and of QT, substrate taps |
| Metal2 | vcc band, emitter lines, resistor and switch pads, divider jumpers, switch gate bars |
| Metal3 | collector lines, tail, outputs, vb line, switch drain and source bars, ground |
| Metal4 | en and enb |
| Metal5 | MIM bottom plates (in_p, in_n and ground of CB) |
| TopMetal1 | MIM top plates |

## 2 Matching

The two cells of Q_P and the two of Q_N stand side by side in one row,
6.6 um apart, and the load, base and coupling wiring of each side mirrors
the other about the driver axis. The tail current reaches the pair emitters
through three Metal3 lines at x = -6.6, 0 and 6.6, so both halves see the
same tail wiring. The table below gives the wiring capacitance of the main
nets in the extracted netlist of the sign-off run of section 5 (Magic,
capacitance only). Each figure is the sum of every capacitor on the net, to
ground and to other nets.

| Net | p side (fF) | n side (fF) |
|---|---|---|
| in_p, in_n | 2.46 | 2.38 |
| b_p, b_n | 4.18 | 4.17 |
| out_p, out_n | 2.68 | 2.68 |

The other nets carry 9.63 fF (tail), 7.28 fF (et), 33.37 fF (st), 7.98 fF
(vb), 3.80 fF (vbn) and 1.25 fF (sb). The coupling between the two outputs
is 0.008 fF, and each base couples 0.065 fF to the collector of its own
device.

Magic extracts the poly under each rppd body as a node of its own, which
connects to nothing but its capacitors, so signoff's extraction carries one
floating node (an Rfloat line) for each body. The driver has seven bodies and
seven such nodes, and no floating metal. The divider drawn as ten pieces had
fifteen.

## 3 Area

The cell measures 63.1 by 51.1 um, or 3222 um2 (lo24_driver.area_um2 of
3221.9 in the run of section 5).

## 4 Nets for probing

Every port and the inner nets below are labelled on drawn metal in the top
cell and keep their names in the netlist of `signoff extract`.

| Net | Layer of the label |
|---|---|
| b_p, b_n | Metal1 |
| tail, st, vb, sb | Metal3 |
| et | Metal2 |

The ports are labelled as follows: vcc on Metal2, gnd, vbn, out_p and out_n
on Metal3, en and enb on Metal4, and in_p and in_n on Metal5.

## 5 Results

The driver was signed off on 2026-12-20, after building the GDS with
`make build/layout/lo24_driver.gds`, with
`signoff run signoff/lo24_driver.toml --out /tmp/extract/drv -j 2`, which
ended SIGNOFF PASS. The checks gave the results below.

| Check | Result |
|---|---|
| drc (KLayout deck) | 0 errors |
| lvs | 16 devices and 9 ports match, after the MT fingers are merged |
| pex | 116.8 fF of wiring |

The bench benches/lo24_driver_stage.spice drives the extracted driver with a
6 GHz sine of 0.4 V pp differential through 60 Ohm per side, at vcc - 1.1 V,
with 8 fF of routing per input. The 60 Ohm source resistance stands for a
div2 follower at 0.5 mA and 85 C. The driver is loaded by the PLL input
model of benches/pll_input.spice and biased from the schematic of lo24_bias.
The rows of that run are given in the next table, with the supply current
and levels that the bench prints beside them. Swing is the smallest
peak-to-peak differential cycle at div_p and div_n after 0.5 ns.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| driver_ratio | 0.9999 | 0.9999 | 1.0000 | 0.99 to 1.01 |
| driver_swing (mV) | 539.7 | 578.0 | 496.7 | at least 300 |
| driver_current (mA) | 2.123 | 2.068 | 2.181 | at most 2.2 |
| tail (V) | 1.279 | 1.014 | 1.557 | |
| vb (V) | 2.105 | 1.890 | 2.321 | |
| vbn (V) | 1.199 | 1.271 | 1.115 | |

The same bench on the schematic netlist (`signoff sim
signoff/lo24_driver.toml driver --corner CORNER --schematic`, 2026-12-20)
gave 541.9, 579.7 and 499.8 mV of swing at tt, slow_cold and fast_hot, so
the drawn wiring costs about 2 to 3 mV.

The density and antenna rules are not run on this cell, and current density
is not checked. The tail lines are 1 um wide with two cuts at each via, and
each collector tap has two cuts per via level. Mismatch is not simulated in
this configuration, and no planted fault is listed for it. The power-down
state of the drawn driver is not simulated here.
