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

The table below gives every row of the specification from the sign-off run
`make check` (signoff run signoff/lo24.toml) on the design machine, dated
2026-12-20, on the schematic netlists (xschem leaf cells, hand-written upper
levels, estimated wire loads). Nothing here comes from an extracted layout or
from the model, which do not exist yet. The typical column is the tt corner
(2.5 V, 27 C, or 2.75 V for the stress rows, -20 and 85 C for tuning), and the
worst column is the least margin over every corner and condition that the row
runs.

| Row | Limit | Typical (tt) | Worst over corners | Where worst | Status |
|---|---|---|---|---|---|
| coverage_low | at most 23.90 GHz | 22.48 GHz | 22.94 GHz | fast_hot, 85 C | met |
| coverage_high | at least 24.35 GHz | 25.66 GHz | 25.42 GHz | slow_cold, -20 C | met |
| band_overlap | at least 0 MHz | 811 MHz | 669 MHz | slow_cold, 85 C | met |
| function_typical | 3.99 to 4.01 | 4.0000 | 4.0000 | tt | met |
| divide_ratio | 3.99 to 4.01 | 4.0000 | 4.0000 | every corner | met |
| divided_swing | at least 300 mV | 700 mV | 656 mV | fast_hot, band 0, vtune 1.25 V | met |
| startup | at most 40 ns | 3.8 ns | 3.8 ns | tt, band 1, vtune 2.0 V | met |
| startup_mid (own row, vtune 1.25 V) | at most 40 ns | 11.3 ns | 11.3 ns | tt, band 1 | met |
| divider_yield | at least 0.966 | 1 (30 of 30) | 1 (30 of 30) | every corner, 2.25 V, -20 C | met |
| hbt_vce | at most 1.5 V | 1.29 V | 1.465 V | fast_hot, 2.75 V, power-down | met |
| lv_oxide | at most 1.3 V | 1.09 V | 1.16 V | slow_cold, 2.75 V, vtune 2.0 V | met |
| power | at most 95 mW | 71.2 mW | 71.2 mW | tt, band 0 | met |
| powerdown_current | at most 5 uA | not run at tt | 0.010 uA | fast_hot | met |
| model_agreement | at most 0.5 % | not measured | not measured | | open, the model is not built |
| phase_noise (stretch) | at most -97 dBc/Hz | -85.1 dBc/Hz | -85.1 dBc/Hz | tt | missed, estimate |

The benches print further figures beside the rows. At tt the chain bench
reads a VCO frequency of 23.05 GHz (band 0) and 24.24 GHz (band 1) at vtune
1.25 V, at least 1.19 V pp differential on vco_p and vco_n (1.02 V at the
worst corner), and mean clock-pair tail currents of 3.04 to 3.07 mA in div1
and 1.51 mA in div2. The tune bench reads 0.29 to 0.36 V of tank amplitude per
side at tt and at least 0.27 V at any corner, a peak varactor gate voltage of
1.11 V, and a smallest buffer follower current of 0.30 mA (slow_cold, -20 C).
The stress bench takes hbt_vce as the larger of the enabled time average (at
most 1.38 V) and the power-down operating point (at most 1.465 V, on the
driver tail with its emitter tied to its base). Every divider yield sample
locks within 0.61 ns. The start-up runs with +1 mV and -1 mV on the tank come
out with VCO phases at least 163 degrees apart at every corner.

The phase-noise estimate is trimmed to 24.125 GHz in band 1 at vtune 1.18 V
(3.97 GHz/V). Leeson's formula with the tank Q of 15 and a noise factor of
13.2 from .noise gives -96.8 dBc/Hz, and the low-frequency noise across the
varactors gives -85.4 dBc/Hz of FM noise, so the varactor bias network, not
the tank, limits the stretch figure. It is an estimate from .noise, since
ngspice has no periodic noise analysis.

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
machine, next to xschem, ngspice 45 and the IHP SG13G2 kit under PDK_ROOT.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the open list
signoff/pending, which CI prints. The specification's corners and rows are
in signoff/lo24.limits.toml, an unchanged copy of the locked file, and
signoff/lo24.toml adds the cells, benches and own rows. signoff/lo24_div1.toml
and signoff/lo24_div2.toml sign off each drawn stage on its own (DRC in the
kit's KLayout deck, LVS, extraction, and a ratio and a swing row at every
corner).

The whole of CI (`bash .ci/run` on a clean clone, which calls `make check`)
took 1405 s of wall time on 8 cores on 2026-12-20, and 1575 s in the run
before it on the same day. Its verdict is SIGNOFF OPEN, because the only failing item,
model_agreement, is on the open list.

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
