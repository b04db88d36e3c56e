# lo24: 24 GHz LO for a Doppler vital-sign radar

lo24 is the local-oscillator source of a duty-cycled 24 GHz Doppler radar in
a wearable chest patch, in IHP SG13G2 on one 2.5 V rail. A cross-coupled
npn13G2 LC VCO with two switched tuning ranges drives an emitter-follower
buffer, which feeds the differential VCO output and two static divide-by-2
stages. The stages are low-voltage ECL latches whose tail current sources are
replaced by bias resistors, with HBTs at peak-fT current density,
emitter-follower outputs and 300 mV swing. A CML driver delivers the VCO
frequency over four to the PLL. Enable and band are static levels that drive
sg13_hv switches, so the LO wakes and sleeps many times a second. Both divider
stages are drawn in Magic, and every bench of the whole LO simulates their
extracted layout; the VCO, buffer, bias, control and driver are schematics.

## 1 Block diagram

```
  vtune   band                              vco_p, vco_n
    |      |                                     ^
 +--v------v---+    +-----------+                |
 | lo24_vco    |--->| lo24_     |----------------+
 | tank + core |    | buffer    |----+
 +------^------+    +-----------+    |  24 GHz, AC-coupled
        |                       +----v------+   +-----------+   +-------------+
 +------+------+  vbn, vg,      | lo24_div1 |-->| lo24_div2 |-->| lo24_driver |--> div_p, div_n
 | lo24_bias   |--------------->| /2        |   | /2        |   | CML         |    to the PLL
 | lo24_ctrl   |  vrep1, vrep2, +-----------+   +-----------+   +-------------+
 +--^------^---+  vbt
    |      |
  iref   enable
```

The ports of the top cell lo24 are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 2.25 to 2.75 V | single rail |
| gnd | ground | 0 V | return and substrate |
| vtune | input | 0.5 to 2.0 V, 2.4 V absolute maximum | tuning voltage, one sg13_hv gate |
| band | input | 0 or vcc | 0 selects the lower range (bank switched in) |
| enable | input | 0 or vcc | 1 runs the LO, 0 powers it down |
| iref | input | 100 uA into the pin | bench reference, flows in power-down too |
| vco_p, vco_n | output | about 1 V pp differential | buffered VCO signal |
| div_p, div_n | output | at least 0.3 V pp differential | VCO frequency over four, into the PLL input stage |

## 2 Results

The table below gives every row of the specification, and the project's own
rows, from the sign-off run of CI (`bash .ci/run` on a clean clone of commit
5bfd2ac, which runs `signoff run` on each configuration in signoff/) on the
design machine, dated 2026-12-20. Both divider stages are extracted layouts
in every bench; the VCO, buffer, bias, control and driver are schematic
netlists with estimated wire loads between the blocks. Nothing comes from the
model, which does not exist yet. The typical column is the tt corner (2.5 V,
27 C, or 2.75 V for the stress rows, -20 and 85 C for the tune rows, 2.25 V
and -20 C for the yield), and the worst column is the least margin over every
corner and condition that the row runs.

| Row | Limit | Typical (tt) | Worst over corners | Where worst | Status |
|---|---|---|---|---|---|
| coverage_low | at most 23.90 GHz | 22.94 GHz | 23.40 GHz | fast_hot, 85 C | met |
| coverage_high | at least 24.35 GHz | 25.26 GHz | 24.98 GHz | slow_cold, -20 C | met |
| band_overlap | at least 0 MHz | 240 MHz | 139 MHz | slow_cold, 85 C | met |
| function_typical | 3.99 to 4.01 | 4.0000 | 4.0000 | tt | met |
| divide_ratio | 3.99 to 4.01 | 4.0000 | 4.0000 | every corner | met |
| divided_swing | at least 300 mV | 703 mV | 657 mV | fast_hot, band 1, vtune 0.5 V | met |
| startup | at most 40 ns | 4.4 ns | 6.8 ns | slow_cold, band 0, vtune 0.5 V | met |
| divider_yield | at least 0.966 | 1 (30 of 30) | 1 (30 of 30) | every corner, 2.25 V, -20 C | met |
| hbt_vce | at most 1.5 V | 1.37 V | 1.42 V | fast_hot, 2.75 V, band 1, vtune 2.0 V | met |
| lv_oxide | at most 1.3 V | 1.04 V | 1.09 V | slow_cold, 2.75 V, band 0, vtune 2.0 V | met |
| power | at most 95 mW | 82.9 mW | 82.9 mW | tt, band 0 | met |
| powerdown_current | at most 5 uA | not run at tt | 0.013 uA | fast_hot | met |
| model_agreement | at most 0.5 % | not measured | not measured | | open, the model is not built |
| phase_noise (stretch) | at most -97 dBc/Hz | -97.0 dBc/Hz | -97.0 dBc/Hz | tt | met, no margin, estimate |
| startup_mid (own) | at most 40 ns | 4.8 ns | 6.7 ns | slow_cold, band 1 | met |
| tail_headroom (own) | at least 0 V | 0.30 V | 0.074 V | slow_cold, -20 C | met |
| buffer_current (own, iref 90 and 110 uA) | at least 0.3 mA | 1.42 mA | 0.88 mA | slow_cold, iref 110 uA, -20 C | met |
| band_change_settle (own) | at most 40 ns | 3.6 ns | 3.6 ns | slow_cold | met |
| bank_node_low (own) | at least -0.3 V | -0.064 V | -0.090 V | slow_cold | met |
| wake_bias_shift (own) | at most 10 mV | 1.9 mV | 3.9 mV | slow_cold | met |
| div1_ratio (lo24_div1, 26 GHz) | 1.99 to 2.01 | 2.000 | 2.000 | every corner | met, extracted |
| div1_swing (lo24_div1) | at least 400 mV | 632 mV | 612 mV | fast_hot | met, extracted |
| div2_ratio (lo24_div2, 13 GHz) | 1.99 to 2.01 | 2.000 | 2.000 | every corner | met, extracted |
| div2_swing (lo24_div2) | at least 400 mV | 568 mV | 529 mV | fast_hot | met, extracted |

Both drawn stages pass DRC in the kit's KLayout deck with no error and match
LVS (40 devices, 9 ports each), in 68.0 by 84.1 um, and each ends SIGNOFF
PASS. The planted faults are caught: follower_leak (the vtune follower's
drain switch left on) raises the power-down current to 320 uA, and
tail_resistor (the slave tail resistor of div1 drawn at half length) fails
LVS, which compares the drawn rppd length here.

The benches print further figures beside the rows. At tt the chain bench
reads 82.9 mW in band 0 and 81.4 mW in band 1 at vtune 1.25 V, mean clock-pair
tail currents of 3.2 mA in div1 and 1.55 mA in div2, and at least 1.1 V pp
differential on vco_p and vco_n (0.99 V at slow_cold). Power at fast_hot and
2.75 V reaches 99.8 mW, which the specification does not bound. The tune
bench reads 0.29 to 0.36 V of tank amplitude per side at tt, a peak varactor
gate voltage of 1.09 V, and a core base-collector forward bias of at most
0.42 V (slow_cold, iref 110 uA). The stress bench's power-down part is at
most 1.375 V (driver tail, fast_hot); the enabled worst is the VCO tail.
Every divider yield sample locks within 0.61 ns with at least 648 mV at the
PLL input. After a band change the smallest tank amplitude is 0.23 V
(slow_cold), against about 0.27 V in steady state. The start-up runs with
+1 mV and -1 mV on the tank come out 155 to 178 degrees apart at tt and
fast_hot and in band 0 at slow_cold, but only 120 to 146 degrees apart in
band 1 at slow_cold, where the enable kick through the extracted stages
outweighs the decayed seed (design review, DR7).

The phase-noise estimate trims to 24.123 GHz in band 1 at vtune 1.19 V
(1.48 GHz/V). Leeson's formula with the tank Q of 15 and a noise factor from
.noise gives -98.8 dBc/Hz, and the low-frequency noise at the varactor
terminals (the mean of both gates against vsd, with a noiseless tuning
source) gives -101.7 dBc/Hz of FM noise. It is an estimate from .noise,
since ngspice has no periodic noise analysis, and it meets the stretch limit
with no margin.

The crossed corners (slow devices hot and fast devices cold at 2.25 V, and
passives against transistors at both temperature ends) were run outside CI;
doc/notes/crossed_corners.md has their figures.

## 3 Commands

The whole LO runs at the typical corner, and the table of its figures is
printed, with:

    make typical

The tests and the sign-off, as CI runs them, are:

    make check

`make check` netlists the xschem leaf cells into build/, draws both divider
stages with Magic (`make layout`, which writes build/layout/), runs the Python
tests, prints the open list signoff/pending and runs `signoff run` on each
configuration in signoff/. `make layout-png` redraws the layout pictures in
doc/. `make char` prints fT against collector current of one npn13G2 emitter,
from which the latches are sized.

## 4 Sign-off tool

The project needs `signoff`, the sign-off command installed on the design
machine, next to xschem, ngspice 45, Magic, KLayout and the IHP SG13G2 kit
under PDK_ROOT.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the open list
signoff/pending, which CI prints. The specification's corners and rows are
in signoff/lo24.limits.toml, an unchanged copy of the locked file, and
signoff/lo24.toml adds the cells, benches and own rows. signoff/lo24_div1.toml
and signoff/lo24_div2.toml sign off each drawn stage on its own (DRC in the
kit's KLayout deck, LVS, extraction, and a ratio and a swing row at every
corner).

The whole of CI (`bash .ci/run` on a clean clone, which calls `make check`)
took 1270 s of wall time on 8 cores on 2026-12-20. The verdict of
signoff/lo24.toml is SIGNOFF OPEN, because the only failing item,
model_agreement, is on the open list; lo24_div1 and lo24_div2 end SIGNOFF
PASS.

## 5 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (control, bias, VCO, buffer, latches, driver) |
| spice/ | divider stages, top cell, tank inductor model, estimated wire loads between blocks |
| layout/ | Magic Tcl scripts of both divider stages and the GDS fix-up |
| benches/ | ngspice testbenches and their measurement scripts, PLL input model |
| lo24/ | waveform reader and measurements (frequency, ratio, swing, settling) |
| tests/ | tests of the measurement code; tests/cases/ holds own inputs |
| signoff/ | sign-off configuration, locked limits, open list |
| doc/ | design review table, design notes and layout pictures |
| scripts/ | device characterisation and the typical run |
