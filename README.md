# lo24: 24 GHz LO for a Doppler vital-sign radar

lo24 is the local-oscillator source of a duty-cycled 24 GHz Doppler radar in
a wearable chest patch, in IHP SG13G2 on one 2.5 V rail. A cross-coupled
npn13G2 LC VCO with two switched tuning ranges drives an emitter-follower
buffer, which feeds the differential VCO output and two static divide-by-2
stages. The stages are low-voltage ECL latches whose tail current sources are
replaced by bias resistors, with HBTs at peak-fT current density,
emitter-follower outputs and 300 mV swing. Two CML drivers deliver the VCO
frequency over four to the PLL, I from the second stage's slave and Q from
its master. Enable and band are static levels that drive sg13_hv switches, so
the LO wakes and sleeps many times a second.

Both divider stages, the buffer and the driver are drawn in Magic and each
is signed off on its own extracted layout. Every bench of the whole LO
simulates the extracted divider stages, with the VCO, buffer, bias, control
and drivers as schematics. A Verilog-A model of the whole LO, fitted at each
corner to transistor runs, serves PLL design and the records too long for
CI. doc/datasheet.md is the datasheet.

## 1 Block diagram

```
  vtune   band                              vco_p, vco_n
    |      |                                     ^
 +--v------v---+    +-----------+                |
 | lo24_vco    |--->| lo24_     |----------------+
 | tank + core |    | buffer    |----+
 +------^------+    +-----------+    |  24 GHz, AC-coupled
        |                       +----v------+   +-----------+ I +-------------+
 +------+------+  vbn, vg,      | lo24_div1 |-->| lo24_div2 |-->| lo24_driver |--> div_p, div_n
 | lo24_bias   |--------------->| /2        |   | /2        |   +-------------+
 | lo24_ctrl   |  vrep1, vrep2, +-----------+   |           | Q +-------------+
 +--^------^---+  vbt                           |           |-->| lo24_driver |--> divq_p, divq_n
    |      |                                    +-----------+   +-------------+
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
| div_p, div_n | output | at least 0.3 V pp differential | VCO frequency over four (I), into the PLL input stage |
| divq_p, divq_n | output | at least 0.3 V pp differential | VCO frequency over four (Q), a quarter cycle ahead of I |

## 2 Results

The table below gives every row of the specification, and the project's own
rows, from the sign-off run of CI (`bash .ci/run` on a clean clone of commit
47ce144, which runs `signoff run` on each configuration in signoff/) on the
design machine, dated 2026-12-20. Both divider stages are extracted layouts
in every bench of the whole LO, and the VCO, buffer, bias, control and
drivers are schematic netlists with estimated wire loads between the blocks.
The model rows compare the fitted Verilog-A model with the model bench's own
transistor runs. The typical column is the tt corner at its nominal
condition, or the least margin among equally nominal ones, and the worst
column is the least margin over every corner and condition that the row runs.
Limits are those of the specification, or the project's own where marked.

| Row | Limit | Typical (tt) | Worst over corners | Where worst | Status |
|---|---|---|---|---|---|
| coverage_low | at most 23.9 GHz | 22.94 | 23.3945 | fast_hot, 85 C | met |
| coverage_high | at least 24.35 GHz | 25.2649 | 24.9825 | slow_cold, -20 C | met |
| band_overlap | at least 0 MHz | 239.6 | 138.7 | slow_cold, 85 C | met |
| function_typical | 3.99 to 4.01 | 3.99999 | 3.99999 | tt, band 0, vtune 1.25 V | met |
| divide_ratio | 3.99 to 4.01 | 3.99999 | 3.99998 | slow_cold, band 0, vtune 0.5 V | met |
| divided_swing | at least 300 mV | 697.5 | 653.3 | fast_hot, band 1, vtune 0.5 V | met |
| startup | at most 40 ns | 4.683 | 6.846 | slow_cold, band 0, vtune 0.5 V | met |
| divider_yield | at least 0.966 | 1.0 | 1.0 | tt, -20 C, 2.25 V, mean of 30 samples | met |
| hbt_vce | at most 1.5 V | 1.3725 | 1.4194 | fast_hot, band 1, 2.75 V, vtune 2.0 V | met |
| lv_oxide | at most 1.3 V | 1.0429 | 1.0935 | slow_cold, band 0, 2.75 V, vtune 2.0 V | met |
| power | at most 95 mW | 90.24 | 90.24 | tt, band 0, vtune 1.25 V | met |
| powerdown_current | at most 5 uA | not run at tt | 0.0128876 | fast_hot | met |
| model_agreement | at most 0.5 % | 0.0773 | 0.0773 | tt | met |
| phase_noise (stretch) | at most -97 dBc/Hz | -97.0 | -97.0 | tt | met |
| band_change_settle (own) | at most 40 ns | 3.578 | 3.604 | slow_cold | met |
| bank_node_low (own) | at least -0.3 V | -0.0642 | -0.0897 | slow_cold | met |
| wake_bias_shift (own) | at most 10 mV | 1.767 | 3.67 | slow_cold | met |
| startup_mid (own) | at most 40 ns | 4.893 | 6.659 | slow_cold, band 0, vtune 1.25 V | met |
| tail_headroom (own) | at least 0 V | 0.3001 | 0.0737 | slow_cold, -20 C | met |
| buffer_current (own) | at least 0.3 mA | 1.425 | 0.8843 | slow_cold, iref 110 uA, -20 C | met |
| iq_phase_error (own) | at most 3 deg | 0.68 | 0.89 | slow_cold, band 1, vtune 2.0 V | met |
| iq_phase_mismatch (own) | at most 3 deg | 2.439 | 2.959 | slow_cold, -20 C, 2.25 V, sample 3 | met |
| quadrature_swing (own) | at least 300 mV | 697.3 | 654.2 | fast_hot, band 1, vtune 0.5 V | met |
| model_range_low (own) | at most 23.9 GHz | 22.8563 | 23.4033 | fast_hot | met |
| model_range_high (own) | at least 24.35 GHz | 25.3609 | 24.9953 | slow_cold | met |

Every row is met, and signoff/pending lists no open row. The phase-noise
estimate meets its stretch limit with no margin, and the I/Q phase error
over mismatch meets its limit with 0.04 degrees to spare. The datasheet
(doc/datasheet.md, section 6) gives the minimum, typical and maximum of every
row from the same run, and section 12 lists the known behaviour.

Each drawn block passes DRC in the kit's KLayout deck with no error, matches
LVS and meets its own rows on its extracted layout in the same run: lo24_div1
(ratio and swing at 26 GHz), lo24_div2 (ratio and swing of I and Q at
13 GHz), lo24_buffer (swing, follower current and div1 ratio at 24.6 GHz) and
lo24_driver (ratio and swing into the PLL input at 6 GHz). The planted faults
are caught: follower_leak (the vtune follower's drain switch left on) raises
the power-down current to 320 uA, varactor_coupling (both varactor coupling
capacitors at a quarter of their area) moves the fitted c_var from about
20 fF to 4 to 5 fF and the model's lowest frequency to 27.8 to 29.9 GHz,
which fails model_range_low, and tail_resistor (the slave tail resistor of
div1 drawn at half length) fails LVS, which compares the drawn rppd length
here.

The whole-LO benches simulate the schematics of the buffer and the driver,
although both are drawn. Magic extracts every finger of their wide
power-down switches as a device of its own, 180 in all, and with them every
whole-LO run took 2.2 times as long and CI about an hour. With the drawn
buffer the VCO ran about 40 MHz lower and the buffer followers' smallest
current about 0.25 mA lower at tt (chain and tune at tt, 2026-12-20), well
inside both rows.

## 3 Commands

The whole LO runs at the typical corner, and the table of its figures is
printed, with:

    make typical

The tests and the sign-off, as CI runs them, are:

    make check

`make check` netlists the xschem leaf cells into build/, draws the four drawn
blocks with Magic (`make layout`, which writes build/layout/), compiles the
Verilog-A model (`make model`, build/model/lo24.osdi), runs the Python tests,
prints the open list signoff/pending and runs `signoff run` on each
configuration in signoff/.

The other targets are listed below.

| Target | Does | Time on this machine |
|---|---|---|
| make layout-png | redraws the layout pictures in doc/ | not timed |
| make model-cards | runs the model bench at the three corners and writes model/lo24_CORNER.mod | 6.5 minutes |
| make example | netlists and runs xschem/lo24_example.sch, the transistor and the model views side by side | 2.2 minutes, one core |
| make records | the model records of doc/records.md: 1,000 duty-cycled wakes and the full tuning curves at every corner | 7.6 minutes |
| make divider-window | the input window of the extracted first divider stage, doc/divider_window.md | 10.3 minutes on three cores |
| make datasheet RUN=folder | the plots and tables of doc/datasheet.md from a whole sign-off run (default build/signoff/lo24) | seconds |
| make char | fT against collector current of one npn13G2 emitter, from which the latches are sized | not timed |

## 4 Sign-off tool

The project needs `signoff`, the sign-off command installed on the design
machine, next to xschem, ngspice 45, OpenVAF, Magic, KLayout and the IHP
SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
open list signoff/pending, which CI prints. The specification's corners and
rows are in signoff/lo24.limits.toml, an unchanged copy of the locked file,
and signoff/lo24.toml adds the cells, benches, own rows and planted faults.
signoff/lo24_div1.toml, lo24_div2.toml, lo24_buffer.toml and
lo24_driver.toml sign off each drawn block on its own (DRC in the kit's
KLayout deck, LVS, extraction, and rows at every corner).

The whole of CI (`bash .ci/run` on a clean clone of commit 47ce144, which
calls `make check`) took 1791 s of wall time on 8 cores on 2026-12-20, with
nothing else running on the machine, so it stays within 30 minutes by 9 s.
The sign-off of signoff/lo24.toml took 1436 s and its two planted faults
205 s. Every configuration ends SIGNOFF PASS.

The release run, `signoff run --release` on each of the five configurations
after `make netlist layout model test` on a clean clone of commit a25207b (the
CI commit with the datasheet and records added), ended SIGNOFF PASS on every
configuration on 2026-12-20, with nothing open. The later commit d5c4614
only moves the model bench's wake-up deck onto the shared whole-LO head, and
a model bench run at tt on it gave the same figures. CI on a clean clone of
commit 8a0a8bd, the last that changes anything but this paragraph, passed
with every configuration at SIGNOFF PASS in 1810 s on 8 cores, 10 s over 30
minutes, so CI sits on its time limit and the next change must win time back
(doc/notes/ci_time.md).

## 5 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (control, bias, VCO, buffer, latches, driver), the symbol lo24.sym and the example testbench |
| spice/ | divider stages, top cell, tank inductor model, estimated wire loads between blocks |
| layout/ | Magic Tcl scripts of the divider stages, the buffer and the driver, and the GDS fix-up |
| model/ | the Verilog-A model and its fitted cards of the three corners |
| benches/ | ngspice testbenches and their measurement scripts, PLL input model, the model bench |
| lo24/ | waveform reader and measurements (frequency, ratio, swing, settling, phase, tuning curves) |
| tests/ | tests of the measurement code; tests/cases/ holds own inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configurations, locked limits, open list |
| doc/ | datasheet, records, design review table, design notes and pictures |
| scripts/ | device characterisation, the typical run, the records and the datasheet plots |
